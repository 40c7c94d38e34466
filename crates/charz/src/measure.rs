//! Characterisation on extracted netlists (issue 6, first version): energy per bit on PRBS7 data
//! (and at 0 % / 100 % data activity), clock-to-Q rise/fall at one slew/load point, and the
//! maximum toggle rate as a divide-by-2.
//!
//! Bench (both corners; stated in reports/comparison.md too):
//! - DUT = Magic extraction, every device `pre_layout=0` (flow/magic/README.md), renamed `<cell>_pex`;
//! - D and CK: ideal PWL ramps (`ramp`) into one kit `sg13g2_inv_1` each (kit schematic netlist);
//!   the inverter output drives the pin. Each driver has its own supply source; a second,
//!   identical driver with the same input and no load (its own supply) is the reference;
//! - energy attributed to the cell = E(DUT VDD) + [E(D driver) - E(unloaded D driver)]
//!   + [E(CK driver) - E(unloaded CK driver)], i.e. the cell's own supply energy plus the energy the
//!   drivers spend because of the D and CK pin loads; the driver's own internal energy is excluded;
//! - outputs Q (and QN) each drive one kit `sg13g2_inv_1` plus `c_wire` of wire; other inputs
//!   (RESET_B) tied high;
//! - energy window: 127 clock periods, from T/8 after active edge 0 to T/8 after active edge 127;
//!   D changes T/4 after an active edge. PRBS7 (x^7+x^6+1, seed 0x7F), cyclic, so D toggles 64
//!   times in the window; 0 %: mean of D held 0 and D held 1; 100 %: D alternates every cycle.
//!   The PRBS copy has its own deck (129 periods); the three activity copies share one deck with a
//!   32-period window.
//! - function: in the PRBS copy Q is sampled T/10 before every active edge from edge 3 on and must
//!   be the bit taken at the previous edge (beyond 10 %/90 % VDD); mismatches are reported and a
//!   cell with any is flagged NOT FUNCTIONAL (its figures are shown but not compared);
//! - clock-to-Q: in the PRBS copy, CK pin 50 % (active edge) to Q 50 %, first Q rise and first Q
//!   fall after edge 4; the CK pin 20-80 % slew at that edge is reported;
//! - toggle: Q -> kit sg13g2_inv_1 -> D (plus `c_wire` on Q), clock through a kit inverter (ideal
//!   ramp min(40 ps, T/5)); one deck per frequency; 12 active edges; pass = Q sampled at the last 6
//!   ideal active-edge times alternates with levels below 0.2 VDD / above 0.8 VDD. Search: geometric
//!   4-section of [0.5, 16] GHz, 3 rounds of 3 decks (bracket ratio 32^(1/64) = 5.6 %); result =
//!   the highest passing frequency of the final bracket (assumes pass/fail is monotonic).
use crate::ngspice::{self, Job};
use crate::postlayout::{active_edge, role, Edge, Role};
use crate::{kit, spice, Corner, Result};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

#[derive(Clone, Debug)]
pub struct Options {
    pub pex_dir: PathBuf,
    pub out_dir: PathBuf,
    pub period: f64,
    pub tstep: f64,
    pub ramp: f64,
    pub c_wire: f64,
    pub jobs: usize,
    /// Toggle search interval (Hz) and rounds of the 4-section search (3 decks per round).
    pub tog_lo: f64,
    pub tog_hi: f64,
    pub tog_rounds: usize,
}

impl Default for Options {
    fn default() -> Self {
        Options {
            pex_dir: "build/pex".into(),
            out_dir: "build/char".into(),
            period: 1e-9,
            tstep: 10e-12,
            ramp: 40e-12,
            c_wire: 2e-15,
            jobs: 0,
            tog_lo: 0.5e9,
            tog_hi: 16e9,
            tog_rounds: 3,
        }
    }
}

/// PRBS7, x^7 + x^6 + 1, seed 0x7F: 127 bits (64 ones).
pub fn prbs7(seed: u8) -> Vec<u8> {
    let mut s = if seed & 0x7f == 0 { 0x7f } else { seed & 0x7f };
    let mut v = Vec::with_capacity(127);
    for _ in 0..127 {
        let b = ((s >> 6) ^ (s >> 5)) & 1;
        v.push(b);
        s = ((s << 1) | b) & 0x7f;
    }
    v
}

#[derive(Clone, Debug, Default)]
pub struct CellResult {
    pub cell: String,
    pub corner: String,
    /// fJ per bit (per clock period) at PRBS7, 0 %, 100 % activity.
    pub e_prbs: f64,
    pub e_0: f64,
    pub e_100: f64,
    /// Parts of the PRBS figure: DUT supply, D pin, CK pin (fJ per bit).
    pub e_dut: f64,
    pub e_dpin: f64,
    pub e_ckpin: f64,
    /// ps
    pub tcq_r: f64,
    pub tcq_f: f64,
    pub ck_slew: f64,
    /// GHz
    pub f_toggle: f64,
    /// Setup D rise / D fall, hold D rise / D fall (ps), see crate::setuphold.
    pub sh: [f64; 4],
    /// PRBS run: samples where Q differs from the D bit taken at the previous active edge
    /// (126 samples; a level between 10 % and 90 % VDD counts as a mismatch).
    pub mismatches: usize,
    pub sim_s: f64,
    pub runs: usize,
    pub note: String,
    /// Q is the complement of the bench's D (merged NAND flop measured with B = 1); not in the TSV.
    pub invert: bool,
}

pub struct Dut {
    pub cell: String,
    pub ports: Vec<(String, Role)>,
    pub text: String,
    /// Merged-logic flops (issue 8) are measured as a plain D flop: one data input takes the
    /// bench's D stimulus, the others are tied so that the logic passes it (`ties` says how).
    /// `invert`: Q is the complement of the bench's D (NAND flop with B = 1, Q = !A).
    pub invert: bool,
    pub ties: String,
}

/// Kind of a merged-logic flop by its name (evf_<topology>{xor,mux,nand}_<drive>): "xor", "mux",
/// "nand", or None for a plain flop.
pub fn merged_kind(cell: &str) -> Option<&'static str> {
    if !cell.starts_with("evf_") {
        return None;
    }
    let base = cell.rsplit_once('_').map(|x| x.0).unwrap_or(cell);
    ["xor", "mux", "nand"].into_iter().find(|k| base.ends_with(k))
}

/// Bench roles of the logic inputs of a merged-logic flop so that it acts as a D flop:
/// XOR: A = data, B = 0 (Q = A); NAND: A = data, B = 1 (Q = !A, inverting);
/// mux: D0 = data, S = 0, D1 = 0 (Q = D0). Returns (port roles in port order, invert, description).
pub fn merged_ties(cell: &str, names: &[String]) -> Result<(Vec<Role>, bool, String)> {
    let up: Vec<String> = names.iter().map(|n| n.to_ascii_uppercase()).collect();
    let has = |p: &str| up.iter().any(|n| n == p);
    let (kind, invert, desc) = if has("S") && has("D0") && has("D1") {
        ("mux", false, "data on D0, S = 0, D1 = 0 (Q = D0)")
    } else if has("A") && has("B") && cell.contains("nand") {
        ("nand", true, "data on A, B = 1 (Q = !A, inverting)")
    } else if has("A") && has("B") && cell.contains("xor") {
        ("xor", false, "data on A, B = 0 (Q = A)")
    } else {
        return Err(format!("{cell}: logic inputs {names:?} of no known merged flop (xor/nand/mux)"));
    };
    let mut v = Vec::new();
    for n in &up {
        let r = match (kind, n.as_str()) {
            ("mux", "D0") | ("xor", "A") | ("nand", "A") => Role::D,
            ("mux", "S") | ("mux", "D1") | ("xor", "B") => Role::TieLow,
            ("nand", "B") => Role::TieHigh,
            _ => role(n)?,
        };
        v.push(r);
    }
    Ok((v, invert, desc.to_string()))
}

/// Flop + separate kit gate (issue 8 comparison): bench name `kp_<xor|mux|nand>_<flop>`, e.g.
/// `kp_xor_sg13g2_dfrbpq_1` = kit `sg13g2_xor2_1` (kit schematic netlist) driving D of the extracted
/// flop; ports as the merged cell (A B CK Q / D0 D1 S CK Q); the gate sits on the DUT supply, so its
/// energy is in the cell energy. Returns (kind, kit gate, flop).
pub fn kit_pair(cell: &str) -> Option<(&'static str, &'static str, &str)> {
    let rest = cell.strip_prefix("kp_")?;
    let (k, flop) = rest.split_once('_')?;
    let (kind, gate) = match k {
        "xor" => ("xor", "sg13g2_xor2_1"),
        "mux" => ("mux", "sg13g2_mux2_1"),
        "nand" => ("nand", "sg13g2_nand2_1"),
        _ => return None,
    };
    Some((kind, gate, flop))
}

/// Label of a bench cell in the reports: a kit pair as "gate + flop".
pub fn label(cell: &str) -> String {
    match kit_pair(cell) {
        Some((_, g, f)) => format!("{g} + {f}"),
        None => cell.to_string(),
    }
}

fn load_pair(pex_dir: &Path, cell: &str, kind: &str, gate: &str, flop: &str) -> Result<Dut> {
    let f = load_dut(pex_dir, flop)?;
    let mut text = f.text.clone();
    let ports: Vec<&str> = if kind == "mux" { vec!["D0", "D1", "S", "CK", "Q", "VDD", "VSS"] } else { vec!["A", "B", "CK", "Q", "VDD", "VSS"] };
    let _ = writeln!(text, "* {cell}: kit {gate} (kit schematic netlist) driving D of {flop} (as above)");
    let _ = writeln!(text, ".subckt {cell}_pex {}", ports.join(" "));
    // kit gate pin order: xor2/nand2 (X|Y) A B VDD VSS; mux2 X A0 A1 S VDD VSS
    if kind == "mux" {
        let _ = writeln!(text, "Xgate gd D0 D1 S VDD VSS {gate}");
    } else {
        let _ = writeln!(text, "Xgate gd A B VDD VSS {gate}");
    }
    let nodes: Vec<String> = f
        .ports
        .iter()
        .enumerate()
        .map(|(i, (_, r))| match r {
            Role::Vdd | Role::TieHigh => "VDD".to_string(),
            Role::Vss | Role::TieLow => "VSS".to_string(),
            Role::D => "gd".to_string(),
            Role::Clock => "CK".to_string(),
            Role::Q => "Q".to_string(),
            Role::Qn => format!("qn_int{i}"),
        })
        .collect();
    let _ = writeln!(text, "Xflop {} {flop}_pex\n.ends", nodes.join(" "));
    let names: Vec<String> = ports.iter().map(|p| p.to_string()).collect();
    let (roles, invert, ties) = merged_ties(&format!("x{kind}"), &names)?;
    Ok(Dut { cell: cell.into(), ports: names.into_iter().zip(roles).collect(), text, invert, ties })
}

pub fn load_dut(pex_dir: &Path, cell: &str) -> Result<Dut> {
    if let Some((kind, gate, flop)) = kit_pair(cell) {
        return load_pair(pex_dir, cell, kind, gate, flop);
    }
    let p = pex_dir.join(format!("{cell}.spice"));
    let text = std::fs::read_to_string(&p).map_err(|e| format!("{}: {e}", p.display()))?;
    let names = spice::subckt_ports(&text, cell)?;
    let (mut invert, mut ties) = (false, String::new());
    let roles: Vec<Role> = if names.iter().any(|n| crate::postlayout::is_logic_input(n)) {
        let (r, inv, desc) = merged_ties(cell, &names)?;
        invert = inv;
        ties = desc;
        r
    } else {
        names.iter().map(|n| role(n)).collect::<Result<Vec<_>>>()?
    };
    let ports = names.into_iter().zip(roles).collect();
    let dut = spice::rename_subckt(&spice::set_pre_layout(&text, 0), cell, &format!("{cell}_pex"));
    Ok(Dut { cell: cell.into(), ports, text: dut, invert, ties })
}

fn header(s: &mut String, what: &str, cell: &str, c: &Corner) {
    let _ = writeln!(s, "* evalflop characterisation ({what}): {cell}, {} ({}, {} V, {} C), extracted netlist pre_layout=0", c.name, c.mos_lib, c.vdd, c.temp_c);
    let _ = writeln!(s, ".lib cornerMOSlv.lib {}", c.mos_lib);
    let _ = writeln!(s, ".include {}", kit::stdcell_spice().display());
    let _ = writeln!(s, ".include dut.spice");
    let _ = writeln!(s, ".temp {}", c.temp_c);
    let _ = writeln!(s, "Vvdd vdd 0 {}\nVvss vss 0 0", c.vdd);
}

/// Instance line of the DUT with D, CK, Q, QN nodes and DUT supply node.
fn dut_line(d: &Dut, name: &str, nd: &str, nck: &str, nq: &str, nqn: &str, nvdd: &str) -> String {
    let nodes: Vec<&str> = d
        .ports
        .iter()
        .map(|(_, r)| match r {
            Role::Vdd => nvdd,
            Role::TieHigh => "vdd",
            Role::Vss | Role::TieLow => "vss",
            Role::D => nd,
            Role::Clock => nck,
            Role::Q => nq,
            Role::Qn => nqn,
        })
        .collect();
    format!("X{name} {} {}_pex", nodes.join(" "), d.cell)
}

fn has_qn(d: &Dut) -> bool {
    d.ports.iter().any(|(_, r)| *r == Role::Qn)
}

/// Ideal clock source points (inverse of the pin, a kit inverter follows): active edges at
/// first + k*T for k < n.
fn clock_points(edge: Edge, first: f64, t: f64, n: usize, ramp: f64, vdd: f64) -> Vec<(f64, f64)> {
    let (inact, act) = match edge {
        Edge::Rise => (0u8, 1u8),
        Edge::Fall => (1u8, 0u8),
    };
    let mut ev = Vec::new();
    for k in 0..n {
        ev.push((first + k as f64 * t, 1 - act));
        ev.push((first + k as f64 * t + t / 2.0, 1 - inact));
    }
    ngspice::digital_points(1 - inact, &ev, ramp, vdd)
}

pub const N_BITS: usize = 127;
/// Window (clock periods) of the 0 % and 100 % activity copies (their own, shorter deck).
pub const N_ACT: usize = 32;

/// D bits d[j] sampled at active edge j (j = 0..=N_BITS+1) of the three patterns.
pub fn patterns() -> [Vec<u8>; 4] {
    let p = prbs7(0x7f);
    let n = N_BITS + 2;
    // (the 0 % and 100 % copies use the first N_ACT + 2 entries)
    let prbs: Vec<u8> = (0..n).map(|j| p[(j + N_BITS - 1) % N_BITS]).collect();
    let zero = vec![0u8; n];
    let alt: Vec<u8> = (0..n).map(|j| (j % 2) as u8).collect();
    let one = vec![1u8; n];
    [prbs, zero, alt, one]
}

/// `act` = false: the PRBS7 copy (127-period window) with clock-to-Q; true: the 0 % and 100 %
/// copies (N_ACT-period window).
pub fn energy_deck(d: &Dut, c: &Corner, o: &Options, act: bool) -> String {
    let mut s = String::new();
    header(&mut s, "energy and clock-to-Q", &d.cell, c);
    let t = o.period;
    let vdd = c.vdd;
    let edge = active_edge(&d.cell);
    let first = t;
    let te = |j: usize| first + j as f64 * t;
    let nwin = if act { N_ACT } else { N_BITS };
    let n_edges = nwin + 2;
    let ck = clock_points(edge, first, t, n_edges, o.ramp, vdd);
    let _ = writeln!(s, "* clock period {:.0} ps, active edge {:?}; D changes T/4 after each active edge", t * 1e12, edge);
    let _ = writeln!(s, "Vck ck_n 0 {}", ngspice::pwl(&ck));
    let names: &[&str] = if act { &["a0", "a100", "a1"] } else { &["prbs"] };
    let pats = patterns();
    for nm in names {
        let k = ["prbs", "a0", "a100", "a1"].iter().position(|x| x == nm).unwrap();
        let bits = &pats[k][..n_edges];
        let ev: Vec<(f64, u8)> = (1..bits.len()).map(|j| (te(j - 1) + t / 4.0, 1 - bits[j])).collect();
        let dp = ngspice::digital_points(1 - bits[0], &ev, o.ramp, vdd);
        let _ = writeln!(s, "* copy {nm}");
        let _ = writeln!(s, "Vd_{nm} dn_{nm} 0 {}", ngspice::pwl(&dp));
        for (drv, inp, out) in [("d", format!("dn_{nm}"), format!("d_{nm}")), ("ck", "ck_n".to_string(), format!("ck_{nm}"))] {
            let _ = writeln!(s, "V{drv}drv_{nm} vdrv{drv}_{nm} 0 {vdd}");
            let _ = writeln!(s, "X{drv}drv_{nm} {out} {inp} vdrv{drv}_{nm} vss sg13g2_inv_1");
            let _ = writeln!(s, "V{drv}ref_{nm} vref{drv}_{nm} 0 {vdd}");
            let _ = writeln!(s, "X{drv}ref_{nm} {drv}refo_{nm} {inp} vref{drv}_{nm} vss sg13g2_inv_1");
        }
        let _ = writeln!(s, "Vdut_{nm} vdut_{nm} 0 {vdd}");
        let (q, qn) = (format!("q_{nm}"), format!("qn_{nm}"));
        let _ = writeln!(s, "{}", dut_line(d, &format!("dut_{nm}"), &format!("d_{nm}"), &format!("ck_{nm}"), &q, &qn, &format!("vdut_{nm}")));
        let mut outs = vec![q.clone()];
        if has_qn(d) {
            outs.push(qn.clone());
        }
        for on in outs {
            let _ = writeln!(s, "Xld_{on} ld_{on} {on} vdd vss sg13g2_inv_1\nCw_{on} {on} 0 {:e}", o.c_wire);
        }
    }
    let stop = te(n_edges - 1);
    let _ = writeln!(s, ".tran {:e} {:e}", o.tstep, stop);
    let (w0, w1) = (te(0) + t / 8.0, te(nwin) + t / 8.0);
    for nm in names {
        for src in [format!("Vdut_{nm}"), format!("Vddrv_{nm}"), format!("Vdref_{nm}"), format!("Vckdrv_{nm}"), format!("Vckref_{nm}")] {
            let _ = writeln!(s, ".meas tran q_{} INTEG i({src}) FROM={w0:e} TO={w1:e}", src.to_ascii_lowercase());
        }
    }
    if act {
        let _ = writeln!(s, ".end");
        return s;
    }
    // function: Q sampled T/10 before active edge j+1 must equal the bit taken at edge j
    for j in 2..=N_BITS {
        let _ = writeln!(s, ".meas tran fq_{j} FIND v(q_prbs) AT={:e}", te(j + 1) - t / 10.0);
    }
    // clock-to-Q on the PRBS copy
    let bits = &patterns()[0];
    let ckdir = if edge == Edge::Rise { "RISE" } else { "FALL" };
    // Q edges: the bits as Q shows them (complemented for an inverting merged flop)
    let qb: Vec<u8> = bits.iter().map(|b| b ^ d.invert as u8).collect();
    let jr = (4..qb.len()).find(|&j| qb[j] == 1 && qb[j - 1] == 0).unwrap();
    let jf = (4..qb.len()).find(|&j| qb[j] == 0 && qb[j - 1] == 1).unwrap();
    let h = vdd / 2.0;
    for (nm, j, qdir) in [("tcq_r", jr, "RISE"), ("tcq_f", jf, "FALL")] {
        let td = te(j) - t / 8.0;
        let _ = writeln!(s, ".meas tran {nm} TRIG v(ck_prbs) VAL={h} {ckdir}=1 TD={td:e} TARG v(q_prbs) VAL={h} {qdir}=1 TD={td:e}");
    }
    let td = te(jr) - t / 8.0;
    let (lo, hi) = (0.2 * vdd, 0.8 * vdd);
    let (a, b) = if edge == Edge::Rise { (lo, hi) } else { (hi, lo) };
    let _ = writeln!(s, ".meas tran ck_slew TRIG v(ck_prbs) VAL={a} {ckdir}=1 TD={td:e} TARG v(ck_prbs) VAL={b} {ckdir}=1 TD={td:e}");
    let _ = writeln!(s, ".end");
    s
}

pub const TOG_EDGES: usize = 12;
pub const TOG_CHECK: usize = 6;

pub fn toggle_deck(d: &Dut, c: &Corner, o: &Options, freqs: &[f64]) -> String {
    let mut s = String::new();
    header(&mut s, "toggle rate, divide-by-2", &d.cell, c);
    let vdd = c.vdd;
    let edge = active_edge(&d.cell);
    let mut stop: f64 = 0.0;
    for (k, f) in freqs.iter().enumerate() {
        let t = 1.0 / f;
        let ramp = o.ramp.min(t / 5.0);
        let ck = clock_points(edge, t, t, TOG_EDGES, ramp, vdd);
        let _ = writeln!(s, "* copy {k}: {:.4} GHz", f * 1e-9);
        let _ = writeln!(s, "Vck{k} ckn{k} 0 {}", ngspice::pwl(&ck));
        let _ = writeln!(s, "Xckdrv{k} ck{k} ckn{k} vdd vss sg13g2_inv_1");
        if d.invert {
            // inverting merged flop (NAND, B = 1): Q straight back to the data input; the kit
            // inverter stays on Q as a load so that Q sees what it sees in the other cells
            let _ = writeln!(s, "{}", dut_line(d, &format!("dut{k}"), &format!("q{k}"), &format!("ck{k}"), &format!("q{k}"), &format!("qn{k}"), "vdd"));
            let _ = writeln!(s, "Xfb{k} d{k} q{k} vdd vss sg13g2_inv_1\nCw{k} q{k} 0 {:e}", o.c_wire);
        } else {
            let _ = writeln!(s, "{}", dut_line(d, &format!("dut{k}"), &format!("d{k}"), &format!("ck{k}"), &format!("q{k}"), &format!("qn{k}"), "vdd"));
            let _ = writeln!(s, "Xfb{k} d{k} q{k} vdd vss sg13g2_inv_1\nCw{k} q{k} 0 {:e}", o.c_wire);
        }
        if has_qn(d) {
            let _ = writeln!(s, "Xldn{k} ldn{k} qn{k} vdd vss sg13g2_inv_1\nCwn{k} qn{k} 0 {:e}", o.c_wire);
        }
        stop = stop.max(t * (TOG_EDGES as f64 + 0.5));
    }
    let _ = writeln!(s, ".tran {:e} {:e}", o.tstep, stop);
    for (k, f) in freqs.iter().enumerate() {
        let t = 1.0 / f;
        for e in TOG_EDGES - TOG_CHECK..TOG_EDGES {
            let _ = writeln!(s, ".meas tran t{k}_{e} FIND v(q{k}) AT={:e}", t * (1 + e) as f64);
        }
    }
    let _ = writeln!(s, ".end");
    s
}

fn toggle_pass(m: &std::collections::HashMap<String, f64>, k: usize, vdd: f64) -> bool {
    let mut prev: Option<bool> = None;
    for e in TOG_EDGES - TOG_CHECK..TOG_EDGES {
        let Some(v) = m.get(&format!("t{k}_{e}")).copied() else { return false };
        let lv = if v < 0.2 * vdd {
            false
        } else if v > 0.8 * vdd {
            true
        } else {
            return false;
        };
        if prev == Some(lv) {
            return false;
        }
        prev = Some(lv);
    }
    true
}

fn write(p: &Path, t: &str) -> Result<()> {
    std::fs::write(p, t).map_err(|e| format!("{}: {e}", p.display()))
}

struct Item {
    ri: usize,
    di: usize,
    c: Corner,
    dir: PathBuf,
    lo: f64,
    hi: f64,
    lo_seen: bool,
    hi_seen: bool,
}

fn account(r: &mut CellResult, x: &Result<ngspice::RunOut>) -> Option<std::collections::HashMap<String, f64>> {
    match x {
        Ok(x) => {
            r.sim_s += x.seconds;
            r.runs += 1;
            if !x.ok {
                r.note.push_str("ngspice failed; ");
            }
            Some(ngspice::parse_meas(&x.log))
        }
        Err(e) => {
            r.note.push_str(&format!("{e}; "));
            None
        }
    }
}

/// Runs all cells and corners. Cells that cannot be set up get a result with a note.
/// Decks: per cell and corner one PRBS7 energy + clock-to-Q deck, one 0 %/100 % deck (run together,
/// all in parallel), then `tog_rounds` rounds of three single-copy divide-by-2 decks (one frequency
/// each, geometric 4-section of the bracket [tog_lo, tog_hi]), each round all in parallel.
pub fn run(cells: &[String], corners: &[Corner], o: &Options) -> Result<Vec<CellResult>> {
    std::fs::create_dir_all(&o.out_dir).map_err(|e| e.to_string())?;
    let out = std::fs::canonicalize(&o.out_dir).map_err(|e| e.to_string())?;
    let mut res = Vec::new();
    let mut jobs = Vec::new();
    let mut items = Vec::new();
    let mut duts = Vec::new();
    for cell in cells {
        let d = load_dut(&o.pex_dir, cell).and_then(|d| {
            if d.ports.iter().any(|(_, r)| *r == Role::Vdd) {
                Ok(d)
            } else {
                Err(format!("extracted netlist of {cell} has no VDD port (extraction/layout problem)"))
            }
        });
        for c in corners {
            let mut r = CellResult { cell: cell.clone(), corner: c.name.clone(), ..Default::default() };
            r.e_prbs = f64::NAN;
            r.e_0 = f64::NAN;
            r.e_100 = f64::NAN;
            r.e_dut = f64::NAN;
            r.e_dpin = f64::NAN;
            r.e_ckpin = f64::NAN;
            r.ck_slew = f64::NAN;
            r.mismatches = usize::MAX;
            r.sh = [f64::NAN; 4];
            r.tcq_r = f64::NAN;
            r.tcq_f = f64::NAN;
            r.f_toggle = f64::NAN;
            match &d {
                Err(e) => {
                    r.note = e.clone();
                    res.push(r);
                }
                Ok(d) => {
                    r.invert = d.invert;
                    if !d.ties.is_empty() {
                        r.note.push_str(&format!("measured as a D flop: {}; ", d.ties));
                    }
                    let dir = out.join(cell).join(&c.name);
                    ngspice::prepare_dir(&dir)?;
                    write(&dir.join("dut.spice"), &d.text)?;
                    write(&dir.join("energy.sp"), &energy_deck(d, c, o, false))?;
                    write(&dir.join("activity.sp"), &energy_deck(d, c, o, true))?;
                    jobs.push(Job { dir: dir.clone(), deck: "energy.sp".into() });
                    jobs.push(Job { dir: dir.clone(), deck: "activity.sp".into() });
                    items.push(Item { ri: res.len(), di: duts.len(), c: c.clone(), dir, lo: o.tog_lo, hi: o.tog_hi, lo_seen: false, hi_seen: false });
                    res.push(r);
                }
            }
        }
        duts.push(d.ok());
    }
    let runs = ngspice::run_parallel(&jobs, o.jobs);
    for (i, it) in items.iter().enumerate() {
        let r = &mut res[it.ri];
        let m1 = account(r, &runs[2 * i]);
        let m2 = account(r, &runs[2 * i + 1]);
        let mut m = m1.unwrap_or_default();
        m.extend(m2.unwrap_or_default());
        energy_results(r, &m, &it.c, o);
    }
    for round in 0..o.tog_rounds {
        let mut jobs = Vec::new();
        let mut pts = Vec::new();
        for it in &items {
            let d = duts[it.di].as_ref().unwrap();
            let p: Vec<f64> = (1..=3).map(|k| it.lo * (it.hi / it.lo).powf(k as f64 / 4.0)).collect();
            for (k, f) in p.iter().enumerate() {
                let deck = format!("toggle_r{round}_{k}.sp");
                write(&it.dir.join(&deck), &toggle_deck(d, &it.c, o, &[*f]))?;
                jobs.push(Job { dir: it.dir.clone(), deck });
            }
            pts.push(p);
        }
        let runs = ngspice::run_parallel(&jobs, o.jobs);
        for (i, it) in items.iter_mut().enumerate() {
            let r = &mut res[it.ri];
            let pass: Vec<bool> = (0..3).map(|k| account(r, &runs[3 * i + k]).map_or(false, |m| toggle_pass(&m, 0, it.c.vdd))).collect();
            // bracket: last pass before the first fail
            let first_fail = pass.iter().position(|p| !p);
            let (lo, hi) = match first_fail {
                Some(0) => (it.lo, pts[i][0]),
                Some(k) => (pts[i][k - 1], pts[i][k]),
                None => (pts[i][2], it.hi),
            };
            if first_fail != Some(0) {
                it.lo_seen = true;
            }
            if first_fail.is_some() {
                it.hi_seen = true;
            }
            it.lo = lo;
            it.hi = hi;
        }
    }
    // setup/hold: per arc bracket (fail end, pass end, pin offset of the pass end if simulated)
    let mut sh: Vec<[(f64, f64, f64); 4]> = items.iter().map(|_| [(crate::setuphold::LO, crate::setuphold::HI, f64::NAN); 4]).collect();
    for round in 0..crate::setuphold::ROUNDS {
        let mut jobs = Vec::new();
        let mut offs_all = Vec::new();
        for (i, it) in items.iter().enumerate() {
            let d = duts[it.di].as_ref().unwrap();
            let offs: [Vec<f64>; 4] = std::array::from_fn(|a| {
                let (lo, hi, _) = sh[i][a];
                (1..=3).map(|k| lo + (hi - lo) * k as f64 / 4.0).collect()
            });
            let deck = format!("sh_r{round}.sp");
            write(&it.dir.join(&deck), &crate::setuphold::deck(d, &it.c, &offs, o.c_wire, o.tstep))?;
            jobs.push(Job { dir: it.dir.clone(), deck });
            offs_all.push(offs);
        }
        let runs = ngspice::run_parallel(&jobs, o.jobs);
        for (i, it) in items.iter().enumerate() {
            let r = &mut res[it.ri];
            let Some(m) = account(r, &runs[i]) else { continue };
            let ev = crate::setuphold::evaluate(&m, &offs_all[i], it.c.vdd, r.invert);
            for a in 0..4 {
                let (pass, pin) = &ev[a];
                let (mut lo, mut hi, mut hp) = sh[i][a];
                for k in (0..3).rev() {
                    if pass[k] {
                        hi = offs_all[i][a][k];
                        hp = pin[k];
                    } else {
                        lo = offs_all[i][a][k];
                        break;
                    }
                }
                sh[i][a] = (lo, hi, hp);
            }
        }
    }
    for (i, it) in items.iter().enumerate() {
        let r = &mut res[it.ri];
        for a in 0..4 {
            let (lo, _, hp) = sh[i][a];
            r.sh[a] = hp * 1e12;
            if hp.is_nan() {
                r.note.push_str(&format!("{}: no pass up to {:.0} ps; ", crate::setuphold::ARCS[a].0, crate::setuphold::HI * 1e12));
            } else if lo == crate::setuphold::LO {
                r.note.push_str(&format!("{}: passes at the lowest offset (upper bound); ", crate::setuphold::ARCS[a].0));
            }
        }
    }
    for it in &items {
        let r = &mut res[it.ri];
        if it.lo_seen {
            r.f_toggle = it.lo * 1e-9;
        } else {
            r.note.push_str(&format!("toggle: no pass found above {:.2} GHz; ", it.lo * 1e-9));
        }
        if !it.hi_seen {
            r.note.push_str("toggle: no fail found (lower bound); ");
        }
    }
    for r in &mut res {
        r.note = r.note.trim_end_matches([';', ' ']).to_string();
    }
    Ok(res)
}

pub fn energy_results(r: &mut CellResult, m: &std::collections::HashMap<String, f64>, c: &Corner, _o: &Options) {
    // energy = -VDD * integral of the source current (ngspice: current into the + node), fJ per bit
    let tot = |nm: &str| {
        let n = if nm == "prbs" { N_BITS as f64 } else { N_ACT as f64 };
        let e = |src: &str| m.get(&format!("q_{src}")).map(|q| -q * c.vdd / n * 1e15).unwrap_or(f64::NAN);
        let dut = e(&format!("vdut_{nm}"));
        let dp = e(&format!("vddrv_{nm}")) - e(&format!("vdref_{nm}"));
        let ckp = e(&format!("vckdrv_{nm}")) - e(&format!("vckref_{nm}"));
        (dut + dp + ckp, dut, dp, ckp)
    };
    let bits = &patterns()[0];
    let mut mis = 0;
    for j in 2..=N_BITS {
        let ok = match m.get(&format!("fq_{j}")) {
            Some(&v) => {
                let b = bits[j] ^ r.invert as u8;
                (b == 1 && v > 0.9 * c.vdd) || (b == 0 && v < 0.1 * c.vdd)
            }
            None => false,
        };
        if !ok {
            mis += 1;
        }
    }
    r.mismatches = mis;
    if mis > 0 {
        r.note.push_str(&format!("NOT FUNCTIONAL in the PRBS run ({mis}/{} samples wrong); ", N_BITS - 1));
    }
    let (p, dut, dp, ckp) = tot("prbs");
    r.e_prbs = p;
    r.e_dut = dut;
    r.e_dpin = dp;
    r.e_ckpin = ckp;
    // 0 %: mean of D held low and D held high (dynamic stages differ between the two)
    r.e_0 = 0.5 * (tot("a0").0 + tot("a1").0);
    r.e_100 = tot("a100").0;
    let g = |k: &str| m.get(k).map(|v| v * 1e12).unwrap_or(f64::NAN);
    r.tcq_r = g("tcq_r");
    r.tcq_f = g("tcq_f");
    r.ck_slew = g("ck_slew");
    if r.tcq_r.is_nan() || r.tcq_f.is_nan() {
        r.note.push_str("clock-to-Q not measured; ");
    }
}

pub const TSV_HEADER: &str = "cell\tcorner\te_prbs_fJ\te_0_fJ\te_100_fJ\te_dut_fJ\te_dpin_fJ\te_ckpin_fJ\ttcq_r_ps\ttcq_f_ps\tck_slew_ps\tf_toggle_GHz\tsetup_r_ps\tsetup_f_ps\thold_r_ps\thold_f_ps\tmismatches\tsim_s\truns\tnote";

pub fn write_tsv(p: &Path, rs: &[CellResult]) -> Result<()> {
    let mut s = String::from(TSV_HEADER);
    s.push('\n');
    for r in rs {
        let _ = writeln!(
            s,
            "{}\t{}\t{:.2}\t{:.2}\t{:.2}\t{:.2}\t{:.2}\t{:.2}\t{:.1}\t{:.1}\t{:.1}\t{:.2}\t{:.1}\t{:.1}\t{:.1}\t{:.1}\t{}\t{:.1}\t{}\t{}",
            r.cell, r.corner, r.e_prbs, r.e_0, r.e_100, r.e_dut, r.e_dpin, r.e_ckpin, r.tcq_r, r.tcq_f, r.ck_slew, r.f_toggle,
            r.sh[0], r.sh[1], r.sh[2], r.sh[3], r.mismatches, r.sim_s, r.runs, r.note
        );
    }
    write(p, &s)
}

pub fn read_tsv(p: &Path) -> Result<Vec<CellResult>> {
    let t = std::fs::read_to_string(p).map_err(|e| format!("{}: {e}", p.display()))?;
    let mut v = Vec::new();
    for l in t.lines().skip(1) {
        let f: Vec<&str> = l.split('\t').collect();
        if f.len() < 19 {
            continue;
        }
        let x = |i: usize| f[i].parse::<f64>().unwrap_or(f64::NAN);
        v.push(CellResult {
            cell: f[0].into(),
            corner: f[1].into(),
            e_prbs: x(2),
            e_0: x(3),
            e_100: x(4),
            e_dut: x(5),
            e_dpin: x(6),
            e_ckpin: x(7),
            tcq_r: x(8),
            tcq_f: x(9),
            ck_slew: x(10),
            f_toggle: x(11),
            sh: [x(12), x(13), x(14), x(15)],
            mismatches: f[16].parse().unwrap_or(usize::MAX),
            sim_s: x(17),
            runs: f[18].parse().unwrap_or(0),
            note: f.get(19).unwrap_or(&"").to_string(),
            invert: false,
        });
    }
    Ok(v)
}

#[cfg(test)]
mod tests {
    use crate::postlayout::Role;
    #[test]
    fn merged_ties_and_pairs() {
        let v = |a: &[&str]| a.iter().map(|x| x.to_string()).collect::<Vec<_>>();
        let (r, inv, _) = super::merged_ties("evf_tspcnand_1", &v(&["A", "B", "CK", "Q", "VDD", "VSS"])).unwrap();
        assert!(inv);
        assert_eq!(&r[..2], &[Role::D, Role::TieHigh]);
        let (r, inv, _) = super::merged_ties("evf_tspcxor_1", &v(&["A", "B", "CK", "Q", "VDD", "VSS"])).unwrap();
        assert!(!inv);
        assert_eq!(&r[..2], &[Role::D, Role::TieLow]);
        let (r, _, _) = super::merged_ties("evf_c2mosmux_2", &v(&["D0", "D1", "S", "CK", "Q", "VDD", "VSS"])).unwrap();
        assert_eq!(&r[..3], &[Role::D, Role::TieLow, Role::TieLow]);
        assert_eq!(super::merged_kind("evf_etspcmux_2"), Some("mux"));
        assert_eq!(super::merged_kind("evf_etspc_2"), None);
        assert_eq!(super::kit_pair("kp_nand_evf_tspc_1"), Some(("nand", "sg13g2_nand2_1", "evf_tspc_1")));
    }
    #[test]
    fn prbs7_balance() {
        let p = super::prbs7(0x7f);
        assert_eq!(p.iter().filter(|b| **b == 1).count(), 64);
        let tr = (0..127).filter(|&i| p[i] != p[(i + 1) % 127]).count();
        assert_eq!(tr, 64);
        let pats = super::patterns();
        let w = &pats[0];
        assert_eq!((1..=127).filter(|&j| w[j] != w[j - 1]).count(), 64);
    }
}
