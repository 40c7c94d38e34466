#!/usr/bin/env python3
"""Deliberate test bugs for the kit-DRC gate: damaged copies of a good cell that the check must catch,
each beside a twin exactly at the rule that it must pass, and garbled input it must fail by name.
Written under build/ only (build/drc-cases/); the product is never changed.

The cases are listed in tests/cases/drc/cases.tsv (name, cell, layer, kind, rule, offset_nm, expect); the
rule is a key of the kit's rule JSON (checklib.RULE_JSON), the value drawn is the rule plus offset_nm
(-5 nm: one grid step under the rule; 0: exactly at it). Each copy changes ONE thing of the cell's GDS
(build/gds/<cell>.gds, top cell kept):
  space      a tab grown from one edge of the layer toward the facing edge of another polygon of the same
             layer, so that the gap becomes the value (Metal1, GatPoly, Activ: M1_b, Gat_b, Act_b)
  width      a tab of the value's width, 300 nm long, into free space from an edge of the layer (M1_a,
             Gat_a, Act_a)
  enclosure  one Cont moved toward an edge of its Activ, so that the Activ enclosure on that side becomes
             the value (Cnt_c); its Metal1 keeps its enclosure, GatPoly and the other Conts their space
  truncated  the first half of the GDS bytes (unreadable input)
  missing    nothing is written: the batch gets a path that does not exist
  report-truncated, report-unplaced
             no kit run: the batch's judgement (drc.py judge) of two good layouts is given a kit report
             cut in half (unreadable) / holding a marker whose position cannot be read; each layout must
             be recorded failed, never clean. Beside them, as controls, an empty report must leave both
             clean and a report with one marker on the first layout must fail that one only.
The tab or the move is placed where no other layer's rule is touched: a GatPoly tab stays clear of
Activ and of Cont on Activ, an Activ tab clear of GatPoly and entirely inside or outside pSD and NWell
as its polygon is, a moved Cont inside its Metal1 and clear of GatPoly and other Conts. Every change is
measured again with KLayout region checks on the written copy: the under copy has the layer's check
(space, width or Activ enclosure of Cont) at the rule flagged only at the change, with exactly the value;
the twin has none, and its change measures exactly the rule. A case whose feature cannot be found, or whose
measurement differs, stops with a message naming the case (exit 1) and writes nothing (.tmp, then rename).

usage: drc_cases.py make NAME OUT.gds [--cases TSV] [--gds-dir DIR]
         the copy of case NAME (and OUT without .gds + .tsv: its row of the table below)
       drc_cases.py report NAME DIR [--cases TSV] [--gds-dir DIR]
         a report-* case, worked in DIR (under build/); records `flow/result.sh drc-case NAME pass|fail`
       drc_cases.py table OUT.tsv [--cases TSV]
         every case: name, cell, layer, kind, rule, limit_nm, value_nm, offset_nm, expect, what
         (what: the change, from the copy's row; "not made" when the copy is not there)
"""
import argparse
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import checklib as cl  # noqa: E402

CASES = "tests/cases/drc/cases.tsv"
COLUMNS = ["name", "cell", "layer", "kind", "rule", "offset_nm", "expect"]
TABLE = ["name", "cell", "layer", "kind", "rule", "limit_nm", "value_nm", "offset_nm", "expect", "what"]
BUG = "a deliberate test bug"
TAB = 250          # a space tab's length along its edge (nm): wider than every width rule of the three layers
WIDTH_TAB_LEN = 300  # how far a width tab reaches into free space (nm)
END_CLEAR = 50     # a width tab stays this far from the ends of its edge (nm)
SEARCH = 1000      # facing edges up to this far apart are candidates of a space case (nm)
# keep-outs (nm) that hold the change away from the rules of other layers
POLY_TO_ACTIV = 300   # Gat.d 70, Act.c 230
POLY_TO_CONT = 200    # Cnt.f 110
ACTIV_TO_POLY = 300   # Gat.d 70, Act.c 230, Cnt.e 140
WELL_MARGIN = {"pSD": 400, "NWell": 700}   # pSD.c/d 180, pSD.i/j 300, NW.c/d 310, NW.c1/d1 620
CONT_TO_POLY = 160    # Cnt.f 110
CONT_TO_CONT = 230    # Cnt.b 180
CONT_M1_KEEP = 100    # a moved Cont keeps its Metal1 enclosure on each side, or at least this (M1.c1 50)


class CaseError(Exception):
    pass


def grid_nm():
    return int(round(float(json.load(open(cl.RULE_JSON))["drc_rules"]["grid"]) * 1000))


def read_cases(path):
    """The committed case list; a bad row stops with file and line."""
    out = []
    with open(path) as f:
        lines = f.read().splitlines()
    if not lines or lines[0].split("\t") != COLUMNS:
        raise SystemExit("%s:1: header must be %s" % (path, "\t".join(COLUMNS)))
    seen = set()
    for n, line in enumerate(lines[1:], start=2):
        if not line.strip() or line.startswith("#"):
            continue
        t = line.split("\t")
        if len(t) != len(COLUMNS):
            raise SystemExit("%s:%d: %d fields, want %d" % (path, n, len(t), len(COLUMNS)))
        c = dict(zip(COLUMNS, t))
        if c["name"] in seen:
            raise SystemExit("%s:%d: case %s listed twice" % (path, n, c["name"]))
        seen.add(c["name"])
        if c["kind"] not in ("space", "width", "enclosure", "missing", "truncated", "report-truncated",
                             "report-unplaced"):
            raise SystemExit("%s:%d: kind %r unknown" % (path, n, c["kind"]))
        if c["kind"] in ("space", "width", "enclosure"):
            try:
                c["offset"] = int(c["offset_nm"])
                cl.rule_value_nm(c["rule"])
            except (ValueError, KeyError) as e:
                raise SystemExit("%s:%d: bad rule or offset_nm (%s)" % (path, n, e))
        c["line"] = n
        out.append(c)
    return out


# ----------------------------------------------------------------------------------------------- geometry
def db():
    import klayout.db as kdb
    return kdb


def load(gds, top):
    k = db()
    ly = k.Layout()
    ly.read(gds)
    c = ly.cell(top)
    if c is None:
        raise CaseError("%s has no cell %s" % (gds, top))
    c.flatten(True)
    return ly, c


def region(ly, c, layer):
    k = db()
    li = ly.find_layer(*cl.LAYERS[layer])
    return k.Region(c.shapes(li)).merged() if li is not None else k.Region()


def touches(reg, box, d):
    """True when a shape of reg lies within d of box."""
    k = db()
    return not (reg & k.Region(box.enlarged(d, d))).is_empty()


def one_side(reg, box, d):
    """box grown by d lies entirely inside or entirely outside reg (pSD, NWell): the polygon the change
    touches, within d of it, is on the same side."""
    k = db()
    grown = k.Region(box.enlarged(d, d))
    return (grown - reg).is_empty() or (grown & reg).is_empty()


def keepout_ok(layer, box, L):
    """The layers a change of `layer` must stay clear of (see the keep-out constants)."""
    k = db()
    if layer == "GatPoly":
        if touches(L["Activ"], box, POLY_TO_ACTIV):
            return False
        cont_off_poly = L["Cont"] - L["Cont"].interacting(L["GatPoly"])
        return not touches(cont_off_poly, box, POLY_TO_CONT)
    if layer == "Activ":
        if touches(L["GatPoly"], box, ACTIV_TO_POLY):
            return False
        return all(one_side(L[w], box, d) for w, d in WELL_MARGIN.items())
    return layer == "Metal1"


def facing(e1, e2):
    """(gap, lo, hi, vertical) of two facing axis-parallel edges, or None."""
    if e1.dx() == 0 and e2.dx() == 0:
        lo = max(min(e1.p1.y, e1.p2.y), min(e2.p1.y, e2.p2.y))
        hi = min(max(e1.p1.y, e1.p2.y), max(e2.p1.y, e2.p2.y))
        return abs(e1.p1.x - e2.p1.x), lo, hi, True
    if e1.dy() == 0 and e2.dy() == 0:
        lo = max(min(e1.p1.x, e1.p2.x), min(e2.p1.x, e2.p2.x))
        hi = min(max(e1.p1.x, e1.p2.x), max(e2.p1.x, e2.p2.x))
        return abs(e1.p1.y - e2.p1.y), lo, hi, False
    return None


def snap(v, g):
    return int(round(v / float(g))) * g


def near(pairs, box, d):
    """Edge pairs of `pairs` whose box lies within d of box."""
    b = box.enlarged(d, d)
    return [ep for ep in pairs.each() if ep.bbox().touches(b)]


def space_candidates(L, layer, target, g):
    """Tabs (box, from-edge polygon box, gap before) growing one edge toward a facing polygon's edge,
    nearest gap first."""
    k = db()
    R = L[layer]
    out = []
    for ep in R.isolated_check(SEARCH, False, k.Metrics.Projection).each():
        f = facing(ep.first, ep.second)
        if f is None:
            continue
        gap, lo, hi, vertical = f
        if gap < target + g or hi - lo < TAB:
            continue
        mid = snap((lo + hi) / 2.0, g)
        a, b = mid - TAB // 2, mid + TAB // 2
        for e, other in ((ep.first, ep.second), (ep.second, ep.first)):
            grow = gap - target
            if vertical:
                x, xo = e.p1.x, other.p1.x
                box = k.Box(x, a, x + grow, b) if xo > x else k.Box(x - grow, a, x, b)
            else:
                y, yo = e.p1.y, other.p1.y
                box = k.Box(a, y, b, y + grow) if yo > y else k.Box(a, y - grow, b, y)
            out.append((gap, (box.left, box.bottom), box))
    out.sort(key=lambda t: (t[0], t[1]))
    return [(box, gap) for gap, _, box in out]


def width_candidates(L, layer, w, g):
    """Tabs (box) of width w reaching WIDTH_TAB_LEN out of an axis-parallel edge of the layer, in edge order."""
    k = db()
    out = []
    for p in L[layer].each():
        for e in p.each_edge():
            if e.dx() != 0 and e.dy() != 0:
                continue
            length = abs(e.dx()) + abs(e.dy())
            if length < w + 2 * END_CLEAR:
                continue
            # outward normal: the side of the edge midpoint that is not inside the polygon
            m = k.Point((e.p1.x + e.p2.x) // 2, (e.p1.y + e.p2.y) // 2)
            if e.dx() == 0:
                a = snap((e.p1.y + e.p2.y) / 2.0 - w / 2.0, g)
                sgn = 1 if not p.inside(k.Point(m.x + 1, m.y)) else -1
                x = e.p1.x
                box = k.Box(x, a, x + WIDTH_TAB_LEN, a + w) if sgn > 0 else k.Box(x - WIDTH_TAB_LEN, a, x, a + w)
            else:
                a = snap((e.p1.x + e.p2.x) / 2.0 - w / 2.0, g)
                sgn = 1 if not p.inside(k.Point(m.x, m.y + 1)) else -1
                y = e.p1.y
                box = k.Box(a, y, a + w, y + WIDTH_TAB_LEN) if sgn > 0 else k.Box(a, y - WIDTH_TAB_LEN, a + w, y)
            out.append(((box.left, box.bottom), box))
    out.sort(key=lambda t: t[0])
    return [box for _, box in out]


def add_box(ly, c, layer, box):
    c.shapes(ly.layer(*cl.LAYERS[layer])).insert(box)


# ----------------------------------------------------------------------------------------------- checks
def judge(viol, at_rule, rule, value, box, reach, kind, noun):
    """'' when the violations `viol` of a check at the rule are what a tab of `value` must give, else why
    not: under the rule, every violation within `reach` of the tab and all of exactly `value`; at or above
    it, none, and the check one above the rule (at_rule()) finds the tab at exactly `value`."""
    if value < rule:
        if viol.is_empty():
            return "no %s under the rule after the change" % kind
        far = [ep for ep in viol.each() if not ep.bbox().touches(box.enlarged(reach, reach))]
        if far:
            return "%s errors away from the tab: %s" % (kind, far[0])
        got = sorted({ep.distance() for ep in viol.each()})
        if got != [value]:
            return "%s(s) %s nm, want %d" % (noun, got, value)
    else:
        if not viol.is_empty():
            return "%s errors at the rule: %s" % (kind, next(viol.each()))
        at = near(at_rule(), box, 1)
        if not at or sorted({ep.distance() for ep in at}) != [value]:
            return "the tab's %s is not %d nm" % (noun, value)
    return ""


def check_space(R0, R, rule, target, box):
    """'' when R (R0 with the tab) has exactly the intended gap at the tab, else why not."""
    k = db()
    if R.count() != R0.count():
        return "the tab joined two polygons"
    before = R0.space_check(rule, False, k.Metrics.Euclidian).count()
    viol = R.space_check(rule, False, k.Metrics.Euclidian)
    if before:
        return "the good cell already has %d space errors" % before
    return judge(viol, lambda: R.space_check(rule + 1, False, k.Metrics.Euclidian), rule, target, box, rule,
                 "space", "gap")


def check_width(R0, R, rule, w, space_rule, box):
    k = db()
    if R.count() != R0.count():
        return "the tab joined two polygons"
    if R0.width_check(rule, False, k.Metrics.Euclidian).count():
        return "the good cell already has width errors"
    if not R.space_check(space_rule, False, k.Metrics.Euclidian).is_empty():
        return "the tab is closer than the space rule to a shape"
    viol = R.width_check(rule, False, k.Metrics.Euclidian)
    return judge(viol, lambda: R.width_check(rule + 1, False, k.Metrics.Euclidian), rule, w, box, 1,
                 "width", "width")


def reach(R, box, direction, far=2000):
    """Distance from a side of box to the edge of R, over the box's span (far when R does not end)."""
    k = db()
    x0, y0, x1, y1 = box.left, box.bottom, box.right, box.top
    strip = {"up": k.Box(x0, y1, x1, y1 + far), "down": k.Box(x0, y0 - far, x1, y0),
             "right": k.Box(x1, y0, x1 + far, y1), "left": k.Box(x0 - far, y0, x0, y1)}[direction]
    out = k.Region(strip) - R
    if out.is_empty():
        return far
    bb = [p.bbox() for p in out.each()]
    return {"up": min(b.bottom for b in bb) - y1, "down": y0 - max(b.top for b in bb),
            "right": min(b.left for b in bb) - x1, "left": x0 - max(b.right for b in bb)}[direction]


STEP = {"up": (0, 1), "down": (0, -1), "right": (1, 0), "left": (-1, 0)}


def cont_enclosure(R0act, Ract, Rcont0, Rcont, rule, value, moved):
    """'' when the Activ enclosure of Cont is at the rule everywhere but at the moved Cont, where it is
    exactly `value` (under the rule: flagged there only; at the rule: clean)."""
    k = db()
    if Rcont0.enclosed_check(R0act, rule, False, k.Metrics.Euclidian).count():
        return "the good cell already has Activ enclosure errors of Cont"
    viol = Rcont.enclosed_check(Ract, rule, False, k.Metrics.Euclidian)
    if value < rule:
        if viol.is_empty():
            return "no enclosure under the rule after the move"
        far = [ep for ep in viol.each() if not ep.bbox().touches(moved.enlarged(1, 1))]
        if far:
            return "enclosure errors away from the moved Cont: %s" % far[0]
        got = sorted({ep.distance() for ep in viol.each()})
        if got != [value]:
            return "enclosure(s) %s nm, want %d" % (got, value)
    else:
        if not viol.is_empty():
            return "enclosure errors at the rule: %s" % next(viol.each())
        at = near(Rcont.enclosed_check(Ract, rule + 1, False, k.Metrics.Euclidian), moved, 1)
        if not at or value not in {ep.distance() for ep in at}:
            return "the moved Cont's enclosure is not %d nm" % value
    return ""


# ----------------------------------------------------------------------------------------------- cases
def layers(ly, c):
    return {n: region(ly, c, n) for n in ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell")}


def make_space(ly, c, case, L, g):
    layer, rule = case["layer"], cl.rule_value_nm(case["rule"])
    target = rule + case["offset"]
    tried = 0
    for box, gap in space_candidates(L, layer, target, g):
        if not keepout_ok(layer, box, L):
            continue
        tried += 1
        R = (L[layer] + db().Region(box)).merged()
        if check_space(L[layer], R, rule, target, box):
            continue
        add_box(ly, c, layer, box)
        return box, "%s: %s tab %s grown toward the facing %s, gap %d nm -> %d nm (%s = %d nm)" % (
            BUG, layer, box, layer, gap, target, case["rule"], rule)
    raise CaseError("no pair of facing %s edges (gap over %d nm, run %d nm, clear of the other layers) "
                    "takes a tab to a gap of %d nm (%d candidates checked)" % (layer, target, TAB, target, tried))


SPACE_RULE = {"Metal1": "M1_b", "GatPoly": "Gat_b", "Activ": "Act_b"}


def make_width(ly, c, case, L, g):
    layer, rule = case["layer"], cl.rule_value_nm(case["rule"])
    w = rule + case["offset"]
    srule = cl.rule_value_nm(SPACE_RULE[layer])
    pr = cl.pr_boundary(ly, c)
    for box in width_candidates(L, layer, w, g):
        if not pr.contains(box.p1) or not pr.contains(box.p2):
            continue
        if not keepout_ok(layer, box, L):
            continue
        R = (L[layer] + db().Region(box)).merged()
        if check_width(L[layer], R, rule, w, srule, box):
            continue
        add_box(ly, c, layer, box)
        return box, "%s: %s tab %s, %d nm wide, %d nm into free space (%s = %d nm)" % (
            BUG, layer, box, w, WIDTH_TAB_LEN, case["rule"], rule)
    raise CaseError("no %s edge takes a tab %d nm wide into free space clear of the other layers" % (layer, w))


def make_enclosure(ly, c, case, L, g):
    k = db()
    rule = cl.rule_value_nm(case["rule"])
    value = rule + case["offset"]
    lc = ly.layer(*cl.LAYERS["Cont"])
    act, poly, m1, psd = L["Activ"], L["GatPoly"], L["Metal1"], L["pSD"]
    shapes = [s for s in c.shapes(lc).each() if s.is_box() or s.is_polygon()]
    cands = []
    for s in shapes:
        b = s.bbox()
        if not (k.Region(b) - act).is_empty() or not (k.Region(b) & poly).is_empty():
            continue  # a Cont on GatPoly, or not inside Activ
        for d in ("up", "down", "right", "left"):
            e = reach(act, b, d)
            if e < value + g or e >= 2000:
                continue
            cands.append((e, (b.left, b.bottom), d, s))
    cands.sort(key=lambda t: (t[0], t[1], t[2]))
    conts = k.Region([s.bbox() for s in shapes])
    for e, _, d, s in cands:
        b = s.bbox()
        shift = e - value
        dx, dy = STEP[d][0] * shift, STEP[d][1] * shift
        nb = b.moved(dx, dy)
        others = conts - k.Region(b)
        if touches(poly, nb, CONT_TO_POLY) or touches(others, nb, CONT_TO_CONT):
            continue
        if not (k.Region(nb) - m1).is_empty():
            continue
        if any(reach(m1, nb, q) < min(reach(m1, b, q), CONT_M1_KEEP) for q in STEP):
            continue
        if not one_side(psd, nb, WELL_MARGIN["pSD"]):
            continue
        Rc = (others + k.Region(nb)).merged()
        if cont_enclosure(act, act, conts, Rc, rule, value, nb):
            continue
        c.shapes(lc).erase(s)
        c.shapes(lc).insert(nb)
        return nb, "%s: Cont %s moved %s by %d nm: Activ enclosure %d nm -> %d nm on that side (%s = %d nm)" % (
            BUG, b, d, shift, e, value, case["rule"], rule)
    raise CaseError("no Cont on Activ can move toward an Activ edge to an enclosure of %d nm keeping its "
                    "Metal1, GatPoly and Cont neighbours' rules" % value)


def verify_written(path, case, box):
    """Measure the change again on the written file: under the rule, the layer's check flags the change
    only, with exactly the value; at the rule, it flags nothing and the change measures the rule."""
    k = db()
    ly, c = load(path, case["cell"])
    L = layers(ly, c)
    rule = cl.rule_value_nm(case["rule"])
    value = rule + case["offset"]
    layer = case["layer"]
    E = k.Metrics.Euclidian
    check = {"space": lambda d: L[layer].space_check(d, False, E),
             "width": lambda d: L[layer].width_check(d, False, E),
             "enclosure": lambda d: L["Cont"].enclosed_check(L["Activ"], d, False, E)}[case["kind"]]
    viol = check(rule)
    if value < rule:
        far = [ep for ep in viol.each() if not ep.bbox().touches(box.enlarged(rule, rule))]
        got = sorted({ep.distance() for ep in viol.each()})
        if far or got != [value]:
            raise CaseError("the written copy measures %s nm under the rule (%d away from the change), want %d "
                            "at the change only" % (got, len(far), value))
    else:
        got = sorted({ep.distance() for ep in near(check(rule + 1), box, 1)})
        if not viol.is_empty() or not got or got[0] != value:
            raise CaseError("the written copy has %d errors at the rule and measures %s nm at the change, want %d"
                            % (viol.count(), got, value))


def write_gds(ly, out):
    k = db()
    opts = k.SaveLayoutOptions()
    opts.format = "GDS2"
    tmp = out + ".tmp"
    ly.write(tmp, opts)
    return tmp


def row_text(case, what):
    if case["kind"] in ("space", "width", "enclosure"):
        limit = cl.rule_value_nm(case["rule"])
        value = str(limit + case["offset"])
        limit = str(limit)
    else:
        limit = value = "-"
    return "\t".join([case["name"], case["cell"], case["layer"], case["kind"], case["rule"], limit, value,
                      case["offset_nm"], case["expect"], what]) + "\n"


def write_text(path, text):
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, path)


def make(a):
    cases = {c["name"]: c for c in read_cases(a.cases)}
    if a.name not in cases:
        raise SystemExit("drc case %s: not in %s" % (a.name, a.cases))
    case = cases[a.name]
    out = a.out
    if not os.path.abspath(out).startswith(os.path.abspath("build") + os.sep):
        raise SystemExit("drc case %s: %s is outside build/ (a damaged copy is a build product)" % (a.name, out))
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    side = os.path.splitext(out)[0] + ".tsv"
    for p in (out, side):
        if os.path.exists(p):
            os.remove(p)
    good = os.path.join(a.gds_dir, case["cell"] + ".gds")
    if case["kind"] == "missing":
        write_text(side, "\t".join(TABLE) + "\n" + row_text(case, "no file: the batch is given %s, never made" % out))
        print("drc case %s: %s is not made (missing input)" % (a.name, out))
        return 0
    if not os.path.exists(good):
        raise SystemExit("drc case %s: the good cell %s is missing" % (a.name, good))
    if case["kind"] == "truncated":
        data = open(good, "rb").read()
        tmp = out + ".tmp"
        with open(tmp, "wb") as f:
            f.write(data[: len(data) // 2])
        what = "%s: the first %d of the %d bytes of %s" % (BUG, len(data) // 2, len(data), good)
    else:
        g = grid_nm()
        if case["offset"] % g:
            raise SystemExit("%s:%d: offset_nm %d is off the %d nm grid" % (a.cases, case["line"], case["offset"], g))
        try:
            ly, c = load(good, case["cell"])
            L = layers(ly, c)
            fn = {"space": make_space, "width": make_width, "enclosure": make_enclosure}[case["kind"]]
            box, what = fn(ly, c, case, L, g)
            tmp = write_gds(ly, out)
            try:
                verify_written(tmp, case, box)
            except CaseError:
                os.remove(tmp)
                raise
        except CaseError as e:
            raise SystemExit("drc case %s (%s %s, %s): %s" % (a.name, case["cell"], case["layer"], case["kind"], e))
    os.replace(tmp, out)
    write_text(side, "\t".join(TABLE) + "\n" + row_text(case, what))
    print("drc case %s: %s -> %s: %s" % (a.name, good, out, what))
    return 0


LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>a kit report written by drc_cases.py for the batch's judgement</description>
 <top-cell>drc_batch</top-cell>
 <categories>
  <category><name>M1.b</name><description>M1.b</description></category>
 </categories>
 <cells>
  <cell><name>drc_batch</name></cell>
 </cells>
 <items>
%s </items>
</report-database>
"""
ITEM = """  <item>
   <category>'M1.b'</category>
   <cell>drc_batch</cell>
   <values>
    <value>%s</value>
   </values>
  </item>
"""


def judged(drc, d, tag, text, items, regions, gap):
    """Run drc.judge on a report with `text` in folder d/tag; {layout name: passed}."""
    w = os.path.join(d, tag)
    os.makedirs(w, exist_ok=True)
    lyrdb = os.path.join(w, "drc_batch_full.lyrdb")
    write_text(lyrdb, text)
    old_reports, old_env = cl.REPORTS, os.environ.get("EVF_RESULTS")
    cl.REPORTS = os.path.join(w, "reports")
    os.environ["EVF_RESULTS"] = os.path.join(w, "results")
    try:
        drc.judge(tag, items, regions, gap, {}, 0, 0.0, [lyrdb], [], "drc")
    finally:
        cl.REPORTS = old_reports
        if old_env is None:
            del os.environ["EVF_RESULTS"]
        else:
            os.environ["EVF_RESULTS"] = old_env
    out = {}
    for name, _, _, _ in items:
        r = os.path.join(w, "results", "drc", name + ".res")
        out[name] = os.path.exists(r) and open(r).read().startswith("pass\t")
    return out


def report_case(a):
    """A report-* case: the batch's judgement given a damaged kit report must fail every layout."""
    import drc  # the product's batch judgement, flow/klayout/drc.py
    cases = {c["name"]: c for c in read_cases(a.cases)}
    case = cases.get(a.name)
    if case is None or not case["kind"].startswith("report-"):
        raise SystemExit("drc case %s: not a report-* case of %s" % (a.name, a.cases))
    d = a.dir
    if not os.path.abspath(d).startswith(os.path.abspath("build") + os.sep):
        raise SystemExit("drc case %s: %s is outside build/" % (a.name, d))
    os.makedirs(d, exist_ok=True)
    good = os.path.join(a.gds_dir, case["cell"] + ".gds")
    items = [("first", good, case["cell"], None), ("second", good, case["cell"], None)]
    regions, gap, bad = drc.build_batch([(n, g, t) for n, g, t, _ in items], os.path.join(d, "batch.gds"))
    lines = ["# %s: %s; two copies of %s side by side (%s)" % (a.name, BUG, good, bad or "both read")]
    ok = not bad and len(regions) == 2
    if ok:
        r = regions["first"]
        x, y = (r.left + r.right) / 2000.0, (r.bottom + r.top) / 2000.0
        one = ITEM % ("edge-pair: (%.3f,%.3f;%.3f,%.3f)/(%.3f,%.3f;%.3f,%.3f)" % (x, y, x, y + 0.2, x + 0.175, y, x + 0.175, y + 0.2))
        full = LYRDB % one
        variants = [("empty-report", LYRDB % "", {"first": True, "second": True}),
                    ("one-marker", full, {"first": False, "second": True})]
        if case["kind"] == "report-truncated":
            variants.append(("damaged", full[: len(full) // 2], {"first": False, "second": False}))
        else:
            variants.append(("damaged", LYRDB % (ITEM % "edge-pair: no position here"), {"first": False, "second": False}))
        for tag, text, want in variants:
            got = judged(drc, d, tag, text, items, regions, gap)
            good_here = got == want
            ok = ok and good_here
            lines.append("%s\t%s\twant %s\tgot %s" % (tag, "as expected" if good_here else "NOT as expected",
                                                     " ".join("%s:%s" % (n, "pass" if want[n] else "fail") for n in sorted(want)),
                                                     " ".join("%s:%s" % (n, "pass" if got[n] else "fail") for n in sorted(got))))
    report = os.path.join(d, "report.txt")
    write_text(report, "\n".join(lines) + "\n")
    cl.write_row("drc-case", a.name, [case["expect"], "every layout failed" if ok else "see report",
                                      "damaged kit report (%s)" % case["kind"]], ok)
    cl.result("drc-case", a.name, ok, report)
    return 0


def table(a):
    text = "\t".join(TABLE) + "\n"
    d = os.path.dirname(a.out) or "."
    for case in read_cases(a.cases):
        side = os.path.join(d, case["name"] + ".tsv")
        what = "not made"
        if case["kind"] == "missing":
            what = "no file: the batch is given %s, which is never made" % os.path.join(d, case["name"] + ".gds")
        elif case["kind"].startswith("report-"):
            what = "no copy: the batch's judgement given a damaged kit report (drc_cases.py report)"
        elif os.path.exists(side):
            rows = open(side).read().splitlines()
            if len(rows) == 2:
                what = rows[1].split("\t")[-1]
        text += row_text(case, what)
    write_text(a.out, text)
    print("drc cases: %s" % a.out)
    return 0


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    m = sub.add_parser("make")
    m.add_argument("name")
    m.add_argument("out")
    m.add_argument("--cases", default=CASES)
    m.add_argument("--gds-dir", default="build/gds")
    r = sub.add_parser("report")
    r.add_argument("name")
    r.add_argument("dir")
    r.add_argument("--cases", default=CASES)
    r.add_argument("--gds-dir", default="build/gds")
    t = sub.add_parser("table")
    t.add_argument("out")
    t.add_argument("--cases", default=CASES)
    a = ap.parse_args()
    return {"make": make, "report": report_case, "table": table}[a.cmd](a)


if __name__ == "__main__":
    sys.exit(main())
