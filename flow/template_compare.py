#!/usr/bin/env python3
"""The row template check's comparison (mk/checks.mk template-check): the committed template against the one
measured from the kit again by flow/klayout/measure_row.py, byte for byte.

usage: template_compare.py COMMITTED.toml MEASURED.toml
Prints a unified diff when they differ (exit 1). Either file missing, or the committed one not TOML (a cut or
garbled file), is an error naming the file (and line): exit 2. Exit 0 when they are equal.
"""
import difflib
import sys
import tomllib


def die(msg):
    print("template_compare: " + msg, file=sys.stderr)
    sys.exit(2)


def read(path):
    try:
        with open(path, "rb") as f:
            b = f.read()
    except OSError as e:
        die("%s: %s" % (path, e.strerror or e))
    try:
        t = b.decode()
    except UnicodeDecodeError as e:
        die("%s: not text: %s" % (path, e))
    try:
        tomllib.loads(t)
    except tomllib.TOMLDecodeError as e:
        # the message carries "(at line N, column M)"
        die("%s: not TOML: %s" % (path, e))
    if not t.strip():
        die("%s: empty" % path)
    return t


def main():
    if len(sys.argv) != 3:
        die("usage: template_compare.py COMMITTED.toml MEASURED.toml")
    committed, measured = sys.argv[1:]
    a, b = read(committed), read(measured)
    if a == b:
        print("template_compare: %s equals %s" % (committed, measured))
        return 0
    sys.stdout.writelines(difflib.unified_diff(a.splitlines(True), b.splitlines(True), committed, measured))
    print("template_compare: %s differs from the kit measurement %s" % (committed, measured))
    return 1


if __name__ == "__main__":
    sys.exit(main())
