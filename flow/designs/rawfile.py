"""The vectors of an ngspice raw file (one real transient plot, binary or ascii), by lower-case name: the
block transients' reader (flow/designs/prbs7_tran.py, ser8div_tran.py)."""
import array
import sys


def read(path):
    with open(path, "rb") as f:
        data = f.read()
    names, npts, pos, line = [], 0, 0, ""
    while True:
        eol = data.index(b"\n", pos)
        line = data[pos:eol].decode()
        pos = eol + 1
        if line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            while True:
                eol = data.index(b"\n", pos)
                w = data[pos:eol].decode().split()
                if not w or not w[0].isdigit():
                    break
                names.append(w[1].lower())
                pos = eol + 1
        elif line.startswith(("Binary:", "Values:")):
            break
    nv = len(names)
    if line.startswith("Binary:"):
        a = array.array("d")
        a.frombytes(data[pos:pos + 8 * nv * npts])
        if sys.byteorder != "little":
            a.byteswap()
        vals = a.tolist()
    else:   # ascii: "index value" then one value per line per point
        w = data[pos:].decode().split()
        vals = [float(x) for k in range(npts) for x in w[k * (nv + 1) + 1:(k + 1) * (nv + 1)]]
    return {n: vals[i::nv][:npts] for i, n in enumerate(names)}
