#!/usr/bin/env python3
"""Deliberate test bugs for the LVS gate: damaged copies of a good cell's CDL or GDS, each with ONE change,
written under build/ only, that the cell LVS (flow/klayout/lvs.py) must catch; and their just-inside twins,
made by the same transform with the change set to the limit, that it must pass.

The LVS setup's W/L tolerance is the kit deck's: it sets no parameter tolerance for sg13_lv_nmos or
sg13_lv_pmos (tests/cases/lvs/deck_tolerance.py reads it), so a device's W and L must be equal. The grid is
5 nm: a past copy is one step off, a twin 0 nm off (the same value written again).

usage (run with $PYTHON_EXE from the repository root):
  lvs_cases.py cdl-param CDL CELL DEVICE w|l DELTA_NM OUT
      the device's w= (or l=) rewritten in nm as its value + DELTA_NM (0: the same value in other units)
  lvs_cases.py cdl-ports CDL CELL "P1 P2 ..." OUT
      the .subckt line rewritten with the ports in the given order (a '+' line for the last two); the body
      is unchanged
  lvs_cases.py cdl-extra CDL CELL "LINE" OUT
      one device line added before .ENDS
  lvs_cases.py gds-gate-w GDS CELL DELTA_NM OUT
      the Activ edge at one gate's end moved out by DELTA_NM along its whole length (W + DELTA_NM for that
      device alone)
  lvs_cases.py gds-gate-l GDS CELL DELTA_NM OUT
      one gate's GatPoly widened by DELTA_NM over its Activ and end caps (L + DELTA_NM for that device alone)
  lvs_cases.py gds-short GDS CELL GAP_NM OUT
      the Metal1 shape nearest the VDD rail grown toward the rail until the gap is GAP_NM (0: the two nets
      touch, a short; 5: one grid step apart)
  lvs_cases.py gds-extra GDS CELL GAP_NM OUT
      a lone Activ rectangle added below the cell's VSS rail, crossed by a GatPoly stripe (GAP_NM 0: an
      extra sg13_lv_nmos) or stopping GAP_NM short of it (no device)
Each prints what it changed; a transform that cannot find its feature stops (exit 2) naming the case and
writes nothing. The output is written to OUT.tmp and renamed.
"""
import os
import re
import sys

BUG = "a deliberate test bug (an LVS gate case)"


def fail(msg):
    sys.stderr.write("lvs_cases.py: %s\n" % msg)
    sys.exit(2)


def write(out, text=None, layout=None):
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    tmp = out + ".tmp"
    if text is not None:
        with open(tmp, "w") as f:
            f.write(text)
    else:
        layout.write(tmp, _gds_opts())
    os.replace(tmp, out)


def _gds_opts():
    import klayout.db as db
    o = db.SaveLayoutOptions()
    o.format = "GDS2"
    return o


# ---------------------------------------------------------------------------------------------- CDL side
UNIT = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}


def si_nm(text, where):
    m = re.fullmatch(r"([0-9.]+(?:[eE][-+]?\d+)?)([unpm]?)", text)
    if not m:
        fail("%s: cannot read the value %r" % (where, text))
    return int(round(float(m.group(1)) * UNIT[m.group(2)] * 1e9))


def cdl_param(cdl, cell, dev, param, delta, out):
    lines = open(cdl).read().split("\n")
    hit = None
    for i, l in enumerate(lines):
        t = l.split()
        if t and t[0] == dev:
            hit = i
    if hit is None:
        fail("cdl-param: no device %s in %s" % (dev, cdl))
    pat = re.compile(r"(?i)\b%s=(\S+)" % param)
    m = pat.search(lines[hit])
    if not m:
        fail("cdl-param: %s:%d has no %s=" % (cdl, hit + 1, param))
    old = si_nm(m.group(1), "%s:%d" % (cdl, hit + 1))
    new = old + delta
    lines[hit] = lines[hit][:m.start()] + "%s=%dn" % (param, new) + lines[hit][m.end():]
    head = "* %s: %s %s %s %d nm -> %d nm (%+d nm)\n" % (BUG, dev, param, m.group(1), old, new, delta)
    write(out, head + "\n".join(lines))
    print("%s %s: %s=%s (%d nm) -> %dn" % (cell, dev, param, m.group(1), old, new))


def cdl_ports(cdl, cell, order, out):
    text = open(cdl).read()
    lines = text.split("\n")
    order = order.split()
    for i, l in enumerate(lines):
        t = l.split()
        if len(t) >= 2 and t[0].upper() == ".SUBCKT" and t[1] == cell:
            if i + 1 < len(lines) and lines[i + 1].startswith("+"):
                fail("cdl-ports: %s:%d continues on the next line; not handled" % (cdl, i + 1))
            ports = [p for p in t[2:] if "=" not in p]
            if sorted(ports) != sorted(order):
                fail("cdl-ports: order %s is not a permutation of %s (%s:%d)" % (order, ports, cdl, i + 1))
            lines[i] = "%s %s %s\n+ %s" % (t[0], cell, " ".join(order[:-2]), " ".join(order[-2:]))
            head = "* %s: the .subckt ports %s written as %s\n" % (BUG, " ".join(ports), " ".join(order))
            write(out, head + "\n".join(lines))
            print("%s: ports %s -> %s" % (cell, " ".join(ports), " ".join(order)))
            return
    fail("cdl-ports: no .SUBCKT %s in %s" % (cell, cdl))


def cdl_extra(cdl, cell, line, out):
    lines = open(cdl).read().split("\n")
    for i, l in enumerate(lines):
        if l.strip().upper() == ".ENDS":
            lines.insert(i, line)
            head = "* %s: one device more: %s\n" % (BUG, line)
            write(out, head + "\n".join(lines))
            print("%s: added %s" % (cell, line))
            return
    fail("cdl-extra: no .ENDS in %s" % cdl)


# ---------------------------------------------------------------------------------------------- GDS side
def load(gds, cell):
    import klayout.db as db
    ly = db.Layout()
    try:
        ly.read(gds)
    except Exception as e:  # noqa: BLE001 - any read error stops the case
        fail("%s: cannot read (%s)" % (gds, str(e).splitlines()[0]))
    c = ly.cell(cell)
    if c is None:
        fail("%s: no cell %s" % (gds, cell))
    c.flatten(True)
    return ly, c


def rule_nm(name):
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "../../../flow/klayout"))
    import checklib as cl
    return cl.rule_value_nm(name)


def region(ly, c, layer):
    import klayout.db as db
    return db.Region(c.shapes(ly.layer(*layer))).merged()


ACT, POLY, CONT, M1 = (1, 0), (5, 0), (6, 0), (8, 0)


def local_rules(ly, c):
    """Kit rules a gate change can reach, checked with KLayout regions to choose the gate: Activ width and
    space, GatPoly width and space, Cont to gate space. The copies also ride in the kit DRC batch, which
    must find them clean. Returns the set of violation edge pairs."""
    act, poly, cont = region(ly, c, ACT), region(ly, c, POLY), region(ly, c, CONT)
    out = set()
    for tag, ep in (("Act.a", act.width_check(rule_nm("Act_a"))), ("Act.b", act.space_check(rule_nm("Act_b"))),
                    ("Gat.a", poly.width_check(rule_nm("Gat_a"))), ("Gat.b", poly.space_check(rule_nm("Gat_b"))),
                    ("Cnt.f", cont.separation_check(poly & act, rule_nm("Cnt_f")))):
        for e in ep.each():
            out.add((tag, str(e)))
    return out


def gates(ly, c):
    return sorted((p.bbox() for p in (region(ly, c, POLY) & region(ly, c, ACT)).each()),
                  key=lambda b: (b.left, b.bottom))


def gds_gate(gds, cell, delta, out, what):
    import klayout.db as db
    ly, c = load(gds, cell)
    poly, act = region(ly, c, POLY), region(ly, c, ACT)
    before = local_rules(ly, c)
    layer = ACT if what == "w" else POLY
    probe = max(delta, 5)
    all_gates = gates(ly, c)
    for g in all_gates:
        if what == "w":
            # the whole top edge of the gate's Activ raised one step, from end to end of that edge, where
            # the gate is the only one on it (its source and drain keep their length) and its GatPoly goes
            # on upward (no end cap shortened)
            edges = [e for e in act.edges().each() if e.dy() == 0 and e.p1.y == g.top
                     and min(e.p1.x, e.p2.x) <= g.left and max(e.p1.x, e.p2.x) >= g.right]
            if len(edges) != 1:
                continue
            x0, x1 = sorted((edges[0].p1.x, edges[0].p2.x))
            if any(o != g and o.top == g.top and o.right > x0 and o.left < x1 for o in all_gates):
                continue
            box = db.Box(x0, g.top, x1, g.top + delta)
            pb = db.Box(x0, g.top, x1, g.top + probe)
            beyond = db.Region(db.Box(g.left, g.top, g.right, g.top + rule_nm("Gat_c") + probe))
            if not (beyond - poly).is_empty():
                continue
        else:
            # GatPoly one step wider on the gate's right side, over its Activ and the end cap beyond it on
            # both sides (the end cap keeps its length across the widened gate)
            cap = rule_nm("Gat_c")
            box = db.Box(g.right, g.bottom - cap, g.right + delta, g.top + cap)
            pb = db.Box(g.right, g.bottom - cap, g.right + probe, g.top + cap)
        # the probe (one step even for the 0 nm twin, so both pick the same gate) on a copy
        trial_ly = ly.dup()
        tc = trial_ly.cell(cell)
        tc.shapes(trial_ly.layer(*layer)).insert(pb)
        if local_rules(trial_ly, tc) - before:
            continue
        tg = [b for b in gates(trial_ly, tc) if b.overlaps(g)]
        if len(tg) != 1:
            continue
        if box.width() > 0 and box.height() > 0:
            c.shapes(ly.layer(*layer)).insert(box)
        ng = [b for b in gates(ly, c) if b.overlaps(g)]
        got = (ng[0].height() - g.height()) if what == "w" else (ng[0].width() - g.width())
        if got != delta:
            fail("gds-gate-%s: the gate at %s changed by %d nm, not %d" % (what, g, got, delta))
        write(out, layout=ly)
        print("%s: %s; gate %s -> %s (%s %+d nm); no new Activ/GatPoly/Cont rule violation" % (
            cell, BUG, g, ng[0], what.upper(), delta))
        return
    fail("gds-gate-%s: no gate of %s can take %+d nm without another rule" % (what, cell, delta))


def gds_short(gds, cell, gap, out):
    import klayout.db as db
    ly, c = load(gds, cell)
    li = ly.layer(*M1)
    m1 = db.Region(c.shapes(li)).merged()
    vdd = []
    for t in c.shapes(ly.layer(8, 25)).each():
        if t.is_text() and t.text.string == "VDD":
            at = db.Region(db.Box(t.text.x - 1, t.text.y - 1, t.text.x + 1, t.text.y + 1))
            vdd = list(m1.interacting(at).each())
    if not vdd:
        fail("gds-short: no Metal1 shape under the VDD text of %s" % cell)
    rail = vdd[0]
    rb = db.Region(rail)
    best = None
    for q in m1.each():
        if db.Region(q).interacting(rb).count():
            continue
        dist = [ep for ep in db.Region(q).separation_check(rb, 10000, False, db.Metrics.Projection).each()
                if ep.first.dy() == 0 and ep.second.dy() == 0]
        for ep in dist:
            if best is None or ep.distance() < best[0]:
                best = (ep.distance(), q, ep)
    if best is None:
        fail("gds-short: no Metal1 shape faces the VDD rail of %s with a horizontal edge" % cell)
    g, q, ep = best
    e1 = ep.first
    x0, x1 = sorted((e1.p1.x, e1.p2.x))
    y = e1.p1.y
    grow = g - gap
    box = db.Box(x0, y, x1, y + grow)
    c.shapes(li).insert(box)
    new = db.Region(c.shapes(li)).merged()
    joined = new.count() == m1.count() - 1
    if (gap == 0) != joined:
        fail("gds-short: growing by %d nm %s the rail" % (grow, "does not touch" if gap == 0 else "touches"))
    write(out, layout=ly)
    print("%s: %s; Metal1 %s grown by %d nm toward the VDD rail: gap %d nm -> %d nm%s" % (
        cell, BUG, q.bbox(), grow, g, gap, " (a short)" if gap == 0 else ""))


def gds_extra(gds, cell, gap, out):
    import klayout.db as db
    ly, c = load(gds, cell)
    bb = c.bbox()
    # an Activ rectangle 1 um below the cell, W 420 nm x 600 nm of diffusion, outside every NWell and pSD
    ax0, ay1 = bb.left + 1000, bb.bottom - 1000
    act = db.Box(ax0, ay1 - 420, ax0 + 600, ay1)
    c.shapes(ly.layer(*ACT)).insert(act)
    px = ax0 + 235
    top = ay1 + rule_nm("Gat_c")
    bottom = (act.bottom - rule_nm("Gat_c")) if gap == 0 else (act.top + gap)
    c.shapes(ly.layer(*POLY)).insert(db.Box(px, bottom, px + 130, top))
    write(out, layout=ly)
    print("%s: %s; Activ %s added below the cell, GatPoly %s %s" % (
        cell, BUG, act, db.Box(px, bottom, px + 130, top),
        "crossing it (an extra sg13_lv_nmos, W 420 nm L 130 nm)" if gap == 0 else "stopping %d nm short of it" % gap))


def main():
    a = sys.argv[1:]
    if not a:
        fail("usage: see the docstring")
    k = a[0]
    try:
        if k == "cdl-param":
            cdl_param(a[1], a[2], a[3], a[4], int(a[5]), a[6])
        elif k == "cdl-ports":
            cdl_ports(a[1], a[2], a[3], a[4])
        elif k == "cdl-extra":
            cdl_extra(a[1], a[2], a[3], a[4])
        elif k in ("gds-gate-w", "gds-gate-l"):
            gds_gate(a[1], a[2], int(a[3]), a[4], k[-1])
        elif k == "gds-short":
            gds_short(a[1], a[2], int(a[3]), a[4])
        elif k == "gds-extra":
            gds_extra(a[1], a[2], int(a[3]), a[4])
        else:
            fail("unknown case kind %s" % k)
    except (IndexError, ValueError) as e:
        fail("%s: bad arguments %s (%s)" % (k, a[1:], e))
    except OSError as e:
        fail("%s: %s" % (k, e))


if __name__ == "__main__":
    main()
