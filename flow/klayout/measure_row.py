#!/usr/bin/env python3
"""Measure the row template of the IHP SG13G2 standard cells from the kit's own files.

Reads $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/{gds/sg13g2_stdcell.gds, lef/sg13g2_stdcell.lef,
lef/sg13g2_tech.lef}, measures every cell, checks that the cells agree and writes tech/sg13g2_row.toml
(all lengths in integer nm).
Usage: $PYTHON_EXE flow/klayout/measure_row.py OUT.toml [--kit-gds P] [--kit-lef P] [--kit-tech-lef P]
(the kit's files by default; the [source] table names a given file as given).

Where cells disagree the value most cells share is written, and the spread is reported on stderr and in
the [spread] table of the output.  Run from the repository root.
A kit file that is missing or does not read (a cut or garbled GDS, a LEF without its END LIBRARY or with a
block not closed, a cell in the GDS but not in the LEF) is an error naming the file (and line): exit 2, and
no TOML is written (the output goes to OUT.toml.tmp and is renamed only when complete).
"""
import argparse
import os
import re
import sys
from collections import Counter, defaultdict

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
REL_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
REL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
REL_TLEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
     "pSD": (14, 0), "NWell": (31, 0), "prBoundary": (189, 4)}

BIG = 10**6


def um(s):
    """LEF micron string -> integer nm."""
    return int(round(float(s) * 1000))


# ----------------------------------------------------------------------------- geometry helpers
def fmt_ranges(vals, step):
    """[0,5,10,40] -> "0..10, 40" """
    out, start, prev = [], None, None
    for v in vals + [None]:
        if start is not None and (v is None or v != prev + step):
            out.append("%d" % start if start == prev else "%d..%d" % (start, prev))
            start = None
        if v is not None and start is None:
            start = v
        prev = v
    return ", ".join(out)


def full_width_intervals(region, x0, x1, ylo, yhi):
    """y intervals in [ylo, yhi] over which `region` covers every x in [x0, x1]."""
    strip = db.Region(db.Box(x0, ylo, x1, yhi))
    gaps = (strip - region).decompose_trapezoids_to_region()
    holes = sorted((p.bbox().bottom, p.bbox().top) for p in gaps.each())
    out, y = [], ylo
    for a, b in holes:
        if a > y:
            out.append((y, a))
        y = max(y, b)
    if y < yhi:
        out.append((y, yhi))
    return out


def interval_containing(ivs, y):
    for a, b in ivs:
        if a <= y <= b:
            return (a, b)
    return None


class Tally:
    """Collects one value per cell per key; reports the common value and the spread."""

    def __init__(self):
        self.v = defaultdict(dict)

    def add(self, key, cell, value):
        self.v[key][cell] = value

    def common(self, key):
        c = Counter(self.v[key].values())
        return c.most_common(1)[0][0]

    def outliers(self, key):
        m = self.common(key)
        return {cell: val for cell, val in self.v[key].items() if val != m}


class BadInput(Exception):
    """A kit file that is missing or does not read; the message names the file."""


def read_text(path):
    if not os.path.isfile(path):
        raise BadInput("%s: no such file" % path)
    try:
        txt = open(path).read()
    except (OSError, UnicodeDecodeError) as e:
        raise BadInput("%s: does not read: %s" % (path, e))
    # The last statement of a LEF is END LIBRARY; a file that stops before it was cut.
    lines = txt.splitlines()
    last = max((i for i, l in enumerate(lines) if l.split("#")[0].strip()), default=-1)
    if last < 0 or lines[last].split("#")[0].split() != ["END", "LIBRARY"]:
        raise BadInput("%s:%d: the LEF does not end with END LIBRARY (a cut file)" % (path, last + 1))
    return txt


def line_of(txt, pos):
    return txt.count("\n", 0, pos) + 1


def blocks(txt, path, keyword, flags=0):
    """(name, body) of every `keyword name ... END name` block whose END starts its line (as the kit writes
    its macros, sites and layers); every block opened must be closed by an END name (indented or not), else
    the file was cut or garbled: an error naming the line."""
    for m in re.finditer(r"^%s\s+(\S+)" % keyword, txt, re.M | flags):
        if not re.compile(r"^\s*END\s+%s\s*$" % re.escape(m.group(1)), re.M).search(txt, m.end()):
            raise BadInput("%s:%d: %s %s is not closed by END %s" % (path, line_of(txt, m.start()), keyword, m.group(1), m.group(1)))
    return [(m.group(1), m.group(2)) for m in re.finditer(r"^%s\s+(\S+)(.*?)^END\s+\1" % keyword, txt, re.S | re.M | flags)]


# ----------------------------------------------------------------------------- LEF parsing
def parse_tech_lef(path):
    txt = read_text(path)
    layers = {}
    for name, body in blocks(txt, path, "LAYER"):
        d = {}
        for k in ("PITCH", "OFFSET", "WIDTH"):
            mm = re.search(r"^\s*%s\s+([\d.]+)\s*;" % k, body, re.M)
            if mm:
                d[k] = um(mm.group(1))
        layers[name] = d
    for name in ("Metal1", "Metal2"):
        missing = [k for k in ("PITCH", "OFFSET", "WIDTH") if k not in layers.get(name, {})]
        if missing:
            raise BadInput("%s: no LAYER %s with %s" % (path, name, ", ".join(missing)))
    vias = {}
    for name, body in blocks(txt, path, "Via", re.I):
        mm = re.search(r"LAYER\s+Via1\s*;\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", body)
        if mm:
            x0, y0, x1, y1 = (um(v) for v in mm.groups())
            vias[name] = (x1 - x0, y1 - y0)
    if not vias:
        raise BadInput("%s: no Via with a Via1 rectangle" % path)
    return layers, vias


def parse_cell_lef(path):
    """-> (site dict, {macro: {"size": (w,h), "pins": {name: (use, [rects on Metal1])}}})"""
    txt = read_text(path)
    site = {}
    sites = blocks(txt, path, "SITE")
    if not sites:
        raise BadInput("%s: no SITE" % path)
    sname, sbody = sites[0]
    site["name"] = sname
    mm = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", sbody)
    if not mm:
        raise BadInput("%s: SITE %s has no SIZE" % (path, sname))
    w, h = mm.groups()
    site["width"], site["height"] = um(w), um(h)
    macros = {}
    for mname, body in blocks(txt, path, "MACRO"):
        mm = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body)
        if not mm:
            raise BadInput("%s: MACRO %s has no SIZE" % (path, mname))
        w, h = mm.groups()
        sites = re.findall(r"^\s*SITE\s+(\S+)\s*;", body, re.M)
        pins = {}
        for p in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1", body, re.S | re.M):
            pb = p.group(2)
            use = re.search(r"USE\s+(\S+)\s*;", pb)
            rects, layer = [], None
            for line in pb.splitlines():
                lm = re.match(r"\s*LAYER\s+(\S+)\s*;", line)
                if lm:
                    layer = lm.group(1)
                rm = re.match(r"\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", line)
                if rm and layer == "Metal1":
                    rects.append(tuple(um(v) for v in rm.groups()))
            pins[p.group(1)] = (use.group(1) if use else "SIGNAL", rects)
        macros[mname] = {"size": (um(w), um(h)), "sites": sites, "pins": pins}
    return site, macros


# ----------------------------------------------------------------------------- measurement
def read_gds(path):
    if not os.path.isfile(path):
        raise BadInput("%s: no such file" % path)
    ly = db.Layout()
    try:
        ly.read(path)
    except RuntimeError as e:
        raise BadInput("%s: does not read: %s" % (path, str(e).splitlines()[0]))
    if abs(ly.dbu - 0.001) > 1e-12:
        raise BadInput("%s: database unit %g um, expected 0.001" % (path, ly.dbu))
    if not list(ly.top_cells()):
        raise BadInput("%s: no cell" % path)
    return ly


def source(path, rel):
    """How [source] names a file: the kit's as $PDK_ROOT/..., any other as given."""
    return "$PDK_ROOT/ihp-sg13g2/" + rel if os.path.abspath(path) == os.path.abspath(os.path.join(KIT, rel)) else path


def measure(out_path, gds, lef, tlef):
    ly = read_gds(gds)
    li = {k: ly.find_layer(*v) for k, v in L.items()}
    site, macros = parse_cell_lef(lef)
    tech_layers, vias = parse_tech_lef(tlef)

    T = Tally()
    cells = sorted(c.name for c in ly.each_cell() if c.is_top())
    missing = sorted(set(cells) ^ set(macros))
    if missing:
        raise BadInput("%s, %s: cells not in both the GDS and the LEF: %s" % (gds, lef, " ".join(missing)[:300]))

    for name in cells:
        c = ly.cell(name)

        def reg(layer):
            return db.Region(c.begin_shapes_rec(li[layer])).merged() if li[layer] is not None else db.Region()

        pbs = [s.box for s in c.shapes(li["prBoundary"]).each() if s.is_box()]
        assert len(pbs) == 1 and pbs[0].left == 0 and pbs[0].bottom == 0, (name, pbs)
        W, H = pbs[0].width(), pbs[0].height()
        T.add("row.height", name, H)
        T.add("width_is_sites", name, W % site["width"] == 0)
        if name in macros:
            T.add("lef_size_matches_gds", name, macros[name]["size"] == (W, H))
            T.add("lef_site", name, tuple(macros[name]["sites"]))
        mid = H // 2

        # rails: Metal1 bands that span the whole cell width, around y=0 and y=H
        m1 = reg("Metal1")
        ivs = full_width_intervals(m1, 0, W, -BIG // 10, H + BIG // 10)
        vss = interval_containing(ivs, 0)
        vdd = interval_containing(ivs, H)
        T.add("rails.vss", name, vss)
        T.add("rails.vdd", name, vdd)

        # NWell
        nw = reg("NWell")
        bb = nw.bbox()
        T.add("nwell.y", name, (bb.bottom, bb.top))
        T.add("nwell.x_overhang", name, (-bb.left, bb.right - W))
        T.add("nwell.full_width", name, interval_containing(full_width_intervals(nw, 0, W, -BIG // 10, H + BIG // 10), H))

        # pSD: over the PMOS (upper half) and over the VSS tap (around y=0)
        psd = reg("pSD")
        up = psd & db.Region(db.Box(-BIG, mid, BIG, BIG))
        lo = psd & db.Region(db.Box(-BIG, -BIG, BIG, mid))
        # the PMOS pSD is the piece reaching into the upper half; measure its full polygon
        pm = psd.interacting(up)
        tp = lo.interacting(db.Region(db.Box(0, 0, W, 0).enlarged(0, 1)))
        T.add("psd.pmos", name, (pm.bbox().bottom, pm.bbox().top) if not pm.is_empty() else None)
        T.add("psd.pmos_x_overhang", name, (-pm.bbox().left, pm.bbox().right - W) if not pm.is_empty() else None)
        T.add("psd.tap", name, (tp.bbox().bottom, tp.bbox().top) if not tp.is_empty() else None)
        T.add("psd.tap_x_overhang", name, (-tp.bbox().left, tp.bbox().right - W) if not tp.is_empty() else None)
        other = (psd - pm - tp)
        T.add("psd.other_pieces", name, other.count())

        # taps: Activ bands spanning the full width under each rail
        act = reg("Activ")
        aivs = full_width_intervals(act, 0, W, -BIG // 10, H + BIG // 10)
        vt = interval_containing(aivs, 0)
        dt = interval_containing(aivs, H)
        T.add("taps.vss_activ", name, vt)
        T.add("taps.vdd_activ", name, dt)
        # tap Activ must not stick out beyond the cell in x
        T.add("taps.activ_x", name, (act.bbox().left, act.bbox().right - W))
        conts = [p.bbox() for p in db.Region(c.begin_shapes_rec(li["Cont"])).merged().each()]
        for key, band in (("vss", vt), ("vdd", dt)):
            cs = [b for b in conts if band and band[0] <= b.center().y <= band[1]]
            if not cs:
                T.add("taps.%s_cont" % key, name, None)
                continue
            sizes = {(b.width(), b.height()) for b in cs}
            xs = sorted({b.center().x for b in cs})
            ys = {b.bottom for b in cs}
            pitches = {b - a for a, b in zip(xs, xs[1:])}
            T.add("taps.cont_size", name, tuple(sorted(sizes)))
            T.add("taps.%s_cont_y0" % key, name, tuple(sorted(ys)))
            T.add("taps.%s_cont_pitch" % key, name, tuple(sorted(pitches)))
            T.add("taps.%s_cont_x_offset" % key, name, xs[0])
            # full span: one contact on every pitch position inside the cell
            if len(pitches) == 1:
                p = pitches.pop()
                expect = list(range(xs[0], W, p))
                T.add("taps.%s_full_span" % key, name, xs == expect)
            else:
                T.add("taps.%s_full_span" % key, name, False)

        # device Activ and GatPoly y conventions (excluding the tap bands)
        core = db.Region(db.Box(-BIG, vt[1] if vt else 0, BIG, dt[0] if dt else H))
        dev = act & core
        nm = dev.not_interacting(nw)
        pmr = dev.interacting(nw)
        if not nm.is_empty():
            T.add("act.nmos", name, (nm.bbox().bottom, nm.bbox().top))
        if not pmr.is_empty():
            T.add("act.pmos", name, (pmr.bbox().bottom, pmr.bbox().top))
        gp = reg("GatPoly")
        if not gp.is_empty():
            T.add("gatpoly.y", name, (gp.bbox().bottom, gp.bbox().top))

    # ------------------------------------------------------------------ pins from the LEF
    pitch = tech_layers["Metal2"]["PITCH"]
    sig = []  # (cell, pin, rects)
    for mname, m in macros.items():
        for pname, (use, rects) in m["pins"].items():
            if use == "SIGNAL" and rects:
                sig.append((mname, pname, rects))

    def covering(rects, off):
        """width (x extent) of the widest rect that contains a track x = off + k*pitch, or None"""
        best = None
        for (x0, y0, x1, y1) in rects:
            k = -(-(x0 - off) // pitch)  # ceil
            if off + k * pitch <= x1:
                best = max(best or 0, x1 - x0)
        return best

    scores = {off: sum(1 for _, _, r in sig if covering(r, off) is not None) for off in range(0, pitch, 5)}
    # The vertical routing grid is Metal2's (PITCH/OFFSET in the tech LEF); measure how many kit signal
    # pins contain a track of that grid, and for information which offsets would serve best.
    best_off = tech_layers["Metal2"]["OFFSET"] % pitch
    top = max(scores.values())
    best_range = sorted(o for o, s in scores.items() if s == top)
    on_track = [(c, p, covering(r, best_off)) for c, p, r in sig if covering(r, best_off) is not None]
    off_track = sorted("%s/%s" % (c, p) for c, p, r in sig if covering(r, best_off) is None)
    pin_min_width = min(w for _, _, w in on_track)

    # ------------------------------------------------------------------ spread report
    spread = {}
    for key in sorted(T.v):
        o = T.outliers(key)
        if o:
            spread[key] = o
            print("measure_row: %s: %d of %d cells share %r; differ: %s" % (
                key, len(T.v[key]) - len(o), len(T.v[key]), T.common(key),
                ", ".join("%s=%r" % kv for kv in sorted(o.items()))), file=sys.stderr)

    # hard agreements: these must hold for every kit cell, else the template is meaningless
    for key in ("row.height", "rails.vss", "rails.vdd", "width_is_sites", "lef_size_matches_gds"):
        assert key not in spread, "kit cells disagree on %s: %r" % (key, spread[key])
    assert T.common("row.height") == site["height"]

    ncells = len(cells)
    vss, vdd = T.common("rails.vss"), T.common("rails.vdd")
    nwy = T.common("nwell.y")
    nwx = T.common("nwell.x_overhang")
    assert nwx[0] == nwx[1], nwx
    pmy, tpy = T.common("psd.pmos"), T.common("psd.tap")
    pmx, tpx = T.common("psd.pmos_x_overhang"), T.common("psd.tap_x_overhang")
    assert pmx[0] == pmx[1] == tpx[0] == tpx[1], (pmx, tpx)
    va, da = T.common("taps.vss_activ"), T.common("taps.vdd_activ")
    (csz,) = T.common("taps.cont_size")
    assert csz[0] == csz[1]
    (cp,) = T.common("taps.vss_cont_pitch")
    assert (cp,) == T.common("taps.vdd_cont_pitch")
    cxo = T.common("taps.vss_cont_x_offset")
    assert cxo == T.common("taps.vdd_cont_x_offset")
    (vcy,) = T.common("taps.vss_cont_y0")
    (dcy,) = T.common("taps.vdd_cont_y0")
    via1 = vias.get("Via1_XX") or next(iter(vias.values()))
    assert via1[0] == via1[1]

    def agree(key):
        return len(T.v[key]) - len(spread.get(key, {}))

    def rng(key, i):
        vals = [v[i] for v in T.v[key].values()]
        return min(vals), max(vals)

    nlo, nhi = rng("act.nmos", 0)[0], rng("act.nmos", 1)[1]
    plo, phi = rng("act.pmos", 0)[0], rng("act.pmos", 1)[1]
    glo, ghi = rng("gatpoly.y", 0)[0], rng("gatpoly.y", 1)[1]

    q = lambda s: '"%s"' % s
    lines = [
        "# generated by flow/klayout/measure_row.py from the kit; do not edit",
        "# all lengths in integer nm; cell origin at the prBoundary lower-left corner",
        "",
        "[source]",
        "kit_gds = %s" % q(source(gds, REL_GDS)),
        "kit_lef = %s" % q(source(lef, REL_LEF)),
        "kit_tech_lef = %s" % q(source(tlef, REL_TLEF)),
        "cells_measured = %d" % ncells,
        "",
        "[row]",
        "height = %d" % T.common("row.height"),
        "site_width = %d" % site["width"],
        "site_name = %s" % q(site["name"]),
        "",
        "[rails]  # Metal1 bands spanning the full cell width (all %d cells agree)" % ncells,
        "metal1_vss_y0 = %d" % vss[0],
        "metal1_vss_y1 = %d" % vss[1],
        "metal1_vdd_y0 = %d" % vdd[0],
        "metal1_vdd_y1 = %d" % vdd[1],
        "",
        "[nwell]  # %d of %d cells agree on y, %d on x" % (agree("nwell.y"), ncells, agree("nwell.x_overhang")),
        "y0 = %d" % nwy[0],
        "y1 = %d" % nwy[1],
        "x_overhang = %d" % nwx[0],
        "",
        "[psd]  # %d of %d cells agree on the PMOS pSD, %d on the tap pSD" % (agree("psd.pmos"), ncells, agree("psd.tap")),
        "pmos_y0 = %d" % pmy[0],
        "pmos_y1 = %d" % pmy[1],
        "tap_y0 = %d" % tpy[0],
        "tap_y1 = %d" % tpy[1],
        "x_overhang = %d" % pmx[0],
        "",
        "[taps]  # substrate tap under VSS, well tap under VDD, in every cell, spanning the full width",
        "vss_activ_y0 = %d" % va[0],
        "vss_activ_y1 = %d" % va[1],
        "vdd_activ_y0 = %d" % da[0],
        "vdd_activ_y1 = %d" % da[1],
        "cont_size = %d" % csz[0],
        "cont_pitch = %d" % cp,
        "cont_x_offset = %d" % cxo,
        "vss_cont_y0 = %d" % vcy,
        "vdd_cont_y0 = %d" % dcy,
        "cells_with_full_span = %d" % min(sum(T.v["taps.vss_full_span"].values()), sum(T.v["taps.vdd_full_span"].values())),
        "",
        "[routing]  # from the tech LEF",
        "metal1_pitch = %d" % tech_layers["Metal1"]["PITCH"],
        "metal1_offset = %d" % tech_layers["Metal1"]["OFFSET"],
        "metal1_width = %d" % tech_layers["Metal1"]["WIDTH"],
        "metal2_pitch = %d" % tech_layers["Metal2"]["PITCH"],
        "metal2_offset = %d" % tech_layers["Metal2"]["OFFSET"],
        "metal2_width = %d" % tech_layers["Metal2"]["WIDTH"],
        "via1_size = %d" % via1[0],
        "",
        "[pins]  # signal pin Metal1 shapes contain a vertical track x = track_offset + k*track_pitch",
        "track_pitch = %d" % pitch,
        "track_offset = %d" % best_off,
        "pin_min_width = %d  # narrowest on-track kit pin shape (x extent)" % pin_min_width,
        "kit_signal_pins = %d" % len(sig),
        "kit_signal_pins_on_track = %d" % len(on_track),
        "kit_signal_pins_off_track = [%s]" % ", ".join(q(s) for s in off_track),
        "best_offsets_pins = %d  # most pins any single offset reaches; offsets reaching it: %s" % (top, fmt_ranges(best_range, 5)),
        "",
        "[devices]  # kit conventions over all cells (min of lower edges, max of upper edges)",
        "nmos_activ_ymin = %d" % nlo,
        "nmos_activ_ymax = %d" % nhi,
        "pmos_activ_ymin = %d" % plo,
        "pmos_activ_ymax = %d" % phi,
        "gatpoly_ymin = %d" % glo,
        "gatpoly_ymax = %d" % ghi,
        "nmos_activ_y0_most_cells = %d  # the extent most cells share (%d cells)" % (T.common("act.nmos")[0], agree("act.nmos")),
        "nmos_activ_y1_most_cells = %d" % T.common("act.nmos")[1],
        "pmos_activ_y0_most_cells = %d  # (%d cells)" % (T.common("act.pmos")[0], agree("act.pmos")),
        "pmos_activ_y1_most_cells = %d" % T.common("act.pmos")[1],
        "",
        "[chosen]  # our choices, not measurements",
        "rail_vss_y0 = %d  # rail width equal to the kit's" % vss[0],
        "rail_vss_y1 = %d" % vss[1],
        "rail_vdd_y0 = %d" % vdd[0],
        "rail_vdd_y1 = %d" % vdd[1],
        "pin_track_pitch = %d  # pin tracks the same as the kit's" % pitch,
        "pin_track_offset = %d" % best_off,
        "",
        "[spread]  # cells that differ from the value written above (key: cell = value)",
    ]
    for key in sorted(spread):
        items = ", ".join('%s = %s' % (cell, q(repr(v))) for cell, v in sorted(spread[key].items()))
        lines.append('%s = { %s }' % (q(key), items))
    with open(out_path + ".tmp", "w") as f:
        f.write("\n".join(lines) + "\n")
    os.replace(out_path + ".tmp", out_path)
    print("measure_row: %d cells measured, wrote %s" % (ncells, out_path), file=sys.stderr)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("out", nargs="?", default="tech/sg13g2_row.toml")
    ap.add_argument("--kit-gds", default=os.path.join(KIT, REL_GDS))
    ap.add_argument("--kit-lef", default=os.path.join(KIT, REL_LEF))
    ap.add_argument("--kit-tech-lef", default=os.path.join(KIT, REL_TLEF))
    a = ap.parse_args()
    try:
        measure(a.out, a.kit_gds, a.kit_lef, a.kit_tech_lef)
    except BadInput as e:
        print("measure_row: %s (nothing written to %s)" % (e, a.out), file=sys.stderr)
        return 2
    except (AssertionError, KeyError, ValueError, IndexError, AttributeError, TypeError, StopIteration) as e:
        # a kit file read but not as a kit's: no line to point at, so all three are named
        print("measure_row: measuring %s, %s, %s failed: %s: %s (nothing written to %s)" % (
            a.kit_gds, a.kit_lef, a.kit_tech_lef, type(e).__name__, e, a.out), file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
