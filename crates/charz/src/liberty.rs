//! Liberty views from simulations of the extracted netlists (the library's Liberty views).
//!
//! Bench of the Liberty runs (per cell and corner one deck per CK slew and one power deck, all
//! points as copies; then two small DC decks for the leakage):
//! - DUT = extracted netlist (`pre_layout=0`, see crate::measure); D and CK are **ideal** PWL
//!   sources on the pins (as a Liberty characteriser does); Liberty slew = 20-80 % time, so an
//!   ideal linear ramp of slew s lasts s/0.6; fixed step control, maximum step [`TMAX`];
//! - clock-to-Q: one DUT copy per (CK slew, Q load) point of the 3x4 grid [`SLEWS`] x [`LOADS`]
//!   (kit index values, plus 0.006 pF), Q loaded by a capacitor only; clock period [`T_LIB`], first
//!   active edge at [`T0`]; D (ideal, 0.0186 ns slew) is 0, 1, 0 at the three active edges (it
//!   changes T/4 after an edge): the Q rise is taken at edge 1, the Q fall at edge 2 (CK pin 50 % ->
//!   Q 50 %); rise/fall transition = Q 20-80 % time;
//! - pin capacitance: charge drawn from the ideal D (CK) source of the first copy (fastest slew)
//!   during one rising and one falling ramp (window: ramp start - 5 ps to ramp end + 150 ps), / VDD;
//!   a merged-logic flop's other data inputs each on a copy of their own, driven like D with the
//!   other inputs in the input's first sensitizing state (crate::measure::sensitizations);
//! - clock pin internal power: four power copies (D held 0 / 1, own supplies): the supply energy of
//!   one whole clock period (D held, so the state returns and charge stored on the nodes cancels;
//!   integrated by the simulator itself through a 1 F capacitor), mean of the copies, half on each
//!   CK edge. Static current is **not** subtracted: at the bench period these figures are the whole
//!   clock-driven supply energy, and an STA tool that adds cell_leakage_power counts static power
//!   twice for the E-TSPC cells (upper bound; negligible for the other cells). (Per-edge windows of
//!   half a period gave negative energies: charge the clock couples in at one edge returns at the
//!   other.);
//! - leakage: after the last active edge the clock stays in its inactive phase (two copies) or its
//!   active phase (two copies); [`LEAK_SETTLE`] after its last transition every node voltage of
//!   each copy is taken, and the copies' DC operating points are solved from there ([`leak_deck`],
//!   inputs held): nodes that held a stored level and leave it in the free DC solution (dynamic
//!   storage) are held at their rail ([`movers`]); leakage = power that all sources together
//!   deliver = power dissipated in the cell at that state; `leakage_power` when CK / !CK = mean of
//!   D = 0 and 1, cell_leakage_power = mean of the two (the E-TSPC cells draw a static ratioed
//!   current in one phase; it is in these figures). (The supply current averaged over a window in
//!   the held phase was negative for some dynamic cells: floating nodes drift and charge pumped
//!   above VDD by the clock flows back into the supply.);
//! - setup/hold: tables over data and clock pin transition from `charz-lib constraints`
//!   (crate::constraint, views/lib/constraint.tsv; 10 % clock-to-Q push-out, ideal ramps on the
//!   pins), per data input the worst over the states of the other inputs; a pin's max_transition is
//!   the largest transition its tables reach (crate::constraint::usable);
//! - evf_inv_1: A -> Y, same 3x4 grid, copy per point, A rises at 1 ns and falls at 3 ns; leakage =
//!   supply current of a held input (a static inverter settles).
use crate::measure::{load_dut, Dut};
use crate::ngspice::{self, Job};
use crate::postlayout::{active_edge, Edge, Role};
use crate::{spice, threshold, Corner, Result};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;
use tech::spec;

// The bench constants are those of the specification ([bench.liberty]).

/// CK / A input slews (ns, 20-80 %) of the NLDM tables (kit index values).
pub fn slews() -> Vec<f64> {
    spec::nums("bench.liberty.slews_ns")
}
/// Output loads (pF) of the NLDM tables (0.006 pF added between the kit's first two load points:
/// with 0.001 / 0.0234 only, linear interpolation at 0.012 pF was 7-13 % below the simulated delay).
pub fn loads() -> Vec<f64> {
    spec::nums("bench.liberty.loads_pf")
}
/// Name of the delay table template ("evf_delay_3x4": slews x loads).
pub fn template() -> String {
    format!("evf_delay_{}x{}", slews().len(), loads().len())
}
/// Point (CK slew ns, Q load pF) re-simulated by the arc check (between grid points, so
/// interpolation is exercised).
pub fn check_point() -> (f64, f64) {
    (spec::num("bench.liberty.check_slew_ns"), spec::num("bench.liberty.check_load_pf"))
}
/// Clock period of the Liberty bench (s).
pub fn t_lib() -> f64 {
    spec::ps("bench.liberty.period_ps")
}
/// First active edge of the Liberty bench (s).
pub fn t0() -> f64 {
    spec::ps("bench.liberty.first_edge_ps")
}
/// Leakage: the node voltages of the held state are taken this long after the last clock edge.
pub fn leak_settle() -> f64 {
    spec::ps("bench.liberty.leak_settle_ps")
}
/// Maximum time step of the Liberty transients (s; print step 5 ps). 10 ps as in the other
/// benches: at 20 ps a 22 ps output transition came out 21 % long and the CK pin charge 6 % high
/// (against 2 ps), unless other copies' source events happened to add time points.
pub fn tmax() -> f64 {
    spec::ps("bench.liberty.max_step_ps")
}
/// Slew of the D source (ns).
pub fn d_slew() -> f64 {
    spec::num("bench.liberty.d_slew_ns")
}

/// One NLDM table: [slew][load] (ns).
pub type Table = Vec<Vec<f64>>;

/// Measured data of one cell at one corner (ns, pF, pJ, pW).
#[derive(Clone, Debug, Default)]
pub struct LibData {
    pub cell: String,
    pub corner: String,
    /// [rise, fall] tables of delays and output transitions (ns, [slew][load]); NaN = not measured.
    pub delay: [Table; 2],
    pub trans: [Table; 2],
    /// input pin (D or A) rise / fall capacitance, clock pin rise / fall capacitance (pF)
    pub cap_in: [f64; 2],
    pub cap_ck: [f64; 2],
    /// the other data inputs of a merged-logic flop: (pin, [rise, fall] capacitance, pF)
    pub cap_pins: Vec<(String, [f64; 2])>,
    /// clock pin internal energy on CK rise / fall (pJ): half the energy of a whole clock period each
    pub e_ck: [f64; 2],
    /// leakage (pW): mean of the two clock phases; per phase: [CK high, CK low]
    pub leak: f64,
    pub leak_ck: [f64; 2],
}

pub(crate) fn ramp(slew_ns: f64) -> f64 {
    slew_ns * 1e-9 / threshold::slew_span()
}

pub(crate) fn header(s: &mut String, what: &str, cell: &str, c: &Corner) {
    let _ = writeln!(s, "* evalflop Liberty bench ({what}): {cell}, {} ({}, {} V, {} C), extracted netlist pre_layout=0", c.name, c.mos_lib, c.vdd, c.temp_c);
    let _ = writeln!(s, ".lib cornerMOSlv.lib {}", c.mos_lib);
    let _ = writeln!(s, ".include dut.spice");
    let _ = writeln!(s, ".temp {}", c.temp_c);
    let _ = writeln!(s, "Vvdd vdd 0 {}\nVvss vss 0 0", c.vdd);
}

/// Instance of a flop DUT: pins by role.
pub(crate) fn flop_line(d: &Dut, name: &str, nd: &str, nck: &str, nq: &str, nvdd: &str) -> String {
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

/// Active edge k (ideal source time).
pub(crate) fn te(k: usize) -> f64 {
    t0() + t_lib() * k as f64
}

/// Pin-level clock points: active edges at te(k), k = 0..n; with `hold_active` the clock stays at
/// its active level after the last active edge.
pub(crate) fn ck_pin(edge: Edge, n: usize, r: f64, vdd: f64) -> Vec<(f64, f64)> {
    ck_pin_h(edge, n, r, vdd, false)
}

fn ck_pin_h(edge: Edge, n: usize, r: f64, vdd: f64, hold_active: bool) -> Vec<(f64, f64)> {
    let (inact, act) = if edge == Edge::Rise { (0u8, 1u8) } else { (1u8, 0u8) };
    let mut ev = Vec::new();
    for k in 0..n {
        ev.push((te(k), act));
        if !(hold_active && k + 1 == n) {
            ev.push((te(k) + t_lib() / 2.0, inact));
        }
    }
    ngspice::digital_points(inact, &ev, r, vdd)
}

/// Grid points of a full Liberty deck.
pub fn grid() -> Vec<(f64, f64)> {
    let mut v = Vec::new();
    let loads = loads();
    for s in slews() {
        for &l in &loads {
            v.push((s, l));
        }
    }
    v
}

/// The other data inputs of a merged-logic flop with the way each is driven for its pin
/// capacitance (its first sensitization, crate::measure::sensitizations).
fn other_pins(d: &Dut) -> Vec<(String, Dut)> {
    let mut v: Vec<(String, Dut)> = Vec::new();
    let ss = crate::measure::sensitizations(d);
    for s in ss.iter().skip(1) {
        if s.pin != ss[0].pin && !v.iter().any(|(p, _)| *p == s.pin) {
            v.push((s.pin.clone(), crate::measure::with_sens(d, s)));
        }
    }
    v
}

/// Clock-to-Q deck: one DUT copy per (slew, load) point of `pts` (ideal CK ramp of that slew,
/// capacitor load; copies numbered from `k0`); D (ideal, [`D_SLEW`]) is 0 at active edge 0, 1 at
/// edge 1, 0 at edge 2 (it changes T/4 after edges 0 and 1): Q rises at edge 1 and falls at edge 2
/// (the other way for an inverting merged flop). With `caps`, the pin capacitances on the first
/// copy (D and CK) and, for a merged-logic flop, one more copy per other data input driven like D;
/// with `power`, the power copies ([`power_copies`]).
pub fn flop_deck(d: &Dut, c: &Corner, pts: &[(f64, f64)], k0: usize, caps: bool, power: Option<&[String]>) -> String {
    let mut s = String::new();
    header(&mut s, "clock-to-Q, pin caps, clock pin energy, held states", &d.cell, c);
    let vdd = c.vdd;
    let h = vdd * threshold::delay();
    let t_lib = t_lib();
    let edge = active_edge(&d.cell);
    let n_edges = 3;
    let rd = ramp(d_slew());
    let d_ev = vec![(te(0) + t_lib / 4.0, 1u8), (te(1) + t_lib / 4.0, 0u8)];
    let dpts = ngspice::pwl(&ngspice::digital_points(0, &d_ev, rd, vdd));
    for (i, (sl, ld)) in pts.iter().enumerate() {
        let k = k0 + i;
        let _ = writeln!(s, "* copy {k}: CK slew {sl} ns, Q load {ld} pF");
        let _ = writeln!(s, "Vck{k} ck{k} 0 {}", ngspice::pwl(&ck_pin(edge, n_edges, ramp(*sl), vdd)));
        let _ = writeln!(s, "Vd{k} d{k} 0 {dpts}");
        let _ = writeln!(s, "{}", flop_line(d, &format!("dut{k}"), &format!("d{k}"), &format!("ck{k}"), &format!("q{k}"), "vdd"));
        let _ = writeln!(s, "Cl{k} q{k} 0 {:e}", ld * 1e-12);
    }
    let others = if caps { other_pins(d) } else { Vec::new() };
    for (p, dp) in &others {
        let _ = writeln!(s, "* pin capacitance of {p}: {}", dp.ties);
        let _ = writeln!(s, "Vckc{p} ckc{p} 0 {}", ngspice::pwl(&ck_pin(edge, n_edges, ramp(pts[0].0), vdd)));
        let _ = writeln!(s, "Vdc{p} dc{p} 0 {dpts}");
        let _ = writeln!(s, "{}", flop_line(dp, &format!("c{p}"), &format!("dc{p}"), &format!("ckc{p}"), &format!("qc{p}"), "vdd"));
        let _ = writeln!(s, "Clc{p} qc{p} 0 {:e}", pts[0].1 * 1e-12);
    }
    let mut pmeas = String::new();
    // The clock-to-Q copies run to the clock's return T/2 after the last active edge: the last
    // crossing any table reads (Q 20/80 % after the slowest CK ramp into the largest load, ss)
    // comes 1.7 ns after that edge, and a measurement the deck ends before is missing, which the
    // writer refuses. ngspice's steps do not depend on the stop time, so every value is that of
    // a longer deck.
    let mut stop = if pts.is_empty() { 0.0 } else { te(2) + t_lib / 2.0 };
    if let Some(nodes) = power {
        stop = stop.max(power_copies(&mut s, &mut pmeas, d, c, nodes));
    }
    let _ = writeln!(s, ".tran 5p {stop:e} 0 {:e}", tmax());
    s.push_str(&pmeas);
    let ckdir = if edge == Edge::Rise { "RISE" } else { "FALL" };
    let (er, ef) = if d.invert { (2usize, 1usize) } else { (1usize, 2usize) };
    let (s20, s80) = (threshold::slew_lower() * vdd, threshold::slew_upper() * vdd);
    for k in k0..k0 + pts.len() {
        for (nm, e, qdir, lo, hi) in [("r", er, "RISE", s20, s80), ("f", ef, "FALL", s80, s20)] {
            let td = te(e) - t_lib / 4.0;
            let _ = writeln!(s, ".meas tran dl{nm}_{k} TRIG v(ck{k}) VAL={h} {ckdir}=1 TD={td:e} TARG v(q{k}) VAL={h} {qdir}=1 TD={td:e}");
            let _ = writeln!(s, ".meas tran tr{nm}_{k} TRIG v(q{k}) VAL={lo} {qdir}=1 TD={td:e} TARG v(q{k}) VAL={hi} {qdir}=1 TD={td:e}");
        }
    }
    if caps {
        // D rises at te(0)+T/4, falls at te(1)+T/4; CK pin edges at te(1) and te(1)+T/2
        let r0 = ramp(pts[0].0);
        let (vd, vck) = (format!("vd{k0}"), format!("vck{k0}"));
        let win = |t: f64, r: f64| (t - 5e-12, t + r + 150e-12);
        let (ck_r, ck_f) = if edge == Edge::Rise { (te(1), te(1) + t_lib / 2.0) } else { (te(1) + t_lib / 2.0, te(1)) };
        let mut q = vec![
            ("qd_r".to_string(), vd.clone(), te(0) + t_lib / 4.0, rd),
            ("qd_f".to_string(), vd, te(1) + t_lib / 4.0, rd),
            ("qck_r".to_string(), vck.clone(), ck_r, r0),
            ("qck_f".to_string(), vck, ck_f, r0),
        ];
        for (p, _) in &others {
            q.push((format!("qp{p}_r"), format!("vdc{p}"), te(0) + t_lib / 4.0, rd));
            q.push((format!("qp{p}_f"), format!("vdc{p}"), te(1) + t_lib / 4.0, rd));
        }
        for (nm, src, t, r) in q {
            let (a, b) = win(t, r);
            let _ = writeln!(s, ".meas tran {nm} INTEG i({src}) FROM={a:e} TO={b:e}");
        }
    }
    let _ = writeln!(s, ".end");
    s
}

/// Power copies: (D level, clock held in its active phase after the last edge).
pub const PCOPIES: [(u8, bool); 4] = [(0, false), (1, false), (0, true), (1, true)];

fn pname(k: usize) -> String {
    let (b, a) = PCOPIES[k];
    format!("p{b}{}", a as u8)
}

/// Power copies of the Liberty deck: four copies (D held 0 / 1; after the last of the three
/// active edges the clock stays in its inactive / active phase), each on its own supply, Q on
/// 1 fF, fastest CK slew.
/// - clock pin energy: supply charge over the whole clock period from 50 ps before active edge 1 to
///   50 ps before edge 2 (D held: the state returns, so charge stored on the nodes cancels),
///   integrated by the simulator itself (a 1 F capacitor fed with the supply current over that
///   window), x VDD, mean of the four copies;
/// - leakage: the voltage of every node of each copy [`LEAK_SETTLE`] after the clock's last
///   transition, for [`leak_deck`].
fn power_copies(s: &mut String, meas: &mut String, d: &Dut, c: &Corner, nodes: &[String]) -> f64 {
    power_copies_over(s, meas, d, c, nodes, 3, 1, 1)
}

/// [`power_copies`] with `n_edges` active edges and the energy window from 50 ps before active edge
/// `from` over `periods` whole clock periods (a flop: 3, 1, 1; a divider: a window over which its
/// state returns in every modulus, crate::divlib).
pub(crate) fn power_copies_over(s: &mut String, meas: &mut String, d: &Dut, c: &Corner, nodes: &[String], n_edges: usize, from: usize, periods: usize) -> f64 {
    let vdd = c.vdd;
    let edge = active_edge(&d.cell);
    let (w0, w1) = (te(from) - 50e-12, te(from + periods) - 50e-12);
    for (k, (b, act)) in PCOPIES.iter().enumerate() {
        let p = pname(k);
        let _ = writeln!(s, "* power copy {p}: D held {b}, clock held in its {} phase after the last active edge", if *act { "active" } else { "inactive" });
        let _ = writeln!(s, "Vck{p} ck{p} 0 {}", ngspice::pwl(&ck_pin_h(edge, n_edges, ramp(slews()[0]), vdd, *act)));
        let _ = writeln!(s, "Vd{p} d{p} 0 {}", if *b == 0 { 0.0 } else { vdd });
        let _ = writeln!(s, "Vs{p} vs{p} 0 {vdd}");
        let _ = writeln!(s, "{}", flop_line(d, &p, &format!("d{p}"), &format!("ck{p}"), &format!("q{p}"), &format!("vs{p}")));
        let _ = writeln!(s, "Cl{p} q{p} 0 {:e}", loads()[0] * 1e-12);
        // (1e15 ohm: a DC path for the integrator node; its time constant is 1e15 s)
        let _ = writeln!(s, "Bq{p} nq{p} 0 I=i(Vs{p})*u(time-{w0:e})*u({w1:e}-time)\nCq{p} nq{p} 0 1\nRq{p} nq{p} 0 1e15");
    }
    let ts = te(n_edges - 1) + t_lib() / 2.0 + leak_settle();
    for k in 0..PCOPIES.len() {
        let p = pname(k);
        let _ = writeln!(meas, ".meas tran eq_{p} FIND v(nq{p}) AT={:e}", w1 + 10e-12);
        for (i, n) in nodes.iter().enumerate() {
            let _ = writeln!(meas, ".meas tran nv_{p}_{i} FIND v(x{p}.{}) AT={ts:e}", n.to_ascii_lowercase());
        }
        let _ = writeln!(meas, ".meas tran nq_{p} FIND v(q{p}) AT={ts:e}");
        let _ = writeln!(meas, ".meas tran nck_{p} FIND v(ck{p}) AT={ts:e}");
    }
    ts + 10e-12
}

/// Leakage deck of the held states: every copy of the power deck as a DC operating point, the
/// inputs at their held levels, each node of the cell (`pexp.spice`: the cell with its internal
/// nodes as ports) started from the voltage it had in the power deck (`.nodeset`); the nodes in
/// `pinned[k]` (copy k) are held at that voltage by a source. Leakage = power that all sources
/// together deliver = power dissipated in the cell's devices at the DC state (>= 0).
pub fn leak_deck(d: &Dut, c: &Corner, nodes: &[String], m: &std::collections::HashMap<String, f64>, pinned: &[Vec<bool>]) -> Result<String> {
    let mut s = String::new();
    let vdd = c.vdd;
    let _ = writeln!(s, "* evalflop Liberty bench (leakage at the held states): {}, {} ({}, {} V, {} C)", d.cell, c.name, c.mos_lib, vdd, c.temp_c);
    let _ = writeln!(s, ".lib cornerMOSlv.lib {}\n.include pexp.spice\n.temp {}", c.mos_lib, c.temp_c);
    let _ = writeln!(s, "Vdum dum 0 0");
    let mut meas = String::new();
    for k in 0..PCOPIES.len() {
        let p = pname(k);
        let (b, _) = PCOPIES[k];
        let g = |key: String| m.get(&key).copied().ok_or(format!("{} {}: {key} not measured", d.cell, c.name));
        let vck = g(format!("nck_{p}"))?;
        // sources: (name, node, volts); power = sum of -V x I over the names starting with v{p}_
        let mut src: Vec<(String, String, f64)> = vec![
            (format!("V{p}_s"), format!("vs{p}"), vdd),
            (format!("V{p}_d"), format!("d{p}"), if b == 0 { 0.0 } else { vdd }),
            (format!("V{p}_ck"), format!("ck{p}"), vck),
            (format!("V{p}_th"), format!("th{p}"), vdd),
        ];
        let mut free: Vec<(String, f64)> = vec![(format!("q{p}"), g(format!("nq_{p}"))?.clamp(0.0, vdd))];
        let mut ports: Vec<String> = Vec::new();
        for (i, (_, r)) in d.ports.iter().enumerate() {
            ports.push(match r {
                Role::Vdd => format!("vs{p}"),
                Role::TieHigh => format!("th{p}"),
                Role::Vss | Role::TieLow => "0".into(),
                Role::D => format!("d{p}"),
                Role::Clock => format!("ck{p}"),
                Role::Q => format!("q{p}"),
                Role::Qn => format!("qn{p}_{i}"),
            });
        }
        for (i, _) in nodes.iter().enumerate() {
            let v = g(format!("nv_{p}_{i}"))?;
            let n = format!("n{p}_{i}");
            if pinned.get(k).and_then(|x| x.get(i)).copied().unwrap_or(false) {
                // a stored level: held at its rail (charge the clock pumped beyond it decays)
                src.push((format!("V{p}_n{i}"), n.clone(), if v > 0.5 * vdd { vdd } else { 0.0 }));
            } else {
                free.push((n.clone(), v.clamp(0.0, vdd)));
            }
            ports.push(n);
        }
        for (nm, node, v) in &src {
            let _ = writeln!(s, "{nm} {node} 0 {v:e}");
            let _ = writeln!(meas, ".meas dc i_{} FIND i({nm}) AT=0", nm.to_ascii_lowercase());
        }
        for (n, v) in &free {
            let _ = writeln!(s, ".nodeset v({n})={v:e}");
        }
        for (i, _) in nodes.iter().enumerate() {
            let _ = writeln!(meas, ".meas dc dc_{p}_{i} FIND v(n{p}_{i}) AT=0");
        }
        let _ = writeln!(s, "X{p} {} {}_pexp", ports.join(" "), d.cell);
    }
    let _ = writeln!(s, ".dc Vdum 0 1 1\n{meas}.end");
    Ok(s)
}

/// Nodes of each copy to hold (at their rail) in the second leakage deck: those that sat at a
/// stored level in the power deck (within 15 % of VDD of a rail, or beyond it) and move by more
/// than 5 % of VDD in the free DC solution (dynamic storage: left alone it leaks away, which a
/// cell clocked above its lowest rate never lets happen). Static cells have none.
pub fn movers(nodes: &[String], m: &std::collections::HashMap<String, f64>, vdd: f64) -> Vec<Vec<bool>> {
    (0..PCOPIES.len())
        .map(|k| {
            let p = pname(k);
            (0..nodes.len())
                .map(|i| {
                    let v = m.get(&format!("nv_{p}_{i}")).copied().unwrap_or(f64::NAN);
                    let dc = m.get(&format!("dc_{p}_{i}")).copied().unwrap_or(f64::NAN);
                    let stored = v < 0.15 * vdd || v > 0.85 * vdd;
                    stored && (dc - v.clamp(0.0, vdd)).abs() > 0.05 * vdd
                })
                .collect()
        })
        .collect()
}

/// Leakage power (W) of power copy k from the (last) leakage deck `lk`: the sum over the copy's
/// sources of V x the current it delivers.
fn leak_power(m: &std::collections::HashMap<String, f64>, lk: &str, k: usize) -> f64 {
    let pre = format!("v{}_", pname(k));
    let mut tot = 0.0;
    let mut any = false;
    for l in lk.lines() {
        let w: Vec<&str> = l.split_whitespace().collect();
        if w.len() < 4 || !w[0].to_ascii_lowercase().starts_with(&pre) {
            continue;
        }
        let nm = w[0].to_ascii_lowercase();
        let v: f64 = w[3].parse().unwrap_or(f64::NAN);
        match m.get(&format!("i_{nm}")) {
            // the source's current flows into its + node: delivered power = -V x I
            Some(i) => {
                tot += -v * i;
                any = true;
            }
            None => return f64::NAN,
        }
    }
    if any { tot } else { f64::NAN }
}

/// Inverter deck (evf_inv_1 ports A Y VDD VSS).
pub fn inv_deck(cell: &str, ports: &[String], c: &Corner, pts: &[(f64, f64)], power: bool) -> String {
    let mut s = String::new();
    header(&mut s, "A -> Y delay, pin cap, leakage", cell, c);
    let vdd = c.vdd;
    let h = vdd * threshold::delay();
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
    let _ = writeln!(s, ".tran 5p 5e-9 0 {:e}", tmax());
    let (s20, s80) = (threshold::slew_lower() * vdd, threshold::slew_upper() * vdd);
    for k in 0..pts.len() {
        // cell_rise: A falls (3 ns) -> Y rises; cell_fall: A rises (1 ns) -> Y falls
        for (nm, td, adir, ydir, lo, hi) in [("r", 2.5e-9, "FALL", "RISE", s20, s80), ("f", 0.5e-9, "RISE", "FALL", s80, s20)] {
            let _ = writeln!(s, ".meas tran dl{nm}_{k} TRIG v(a{k}) VAL={h} {adir}=1 TD={td:e} TARG v(y{k}) VAL={h} {ydir}=1 TD={td:e}");
            let _ = writeln!(s, ".meas tran tr{nm}_{k} TRIG v(y{k}) VAL={lo} {ydir}=1 TD={td:e} TARG v(y{k}) VAL={hi} {ydir}=1 TD={td:e}");
        }
    }
    if power {
        let r0 = ramp(pts[0].0);
        let _ = writeln!(s, ".meas tran qd_r INTEG i(va0) FROM={:e} TO={:e}", 1e-9 - 5e-12, 1e-9 + r0 + 150e-12);
        let _ = writeln!(s, ".meas tran qd_f INTEG i(va0) FROM={:e} TO={:e}", 3e-9 - 5e-12, 3e-9 + r0 + 150e-12);
        for b in 0..2 {
            // a static inverter: the supply current settles to its DC value (the input held 4 ns)
            let _ = writeln!(s, ".meas tran il_{b} AVG i(vsp{b}) FROM=4e-9 TO=5e-9");
        }
    }
    let _ = writeln!(s, ".end");
    s
}

fn get(m: &std::collections::HashMap<String, f64>, k: &str) -> f64 {
    m.get(k).copied().unwrap_or(f64::NAN)
}

/// Fills a LibData from the `.meas` results of the decks of one cell (`lk`: the leakage deck's
/// text, flops only).
pub fn parse(d: Option<&Dut>, cell: &str, c: &Corner, m: &std::collections::HashMap<String, f64>, lk: &str) -> LibData {
    let mut r = LibData { cell: cell.into(), corner: c.name.clone(), ..Default::default() };
    let (ns, nl) = (slews().len(), loads().len());
    let empty = vec![vec![f64::NAN; nl]; ns];
    r.delay = [empty.clone(), empty.clone()];
    r.trans = [empty.clone(), empty];
    for (k, _) in grid().iter().enumerate() {
        let (i, j) = (k / nl, k % nl);
        r.delay[0][i][j] = get(m, &format!("dlr_{k}")) * 1e9;
        r.delay[1][i][j] = get(m, &format!("dlf_{k}")) * 1e9;
        r.trans[0][i][j] = get(m, &format!("trr_{k}")) * 1e9;
        r.trans[1][i][j] = get(m, &format!("trf_{k}")) * 1e9;
    }
    // sources deliver charge with negative current
    r.cap_in = [-get(m, "qd_r") / c.vdd * 1e12, get(m, "qd_f") / c.vdd * 1e12];
    let Some(d) = d else {
        let leak_i = -(get(m, "il_0") + get(m, "il_1")) / 2.0;
        r.leak = leak_i * c.vdd * 1e12;
        r.leak_ck = [f64::NAN; 2];
        r.cap_ck = [f64::NAN; 2];
        r.e_ck = [f64::NAN; 2];
        return r;
    };
    for (p, _) in other_pins(d) {
        let cc = [-get(m, &format!("qp{}_r", p.to_ascii_lowercase())) / c.vdd * 1e12, get(m, &format!("qp{}_f", p.to_ascii_lowercase())) / c.vdd * 1e12];
        r.cap_pins.push((p, cc));
    }
    r.cap_ck = [-get(m, "qck_r") / c.vdd * 1e12, get(m, "qck_f") / c.vdd * 1e12];
    // leakage per clock phase, mean over D = 0, 1
    let fall = active_edge(cell) == Edge::Fall;
    let ph = |act: bool| -> f64 {
        let ks: Vec<usize> = (0..PCOPIES.len()).filter(|&k| PCOPIES[k].1 == act).collect();
        ks.iter().map(|&k| leak_power(m, lk, k)).sum::<f64>() / ks.len() as f64 * 1e12
    };
    let (p_act, p_inact) = (ph(true), ph(false));
    // active phase = CK high for a rising-edge flop
    r.leak_ck = if fall { [p_inact, p_act] } else { [p_act, p_inact] };
    r.leak = (r.leak_ck[0] + r.leak_ck[1]) / 2.0;
    // energy of one whole clock period (static current included), half on each edge
    let e: f64 = (0..PCOPIES.len()).map(|k| get(m, &format!("eq_{}", pname(k))) * c.vdd).sum::<f64>() / PCOPIES.len() as f64;
    r.e_ck = [e / 2.0 * 1e12, e / 2.0 * 1e12];
    r
}

/// The LibData of a prepared cell from its runs' results (a divider's by crate::divlib::parse).
pub fn parse_prep(p: &Prep, c: &Corner, m: &std::collections::HashMap<String, f64>, lk: &str) -> LibData {
    match (&p.dut, p.divider) {
        (Some(d), true) => crate::divlib::parse(d, c, m, lk),
        _ => parse(p.dut.as_ref(), &p.cell, c, m, lk),
    }
}

fn is_flop(d_ports: &[String]) -> bool {
    d_ports.iter().any(|p| matches!(p.to_ascii_uppercase().as_str(), "CK" | "CLK"))
}

/// A cell prepared for the Liberty runs.
pub struct Prep {
    pub dir: std::path::PathBuf,
    pub cell: String,
    pub dut: Option<Dut>,
    pub nodes: Vec<String>,
    /// transient decks (lib<n>.sp, pwr.sp), each in its run folder `dir/<deck name>/`
    pub decks: Vec<Job>,
    /// with the power copies (then the leakage decks follow)
    pub power: bool,
    /// a divider (ports CK MC Q VDD VSS; its decks and parsing: crate::divlib)
    pub divider: bool,
}

/// How the points of a flop's Liberty run are put into decks.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Split {
    /// one deck per CK slew (the pin capacitances in the first), the power copies in a deck of
    /// their own: copies that switch at the same times share a deck (the Liberty runs)
    Slew,
    /// everything in one deck
    One,
    /// one deck per point, the power copies in a deck of their own
    Point,
}

/// The points of one cell's decks as groups of consecutive points (index of the first, points): one
/// group per CK slew (Split::Slew), all in one (Split::One), or one per point.
fn point_groups(pts: &[(f64, f64)], split: Split) -> Vec<(usize, Vec<(f64, f64)>)> {
    let mut groups: Vec<(usize, Vec<(f64, f64)>)> = Vec::new();
    for (k, p) in pts.iter().enumerate() {
        let new = match split {
            Split::One => groups.is_empty(),
            Split::Point => true,
            Split::Slew => groups.last().map_or(true, |g| g.1[0].0 != p.0),
        };
        if new {
            groups.push((k, vec![*p]));
        } else {
            groups.last_mut().unwrap().1.push(*p);
        }
    }
    groups
}

/// Writes the transient decks of one cell (full grid or given points), each in a run folder of its
/// own under `dir` (`dir/lib<n>/lib<n>.sp`, `dir/pwr/pwr.sp`, see [`ngspice::own_folder`]), from
/// the netlists in `dir` (dut.spice; with `power`: pin capacitances and, for a flop, the power
/// copies, and pexp.spice for the leakage decks).
pub fn prepare(pex_dir: &Path, dir: &Path, cell: &str, c: &Corner, pts: &[(f64, f64)], power: bool) -> Result<Prep> {
    prepare_split(pex_dir, dir, cell, c, pts, power, Split::Slew)
}

pub fn prepare_split(pex_dir: &Path, dir: &Path, cell: &str, c: &Corner, pts: &[(f64, f64)], power: bool, split: Split) -> Result<Prep> {
    // dir holds the netlists the decks include, copied into each deck's run folder
    std::fs::create_dir_all(dir).map_err(|e| format!("{}: {e}", dir.display()))?;
    let p = pex_dir.join(format!("{cell}.spice"));
    let text = std::fs::read_to_string(&p).map_err(|e| format!("{}: {e}", p.display()))?;
    let ports = spice::subckt_ports(&text, cell)?;
    let flop = is_flop(&ports);
    let divider = crate::divlib::is_divider_ports(&ports);
    let mut decks: Vec<(String, String)> = Vec::new();
    let (dut, nodes) = if divider || flop {
        // a clocked cell: its extraction as a bench DUT, its internal nodes (the leakage decks)
        let d = if divider { crate::divlib::load_dut(pex_dir, cell)? } else { load_dut(pex_dir, cell)? };
        std::fs::write(dir.join("dut.spice"), &d.text).map_err(|e| e.to_string())?;
        let nodes = spice::internal_nodes(&d.text, &format!("{cell}_pex"))?;
        if power {
            let pexp = spice::expose_nodes(&d.text, &format!("{cell}_pex"), &format!("{cell}_pexp"), &nodes);
            std::fs::write(dir.join("pexp.spice"), pexp).map_err(|e| e.to_string())?;
        }
        let groups = point_groups(pts, split);
        if divider {
            // the divider's power copies always in a deck of their own
            for (gi, (k0, g)) in groups.iter().enumerate() {
                decks.push((format!("lib{gi}.sp"), crate::divlib::deck(&d, c, g, *k0, power && gi == 0)));
            }
            if power {
                decks.push(("pwr.sp".into(), crate::divlib::power_deck(&d, c, &nodes)));
            }
        } else {
            let pw = power.then_some(&nodes[..]);
            for (gi, (k0, g)) in groups.iter().enumerate() {
                let with_power = if split == Split::One { pw } else { None };
                decks.push((format!("lib{gi}.sp"), flop_deck(&d, c, g, *k0, power && gi == 0, with_power)));
            }
            if split != Split::One && power {
                decks.push(("pwr.sp".into(), flop_deck(&d, c, &[], 0, false, pw)));
            }
        }
        (Some(d), nodes)
    } else {
        let dut = spice::rename_subckt(&spice::set_pre_layout(&text, 0), cell, &format!("{cell}_pex"));
        std::fs::write(dir.join("dut.spice"), dut).map_err(|e| e.to_string())?;
        decks.push(("lib0.sp".into(), inv_deck(cell, &ports, c, pts, power)));
        (None, Vec::new())
    };
    let jobs = decks.iter().map(|(n, t)| ngspice::own_folder(dir, n, t, &["dut.spice"])).collect::<Result<Vec<Job>>>()?;
    Ok(Prep { dir: dir.to_path_buf(), cell: cell.to_string(), dut, nodes, decks: jobs, power, divider })
}

/// Runs the decks of prepared cells: the transient decks all in parallel, then the leakage decks
/// (written from the power decks' held states). Returns per cell the merged `.meas` results and
/// the leakage deck text, and (ngspice runs, wall s, CPU s).
pub fn run_prepared(preps: &[(Prep, Corner)], jobs: usize) -> Result<(Vec<(std::collections::HashMap<String, f64>, String)>, usize, f64, f64)> {
    let mut js = Vec::new();
    let mut idx = Vec::new();
    for (p, _) in preps {
        let first = js.len();
        js.extend(p.decks.iter().cloned());
        idx.push((first, js.len()));
    }
    let rs = ngspice::run_parallel(&js, jobs);
    let (mut wall, mut cpu) = (0.0, 0.0);
    let mut ms = Vec::new();
    for ((p, c), (a, b)) in preps.iter().zip(&idx) {
        let mut m = std::collections::HashMap::new();
        for k in *a..*b {
            let r = rs[k].as_ref().map_err(|e| e.clone())?;
            wall += r.seconds;
            cpu += if r.cpu.is_finite() { r.cpu } else { 0.0 };
            if !r.ok {
                return Err(format!("ngspice failed on {} {} (see {}/{}.log)", p.cell, c.name, js[k].dir.display(), js[k].deck));
            }
            m.extend(ngspice::parse_meas(&r.log));
        }
        ms.push(m);
    }
    // leakage: a free DC solution from the held states, then (cells with dynamic storage) one
    // with the stored nodes held
    let mut texts = vec![String::new(); preps.len()];
    let mut nruns = js.len();
    for pass in 0..2 {
        let mut lj = Vec::new();
        for (i, (p, c)) in preps.iter().enumerate() {
            let (Some(d), true) = (&p.dut, p.power) else { continue };
            let pins = if pass == 0 { vec![vec![false; p.nodes.len()]; PCOPIES.len()] } else { movers(&p.nodes, &ms[i], c.vdd) };
            if pass == 1 && !pins.iter().flatten().any(|x| *x) {
                continue;
            }
            let t = leak_deck(d, c, &p.nodes, &ms[i], &pins)?;
            let job = ngspice::own_folder(&p.dir, &format!("leak{pass}.sp"), &t, &["pexp.spice"])?;
            texts[i] = t;
            lj.push((i, job));
        }
        let jl: Vec<Job> = lj.iter().map(|(_, j)| j.clone()).collect();
        let rl = ngspice::run_parallel(&jl, jobs);
        nruns += jl.len();
        for ((i, j), r) in lj.iter().zip(rl) {
            let r = r?;
            wall += r.seconds;
            cpu += if r.cpu.is_finite() { r.cpu } else { 0.0 };
            if !r.ok {
                return Err(format!("ngspice failed on {} (see {}/{}.log)", preps[*i].0.cell, j.dir.display(), j.deck));
            }
            // the second pass's currents replace the first's
            ms[*i].extend(ngspice::parse_meas(&r.log));
        }
    }
    Ok((ms.into_iter().zip(texts).collect(), nruns, wall, cpu))
}

/// Runs the full Liberty decks of every cell x corner; returns the data and (ngspice runs, wall s,
/// CPU s).
pub fn run(pex_dir: &Path, out: &Path, cells: &[String], corners: &[Corner], jobs: usize) -> Result<(Vec<LibData>, usize, f64, f64)> {
    std::fs::create_dir_all(out).map_err(|e| e.to_string())?;
    let out = std::fs::canonicalize(out).map_err(|e| e.to_string())?;
    let mut preps = Vec::new();
    for cell in cells {
        for c in corners {
            let dir = out.join(cell).join(&c.name);
            preps.push((prepare(pex_dir, &dir, cell, c, &grid(), true)?, c.clone()));
        }
    }
    let (ms, n, wall, cpu) = run_prepared(&preps, jobs)?;
    let v = preps.iter().zip(&ms).map(|((p, c), (m, lk))| parse_prep(p, c, m, lk)).collect();
    Ok((v, n, wall, cpu))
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
        for (p, cc) in &r.cap_pins {
            let _ = writeln!(s, "{pre}\tcap_pin\t{p}\t{}\t{}", fmt(cc[0]), fmt(cc[1]));
        }
        let _ = writeln!(s, "{pre}\te_ck\t{}\t{}", fmt(r.e_ck[0]), fmt(r.e_ck[1]));
        let _ = writeln!(s, "{pre}\tleak\t{}\t{}\t{}", fmt(r.leak), fmt(r.leak_ck[0]), fmt(r.leak_ck[1]));
    }
    std::fs::write(p, s).map_err(|e| format!("{}: {e}", p.display()))
}

pub fn read_data(p: &Path) -> Result<Vec<LibData>> {
    let t = std::fs::read_to_string(p).map_err(|e| format!("{}: {e}", p.display()))?;
    let mut m: BTreeMap<(String, String), LibData> = BTreeMap::new();
    let mut order = Vec::new();
    let (ns, nl) = (slews().len(), loads().len());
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
        let tab = |x: &[f64]| -> Table { (0..ns).map(|i| (0..nl).map(|j| x.get(nl * i + j).copied().unwrap_or(f64::NAN)).collect()).collect() };
        match f[2] {
            "delay_rise" => r.delay[0] = tab(&x),
            "delay_fall" => r.delay[1] = tab(&x),
            "trans_rise" => r.trans[0] = tab(&x),
            "trans_fall" => r.trans[1] = tab(&x),
            "cap_in" => r.cap_in = [x[0], x[1]],
            "cap_ck" => r.cap_ck = [x[0], x[1]],
            "cap_pin" if f.len() >= 6 => {
                let y = |i: usize| f[i].parse().unwrap_or(f64::NAN);
                r.cap_pins.push((f[3].to_string(), [y(4), y(5)]));
            }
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

/// Name of our Liberty library (and file) of a corner: `evalflop_<liberty>`, with the corner's name in
/// the kit's Liberty file names (corner.<name>.liberty of the specification).
pub fn lib_name(c: &Corner) -> Result<String> {
    let l = c.liberty.as_deref().ok_or(format!("corner {}: no Liberty name in {} (corner.{}.liberty)", c.name, spec::FILE, c.name))?;
    Ok(format!("evalflop_{l}"))
}

fn l3(a: &[f64]) -> String {
    a.iter().map(|x| format!("{x}")).collect::<Vec<_>>().join(", ")
}

fn v6(x: f64) -> String {
    format!("{x:.6}")
}

fn table(s: &mut String, ind: &str, name: &str, t: &Table) {
    let _ = writeln!(s, "{ind}{name} ({}) {{", template());
    let _ = writeln!(s, "{ind}  index_1 (\"{}\");", l3(&slews()));
    let _ = writeln!(s, "{ind}  index_2 (\"{}\");", l3(&loads()));
    let _ = writeln!(s, "{ind}  values ( \\");
    for (i, row) in t.iter().enumerate() {
        let _ = writeln!(s, "{ind}    \"{}\"{}", row.iter().map(|x| v6(*x)).collect::<Vec<_>>().join(", "), if i + 1 < t.len() { ", \\" } else { " \\" });
    }
    let _ = writeln!(s, "{ind}  );\n{ind}}}");
}

/// Name of the constraint table template (data pin transition x clock pin transition).
pub fn constraint_template() -> String {
    let n = slews().len();
    format!("evf_constraint_{n}x{n}")
}

/// A setup/hold table over the first rows x columns of [`slews`] (data pin x clock pin transition).
fn constraint(s: &mut String, ind: &str, name: &str, t: &[Vec<f64>]) {
    let x = slews();
    let (ni, nj) = (t.len(), t.first().map_or(0, |r| r.len()));
    let _ = writeln!(s, "{ind}{name} ({}) {{", constraint_template());
    let _ = writeln!(s, "{ind}  index_1 (\"{}\");", l3(&x[..ni]));
    let _ = writeln!(s, "{ind}  index_2 (\"{}\");", l3(&x[..nj]));
    let _ = writeln!(s, "{ind}  values ( \\");
    for (i, row) in t.iter().enumerate() {
        let _ = writeln!(s, "{ind}    \"{}\"{}", row.iter().map(|x| v6(*x)).collect::<Vec<_>>().join(", "), if i + 1 < t.len() { ", \\" } else { " \\" });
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
    /// per data input: the setup rise, setup fall, hold rise, hold fall tables (ns; named by the data
    /// edge at the check, crate::setuphold::ARCS), each the input's worst over the sensitizing states
    /// of the other inputs, by [data slew][clock slew] over the first points of [`slews`]: as many
    /// rows as the pin's usable data slews, as many columns as the clock's (crate::constraint::usable)
    pub sh: Vec<(String, [Vec<Vec<f64>>; 4])>,
    /// Why the cell is withdrawn from use (crate::dont_use), if it is.
    pub dont_use: Option<String>,
    /// Why the cell is left out of the files: a withdrawn cell that does not work at some corner (its
    /// constraints there cannot be measured, and any figure would let STA sign off a block that
    /// fails). See [`omission`].
    pub omit: Option<String>,
    /// A divider's minimum CK pulse widths at this corner, [high, low] (ns; crate::divider's figures
    /// mpw_high, mpw_low); None for every other cell.
    pub mpw: Option<[f64; 2]>,
}

/// What keeps a cell's characterisation at one corner out of a Liberty file: (not functional: why;
/// the constraints with no passing offset at the smallest transitions, "D setup rise (up to 1 ns)";
/// `r` with its setup/hold tables applied, crate::measure::apply_tables).
pub fn problems(r: &crate::measure::CellResult) -> (Option<String>, Vec<String>) {
    let ghz = crate::measure::clock_ghz();
    let nf = (r.mismatches != 0).then(|| format!("not functional in the {ghz} GHz energy run ({} of {} Q samples wrong)", r.mismatches, r.samples));
    let mut unresolved = Vec::new();
    for (pin, v) in &r.sh_pins {
        for (k, x) in v.iter().enumerate() {
            if !x.is_finite() {
                unresolved.push(format!("{pin} {} (up to {} ns)", crate::setuphold::ARCS[k].name, crate::setuphold::hi_ext() * 1e9));
            }
        }
    }
    (nf, unresolved)
}

/// Whether a cell goes into the Liberty files, from its problems at every characterised corner
/// (corner, not functional: why, unresolved constraints; see [`problems`]). The corner files must
/// hold the same cells (OpenSTA links every cell of a multi-corner run at each corner), so a
/// withdrawn cell that does not work at some corner is left out of all of them (Ok(Some(why))); a
/// cell offered for use must work and have every figure at every corner (Err).
pub fn omission(cell: &str, withdrawn: bool, per_corner: &[(String, Option<String>, Vec<String>)]) -> Result<Option<String>> {
    let mut why = Vec::new();
    for (corner, nf, unresolved) in per_corner {
        let mut w: Vec<String> = nf.iter().cloned().collect();
        if !unresolved.is_empty() {
            w.push(format!("no passing offset for {}", unresolved.join(", ")));
        }
        if !w.is_empty() {
            why.push(format!("at {corner}: {}", w.join("; ")));
        }
    }
    if why.is_empty() {
        return Ok(None);
    }
    if withdrawn {
        Ok(Some(why.join("; ")))
    } else {
        Err(format!("{cell} {} — a cell offered for use must work and be characterised at every corner (or be withdrawn, {})", why.join("; "), crate::dont_use::LIST))
    }
}

/// The `cell_footprint` of a cell: its family, the name without the drive (`evf_tspc_1` and
/// `evf_tspc_2`: `evf_tspc`). One family is one function and one active edge at several drives, so the
/// resizer, which swaps only cells of one footprint (`in_place_swap_mode : match_footprint`, ORFS's
/// MATCH_CELL_FOOTPRINT), can swap the drives.
pub fn footprint(cell: &str) -> &str {
    match cell.rsplit_once('_') {
        Some((family, drive)) if !drive.is_empty() && drive.bytes().all(|b| b.is_ascii_digit()) => family,
        _ => cell,
    }
}

/// `text` in lines of at most `width` characters (a longer word on a line of its own), the second and
/// later ones indented by two spaces.
fn wrap(text: &str, width: usize) -> Vec<String> {
    let mut v: Vec<String> = Vec::new();
    let mut line = String::new();
    for w in text.split_whitespace() {
        let ind = if v.is_empty() { 0 } else { 2 };
        if !line.is_empty() && ind + line.len() + 1 + w.len() > width {
            v.push(format!("{}{line}", " ".repeat(ind)));
            line.clear();
        }
        if !line.is_empty() {
            line.push(' ');
        }
        line.push_str(w);
    }
    if !line.is_empty() {
        let ind = if v.is_empty() { 0 } else { 2 };
        v.push(format!("{}{line}", " ".repeat(ind)));
    }
    v
}

/// One Liberty file for corner `c`; `synth`: the rows of the list of cells synthesis does not pick
/// (crate::dont_use), stated in the header.
pub fn write_liberty(c: &Corner, data: &[LibData], info: &BTreeMap<String, CellInfo>, synth: &[crate::dont_use::Row]) -> Result<String> {
    let name = lib_name(c)?;
    let (slews, loads) = (slews(), loads());
    // thresholds (%), the setup/hold and Liberty benches' constants as the header states them
    let pct = |k: &str| spec::num(&format!("threshold.{k}_pct"));
    let (p_delay, p_lo, p_hi) = (pct("delay"), pct("slew_lower"), pct("slew_upper"));
    let pushout = (crate::setuphold::push() - 1.0) * 100.0;
    let c_wire = spec::num("bench.char.c_wire_ff");
    let ns = |k: &str| spec::num(&format!("bench.constraint.{k}_ps")) / 1e3;
    let (sh_period, sh_e1, sh_early, sh_obs) = (ns("period"), ns("first_edge"), ns("d_early"), ns("observe"));
    let lib_period = spec::num("bench.liberty.period_ps") / 1e3;
    let lcell = crate::measure::load();
    let mut s = String::new();
    let _ = writeln!(s, "/* {name}: evalflop flip-flop and divider cells, IHP SG13G2.");
    let _ = writeln!(s, "   Generated by `charz-lib write` (crates/charz/src/liberty.rs) from ngspice runs on the extracted");
    let _ = writeln!(s, "   netlists (Magic, C-only parasitics); corner {} = {}, {} V, {} C. Do not edit.", c.name, c.mos_lib, c.vdd, c.temp_c);
    let _ = writeln!(s, "   Delay tables: {}x{} grid (input slew {p_lo}-{p_hi} % x output load), ideal sources on the pins,", slews.len(), loads.len());
    let _ = writeln!(s, "   capacitive load only; setup/hold: tables over data pin x clock pin transition ({p_lo}-{p_hi} %) per data input");
    let _ = writeln!(s, "   (worst over the states of the other inputs that pass it to Q), each entry from the search on a {pushout:.0} %");
    let _ = writeln!(s, "   clock-to-Q push-out, pin to pin at {p_delay} %, D and CK ideal linear ramps on the pins, Q loaded by");
    let _ = writeln!(s, "   {lcell} + {c_wire} fF, clock period {sh_period} ns, first active edge {sh_e1} ns after a DC start with the clock");
    let _ = writeln!(s, "   inactive, D taking the captured value {sh_early} ns before the measured edge (hold copies and the reference),");
    let _ = writeln!(s, "   Q read {sh_obs} ns after it; a pin's max_transition is the largest transition of its tables (a cell that");
    let _ = writeln!(s, "   does not capture at a larger one has shorter tables, reports/datasheet.md); rise/fall_constraint named by");
    let _ = writeln!(s, "   the data pin's edge at the check (hold rise = data rises after the clock edge); internal power:");
    let _ = writeln!(s, "   clock pin only (D held), supply");
    let _ = writeln!(s, "   energy of one whole {lib_period} ns clock period (the state returns, so stored charge cancels), half on each");
    let _ = writeln!(s, "   edge, static current included (E-TSPC: counted again by cell_leakage_power, an upper bound);");
    let _ = writeln!(s, "   data-dependent energy is not in this file (see reports/datasheet.md). Leakage: power dissipated");
    let _ = writeln!(s, "   at the DC state with the clock held in each phase (D = 0 and 1), dynamic storage nodes held at");
    let _ = writeln!(s, "   their levels; mean of the phases.");
    if data.iter().any(|r| r.corner == c.name && crate::divlib::is_divider(&r.cell)) {
        for l in [
            "   Dividers (CK MC Q; crates/charz/src/divlib.rs, divider.rs): CK -> Q on the same grid with MC held 0 and 1,",
            "   the greater of the two taken; MC setup/hold tables over MC x CK pin transition as the flops', at the edge",
            "   whose sample of MC decides the next output period's length; min_pulse_width_high/low on CK: the narrowest",
            "   pulse (the other phase long) with which the divider still counts right in both moduli; CK internal power:",
            "   the whole supply energy per input period (MC held, a whole number of output periods), half on each edge.",
        ] {
            let _ = writeln!(s, "{l}");
        }
    }
    let _ = writeln!(s, "   Cell families: cell_footprint is the cell's name without its drive, so the resizer swaps the drives");
    let _ = writeln!(s, "   of one family. Not for synthesis to pick by itself ({}; views/evalflop.mk puts every glob in", crate::dont_use::LIST);
    let _ = writeln!(s, "   ORFS's DONT_USE_CELLS; only withdrawn cells carry dont_use here):");
    for r in synth {
        for l in wrap(&format!("{} ({}): {}", r.glob, r.kind.name(), r.reason), 100) {
            let _ = writeln!(s, "     {l}");
        }
    }
    for (cell, inf) in info.iter().filter(|(k, v)| v.omit.is_some() && data.iter().any(|r| &r.cell == *k && r.corner == c.name)) {
        let _ = writeln!(s, "   Not in this file: {cell}, withdrawn from use ({}) and not working at every corner (the corner files", crate::dont_use::LIST);
        let _ = writeln!(s, "   hold the same cells), {}.", inf.omit.as_deref().unwrap_or(""));
    }
    let _ = writeln!(s, "*/");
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
        format!("input_threshold_pct_fall : {p_delay};").as_str(),
        format!("input_threshold_pct_rise : {p_delay};").as_str(),
        "nom_process : 1;",
    ] {
        let _ = writeln!(s, "  {l}");
    }
    let _ = writeln!(s, "  nom_temperature : {};", c.temp_c);
    let _ = writeln!(s, "  nom_voltage : {};", c.vdd);
    for l in [
        format!("output_threshold_pct_fall : {p_delay};").as_str(),
        format!("output_threshold_pct_rise : {p_delay};").as_str(),
        "slew_derate_from_library : 1;",
        format!("slew_lower_threshold_pct_fall : {p_lo};").as_str(),
        format!("slew_lower_threshold_pct_rise : {p_lo};").as_str(),
        format!("slew_upper_threshold_pct_fall : {p_hi};").as_str(),
        format!("slew_upper_threshold_pct_rise : {p_hi};").as_str(),
    ] {
        let _ = writeln!(s, "  {l}");
    }
    let _ = writeln!(s, "  voltage_map (VDD, {});\n  voltage_map (VSS, 0);", c.vdd);
    let _ = writeln!(s, "  operating_conditions ({name}) {{\n    process : 1;\n    temperature : {};\n    voltage : {};\n  }}", c.temp_c, c.vdd);
    let _ = writeln!(s, "  default_operating_conditions : {name};");
    let _ = writeln!(s, "  lu_table_template ({}) {{\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;", template());
    let _ = writeln!(s, "    index_1 (\"{}\");\n    index_2 (\"{}\");\n  }}", l3(&slews), l3(&loads));
    let _ = writeln!(s, "  lu_table_template ({}) {{\n    variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;", constraint_template());
    let _ = writeln!(s, "    index_1 (\"{}\");\n    index_2 (\"{}\");\n  }}", l3(&slews), l3(&slews));
    let maxtr = slews[slews.len() - 1];
    let maxcap = loads[2];
    for r in data.iter().filter(|r| r.corner == c.name) {
        let inf = info.get(&r.cell).ok_or(format!("no area for {}", r.cell))?;
        if inf.omit.is_some() {
            continue;
        }
        // delays may be negative (slow CK ramps: Q can cross 50 % before CK does); transitions not
        for t in r.delay.iter().chain(&r.trans) {
            if t.len() != slews.len() || t.iter().any(|row| row.len() != loads.len()) {
                return Err(format!("{} {}: a table is not {}x{} (the grid of {})", r.cell, c.name, slews.len(), loads.len(), spec::FILE));
            }
        }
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
        if let Some(k) = crate::measure::merged_kind(&r.cell) {
            let how = match k {
                "xor" => "A driven, B = 0 (Q = A)",
                "nand" => "A driven, B = 1 (Q = !A; clock-to-Q rise = Q rise at an A fall)",
                _ => "D0 driven, S = 0, D1 = 0 (Q = D0)",
            };
            let _ = writeln!(
                s,
                "    /* merged-logic flop: clock-to-Q and clock power measured with {how}; pin capacitance and \
setup/hold per data input (setup/hold: worst over the states of the other inputs that pass the input to Q) */"
            );
        }
        if let Some(why) = &inf.dont_use {
            let _ = writeln!(s, "    /* withdrawn from use ({}): {why} */\n    dont_use : true;", crate::dont_use::LIST);
        }
        let _ = writeln!(s, "    area : {:.4};\n    cell_footprint : \"{}\";\n    cell_leakage_power : {:.3};", inf.area, footprint(&r.cell), r.leak);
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
        if crate::divlib::is_divider(&r.cell) {
            divider_pins(&mut s, r, inf, c, &cap)?;
        } else if flop {
            let fall = active_edge(&r.cell) == Edge::Fall;
            let (ck, tt, st, ht) = if fall {
                ("!CK", "falling_edge", "setup_falling", "hold_falling")
            } else {
                ("CK", "rising_edge", "setup_rising", "hold_rising")
            };
            // merged-logic flops: next_state is the logic; the data pins are listed with the
            // figures of the input measured as a D flop (others tied), see the cell comment
            let kind = crate::measure::merged_kind(&r.cell);
            let (next, dpins): (&str, &[&str]) = match kind {
                Some("xor") => ("(A^B)", &["A", "B"]),
                Some("nand") => ("!(A&B)", &["A", "B"]),
                Some("mux") => ("(S&D1)|(!S&D0)", &["D0", "D1", "S"]),
                _ => ("D", &["D"]),
            };
            let _ = writeln!(s, "    ff (IQ,IQN) {{\n      clocked_on : \"{ck}\";\n      next_state : \"{next}\";\n    }}");
            // the clock's usable transitions: the columns of the constraint tables (all pins alike)
            let ck_tr = inf.sh.first().and_then(|(_, t)| t[0].first()).map_or(maxtr, |r| slews[r.len().max(1) - 1]);
            let _ = writeln!(s, "    pin (CK) {{\n      clock : true;\n      direction : \"input\";\n      max_transition : {ck_tr};");
            pg_and_pin_attrs(&mut s, "      ");
            cap(&mut s, &r.cap_ck);
            let _ = writeln!(s, "      internal_power () {{");
            scalar(&mut s, "        ", "rise_power", r.e_ck[0]);
            scalar(&mut s, "        ", "fall_power", r.e_ck[1]);
            let _ = writeln!(s, "      }}\n    }}");
            // the bench's D input is the first of `dpins` (A; D0); the others have their own figures
            for (n, dp) in dpins.iter().enumerate() {
                let sh = inf.sh.iter().find(|(p, _)| p == dp).map(|x| &x.1).ok_or(format!("{} {}: no setup/hold of pin {dp}", r.cell, c.name))?;
                let ni = sh[0].len();
                if ni == 0 || sh.iter().any(|t| t.len() != ni || t.iter().any(|row| row.is_empty() || row.len() != sh[0][0].len() || row.iter().any(|x| !x.is_finite()))) {
                    return Err(format!("{} {}: the setup/hold tables of pin {dp} are not whole ({})", r.cell, c.name, crate::constraint::TSV_HEADER.split('\t').last().unwrap_or("")));
                }
                let _ = writeln!(s, "    pin ({dp}) {{\n      direction : \"input\";\n      nextstate_type : \"data\";\n      max_transition : {};", slews[ni - 1]);
                pg_and_pin_attrs(&mut s, "      ");
                let cc = if n == 0 {
                    r.cap_in
                } else {
                    r.cap_pins.iter().find(|(p, _)| p == dp).map(|x| x.1).ok_or(format!("{} {}: no capacitance of pin {dp}", r.cell, c.name))?
                };
                cap(&mut s, &cc);
                for (ty, a, b) in [(st, &sh[0], &sh[1]), (ht, &sh[2], &sh[3])] {
                    let _ = writeln!(s, "      timing () {{\n        related_pin : \"CK\";\n        timing_type : {ty};");
                    constraint(&mut s, "        ", "rise_constraint", a);
                    constraint(&mut s, "        ", "fall_constraint", b);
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

/// The pins of a dual-modulus divider (crate::divlib): CK a clock pin with its minimum pulse widths
/// and internal power; MC an input with its setup/hold tables against CK's rising edge (the edge
/// that samples it); Q with a rising_edge arc from CK and no function (its output is CK divided, not
/// a function of the pins: a block states it as a generated clock). No ff group: the cell's state
/// is three flops; STA needs the arc, the check and the generated clock on Q. The caller writes the
/// Q arc's tables and closes the groups.
fn divider_pins(s: &mut String, r: &LibData, inf: &CellInfo, c: &Corner, cap: &dyn Fn(&mut String, &[f64; 2])) -> Result<()> {
    let slews = slews();
    let maxcap = loads()[2];
    let mpw = inf.mpw.ok_or(format!("{} {}: no minimum pulse widths (figures mpw_high, mpw_low)", r.cell, c.name))?;
    if mpw.iter().any(|x| !x.is_finite() || *x <= 0.0) {
        return Err(format!("{} {}: a minimum pulse width is not measured ({mpw:?})", r.cell, c.name));
    }
    let sh = inf.sh.iter().find(|(p, _)| p == "MC").map(|x| &x.1).ok_or(format!("{} {}: no setup/hold of pin MC", r.cell, c.name))?;
    let ni = sh[0].len();
    if ni == 0 || sh.iter().any(|t| t.len() != ni || t.iter().any(|row| row.is_empty() || row.len() != sh[0][0].len() || row.iter().any(|x| !x.is_finite()))) {
        return Err(format!("{} {}: the setup/hold tables of pin MC are not whole", r.cell, c.name));
    }
    let nj = sh[0][0].len();
    let _ = writeln!(
        s,
        "    /* dual-modulus divider: Q is CK divided by 4 (MC = 0, Q high 2 input periods of 4) or by 5 (MC = 1, 2 of 5);\n       \
MC is sampled on the rising CK edge. CK -> Q: the greater of the two moduli's delay and transition. State it as a\n       \
generated clock on Q (create_generated_clock -source at CK, -edges 1 5 9 or 1 5 11). CK internal power: the whole\n       \
supply energy per input period (MC held 0 and 1, mean), half on each edge. */"
    );
    let _ = writeln!(s, "    pin (CK) {{\n      clock : true;\n      direction : \"input\";\n      max_transition : {};", slews[nj - 1]);
    pg_and_pin_attrs(s, "      ");
    cap(s, &r.cap_ck);
    let _ = writeln!(s, "      min_pulse_width_high : {};\n      min_pulse_width_low : {};", v6(mpw[0]), v6(mpw[1]));
    let _ = writeln!(s, "      internal_power () {{");
    scalar(s, "        ", "rise_power", r.e_ck[0]);
    scalar(s, "        ", "fall_power", r.e_ck[1]);
    let _ = writeln!(s, "      }}\n    }}");
    let _ = writeln!(s, "    pin (MC) {{\n      direction : \"input\";\n      max_transition : {};", slews[ni - 1]);
    pg_and_pin_attrs(s, "      ");
    cap(s, &r.cap_in);
    for (ty, a, b) in [("setup_rising", &sh[0], &sh[1]), ("hold_rising", &sh[2], &sh[3])] {
        let _ = writeln!(s, "      timing () {{\n        related_pin : \"CK\";\n        timing_type : {ty};");
        constraint(s, "        ", "rise_constraint", a);
        constraint(s, "        ", "fall_constraint", b);
        let _ = writeln!(s, "      }}");
    }
    let _ = writeln!(s, "    }}");
    let _ = writeln!(s, "    pin (Q) {{\n      direction : \"output\";\n      max_capacitance : {maxcap};");
    pg_and_pin_attrs(s, "      ");
    let _ = writeln!(s, "      timing () {{\n        related_pin : \"CK\";\n        timing_sense : non_unate;\n        timing_type : rising_edge;");
    Ok(())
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
    fn a_cell_that_fails_at_a_corner_is_left_out_only_when_withdrawn() {
        let ok = |k: &str| (k.to_string(), None, Vec::new());
        let nf = |k: &str| (k.to_string(), Some("not functional".to_string()), Vec::new());
        let un = |k: &str| (k.to_string(), None, vec!["D hold fall".to_string()]);
        assert_eq!(super::omission("c", false, &[ok("tt"), ok("ss")]).unwrap(), None);
        assert_eq!(super::omission("c", true, &[ok("tt"), ok("ss")]).unwrap(), None);
        let w = super::omission("c", true, &[ok("tt"), nf("ss")]).unwrap().unwrap();
        assert!(w.contains("at ss: not functional") && !w.contains("tt"));
        assert!(super::omission("c", true, &[un("tt"), ok("ss")]).unwrap().unwrap().contains("at tt: no passing offset for D hold fall"));
        // offered for use: an error naming the cell and corner, never a silent omission or a bracket end
        assert!(super::omission("evf_x", false, &[ok("tt"), nf("ss")]).unwrap_err().contains("evf_x at ss"));
        assert!(super::omission("evf_x", false, &[un("tt")]).unwrap_err().contains("D hold fall"));
    }
    /// A flop whose setup/hold tables stop one data transition short (no capture beyond it): the D
    /// pin's max_transition is the last transition of its tables, the clock's the last of the
    /// columns, and every constraint group carries its own index (never an invented entry).
    #[test]
    fn shortened_constraint_tables() {
        let x = slews();
        let (ns, nl) = (x.len(), loads().len());
        let t = vec![vec![0.1; nl]; ns];
        let d = LibData {
            cell: "evf_tspc_1".into(),
            corner: "tt".into(),
            delay: [t.clone(), t.clone()],
            trans: [t.clone(), t],
            cap_in: [0.002; 2],
            cap_ck: [0.004; 2],
            cap_pins: Vec::new(),
            e_ck: [0.003; 2],
            leak: 100.0,
            leak_ck: [90.0, 110.0],
        };
        let tab = vec![vec![0.05; ns]; ns - 1];
        let mut info = BTreeMap::new();
        info.insert("evf_tspc_1".to_string(), CellInfo { area: 27.0, sh: vec![("D".into(), [tab.clone(), tab.clone(), tab.clone(), tab])], dont_use: None, omit: None, mpw: None });
        let lib = write_liberty(&Corner::typ(), &[d], &info, &[]).unwrap();
        let pin = |p: &str| lib[lib.find(&format!("pin ({p})")).unwrap()..].lines().find(|l| l.contains("max_transition")).unwrap().trim().to_string();
        assert_eq!(pin("D"), format!("max_transition : {};", x[ns - 2]));
        assert_eq!(pin("CK"), format!("max_transition : {};", x[ns - 1]));
        let short = format!("index_1 (\"{}\");", l3(&x[..ns - 1]));
        assert_eq!(lib.matches(&short).count(), 4, "{lib}");
        assert_eq!(lib.matches(&format!("rise_constraint ({})", constraint_template())).count(), 2);
        assert!(lib.contains("variable_1 : constrained_pin_transition;") && lib.contains("variable_2 : related_pin_transition;"));
        // a table with a missing entry is refused
        let mut bad = vec![vec![0.05; ns]; ns];
        bad[1][1] = f64::NAN;
        info.get_mut("evf_tspc_1").unwrap().sh = vec![("D".into(), [bad.clone(), bad.clone(), bad.clone(), bad])];
        let d2 = LibData { cell: "evf_tspc_1".into(), corner: "tt".into(), delay: [vec![vec![0.1; nl]; ns], vec![vec![0.1; nl]; ns]], trans: [vec![vec![0.1; nl]; ns], vec![vec![0.1; nl]; ns]], cap_in: [0.002; 2], cap_ck: [0.004; 2], cap_pins: Vec::new(), e_ck: [0.003; 2], leak: 100.0, leak_ck: [90.0, 110.0] };
        assert!(write_liberty(&Corner::typ(), &[d2], &info, &[]).unwrap_err().contains("not whole"));
    }
    /// A divider's cell group: CK a clock pin with its pulse widths, MC's setup/hold against CK's
    /// rising edge, Q a rising_edge arc with no function and no ff group; refused without its pulse
    /// widths or MC's tables.
    #[test]
    fn a_divider_cell_group() {
        let (ns, nl) = (slews().len(), loads().len());
        let t = vec![vec![0.2; nl]; ns];
        let d = LibData {
            cell: "evf_tspcdiv45_1".into(),
            corner: "tt".into(),
            delay: [t.clone(), t.clone()],
            trans: [t.clone(), t],
            cap_in: [0.0026; 2],
            cap_ck: [0.0034; 2],
            cap_pins: Vec::new(),
            e_ck: [0.05; 2],
            leak: 790.0,
            leak_ck: [770.0, 810.0],
        };
        let tab = vec![vec![0.05; ns]; ns];
        let sh = vec![("MC".to_string(), [tab.clone(), tab.clone(), tab.clone(), tab])];
        let mut info = BTreeMap::new();
        info.insert("evf_tspcdiv45_1".to_string(), CellInfo { area: 130.0, sh: sh.clone(), dont_use: None, omit: None, mpw: Some([0.101, 0.102]) });
        let lib = write_liberty(&Corner::typ(), &[d.clone()], &info, &[]).unwrap();
        let cell = &lib[lib.find("cell (evf_tspcdiv45_1)").unwrap()..];
        let ck = &cell[cell.find("pin (CK)").unwrap()..cell.find("pin (MC)").unwrap()];
        assert!(ck.contains("clock : true;") && ck.contains("min_pulse_width_high : 0.101000;") && ck.contains("min_pulse_width_low : 0.102000;"), "{ck}");
        let mc = &cell[cell.find("pin (MC)").unwrap()..cell.find("pin (Q)").unwrap()];
        assert!(mc.contains("timing_type : setup_rising;") && mc.contains("timing_type : hold_rising;") && mc.contains("related_pin : \"CK\";"), "{mc}");
        let q = &cell[cell.find("pin (Q)").unwrap()..];
        assert!(q.contains("timing_type : rising_edge;") && !q.contains("function") && q.contains("cell_rise (") && q.contains("fall_transition ("), "{q}");
        assert!(!cell.contains("ff (") && !cell.contains("pin (D)"));
        // no pulse widths, or no MC tables: refused, naming what is missing
        info.get_mut("evf_tspcdiv45_1").unwrap().mpw = None;
        assert!(write_liberty(&Corner::typ(), &[d.clone()], &info, &[]).unwrap_err().contains("pulse widths"));
        info.get_mut("evf_tspcdiv45_1").unwrap().mpw = Some([0.101, f64::NAN]);
        assert!(write_liberty(&Corner::typ(), &[d.clone()], &info, &[]).unwrap_err().contains("pulse width"));
        info.get_mut("evf_tspcdiv45_1").unwrap().mpw = Some([0.101, 0.102]);
        info.get_mut("evf_tspcdiv45_1").unwrap().sh = Vec::new();
        assert!(write_liberty(&Corner::typ(), &[d], &info, &[]).unwrap_err().contains("setup/hold of pin MC"));
    }
    #[test]
    fn a_family_is_the_name_without_the_drive() {
        assert_eq!(footprint("evf_tspc_1"), "evf_tspc");
        assert_eq!(footprint("evf_tspc_2"), "evf_tspc");
        assert_eq!(footprint("evf_etspcf_2"), "evf_etspcf");
        assert_ne!(footprint("evf_etspcf_1"), footprint("evf_etspc_1"));
        assert_eq!(footprint("evf_tspcdiv45_1"), "evf_tspcdiv45");
        assert_eq!(footprint("nodrive"), "nodrive");
        assert_eq!(footprint("evf_x_"), "evf_x_");
    }
    #[test]
    fn wrapped_lines_keep_every_word_within_the_width() {
        let t = "evf_a_* (instantiate): one two three four five six seven eight nine ten eleven";
        let v = wrap(t, 30);
        assert!(v.iter().all(|l| l.len() <= 30), "{v:?}");
        assert!(v[1..].iter().all(|l| l.starts_with("  ") && !l.starts_with("   ")), "{v:?}");
        assert_eq!(v.iter().map(|l| l.trim()).collect::<Vec<_>>().join(" "), t);
        assert_eq!(wrap("a-word-longer-than-the-width x", 5), vec!["a-word-longer-than-the-width", "  x"]);
    }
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
