#!/usr/bin/env python3
"""Schematic-level sizing benches for the evalflop cells (ngspice, SG13G2 kit models).

Usage: bench.py CELL OUTDIR       runs every bench of one cell, prints a summary, exit 0 = pass

Benches, all on the hand-written CDL in cdl/CELL.cdl (M devices become X calls of the kit's
sg13_lv_nmos/sg13_lv_pmos subcircuits):
  seq    NBITS cycles of the pseudo-random D in stim.txt at CLOCK_MHZ; Q is sampled just before
         every next active edge and compared with the Icarus run of verilog/evalflop.v on the same
         stimulus (verilog/tb/tb_flop.v), and must be full swing (<=10% / >=90% of VDD).
  div2   D = !Q through evf_inv_1; Q must toggle every cycle, full swing.
  dom    DC check of every ratioed / N-MOS-like block (E-TSPC Table 1): the block's devices
         (one pull-up, one pull-down device or series stack) with their gates forced to the
         conducting condition; the output level is compared with
         the threshold of what it drives (see THRESH below); margin must be >= MARGIN_MV.
Merged-logic flops (evf_<t>xor/mux/nand_*, issue 8): seq drives every data input (A B, or
D0 D1 S) with its own stream, stream i = stim.txt rotated by 32*i bits, against the Icarus run
of the cell's model on the same streams (bench written by merged_tb()); div2 closes the loop
through the logic: XOR and NAND with A = Q, B = 1 (Q toggles with no inverter), mux with
S = 1, D1 = !Q through evf_inv_1, D0 = 0.
Corners, bench constants and limits come from spec/evalflop.toml:
Corners (transient): flow.characterised + flow.schematic (tt 1.2 V 25 C, ss 1.08 V 125 C, ff 1.32 V
-40 C, sf/fs 1.08 V 125 C).
Corners (dominance): flow.dominance_required (ss, sf, fs at 1.08 V and 125 C and -40 C) and
flow.dominance_reference (tt 1.2 V 25 C, shown for reference).
"""
import os, re, subprocess, sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, 'flow'))
sys.dont_write_bytecode = True   # no __pycache__ left in the work tree
import spec  # noqa: E402  (spec/evalflop.toml)
import simcount  # noqa: E402  (the gate's simulation count)

KIT = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2')
STIM = os.path.join(ROOT, 'sim/schematic/stim.txt')
_B = spec.get('bench.schematic')
CLOCK_MHZ = float(os.environ.get('EVF_CLOCK_MHZ', _B['clock_mhz']))   # override only for exploration


def _pvt(name):
    """(process, vdd, temp) of a corner of the specification."""
    c = spec.corner(name)
    return (c['process'], c['vdd_v'], c['temp_c'])


# the kit's model section of each process (cornerMOSlv.lib)
MODEL = {c['process']: c['model'] for c in map(spec.corner, spec.load()['corner'])}
# every corner: those the post-layout check covers on the extracted netlists (flow.characterised) and
# the others (flow.schematic). make test runs the latter (EVF_TRAN_CORNERS, mk/models.mk);
# EVF_TRAN_CORNERS=tt,ss,ff,sf,fs runs them all for sizing work.
TRAN_CORNERS = [_pvt(n) for n in spec.flow_corners('characterised') + spec.flow_corners('schematic')]
if os.environ.get('EVF_TRAN_CORNERS'):
    _want = os.environ['EVF_TRAN_CORNERS'].split(',')
    TRAN_CORNERS = [c for c in TRAN_CORNERS if c[0] in _want]
DOM_CORNERS = [_pvt(n) for n in spec.flow_corners('dominance_reference') + spec.flow_corners('dominance_required')]
DOM_REQUIRED = {_pvt(n)[0] for n in spec.flow_corners('dominance_required')}
MARGIN_MV = float(spec.get('limit.dominance_margin_mv'))
TRISE = spec.sec(_B['edge_ps'], 'ps')           # clock and data edges
C_WIRE_FF = _B['c_wire_ff']                     # Q wire load per unit of drive, fF
STEP = spec.num(_B['step_ps']) + 'p'            # transient step (caps ngspice's time step)
VT_CURRENT = _B['vt_current_na'] / 1e9          # constant-current threshold: this x W/L (nA -> A)
# full swing: a 0 within LOW x VDD of VSS, a 1 within (1 - HIGH) x VDD of VDD
RAIL0 = spec.get('threshold.low_pct') / 100
RAIL1 = (100 - spec.get('threshold.high_pct')) / 100

# Ratioed / N-MOS-like blocks: (output net, pull-up device, pull-down device,
#   forced gate nets {net: 0|1}, dominant level 'low'|'high', what the output drives, Table-1 text)
# THRESH kinds: 'vtn'  drives an NMOS that must stay off (holding node / precharged node behind it):
#                      threshold = constant-current Vt of that NMOS (100 nA * W/L at Vds = VDD);
#               'vtp'  drives a PMOS that must stay off: threshold = VDD - |Vt| of that PMOS;
#               'inv'  drives the static output inverter: threshold = its switching point VM.
BLOCKS = {
    'tspcr': [('c', 'MP1', 'MN3', {'b': 0, 'ckb': 1}, 'low', 'vtn',
               'N-MOS-like p-dynamic, ckb=1 (CK=0): output low independently of inputs'),
              ('xn', 'MP2', 'MN4', {'ckb': 0, 'c': 1}, 'low', 'inv',
               'N-MOS-like p-latch, ckb=0 (CK=1): output low if the n-logic conducts')],
    'etspc': [('a', 'MP0', 'MN0', {'CK': 0, 'D': 1}, 'low', 'vtn',
               'N-MOS-like p-latch, CK=0: output low if the n-logic conducts'),
              ('qb', 'MP2', 'MN3', {'y': 0, 'CK': 1}, 'high', 'inv',
               'N-MOS-like n-latch, CK=1: output high if the p-logic conducts')],
    # merged-logic E-TSPC (issue 8): the n-logic of the p-latch is a two-high stack; the worst
    # conducting path (one branch, both devices) is checked against the CK PMOS
    'etspcnand': [('x', 'MP0', ('MN0', 'MN1'), {'CK': 0, 'A': 1, 'B': 1}, 'low', 'vtn',
                   'N-MOS-like NAND p-latch, CK=0: output low if the n-logic (A, B in series) conducts'),
                  ('qb', 'MP2', 'MN4', {'y': 0, 'CK': 1}, 'high', 'inv',
                   'N-MOS-like n-latch, CK=1: output high if the p-logic conducts')],
    'etspcxor': [('x', 'MP2', ('MN2', 'MN3'), {'CK': 0, 'n': 1, 'A': 1}, 'low', 'vtn',
                  'N-MOS-like OAI21 p-latch, CK=0: output low if the n-logic (n, A in series) conducts'),
                 ('qb', 'MP4', 'MN7', {'y': 0, 'CK': 1}, 'high', 'inv',
                  'N-MOS-like n-latch, CK=1: output high if the p-logic conducts')],
    'etspcmux': [('x', 'MP1', ('MN1', 'MN2'), {'CK': 0, 'D1': 1, 'S': 1}, 'low', 'vtn',
                  'N-MOS-like AOI22 p-latch, CK=0: output low if the n-logic (D1, S in series) conducts'),
                 ('qb', 'MP3', 'MN7', {'y': 0, 'CK': 1}, 'high', 'inv',
                  'N-MOS-like n-latch, CK=1: output high if the p-logic conducts')],
    'etspcf': [('b', 'MP0', 'MN0', {'D': 0, 'CK': 1}, 'high', 'vtp',
                'N-MOS-like n-latch, CK=1: output high if the p-logic conducts'),
               ('c', 'MP1', 'MN1', {'b': 0, 'CK': 1}, 'low', 'vtn',
                'N-MOS-like p-dynamic, CK=1: output low independently of inputs'),
               ('xn', 'MP2', 'MN2', {'CK': 0, 'c': 1}, 'low', 'inv',
                'N-MOS-like p-latch, CK=0: output low if the n-logic conducts')],
}


def topo(cell):
    return re.sub(r'^evf_|_\d+$', '', cell)


def pins(cell):
    """Ports of the cell's .SUBCKT line, in order."""
    for l in read_cdl(cell)[0].splitlines():
        if l.upper().startswith('.SUBCKT'):
            return l.split()[2:]
    raise ValueError(f'{cell}: no .SUBCKT line')


def data_pins(cell):
    """Data inputs: D of a flop, or the inputs of the merged-logic flops (A B, D0 D1 S)."""
    return [p for p in pins(cell) if p not in ('CK', 'Q', 'QN', 'VDD', 'VSS')]


def merged(cell):
    return data_pins(cell) != ['D']


def streams(cell, bits):
    """One stream per data input: stream i = the stimulus rotated by 32*i bits."""
    n = len(bits)
    return {p: [bits[(k + 32 * i) % n] for k in range(n)] for i, p in enumerate(data_pins(cell))}


def merged_tb(cell, strm, d):
    """Icarus bench of a merged-logic flop on the streams of streams() with the timing of
    verilog/tb/tb_flop.v (edge k at (k+1)*T, inputs take bit k at (k+0.5)*T, Q sampled at
    (k+1.95)*T); returns Q one character per cycle."""
    n = len(next(iter(strm.values())))
    regs, reads, sets, conns = [], [], [], []
    for p, b in strm.items():
        f = os.path.join(d, f'stim_{p}.txt')
        open(f, 'w').write(''.join(f'{x}\n' for x in b))
        regs.append(f'  reg {p} = 1\'b0;\n  reg m_{p} [0:{n - 1}];\n')
        reads.append(f'    $readmemb("{f}", m_{p});\n')
        sets.append(f' {p} = m_{p}[k];')
        conns.append(f'.{p}({p})')
    out = os.path.join(d, 'expected.txt')
    tb = (f'`timescale 1ns/1ps\nmodule tb;\n  parameter real T = 2.0;\n  reg CK = 1\'b0;\n  wire Q;\n'
          f'{"".join(regs)}  integer k, j, fd;\n  {cell} dut ({", ".join(conns)}, .CK(CK), .Q(Q));\n'
          f'  initial begin\n{"".join(reads)}    fd = $fopen("{out}", "w");\n'
          f'    for (k = 0; k < {n}; k = k + 1) begin\n      #(T/2) begin{"".join(sets)} if (k > 0) CK = ~CK; end\n'
          f'      #(T/2) CK = ~CK;\n    end\n  end\n'
          f'  initial begin\n    #(1.95*T);\n    for (j = 0; j < {n}; j = j + 1) begin\n      $fwrite(fd, "%b", Q);\n'
          f'      #(T);\n    end\n    $fwrite(fd, "\\n"); $fclose(fd); $finish;\n  end\nendmodule\n')
    path = os.path.join(d, 'tb_merged.v')
    open(path, 'w').write(tb)
    vvp = os.path.join(d, 'tb.vvp')
    subprocess.run(['iverilog', '-g2012', '-o', vvp, os.path.join(ROOT, 'verilog/evalflop.v'), path], check=True)
    subprocess.run(['vvp', '-n', vvp], check=True, capture_output=True)
    return open(out).read().strip()


def read_cdl(cell):
    txt = open(os.path.join(os.environ.get('EVF_CDL_DIR', os.path.join(ROOT, 'cdl')), cell + '.cdl')).read()
    devs = {}
    for l in txt.splitlines():
        if l.startswith('M'):
            f = l.split()
            p = dict(kv.split('=') for kv in f[6:])
            devs[f[0]] = dict(d=f[1], g=f[2], s=f[3], b=f[4], model=f[5], w=float(p['w'].rstrip('u')))
    return txt, devs


def cdl_to_spice(txt):
    return '\n'.join(('X' + l) if l.startswith('M') else l for l in txt.splitlines()) + '\n'


def header(corner, vdd, temp):
    return (f'* evalflop schematic bench\n.lib cornerMOSlv.lib {MODEL[corner]}\n.temp {temp}\n'
            f'.param vdd={vdd}\n')


def spiceinit(d):
    src = open(os.path.join(KIT, 'libs.tech/ngspice/.spiceinit')).read()
    open(os.path.join(d, '.spiceinit'), 'w').write(src + '\nset num_threads=1\n' + simcount.SPICEINIT_ACCT)


def run(d, name):
    # No wall-clock limit: a timeout made pass/fail depend on the machine's load. Every run is bounded
    # by count: the transients by their stop time at a step of at most 50 ps (ngspice ends a run whose
    # step falls below its minimum, "timestep too small"), the DC sweeps by their points, every time or
    # sweep point by ngspice's iteration limits (itl1, itl2, itl4).
    r = subprocess.run(['ngspice', '-b', name + '.cir'], cwd=d, capture_output=True, text=True,
                       env=dict(os.environ, PDK='ihp-sg13g2', PDK_ROOT=os.path.dirname(KIT)))
    open(os.path.join(d, name + '.log'), 'w').write(r.stdout + r.stderr)
    simcount.record(os.path.join(d, name + '.cir'), r.stdout + r.stderr)
    return r.returncode


def read_wrdata(path):
    rows = []
    for l in open(path):
        f = l.split()
        try:
            rows.append([float(x) for x in f])
        except ValueError:
            pass
    return rows


def interp(rows, col, t):
    lo, hi = 0, len(rows) - 1
    while hi - lo > 1:
        m = (lo + hi) // 2
        if rows[m][0] <= t:
            lo = m
        else:
            hi = m
    a, b = rows[lo], rows[hi]
    if b[0] == a[0]:
        return a[col]
    return a[col] + (b[col] - a[col]) * (t - a[0]) / (b[0] - a[0])


def expected(cell, neg, nbits, d):
    out = os.path.join(d, 'expected.txt')
    vvp = os.path.join(d, 'tb.vvp')
    subprocess.run(['iverilog', '-g2012', f'-DCELL={cell}', f'-DNEG={neg}', f'-DSTIM="{STIM}"',
                    f'-DNBITS={nbits}', f'-DOUT="{out}"', '-o', vvp,
                    os.path.join(ROOT, 'verilog/evalflop.v'), os.path.join(ROOT, 'verilog/tb/tb_flop.v')],
                   check=True)
    subprocess.run(['vvp', '-n', vvp], check=True, capture_output=True)
    return open(out).read().strip()


def load(cell):
    """Q load: drive 1 = one evf_inv_1 input + C_WIRE_FF (5 fF) wire; drive 2 = twice that."""
    n = 2 if cell.endswith('_2') else 1
    return ''.join(f'Xld{i} Q ld{i} vdd 0 evf_inv_1\n' for i in range(n)) + f'Cw Q 0 {C_WIRE_FF * n}f\n'


def tran_deck(cell, corner, vdd, temp, mode, bits):
    T = 1e-6 / CLOCK_MHZ
    neg = topo(cell) == 'etspcf'
    inv = cdl_to_spice(open(os.path.join(ROOT, 'cdl/evf_inv_1.cdl')).read())
    s = header(corner, vdd, temp) + cdl_to_spice(read_cdl(cell)[0]) + inv
    s += 'Vdd vdd 0 {vdd}\n'
    v0, v1 = ('{vdd}', '0') if neg else ('0', '{vdd}')
    s += f'Vck CK 0 PULSE({v0} {v1} {T - TRISE / 2} {TRISE} {TRISE} {T / 2 - TRISE} {T})\n'
    n = len(bits) if mode == 'seq' else 24
    dp = data_pins(cell)
    if mode == 'seq':
        for p, b in streams(cell, bits).items():
            pts = ['0 0']
            prev = 0
            for k, x in enumerate(b):
                t = (k + 0.5) * T
                pts.append(f'{t - TRISE / 2} {prev * vdd}')
                pts.append(f'{t + TRISE / 2} {x * vdd}')
                prev = x
            s += f'V{p} {p} 0 PWL(' + ' '.join(pts) + ')\n'
    elif dp == ['D']:
        s += 'Xfb Q D vdd 0 evf_inv_1\n'
    elif dp == ['A', 'B']:      # XOR / NAND with A = Q, B = 1: Q' = !Q through the merged logic
        s += 'VA_fb A Q 0\nVB B 0 {vdd}\n'
    else:                       # mux-flop: S = 1, D1 = !Q, D0 = 0
        s += 'Xfb Q D1 vdd 0 evf_inv_1\nVS S 0 {vdd}\nVD0 D0 0 0\n'
    s += f'Xdut {" ".join(dp)} CK Q vdd 0 {cell}\n' + load(cell)
    tstop = (n + 1) * T
    # tstep caps ngspice's step (edges are breakpoints, truncation error control stays). 50p gives
    # reports identical to 10p (evf_tspc_1, evf_c2mosxor_2 at ff/sf/fs) in 2.7x less time
    # (8 s vs 22 s, 23 s vs 65 s); 10p had in turn matched 2p at 4.7x less.
    s += (f'.control\nset wr_singlescale\ntran {STEP} {tstop}\nwrdata {mode}.txt v(Q) v(CK) v({dp[0]})\n' + simcount.ACCEPT_CMD + '.endc\n.end\n')
    return s, T, n


def check_tran(cell, corner, vdd, temp, d, bits, exp):
    res = {}
    for mode in ('seq', 'div2'):
        deck, T, n = tran_deck(cell, corner, vdd, temp, mode, bits)
        name = f'{mode}'
        open(os.path.join(d, name + '.cir'), 'w').write(deck)
        rc = run(d, name)
        if rc != 0 or not os.path.exists(os.path.join(d, mode + '.txt')):
            res[mode] = (False, f'ngspice rc={rc}')
            continue
        rows = read_wrdata(os.path.join(d, mode + '.txt'))
        os.remove(os.path.join(d, mode + '.txt'))
        got, w0, w1, errs = [], 0.0, 0.0, 0
        for k in range(n):
            v = interp(rows, 1, (k + 1.95) * T)
            bit = 1 if v > vdd / 2 else 0
            got.append(bit)
            if mode == 'seq' or k >= 2:   # div2 starts from an undefined DC state: settle 2 cycles
                if bit:
                    w1 = max(w1, abs(vdd - v))
                else:
                    w0 = max(w0, abs(v))
        worst = max(w0, w1)
        swing = w0 <= RAIL0 * vdd and w1 <= RAIL1 * vdd
        if mode == 'seq':
            for k in range(n):
                if exp[k] in '01' and int(exp[k]) != got[k]:
                    errs += 1
            ok = errs == 0 and swing
            res[mode] = (ok, f'{n} cycles, {errs} mismatches, worst level {worst * 1000:.0f} mV from rail'
                         f', Q={"".join(map(str, got))}')
        else:
            tog = sum(1 for k in range(2, n) if got[k] == got[k - 1])
            ok = tog == 0 and swing
            res[mode] = (ok, f'{n} cycles, {tog} missed toggles, worst level {worst * 1000:.0f} mV from rail')
    return res


def dom_deck(cell, corner, vdd, temp):
    txt, devs = read_cdl(cell)
    s = header(corner, vdd, temp) + 'Vdd vdd 0 {vdd}\nVhi hi 0 {vdd}\nVlo lo 0 0\nVsw sw 0 0\n'
    meas = []
    for i, (out, pu, pd, force, lvl, kind, _) in enumerate(BLOCKS[topo(cell)]):
        for dn in (pu,) + (pd if isinstance(pd, tuple) else (pd,)):
            dv = devs[dn]
            nets = []
            for k in ('d', 'g', 's', 'b'):
                n = dv[k]
                if n == out:
                    n = f'o{i}'
                elif n == 'VDD':
                    n = 'vdd'
                elif n == 'VSS':
                    n = '0'
                elif n in force:
                    n = 'hi' if force[n] else 'lo'
                else:                   # inner node of a series stack
                    n = f'i{i}_{n}'
                nets.append(n)
            s += f'X{dn}_{i} {" ".join(nets)} {dv["model"]} w={dv["w"]}u l=0.13u ng=1 m=1\n'
        # the driven device(s): gate = out
        drv = [(k, v) for k, v in devs.items() if v['g'] == out]
        if kind == 'inv':
            n_ = max((v for k, v in drv if 'nmos' in v['model']), key=lambda v: v['w'])
            p_ = max((v for k, v in drv if 'pmos' in v['model']), key=lambda v: v['w'])
            s += f'XIn{i} vi{i} sw 0 0 sg13_lv_nmos w={n_["w"]}u l=0.13u ng=1 m=1\n'
            s += f'XIp{i} vi{i} sw vdd vdd sg13_lv_pmos w={p_["w"]}u l=0.13u ng=1 m=1\n'
            meas.append((i, f'meas dc th{i} find v(sw) when v(vi{i})={vdd / 2} cross=1'))
        elif kind == 'vtn':
            n_ = max((v for k, v in drv if 'nmos' in v['model']), key=lambda v: v['w'])
            icc = VT_CURRENT * n_['w'] / 0.13
            s += f'Vtd{i} td{i} 0 {{vdd}}\nXT{i} td{i} sw 0 0 sg13_lv_nmos w={n_["w"]}u l=0.13u ng=1 m=1\n'
            meas.append((i, f'meas dc th{i} find v(sw) when i(Vtd{i})=-{icc:.4e} cross=1'))
        else:
            p_ = max((v for k, v in drv if 'pmos' in v['model']), key=lambda v: v['w'])
            icc = VT_CURRENT * p_['w'] / 0.13
            s += f'XT{i} 0 sw vdd vdd sg13_lv_pmos w={p_["w"]}u l=0.13u ng=1 m=1\nVtd{i} vdd tdp{i} 0\n'
            s = s.replace(f'XT{i} 0 sw vdd vdd', f'XT{i} 0 sw tdp{i} vdd')
            meas.append((i, f'meas dc th{i} find v(sw) when i(Vtd{i})={icc:.4e} cross=1'))
    s += '.control\nop\n'
    for i, _ in enumerate(BLOCKS[topo(cell)]):
        s += f'echo "OUT{i} $&v(o{i})"\n'
    s += 'dc Vsw 0 {} 0.5m\n'.format(vdd)
    for i, m in meas:
        s += m + f'\necho "TH{i} $&th{i}"\n'
    s += '.endc\n.end\n'
    return s


def check_dom(cell, corner, vdd, temp, d):
    open(os.path.join(d, 'dom.cir'), 'w').write(dom_deck(cell, corner, vdd, temp))
    run(d, 'dom')
    log = open(os.path.join(d, 'dom.log')).read()
    _, devs = read_cdl(cell)
    out = []
    for i, (net, pu, pd, force, lvl, kind, cond) in enumerate(BLOCKS[topo(cell)]):
        mo = re.search(rf'^OUT{i} (\S+)', log, re.M)
        mt = re.search(rf'^TH{i} (\S+)', log, re.M)
        if not mo or not mt:
            out.append((net, False, 'measurement failed', cond))
            continue
        v, th = float(mo.group(1)), float(mt.group(1))
        if kind == 'vtp':
            th = th  # gate voltage at which the PMOS reaches the cc current = VDD - |Vtp|
        margin = (th - v) if lvl == 'low' else (v - th)
        pds = pd if isinstance(pd, tuple) else (pd,)
        wn = 1.0 / sum(1.0 / devs[x]['w'] for x in pds)     # series stack: effective width
        ratio = wn / devs[pu]['w']
        dom = '+'.join(pds) if lvl == 'low' else pu
        out.append((net, margin * 1000 >= MARGIN_MV,
                    f'{lvl} dominant ({dom}), Wn/Wp={wn:.3g}/{devs[pu]["w"]}={ratio:.2f}, '
                    f'out={v * 1000:.0f} mV, threshold({kind})={th * 1000:.0f} mV, margin={margin * 1000:.0f} mV',
                    cond))
    return out


def main():
    cell, outdir = sys.argv[1], sys.argv[2]
    os.makedirs(outdir, exist_ok=True)
    bits = [int(x) for x in open(STIM).read().split()]
    if merged(cell):
        exp = merged_tb(cell, streams(cell, bits), outdir)
    else:
        exp = expected(cell, 1 if topo(cell) == 'etspcf' else 0, len(bits), outdir)
    lines, ok = [f'cell {cell}  clock {CLOCK_MHZ:.0f} MHz  expected (Icarus) Q={exp}'], True
    for corner, vdd, temp in TRAN_CORNERS:
        d = os.path.join(outdir, f'{corner}_{temp}')
        os.makedirs(d, exist_ok=True)
        spiceinit(d)
        for mode, (o, msg) in check_tran(cell, corner, vdd, temp, d, bits, exp).items():
            ok &= o
            lines.append(f'{"PASS" if o else "FAIL"} {mode:5s} {corner} {vdd} V {temp} C: {msg}')
    if topo(cell) in BLOCKS:
        for corner, vdd, temp in DOM_CORNERS:
            d = os.path.join(outdir, f'dom_{corner}_{temp}')
            os.makedirs(d, exist_ok=True)
            spiceinit(d)
            for net, o, msg, cond in check_dom(cell, corner, vdd, temp, d):
                req = corner in DOM_REQUIRED
                if req:
                    ok &= o
                tag = ('PASS' if o else 'FAIL') if req else 'INFO'
                lines.append(f'{tag} dom   {corner} {vdd} V {temp} C node {net}: {msg}  [{cond}]')
    rep = '\n'.join(lines) + f'\nRESULT {"pass" if ok else "fail"}\n'
    open(os.path.join(outdir, 'report.txt'), 'w').write(rep)
    print(rep, end='')
    sys.exit(0 if ok else 1)


if __name__ == '__main__':
    main()
