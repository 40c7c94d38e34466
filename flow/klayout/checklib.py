"""Shared helpers of the evalflop check scripts (KLayout Python, run with $PYTHON_EXE from the repo root)."""
import fcntl
import glob
import os
import subprocess
import xml.etree.ElementTree as ET

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KIT_GDS = os.path.join(KIT, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
RUN_DRC = os.path.join(KIT, "libs.tech/klayout/tech/drc/run_drc.py")
RUN_LVS = os.path.join(KIT, "libs.tech/klayout/tech/lvs/run_lvs.py")
RULE_JSON = os.path.join(KIT, "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
REPORTS = "build/reports"

# kit layer numbers (GDS layer, datatype), as in notes/conventions.md and the kit's sg13g2.lyp
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
          "Metal1.text": (8, 25), "pSD": (14, 0), "NWell": (31, 0), "Via1": (19, 0), "Metal2": (10, 0),
          "prBoundary": (189, 4)}


def result(check, item, ok, report):
    """Record one result line through flow/result.sh."""
    subprocess.run(["bash", "flow/result.sh", check, item, "pass" if ok else "fail", report], check=True)
    print("%-5s %s %s  (%s)" % ("PASS" if ok else "FAIL", check, item, report))


HEADERS = {"drc": "name\terrors\trules\tstatus", "lvs": "name\tresult\tdetail\tstatus",
           "xor": "name\tresult\tdetail\tstatus", "damage": "name\tresult\tdetail\tstatus",
           "lvs-case": "name\tresult\tdetail\tstatus",
           "drc-case": "name\texpect\tgot\tdetail\tstatus"}


def row_path(table, name):
    return os.path.join(REPORTS, table, name + ".row")


def clear_row(table, name):
    """Called when a check starts, so that a stale row never stands in for this run's result."""
    try:
        os.remove(row_path(table, name))
    except FileNotFoundError:
        pass


def write_row(table, name, fields, ok):
    """One row per layout: build/reports/<table>/<name>.row (assembled into <table>.tsv by report.py)."""
    os.makedirs(os.path.join(REPORTS, table), exist_ok=True)
    with open(row_path(table, name), "w") as f:
        f.write("\t".join([name] + [str(x) for x in fields] + ["pass" if ok else "fail"]) + "\n")


def lyrdb_counts(path):
    """{category: item count} of one KLayout report database."""
    root = ET.parse(path).getroot()
    counts = {}
    items = root.find("items")
    if items is None:
        return counts
    for it in items.findall("item"):
        cat = (it.findtext("category") or "?").strip().strip("'")
        counts[cat] = counts.get(cat, 0) + 1
    return counts


def rule_value_nm(name):
    """A rule value from the kit's rule JSON (um) as integer nm, e.g. rule_value_nm("M1_b") -> 180."""
    import json
    v = json.load(open(RULE_JSON))["drc_rules"][name]
    return int(round(float(v) * 1000))


def load_flat(gds, top=None):
    """Read a GDS; return (layout, top cell) with the top cell flattened."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    c = ly.cell(top) if top else ly.top_cell()
    if c is None:
        raise SystemExit("%s: no cell %s" % (gds, top))
    return ly, c


def pr_boundary(ly, cell):
    import klayout.db as db
    li = ly.find_layer(*LAYERS["prBoundary"])
    r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
    return r.bbox() if not r.is_empty() else cell.bbox()
