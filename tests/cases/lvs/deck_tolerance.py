#!/usr/bin/env python3
"""Read the LVS setup's W/L tolerance for the MOS devices from the kit's LVS deck and compare it with the
specification ([layout_gate] lvs_mos_w_tolerance_nm, lvs_mos_l_tolerance_nm).

The deck can set a parameter tolerance in two ways: the LVS script's tolerance("DEVICE", "PARAM",
:absolute => A, :relative => R), and a device class's equal_parameters built from
RBA::EqualDeviceParameters::new(PARAM, ABSOLUTE, RELATIVE). Every such statement in every *.lvs file of the
deck is read; one that cannot be read stops the check (exit 2, file and line). A statement applies to the
MOS devices when its device is sg13_lv_nmos/sg13_lv_pmos, or when it sits in a class or method that makes
MOS devices (a name with MOS or Mos in it, or one that calls DeviceClassMOS4Transistor). No statement for
them means no tolerance: W and L must be equal (0 nm). A relative tolerance is written as such and never
equals an absolute one in nm.

usage: deck_tolerance.py [DECK_DIR] [--report OUT]   (default: the kit's libs.tech/klayout/tech/lvs)
exit 0: the deck's W and L tolerances equal the specification's; 1: they differ; 2: the check cannot run.
"""
import glob
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "../../../flow"))
import spec  # noqa: E402

MOS_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
NUM = r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?"


def stop(msg):
    sys.stderr.write("deck_tolerance.py: %s\n" % msg)
    sys.exit(2)


def read_deck(deck):
    files = sorted(glob.glob(os.path.join(deck, "**", "*.lvs"), recursive=True))
    if not files:
        stop("no .lvs file under %s" % deck)
    found = []  # (file, line, scope, device, param, abs_um, rel)
    for f in files:
        cls, meth, mos_here = "", "", False
        for n, line in enumerate(open(f, errors="replace").read().split("\n"), 1):
            code = line.split("#", 1)[0]
            m = re.match(r"\s*(class|def|module)\s+([\w:.]+)(.*)", code)
            if m:
                if m.group(1) == "def":
                    meth, mos_here = m.group(2), False
                else:
                    cls, meth, mos_here = m.group(2) + m.group(3).strip().replace(" ", ""), "", False
            if re.search(r"DeviceClassMOS[34]Transistor", code) and not m:
                mos_here = True
            scope = "%s.%s%s" % (cls or "-", meth or "-", "(MOS)" if mos_here else "")
            if "tolerance(" in code and not re.search(r"\w_tolerance\(", code):
                t = re.search(r"tolerance\(\s*['\"](\w+)['\"]\s*,\s*['\"](\w+)['\"]\s*,(.*)\)", code)
                if not t:
                    stop("%s:%d: a tolerance statement that cannot be read: %s" % (f, n, line.strip()))
                ab = re.search(r":absolute\s*=>\s*(%s)" % NUM, t.group(3))
                rl = re.search(r":relative\s*=>\s*(%s)" % NUM, t.group(3))
                if not ab and not rl:
                    stop("%s:%d: a tolerance without :absolute or :relative: %s" % (f, n, line.strip()))
                found.append((f, n, scope, t.group(1), t.group(2).upper(),
                              float(ab.group(1)) if ab else 0.0, float(rl.group(1)) if rl else 0.0))
            if "EqualDeviceParameters" in code:
                e = re.search(r"EqualDeviceParameters(?:::|\.)new\(\s*(.+?)\s*,\s*(%s)\s*,\s*(%s)\s*\)" % (NUM, NUM), code)
                if not e:
                    stop("%s:%d: an EqualDeviceParameters that cannot be read: %s" % (f, n, line.strip()))
                p = re.search(r"parameter_id\(\s*['\"](\w+)['\"]\s*\)|PARAM_(\w+)", e.group(1))
                if not p:
                    stop("%s:%d: an EqualDeviceParameters whose parameter cannot be read: %s" % (f, n, line.strip()))
                found.append((f, n, scope, "", (p.group(1) or p.group(2)).upper(), float(e.group(2)), float(e.group(3))))
    return files, found


def applies_to_mos(scope, device):
    if device:
        return device in MOS_DEVICES
    return "MOS" in scope.upper()


def main():
    args = [a for a in sys.argv[1:]]
    report = None
    if "--report" in args:
        i = args.index("--report")
        report = args[i + 1]
        del args[i:i + 2]
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech/klayout/tech/lvs")
    deck = args[0] if args else kit
    if not os.path.isdir(deck):
        stop("no LVS deck folder %s" % deck)
    S = spec.load()
    want = {"W": S["layout_gate"]["lvs_mos_w_tolerance_nm"], "L": S["layout_gate"]["lvs_mos_l_tolerance_nm"]}
    files, found = read_deck(deck)
    got = {"W": (0.0, 0.0, []), "L": (0.0, 0.0, [])}
    lines = ["LVS setup tolerance for %s, read from %d deck files" % (" and ".join(MOS_DEVICES), len(files))]
    for f, n, scope, dev, param, ab, rl in found:
        mos = applies_to_mos(scope, dev)
        lines.append("  %s:%d %s %s %s abs %g um rel %g%s" % (os.path.relpath(f, deck), n, scope or "-", dev or "-",
                                                            param, ab, rl, "  <- MOS" if mos else ""))
        if mos and param in got:
            a0, r0, at = got[param]
            got[param] = (max(a0, ab), max(r0, rl), at + ["%s:%d" % (os.path.relpath(f, deck), n)])
    ok = True
    for p in ("W", "L"):
        ab, rl, at = got[p]
        nm = ab * 1000.0
        same = rl == 0.0 and abs(nm - want[p]) < 1e-9
        ok &= same
        lines.append("%s: deck %g nm absolute, %g relative (%s); specification %s nm -> %s" % (
            p, nm, rl, ", ".join(at) or "no statement", want[p], "equal" if same else "DIFFERENT"))
    text = "\n".join(lines) + "\n"
    if report:
        open(report + ".tmp", "w").write(text)
        os.replace(report + ".tmp", report)
    sys.stdout.write(text)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
