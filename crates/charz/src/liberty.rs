//! Liberty views from simulations of the extracted netlists (issue 6, item "Liberty").
//!
//! Bench of the Liberty runs (one ngspice deck per cell and corner, all points as copies):
//! - DUT = extracted netlist (`pre_layout=0`, see crate::measure); D and CK are **ideal** PWL
//!   sources on the pins (as a Liberty characteriser does); Liberty slew = 20-80 % time, so an
//!   ideal linear ramp of slew s lasts s/0.6;
//! - clock-to-Q: one DUT copy per (CK slew, Q load) point of the 3x4 grid [`SLEWS`] x [`LOADS`]
//!   (kit index values, plus 0.006 pF), Q loaded by a capacitor only; clock period
//!   [`T_LIB`]; D (ideal, 0.0186 ns slew) changes T/2 after each active edge with the sequence
//!   0, 0, 1, 0 (T/4 after the active edge): the Q rise is taken at active edge 2, the Q fall at edge 3 (CK pin 50 % -> Q 50 %);
//!   rise/fall transition = Q 20-80 % time;
//! - pin capacitance: charge drawn from the ideal D (CK) source of copy 0 (fastest slew) during
//!   one rising and one falling ramp (window: ramp start - 5 ps to ramp end + 150 ps), / VDD;
//! - clock pin internal power: two more copies with D held at 0 and at 1 (Q 1 fF, fastest slew),
//!   each with its own supply: supply energy over the half period that starts 50 ps before a CK
//!   pin rise (fall), mean of the two copies, in pJ. Static current is **not** subtracted (the
//!   E-TSPC cells' ratioed current during clocking differs from the settled one, so a subtraction
//!   gave negative energies): at the bench period T_LIB these figures are the whole clock-driven
//!   supply energy, and an STA tool that adds cell_leakage_power counts static power twice for
//!   the E-TSPC cells (upper bound; negligible for the other cells);
//! - leakage: supply current x VDD over 5 ns starting 60 ns after the last clock edge (dynamic
//!   nodes drift for tens of ns), mean of D = 0 and D = 1, once with the clock held in its inactive
//!   and once in its active phase (two more copies): `leakage_power` when CK / !CK, and
//!   cell_leakage_power = mean of the two (the E-TSPC cells draw a static ratioed current in one
//!   phase; it is in these figures);
//! - setup/hold: taken from the setup/hold bisection of `charz-char run` (build/reports/char.tsv,
//!   10 % clock-to-Q push-out, kit-inverter-driven pins): written as scalar constraints;
//! - evf_inv_1: A -> Y, same 3x4 grid, copy per point, A rises at 1 ns and falls at 3 ns.
use crate::measure::{load_dut, Dut};
use crate::ngspice::{self, Job};
use crate::postlayout::{active_edge, Edge, Role};
use crate::{spice, Corner, Result};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

/// CK / A input slews (ns, 20-80 %) and output loads (pF) of the NLDM tables.
pub const NS: usize = 3;
pub const NL: usize = 4;
pub const SLEWS: [f64; NS] = [0.0186, 0.174, 0.6408];
/// (0.006 pF added between the kit's first two load points: with 0.001 / 0.0234 only, linear
/// interpolation at 0.012 pF was 7-13 % below the simulated delay)
pub const LOADS: [f64; NL] = [0.001, 0.006, 0.0234, 0.0648];
/// Name of the delay table template.
pub const TEMPLATE: &str = "evf_delay_3x4";
/// Point re-simulated by the arc check (between grid points, so interpolation is exercised).
pub const CHECK_POINT: (f64, f64) = (0.0966, 0.012);
/// Clock period of the Liberty bench (s).
pub const T_LIB: f64 = 4e-9;
/// Leakage: wait after the last clock edge (clock in its inactive phase) and averaging window (s);
/// dynamic nodes drift for tens of ns after the edge.
pub const LEAK_WAIT: f64 = 60e-9;
pub const LEAK_WIN: f64 = 5e-9;
/// Maximum time step of the Liberty transients (s; print step 5 ps).
pub const TMAX: f64 = 20e-12;
/// Slew of the D source (ns).
pub const D_SLEW: f64 = 0.0186;

/// Measured data of one cell at one corner (ns, pF, pJ, pW).
#[derive(Clone, Debug, Default)]
pub struct LibData {
    pub cell: String,
    pub corner: String,
    /// [rise, fall][slew][load] delays and output transitions (ns); NaN = not measured.
    pub delay: [[[f64; NL]; NS]; 2],
    pub trans: [[[f64; NL]; NS]; 2],
    /// input pin (D or A) rise / fall capacitance, clock pin rise / fall capacitance (pF)
    pub cap_in: [f64; 2],
    pub cap_ck: [f64; 2],
    /// clock pin internal energy on CK rise / fall (pJ)
    pub e_ck: [f64; 2],
    /// leakage (pW): mean of the two clock phases; per phase: [CK high, CK low]
    pub leak: f64,
    pub leak_ck: [f64; 2],
}

fn ramp(slew_ns: f64) -> f64 {
    slew_ns * 1e-9 / 0.6
}

fn header(s: &mut String, what: &str, cell: &str, c: &Corner) {
    let _ = writeln!(s, "* evalflop Liberty bench ({what}): {cell}, {} ({}, {} V, {} C), extracted netlist pre_layout=0", c.name, c.mos_lib, c.vdd, c.temp_c);
    let _ = writeln!(s, ".lib cornerMOSlv.lib {}", c.mos_lib);
    let _ = writeln!(s, ".include dut.spice");
    let _ = writeln!(s, ".temp {}", c.temp_c);
    let _ = writeln!(s, "Vvdd vdd 0 {}\nVvss vss 0 0", c.vdd);
}

/// Instance of a flop DUT: pins by role.
fn flop_line(d: &Dut, name: &str, nd: &str, nck: &str, nq: &str, nvdd: &str) -> String {
    let nodes: Vec<String> = d
        .ports
        .iter()
        .enumerate()
        .map(|(i, (_, r))| match r {
            Role::Vdd => nvdd.to_string(),
            Role::TieHigh => "vdd".into(),
            Role::Vss | Role::TieLow => "vss".into(),
            Role::D => nd.into(),
            Role::Clock => nck.into(),
            Role::Q => nq.into(),
            Role::Qn => format!("qn_{name}_{i}"),
        })
        .collect();
    format!("X{name} {} {}_pex", nodes.join(" "), d.cell)
}

fn te(k: usize) -> f64 {
    T_LIB * (k + 1) as f64
}

/// Pin-level clock points: active edges at te(k), k = 0..n (the first edge at T); with
/// `hold_active` the clock stays at its active level after the last active edge.
fn ck_pin(edge: Edge, n: usize, r: f64, vdd: f64) -> Vec<(f64, f64)> {
    ck_pin_h(edge, n, r, vdd, false)
}

fn ck_pin_h(edge: Edge, n: usize, r: f64, vdd: f64, hold_active: bool) -> Vec<(f64, f64)> {
    let (inact, act) = if edge == Edge::Rise { (0u8, 1u8) } else { (1u8, 0u8) };
    let mut ev = Vec::new();
    for k in 0..n {
        ev.push((te(k), act));
        if !(hold_active && k + 1 == n) {
            ev.push((te(k) + T_LIB / 2.0, inact));
        }
    }
    ngspice::digital_points(inact, &ev, r, vdd)
}

/// Grid points of a full Liberty deck.
pub fn grid() -> Vec<(f64, f64)> {
    let mut v = Vec::new();
    for s in SLEWS {
        for l in LOADS {
            v.push((s, l));
        }
    }
    v
}

/// Flop deck: one clock-to-Q copy per (slew, load) point of `pts`; with `caps`, the pin-cap
/// measurements on copy 0; with `power`, the four power/leakage copies and the long leakage tail
/// (a deck of its own in the Liberty runs: the tail costs little with 4 copies).
pub fn flop_deck(d: &Dut, c: &Corner, pts: &[(f64, f64)], caps: bool, power: bool) -> String {
    let mut s = String::new();
    header(&mut s, "clock-to-Q, pin caps, clock power, leakage", &d.cell, c);
    let vdd = c.vdd;
    let h = vdd / 2.0;
    let edge = active_edge(&d.cell);
    let n_edges = 4;
    let rd = ramp(D_SLEW);
    // D: 0 at edges 0, 1; 1 at edge 2; 0 at edge 3 (changes T/2 after edges 1 and 2)
    let d_ev = vec![(te(1) + T_LIB / 4.0, 1u8), (te(2) + T_LIB / 4.0, 0u8)];
    let dpts = ngspice::pwl(&ngspice::digital_points(0, &d_ev, rd, vdd));
    for (k, (sl, ld)) in pts.iter().enumerate() {
        let _ = writeln!(s, "* copy {k}: CK slew {sl} ns, Q load {ld} pF");
        let _ = writeln!(s, "Vck{k} ck{k} 0 {}", ngspice::pwl(&ck_pin(edge, n_edges, ramp(*sl), vdd)));
        let _ = writeln!(s, "Vd{k} d{k} 0 {dpts}");
        let _ = writeln!(s, "{}", flop_line(d, &format!("dut{k}"), &format!("d{k}"), &format!("ck{k}"), &format!("q{k}"), "vdd"));
        let _ = writeln!(s, "Cl{k} q{k} 0 {:e}", ld * 1e-12);
    }
    if power {
        for (b, ph) in [(0u8, 0u8), (1, 0), (0, 1), (1, 1)] {
            let b = format!("{b}{ph}");
            let bv = b.as_bytes()[0] - b'0';
            let _ = writeln!(s, "* power copy p{b}: D held {bv}, clock held in its {} phase after the last active edge", if ph == 0 { "inactive" } else { "active" });
            let _ = writeln!(s, "Vckp{b} ckp{b} 0 {}", ngspice::pwl(&ck_pin_h(edge, n_edges, ramp(SLEWS[0]), vdd, ph == 1)));
            let _ = writeln!(s, "Vdp{b} dp{b} 0 {}", if bv == 0 { 0.0 } else { vdd });
            let _ = writeln!(s, "Vsp{b} vsp{b} 0 {vdd}");
            let _ = writeln!(s, "{}", flop_line(d, &format!("p{b}"), &format!("dp{b}"), &format!("ckp{b}"), &format!("qp{b}"), &format!("vsp{b}")));
            let _ = writeln!(s, "Clp{b} qp{b} 0 {:e}", LOADS[0] * 1e-12);
        }
    }
    let stop = if power { te(3) + T_LIB / 2.0 + LEAK_WAIT + LEAK_WIN } else { te(3) + 0.9 * T_LIB };
    let _ = writeln!(s, ".tran 5p {stop:e} 0 {TMAX:e}");
    let ckdir = if edge == Edge::Rise { "RISE" } else { "FALL" };
    // Q rises at edge 2 and falls at edge 3; for an inverting merged flop (NAND, B = 1) the other way
    let (er, ef) = if d.invert { (3usize, 2usize) } else { (2usize, 3usize) };
    for k in 0..pts.len() {
        for (nm, e, qdir, lo, hi) in [("r", er, "RISE", 0.2 * vdd, 0.8 * vdd), ("f", ef, "FALL", 0.8 * vdd, 0.2 * vdd)] {
            let td = te(e) - T_LIB / 4.0;
            let _ = writeln!(s, ".meas tran dl{nm}_{k} TRIG v(ck{k}) VAL={h} {ckdir}=1 TD={td:e} TARG v(q{k}) VAL={h} {qdir}=1 TD={td:e}");
            let _ = writeln!(s, ".meas tran tr{nm}_{k} TRIG v(q{k}) VAL={lo} {qdir}=1 TD={td:e} TARG v(q{k}) VAL={hi} {qdir}=1 TD={td:e}");
        }
    }
    if caps {
        // pin caps on copy 0: D rises at te(1)+T/2, falls at te(2)+T/2; CK pin edges at te(2) and te(2)+T/2
        let r0 = ramp(pts[0].0);
        let win = |t: f64, r: f64| (t - 5e-12, t + r + 150e-12);
        let (ck_r, ck_f) = if edge == Edge::Rise { (te(2), te(2) + T_LIB / 2.0) } else { (te(2) + T_LIB / 2.0, te(2)) };
        for (nm, src, t, r) in [
            ("qd_r", "vd0", te(1) + T_LIB / 4.0, rd),
            ("qd_f", "vd0", te(2) + T_LIB / 4.0, rd),
            ("qck_r", "vck0", ck_r, r0),
            ("qck_f", "vck0", ck_f, r0),
        ] {
            let (a, b) = win(t, r);
            let _ = writeln!(s, ".meas tran {nm} INTEG i({src}) FROM={a:e} TO={b:e}");
        }
    }
    if power {
        let (ck_r, ck_f) = if edge == Edge::Rise { (te(2), te(2) + T_LIB / 2.0) } else { (te(2) + T_LIB / 2.0, te(2)) };
        for b in ["00", "10"] {
            for (nm, t) in [("er", ck_r), ("ef", ck_f)] {
                let _ = writeln!(s, ".meas tran {nm}_{b} INTEG i(vsp{b}) FROM={:e} TO={:e}", t - 50e-12, t - 50e-12 + T_LIB / 2.0);
            }
        }
        for b in ["00", "10", "01", "11"] {
            let w0 = te(3) + T_LIB / 2.0 + LEAK_WAIT;
            let _ = writeln!(s, ".meas tran il_{b} AVG i(vsp{b}) FROM={w0:e} TO={:e}", w0 + LEAK_WIN);
        }
    }
    let _ = writeln!(s, ".end");
    s
}

/// Inverter deck (evf_inv_1 ports A Y VDD VSS).
pub fn inv_deck(cell: &str, ports: &[String], c: &Corner, pts: &[(f64, f64)], power: bool) -> String {
    let mut s = String::new();
    header(&mut s, "A -> Y delay, pin cap, leakage", cell, c);
    let vdd = c.vdd;
    let h = vdd / 2.0;
    let line = |name: &str, a: &str, y: &str, v: &str| -> String {
        let n: Vec<&str> = ports
            .iter()
            .map(|p| match p.to_ascii_uppercase().as_str() {
                "A" => a,
                "Y" => y,
                "VDD" => v,
                _ => "vss",
            })
            .collect();
        format!("X{name} {} {cell}_pex", n.join(" "))
    };
    for (k, (sl, ld)) in pts.iter().enumerate() {
        let r = ramp(*sl);
        let _ = writeln!(s, "Va{k} a{k} 0 {}", ngspice::pwl(&ngspice::digital_points(0, &[(1e-9, 1), (3e-9, 0)], r, vdd)));
        let _ = writeln!(s, "{}\nCl{k} y{k} 0 {:e}", line(&format!("dut{k}"), &format!("a{k}"), &format!("y{k}"), "vdd"), ld * 1e-12);
    }
    if power {
        for b in 0..2 {
            let _ = writeln!(s, "Vap{b} ap{b} 0 {}\nVsp{b} vsp{b} 0 {vdd}", if b == 0 { 0.0 } else { vdd });
            let _ = writeln!(s, "{}", line(&format!("p{b}"), &format!("ap{b}"), &format!("yp{b}"), &format!("vsp{b}")));
        }
    }
    let _ = writeln!(s, ".tran 5p 5e-9");
    for k in 0..pts.len() {
        // cell_rise: A falls (3 ns) -> Y rises; cell_fall: A rises (1 ns) -> Y falls
        for (nm, td, adir, ydir, lo, hi) in [("r", 2.5e-9, "FALL", "RISE", 0.2 * vdd, 0.8 * vdd), ("f", 0.5e-9, "RISE", "FALL", 0.8 * vdd, 0.2 * vdd)] {
            let _ = writeln!(s, ".meas tran dl{nm}_{k} TRIG v(a{k}) VAL={h} {adir}=1 TD={td:e} TARG v(y{k}) VAL={h} {ydir}=1 TD={td:e}");
            let _ = writeln!(s, ".meas tran tr{nm}_{k} TRIG v(y{k}) VAL={lo} {ydir}=1 TD={td:e} TARG v(y{k}) VAL={hi} {ydir}=1 TD={td:e}");
        }
    }
    if power {
        let r0 = ramp(pts[0].0);
        let _ = writeln!(s, ".meas tran qd_r INTEG i(va0) FROM={:e} TO={:e}", 1e-9 - 5e-12, 1e-9 + r0 + 150e-12);
        let _ = writeln!(s, ".meas tran qd_f INTEG i(va0) FROM={:e} TO={:e}", 3e-9 - 5e-12, 3e-9 + r0 + 150e-12);
        for b in 0..2 {
            let _ = writeln!(s, ".meas tran il_{b} AVG i(vsp{b}) FROM=4e-9 TO=5e-9");
        }
    }
    let _ = writeln!(s, ".end");
    s
}

fn get(m: &std::collections::HashMap<String, f64>, k: &str) -> f64 {
    m.get(k).copied().unwrap_or(f64::NAN)
}

/// Fills a LibData from the `.meas` results of a full deck.
pub fn parse(cell: &str, c: &Corner, m: &std::collections::HashMap<String, f64>, flop: bool) -> LibData {
    let mut r = LibData { cell: cell.into(), corner: c.name.clone(), ..Default::default() };
    for (k, _) in grid().iter().enumerate() {
        let (i, j) = (k / NL, k % NL);
        r.delay[0][i][j] = get(m, &format!("dlr_{k}")) * 1e9;
        r.delay[1][i][j] = get(m, &format!("dlf_{k}")) * 1e9;
        r.trans[0][i][j] = get(m, &format!("trr_{k}")) * 1e9;
        r.trans[1][i][j] = get(m, &format!("trf_{k}")) * 1e9;
    }
    // sources deliver charge with negative current
    r.cap_in = [-get(m, "qd_r") / c.vdd * 1e12, get(m, "qd_f") / c.vdd * 1e12];
    if !flop {
        let leak_i = -(get(m, "il_0") + get(m, "il_1")) / 2.0;
        r.leak = leak_i * c.vdd * 1e12;
        r.leak_ck = [f64::NAN; 2];
    }
    if flop {
        // static current with the clock pin held high / low (mean over D = 0, 1)
        let fall = active_edge(cell) == Edge::Fall;
        let i_ph = |ph: u8| -(get(m, &format!("il_0{ph}")) + get(m, &format!("il_1{ph}"))) / 2.0;
        let (i_hi, i_lo) = if fall { (i_ph(0), i_ph(1)) } else { (i_ph(1), i_ph(0)) };
        r.leak_ck = [i_hi * c.vdd * 1e12, i_lo * c.vdd * 1e12];
        r.leak = (r.leak_ck[0] + r.leak_ck[1]) / 2.0;
        r.cap_ck = [-get(m, "qck_r") / c.vdd * 1e12, get(m, "qck_f") / c.vdd * 1e12];
        // whole supply energy of the half period after the pin edge (static current included)
        for (x, nm) in [(0, "er"), (1, "ef")] {
            let mut e = 0.0;
            for b in ["00", "10"] {
                e += -get(m, &format!("{nm}_{b}")) * c.vdd;
            }
            r.e_ck[x] = e / 2.0 * 1e12;
        }
    } else {
        r.cap_ck = [f64::NAN; 2];
        r.e_ck = [f64::NAN; 2];
    }
    r
}

fn is_flop(d_ports: &[String]) -> bool {
    d_ports.iter().any(|p| matches!(p.to_ascii_uppercase().as_str(), "CK" | "CLK"))
}

/// Writes the decks of one cell (full grid or given points) into `dir`: lib.sp and, for a flop
/// with `power`, pwr.sp; returns (is flop, deck names).
pub fn prepare(pex_dir: &Path, dir: &Path, cell: &str, c: &Corner, pts: &[(f64, f64)], power: bool) -> Result<(bool, Vec<String>)> {
    ngspice::prepare_dir(dir)?;
    let p = pex_dir.join(format!("{cell}.spice"));
    let text = std::fs::read_to_string(&p).map_err(|e| format!("{}: {e}", p.display()))?;
    let ports = spice::subckt_ports(&text, cell)?;
    let flop = is_flop(&ports);
    let deck = if flop {
        let d = load_dut(pex_dir, cell)?;
        std::fs::write(dir.join("dut.spice"), &d.text).map_err(|e| e.to_string())?;
        if power {
            std::fs::write(dir.join("pwr.sp"), flop_deck(&d, c, &[], false, true)).map_err(|e| e.to_string())?;
        }
        flop_deck(&d, c, pts, power, false)
    } else {
        let dut = spice::rename_subckt(&spice::set_pre_layout(&text, 0), cell, &format!("{cell}_pex"));
        std::fs::write(dir.join("dut.spice"), dut).map_err(|e| e.to_string())?;
        inv_deck(cell, &ports, c, pts, power)
    };
    std::fs::write(dir.join("lib.sp"), deck).map_err(|e| e.to_string())?;
    let mut decks = vec!["lib.sp".to_string()];
    if flop && power {
        decks.push("pwr.sp".into());
    }
    Ok((flop, decks))
}

/// Runs the full Liberty decks of every cell x corner; returns the data and (ngspice runs, sim s).
pub fn run(pex_dir: &Path, out: &Path, cells: &[String], corners: &[Corner], jobs: usize) -> Result<(Vec<LibData>, usize, f64)> {
    std::fs::create_dir_all(out).map_err(|e| e.to_string())?;
    let out = std::fs::canonicalize(out).map_err(|e| e.to_string())?;
    let mut js = Vec::new();
    let mut items = Vec::new();
    for cell in cells {
        for c in corners {
            let dir = out.join(cell).join(&c.name);
            let (flop, decks) = prepare(pex_dir, &dir, cell, c, &grid(), true)?;
            let first = js.len();
            for deck in decks {
                js.push(Job { dir: dir.clone(), deck });
            }
            items.push((cell.clone(), c.clone(), flop, first, js.len()));
        }
    }
    let rs = ngspice::run_parallel(&js, jobs);
    let mut v = Vec::new();
    let mut sim = 0.0;
    for (cell, c, flop, a, b) in &items {
        let mut m = std::collections::HashMap::new();
        for k in *a..*b {
            let r = rs[k].as_ref().map_err(|e| e.clone())?;
            sim += r.seconds;
            if !r.ok {
                return Err(format!("ngspice failed on {cell} {} (see {}/{}.log)", c.name, js[k].dir.display(), js[k].deck));
            }
            m.extend(ngspice::parse_meas(&r.log));
        }
        v.push(parse(cell, c, &m, *flop));
    }
    Ok((v, js.len(), sim))
}

fn fmt(v: f64) -> String {
    if v.is_finite() {
        format!("{v:.6}")
    } else {
        "nan".into()
    }
}

/// build/reports/lib.tsv: one line per cell, corner and quantity.
pub fn write_data(p: &Path, v: &[LibData]) -> Result<()> {
    let mut s = String::from("# cell corner quantity values... (ns, pF, pJ, pW)\n");
    for r in v {
        let pre = format!("{}\t{}", r.cell, r.corner);
        for (q, a) in [("delay_rise", &r.delay[0]), ("delay_fall", &r.delay[1]), ("trans_rise", &r.trans[0]), ("trans_fall", &r.trans[1])] {
            let vals: Vec<String> = a.iter().flatten().map(|x| fmt(*x)).collect();
            let _ = writeln!(s, "{pre}\t{q}\t{}", vals.join("\t"));
        }
        let _ = writeln!(s, "{pre}\tcap_in\t{}\t{}", fmt(r.cap_in[0]), fmt(r.cap_in[1]));
        let _ = writeln!(s, "{pre}\tcap_ck\t{}\t{}", fmt(r.cap_ck[0]), fmt(r.cap_ck[1]));
        let _ = writeln!(s, "{pre}\te_ck\t{}\t{}", fmt(r.e_ck[0]), fmt(r.e_ck[1]));
        let _ = writeln!(s, "{pre}\tleak\t{}\t{}\t{}", fmt(r.leak), fmt(r.leak_ck[0]), fmt(r.leak_ck[1]));
    }
    std::fs::write(p, s).map_err(|e| format!("{}: {e}", p.display()))
}

pub fn read_data(p: &Path) -> Result<Vec<LibData>> {
    let t = std::fs::read_to_string(p).map_err(|e| format!("{}: {e}", p.display()))?;
    let mut m: BTreeMap<(String, String), LibData> = BTreeMap::new();
    let mut order = Vec::new();
    for l in t.lines().filter(|l| !l.starts_with('#')) {
        let f: Vec<&str> = l.split('\t').collect();
        if f.len() < 4 {
            continue;
        }
        let key = (f[0].to_string(), f[1].to_string());
        if !m.contains_key(&key) {
            order.push(key.clone());
        }
        let r = m.entry(key).or_insert_with(|| LibData { cell: f[0].into(), corner: f[1].into(), ..Default::default() });
        let x: Vec<f64> = f[3..].iter().map(|v| v.parse().unwrap_or(f64::NAN)).collect();
        let tab = |x: &[f64]| -> [[f64; NL]; NS] { std::array::from_fn(|i| std::array::from_fn(|j| x.get(NL * i + j).copied().unwrap_or(f64::NAN))) };
        match f[2] {
            "delay_rise" => r.delay[0] = tab(&x),
            "delay_fall" => r.delay[1] = tab(&x),
            "trans_rise" => r.trans[0] = tab(&x),
            "trans_fall" => r.trans[1] = tab(&x),
            "cap_in" => r.cap_in = [x[0], x[1]],
            "cap_ck" => r.cap_ck = [x[0], x[1]],
            "e_ck" => r.e_ck = [x[0], x[1]],
            "leak" => {
                r.leak = x[0];
                r.leak_ck = [x.get(1).copied().unwrap_or(f64::NAN), x.get(2).copied().unwrap_or(f64::NAN)];
            }
            _ => {}
        }
    }
    Ok(order.into_iter().map(|k| m.remove(&k).unwrap()).collect())
}

/// Kit library corner names and conditions of our corners.
pub fn lib_name(c: &Corner) -> String {
    let v = format!("{:.2}", c.vdd).replace('.', "p");
    let kind = match c.name.as_str() {
        "tt" => "typ",
        "ss" => "slow",
        _ => "corner",
    };
    format!("evalflop_{kind}_{v}V_{}C", c.temp_c as i64)
}

fn l3(a: &[f64]) -> String {
    a.iter().map(|x| format!("{x}")).collect::<Vec<_>>().join(", ")
}

fn v6(x: f64) -> String {
    format!("{x:.6}")
}

fn table(s: &mut String, ind: &str, name: &str, t: &[[f64; NL]; NS]) {
    let _ = writeln!(s, "{ind}{name} ({TEMPLATE}) {{");
    let _ = writeln!(s, "{ind}  index_1 (\"{}\");", l3(&SLEWS));
    let _ = writeln!(s, "{ind}  index_2 (\"{}\");", l3(&LOADS));
    let _ = writeln!(s, "{ind}  values ( \\");
    for (i, row) in t.iter().enumerate() {
        let _ = writeln!(s, "{ind}    \"{}\"{}", row.iter().map(|x| v6(*x)).collect::<Vec<_>>().join(", "), if i + 1 < NS { ", \\" } else { " \\" });
    }
    let _ = writeln!(s, "{ind}  );\n{ind}}}");
}

fn scalar(s: &mut String, ind: &str, name: &str, v: f64) {
    let _ = writeln!(s, "{ind}{name} (scalar) {{\n{ind}  values (\"{}\");\n{ind}}}", v6(v));
}

fn pg_and_pin_attrs(s: &mut String, ind: &str) {
    let _ = writeln!(s, "{ind}related_power_pin : \"VDD\";\n{ind}related_ground_pin : \"VSS\";");
}

/// Per-cell extra data for the Liberty writer.
pub struct CellInfo {
    pub area: f64,
    /// setup D rise, setup D fall, hold D rise, hold D fall (ns)
    pub sh: [f64; 4],
    pub note: String,
    /// Why the cell is withdrawn from use (crate::dont_use), if it is.
    pub dont_use: Option<String>,
}

/// One Liberty file for corner `c`.
pub fn write_liberty(c: &Corner, data: &[LibData], info: &BTreeMap<String, CellInfo>) -> Result<String> {
    let name = lib_name(c);
    let mut s = String::new();
    let _ = writeln!(s, "/* {name}: evalflop flip-flop cells, IHP SG13G2.");
    let _ = writeln!(s, "   Generated by `charz-lib write` (crates/charz/src/liberty.rs) from ngspice runs on the extracted");
    let _ = writeln!(s, "   netlists (Magic, C-only parasitics); corner {} = {}, {} V, {} C. Do not edit.", c.name, c.mos_lib, c.vdd, c.temp_c);
    let _ = writeln!(s, "   Delay tables: {}x{} grid (input slew 20-80 % x output load), ideal sources on the pins,", SLEWS.len(), LOADS.len());
    let _ = writeln!(s, "   capacitive load only; setup/hold: scalar constraints from the bisection on a 10 % clock-to-Q");
    let _ = writeln!(s, "   push-out with kit-inverter-driven pins (reports/comparison.md); internal power: clock pin only");
    let _ = writeln!(s, "   (D held), whole supply energy of the {} ns half period after each CK pin edge, static current", T_LIB * 0.5e9);
    let _ = writeln!(s, "   included (E-TSPC: counted again by cell_leakage_power, an upper bound); data-dependent energy is");
    let _ = writeln!(s, "   not in this file (see reports/datasheet.md). Leakage: clock held in each phase 60 ns, mean. */");
    let _ = writeln!(s, "library ({name}) {{");
    for l in [
        "delay_model : table_lookup;",
        "capacitive_load_unit (1,pf);",
        "current_unit : \"1uA\";",
        "leakage_power_unit : \"1pW\";",
        "pulling_resistance_unit : \"1kohm\";",
        "time_unit : \"1ns\";",
        "voltage_unit : \"1V\";",
        "default_cell_leakage_power : 0;",
        "default_fanout_load : 1;",
        "default_inout_pin_cap : 0.006;",
        "default_input_pin_cap : 0.006;",
        "default_leakage_power_density : 0;",
        "default_max_fanout : 8;",
        "default_output_pin_cap : 0;",
        "in_place_swap_mode : match_footprint;",
        "input_threshold_pct_fall : 50;",
        "input_threshold_pct_rise : 50;",
        "nom_process : 1;",
    ] {
        let _ = writeln!(s, "  {l}");
    }
    let _ = writeln!(s, "  nom_temperature : {};", c.temp_c);
    let _ = writeln!(s, "  nom_voltage : {};", c.vdd);
    for l in [
        "output_threshold_pct_fall : 50;",
        "output_threshold_pct_rise : 50;",
        "slew_derate_from_library : 1;",
        "slew_lower_threshold_pct_fall : 20;",
        "slew_lower_threshold_pct_rise : 20;",
        "slew_upper_threshold_pct_fall : 80;",
        "slew_upper_threshold_pct_rise : 80;",
    ] {
        let _ = writeln!(s, "  {l}");
    }
    let _ = writeln!(s, "  voltage_map (VDD, {});\n  voltage_map (VSS, 0);", c.vdd);
    let _ = writeln!(s, "  operating_conditions ({name}) {{\n    process : 1;\n    temperature : {};\n    voltage : {};\n  }}", c.temp_c, c.vdd);
    let _ = writeln!(s, "  default_operating_conditions : {name};");
    let _ = writeln!(s, "  lu_table_template ({TEMPLATE}) {{\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;");
    let _ = writeln!(s, "    index_1 (\"{}\");\n    index_2 (\"{}\");\n  }}", l3(&SLEWS), l3(&LOADS));
    let maxtr = SLEWS[2];
    let maxcap = LOADS[2];
    for r in data.iter().filter(|r| r.corner == c.name) {
        let inf = info.get(&r.cell).ok_or(format!("no area for {}", r.cell))?;
        // delays may be negative (slow CK ramps: Q can cross 50 % before CK does); transitions not
        for t in r.delay.iter() {
            if t.iter().flatten().any(|x| !x.is_finite()) {
                return Err(format!("{} {}: a delay point was not measured", r.cell, c.name));
            }
        }
        for t in r.trans.iter() {
            if t.iter().flatten().any(|x| !x.is_finite() || *x <= 0.0) {
                return Err(format!("{} {}: a delay/transition point was not measured", r.cell, c.name));
            }
        }
        let _ = writeln!(s, "  cell ({}) {{", r.cell);
        if !inf.note.is_empty() {
            let _ = writeln!(s, "    /* {} */", inf.note);
        }
        if let Some(k) = crate::measure::merged_kind(&r.cell) {
            let how = match k {
                "xor" => "A driven, B = 0 (Q = A)",
                "nand" => "A driven, B = 1 (Q = !A; clock-to-Q rise = Q rise at an A fall)",
                _ => "D0 driven, S = 0, D1 = 0 (Q = D0)",
            };
            let pins = if k == "mux" { "D1 and S" } else { "B" };
            let _ = writeln!(
                s,
                "    /* merged-logic flop: clock-to-Q, pin capacitance and setup/hold measured with {how}; the \
capacitance and setup/hold of {pins} are those of the driven input (not measured per pin yet) */"
            );
        }
        if let Some(why) = &inf.dont_use {
            let _ = writeln!(s, "    /* withdrawn from use ({}): {why} */\n    dont_use : true;", crate::dont_use::LIST);
        }
        let _ = writeln!(s, "    area : {:.4};\n    cell_footprint : \"{}\";\n    cell_leakage_power : {:.3};", inf.area, r.cell, r.leak);
        if r.leak_ck[0].is_finite() {
            for (w, v) in [("CK", r.leak_ck[0]), ("!CK", r.leak_ck[1])] {
                let _ = writeln!(s, "    leakage_power () {{\n      value : {v:.3};\n      when : \"{w}\";\n    }}");
            }
        }
        let _ = writeln!(s, "    pg_pin (VDD) {{\n      pg_type : primary_power;\n      voltage_name : \"VDD\";\n    }}");
        let _ = writeln!(s, "    pg_pin (VSS) {{\n      pg_type : primary_ground;\n      voltage_name : \"VSS\";\n    }}");
        let flop = r.cap_ck[0].is_finite();
        let cap = |s: &mut String, cc: &[f64; 2]| {
            let _ = writeln!(s, "      capacitance : {};\n      rise_capacitance : {};\n      fall_capacitance : {};", v6((cc[0] + cc[1]) / 2.0), v6(cc[0]), v6(cc[1]));
        };
        if flop {
            let fall = active_edge(&r.cell) == Edge::Fall;
            let (ck, tt, st, ht) = if fall {
                ("!CK", "falling_edge", "setup_falling", "hold_falling")
            } else {
                ("CK", "rising_edge", "setup_rising", "hold_rising")
            };
            // merged-logic flops (issue 8): next_state is the logic; the data pins are listed with the
            // figures of the input measured as a D flop (others tied), see the cell comment
            let kind = crate::measure::merged_kind(&r.cell);
            let (next, dpins): (&str, &[&str]) = match kind {
                Some("xor") => ("(A^B)", &["A", "B"]),
                Some("nand") => ("!(A&B)", &["A", "B"]),
                Some("mux") => ("(S&D1)|(!S&D0)", &["D0", "D1", "S"]),
                _ => ("D", &["D"]),
            };
            let _ = writeln!(s, "    ff (IQ,IQN) {{\n      clocked_on : \"{ck}\";\n      next_state : \"{next}\";\n    }}");
            let _ = writeln!(s, "    pin (CK) {{\n      clock : true;\n      direction : \"input\";\n      max_transition : {maxtr};");
            pg_and_pin_attrs(&mut s, "      ");
            cap(&mut s, &r.cap_ck);
            let _ = writeln!(s, "      internal_power () {{");
            scalar(&mut s, "        ", "rise_power", r.e_ck[0]);
            scalar(&mut s, "        ", "fall_power", r.e_ck[1]);
            let _ = writeln!(s, "      }}\n    }}");
            for dp in dpins {
                let _ = writeln!(s, "    pin ({dp}) {{\n      direction : \"input\";\n      nextstate_type : \"data\";\n      max_transition : {maxtr};");
                pg_and_pin_attrs(&mut s, "      ");
                cap(&mut s, &r.cap_in);
                for (ty, a, b) in [(st, inf.sh[0], inf.sh[1]), (ht, inf.sh[2], inf.sh[3])] {
                    let _ = writeln!(s, "      timing () {{\n        related_pin : \"CK\";\n        timing_type : {ty};");
                    scalar(&mut s, "        ", "rise_constraint", a);
                    scalar(&mut s, "        ", "fall_constraint", b);
                    let _ = writeln!(s, "      }}");
                }
                let _ = writeln!(s, "    }}");
            }
            let _ = writeln!(s, "    pin (Q) {{\n      direction : \"output\";\n      function : \"IQ\";\n      max_capacitance : {maxcap};");
            pg_and_pin_attrs(&mut s, "      ");
            let _ = writeln!(s, "      timing () {{\n        related_pin : \"CK\";\n        timing_sense : non_unate;\n        timing_type : {tt};");
        } else {
            let _ = writeln!(s, "    pin (A) {{\n      direction : \"input\";\n      max_transition : {maxtr};");
            pg_and_pin_attrs(&mut s, "      ");
            cap(&mut s, &r.cap_in);
            let _ = writeln!(s, "    }}");
            let _ = writeln!(s, "    pin (Y) {{\n      direction : \"output\";\n      function : \"!A\";\n      max_capacitance : {maxcap};");
            pg_and_pin_attrs(&mut s, "      ");
            let _ = writeln!(s, "      timing () {{\n        related_pin : \"A\";\n        timing_sense : negative_unate;\n        timing_type : combinational;");
        }
        table(&mut s, "        ", "cell_rise", &r.delay[0]);
        table(&mut s, "        ", "rise_transition", &r.trans[0]);
        table(&mut s, "        ", "cell_fall", &r.delay[1]);
        table(&mut s, "        ", "fall_transition", &r.trans[1]);
        let _ = writeln!(s, "      }}\n    }}\n  }}");
    }
    let _ = writeln!(s, "}}");
    Ok(s)
}

/// Values of one table (cell_rise / cell_fall) of one cell from a Liberty file written by
/// [`write_liberty`] (or a modified copy): (index_1, index_2, values).
pub fn read_table(lib: &str, cell: &str, name: &str) -> Result<(Vec<f64>, Vec<f64>, Vec<Vec<f64>>)> {
    let start = lib.find(&format!("cell ({cell})")).ok_or(format!("no cell {cell}"))?;
    let rest = &lib[start..];
    let end = rest[1..].find("\n  cell (").map(|e| e + 1).unwrap_or(rest.len());
    let body = &rest[..end];
    let p = body.find(&format!("{name} (")).ok_or(format!("{cell}: no {name}"))?;
    let t = &body[p..];
    let t = &t[..t.find("\n        }").unwrap_or(t.len())];
    let nums = |key: &str| -> Vec<Vec<f64>> {
        let Some(k) = t.find(key) else { return vec![] };
        let u = &t[k + key.len()..];
        let u = &u[..u.find(");").unwrap_or(u.len())];
        u.split('"')
            .enumerate()
            .filter(|(i, _)| i % 2 == 1)
            .map(|(_, q)| q.split(',').filter_map(|x| x.trim().parse().ok()).collect())
            .collect()
    };
    let i1 = nums("index_1 (").into_iter().next().unwrap_or_default();
    let i2 = nums("index_2 (").into_iter().next().unwrap_or_default();
    let v = nums("values (");
    if i1.is_empty() || i2.is_empty() || v.len() != i1.len() {
        return Err(format!("{cell}: malformed {name}"));
    }
    Ok((i1, i2, v))
}

/// Bilinear interpolation (linear extrapolation outside) as an STA tool does.
pub fn interp(i1: &[f64], i2: &[f64], v: &[Vec<f64>], x: f64, y: f64) -> f64 {
    let seg = |ix: &[f64], x: f64| -> usize {
        let mut k = 0;
        while k + 2 < ix.len() && x > ix[k + 1] {
            k += 1;
        }
        k
    };
    let (a, b) = (seg(i1, x), seg(i2, y));
    let fx = (x - i1[a]) / (i1[a + 1] - i1[a]);
    let fy = (y - i2[b]) / (i2[b + 1] - i2[b]);
    let lo = v[a][b] + fy * (v[a][b + 1] - v[a][b]);
    let hi = v[a + 1][b] + fy * (v[a + 1][b + 1] - v[a + 1][b]);
    lo + fx * (hi - lo)
}

/// Copy of a Liberty text with every value of one table (cell, table name) halved.
pub fn halve_table(lib: &str, cell: &str, name: &str) -> Result<String> {
    let start = lib.find(&format!("cell ({cell})")).ok_or(format!("no cell {cell}"))?;
    let p = start + lib[start..].find(&format!("{name} (")).ok_or(format!("{cell}: no {name}"))?;
    let vk = p + lib[p..].find("values (").ok_or("no values")?;
    let ve = vk + lib[vk..].find(");").ok_or("no end")?;
    let mut out = String::from(&lib[..vk]);
    let mut inq = false;
    let mut num = String::new();
    for ch in lib[vk..ve].chars() {
        if ch == '"' {
            inq = !inq;
        }
        if inq && (ch.is_ascii_digit() || ch == '.' || ch == '-' || ch == 'e') {
            num.push(ch);
            continue;
        }
        if !num.is_empty() {
            let v: f64 = num.parse().map_err(|_| format!("bad number {num}"))?;
            out.push_str(&v6(v / 2.0));
            num.clear();
        }
        out.push(ch);
    }
    out.push_str(&lib[ve..]);
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn interp_and_halve() {
        let i1 = vec![0.0, 1.0, 3.0];
        let i2 = vec![0.0, 2.0, 4.0];
        let v = vec![vec![1.0, 3.0, 5.0], vec![2.0, 4.0, 6.0], vec![4.0, 6.0, 8.0]];
        assert!((interp(&i1, &i2, &v, 0.5, 1.0) - 2.5).abs() < 1e-12);
        assert!((interp(&i1, &i2, &v, 2.0, 3.0) - 6.0).abs() < 1e-12);
        let lib = "  cell (x) {\n        cell_rise (t) {\n          index_1 (\"0, 1\");\n          index_2 (\"0, 1\");\n          values ( \\\n            \"1.000000, 2.000000\", \\\n            \"3.000000, 4.000000\" \\\n          );\n        }\n";
        let h = halve_table(lib, "x", "cell_rise").unwrap();
        let (_, _, v) = read_table(&h, "x", "cell_rise").unwrap();
        assert_eq!(v, vec![vec![0.5, 1.0], vec![1.5, 2.0]]);
    }
}
