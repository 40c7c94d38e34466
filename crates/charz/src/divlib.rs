//! Liberty bench of the dual-modulus divider cells (ports CK MC Q VDD VSS; crate::divider holds their
//! function and speed benches). The Liberty runs (`charz-lib run`, crate::liberty::run) measure them
//! beside the flops, on the extracted netlist, with the flops' pin-level stimuli and grid:
//! - CK -> Q: one DUT copy per (CK slew, Q load) point of the 3 x 4 grid of crate::liberty and per
//!   modulus (MC held 0 and 1), CK an ideal ramp of that slew on the pin, Q on a capacitor only,
//!   clock period bench.liberty.period_ps, [`N_EDGES`] rising edges from bench.liberty.first_edge_ps
//!   (every state change of the cell follows a rising CK edge). The cell has no reset: its state
//!   after the DC start is whatever the operating point gives, and it is in its count cycle after
//!   two edges; the first Q rise and the first Q fall after [`WARM`] edges are taken (5 edges
//!   after that hold at least one of each in either modulus). The delay of each is taken from the
//!   last CK 50 % crossing before it (the CK ramps are ideal, so their crossing times are known
//!   exactly), Q 50 %; transition = Q 20-80 % time. The table entry is the greater of the two
//!   moduli's ([`worst`]): Q's flop is the same in both, the modulus changes what else switches
//!   at that edge.
//! - pin capacitances: CK's charge over one rising and one falling ramp of the first copy (fastest
//!   slew, MC = 0) after the warm-up; MC's on a copy of its own (fastest CK slew, smallest load), MC
//!   an ideal ramp (bench.liberty.d_slew_ns) rising a quarter period after one CK edge and falling a
//!   quarter period after the edge two periods later; window: ramp start - 5 ps to ramp end
//!   + 150 ps; charge / VDD.
//! - clock pin internal power and leakage: the flops' power copies and leakage decks
//!   (crate::liberty::power_copies_over, leak_deck) with MC in the place of D (held 0 / 1, the clock
//!   held in either phase after the last edge), the energy window [`P_PERIODS`] input periods long
//!   from edge [`P_FROM`] (a whole number of output periods in both moduli, so the state returns),
//!   per input period; half on each CK edge. The Liberty's CK internal power is then the divider's
//!   whole supply energy per input edge with Q on the smallest load (static current included).
use crate::liberty::{self, LibData};
use crate::measure::Dut;
use crate::postlayout::Role;
use crate::{ngspice, spice, threshold, Corner, Result};
use std::collections::HashMap;
use std::fmt::Write as _;
use std::path::Path;

/// Rising CK edges of a CK -> Q deck.
pub const N_EDGES: usize = 9;
/// Edges before the measured Q transitions (the window opens a quarter period before edge WARM).
pub const WARM: usize = 3;
/// Power copies: active edges, first edge of the energy window, its length in input periods.
pub const P_EDGES: usize = 25;
pub const P_FROM: usize = 4;
pub const P_PERIODS: usize = 20;
/// MC's capacitance copy: MC rises a quarter period after this edge and falls two periods later.
pub const MC_EDGE: usize = 4;
/// CK's capacitance: the ramps of this edge (rise) and its falling edge half a period later.
pub const CK_EDGE: usize = 5;

/// Whether a cell with these subcircuit ports is a divider (CK MC Q VDD VSS, in any order: the
/// extraction writes its own).
pub fn is_divider_ports(ports: &[String]) -> bool {
    let mut u: Vec<String> = ports.iter().map(|p| p.to_ascii_uppercase()).collect();
    u.sort();
    u == ["CK", "MC", "Q", "VDD", "VSS"]
}

/// Whether the cell belongs to a family the specification's scope names as a divider
/// ([[scope.cells]] kind = "divider").
pub fn is_divider(cell: &str) -> bool {
    let fam = liberty::footprint(cell).trim_start_matches("evf_").to_string();
    let Ok(v) = tech::spec::value("scope.cells") else { return false };
    v.as_array().map_or(false, |a| {
        a.iter().any(|t| {
            t.get("kind").and_then(|k| k.as_str()) == Some("divider")
                && t.get("families").and_then(|f| f.as_array()).map_or(false, |f| f.iter().any(|x| x.as_str() == Some(fam.as_str())))
        })
    })
}

/// The extracted divider as a bench DUT: CK the clock, MC in the place of the flops' D (the power
/// copies hold it), Q the output.
pub fn load_dut(pex_dir: &Path, cell: &str) -> Result<Dut> {
    let p = pex_dir.join(format!("{cell}.spice"));
    let text = std::fs::read_to_string(&p).map_err(|e| format!("{}: {e}", p.display()))?;
    let names = spice::subckt_ports(&text, cell)?;
    if !is_divider_ports(&names) {
        return Err(format!("{}: {cell} has ports {} (a divider has CK MC Q VDD VSS)", p.display(), names.join(" ")));
    }
    let role = |n: &str| match n.to_ascii_uppercase().as_str() {
        "CK" => Role::Clock,
        "MC" => Role::D,
        "Q" => Role::Q,
        "VDD" => Role::Vdd,
        _ => Role::Vss,
    };
    let ports = names.into_iter().map(|n| (n.clone(), role(&n))).collect();
    let dut = spice::rename_subckt(&spice::set_pre_layout(&text, 0), cell, &format!("{cell}_pex"));
    Ok(Dut { cell: cell.into(), ports, text: dut, invert: false, ties: "MC held (0: divide by 4, 1: divide by 5)".into() })
}

/// Time the ideal CK ramp of active edge k crosses 50 % (s).
fn ck50(k: usize, slew_ns: f64) -> f64 {
    liberty::te(k) + liberty::ramp(slew_ns) * threshold::delay()
}

/// The window the Q transitions are taken after (s): a quarter period before edge [`WARM`].
fn t_window() -> f64 {
    liberty::te(WARM) - liberty::t_lib() / 4.0
}

/// CK -> Q deck of the points `pts` (one CK slew each, copies numbered from `k0`), both moduli per
/// point; with `caps`, the CK charge on copy k0 (MC = 0) and MC's capacitance copy.
pub fn deck(d: &Dut, c: &Corner, pts: &[(f64, f64)], k0: usize, caps: bool) -> String {
    let mut s = String::new();
    liberty::header(&mut s, "divider CK -> Q in each modulus, pin caps", &d.cell, c);
    let vdd = c.vdd;
    let t = liberty::t_lib();
    let edge = crate::postlayout::Edge::Rise;
    for (i, (sl, ld)) in pts.iter().enumerate() {
        let k = k0 + i;
        for m in 0..2u8 {
            let _ = writeln!(s, "* copy {k}_{m}: CK slew {sl} ns, Q load {ld} pF, MC = {m}");
            let _ = writeln!(s, "Vck{k}_{m} ck{k}_{m} 0 {}", ngspice::pwl(&liberty::ck_pin(edge, N_EDGES, liberty::ramp(*sl), vdd)));
            let _ = writeln!(s, "Vmc{k}_{m} mc{k}_{m} 0 {}", if m == 0 { 0.0 } else { vdd });
            let _ = writeln!(s, "{}", liberty::flop_line(d, &format!("dut{k}_{m}"), &format!("mc{k}_{m}"), &format!("ck{k}_{m}"), &format!("q{k}_{m}"), "vdd"));
            let _ = writeln!(s, "Cl{k}_{m} q{k}_{m} 0 {:e}", ld * 1e-12);
        }
    }
    let rd = liberty::ramp(liberty::d_slew());
    if caps {
        let _ = writeln!(s, "* MC capacitance: MC rises T/4 after edge {MC_EDGE}, falls T/4 after edge {}", MC_EDGE + 2);
        let ev = [(liberty::te(MC_EDGE) + t / 4.0, 1u8), (liberty::te(MC_EDGE + 2) + t / 4.0, 0u8)];
        let _ = writeln!(s, "Vckc ckc 0 {}", ngspice::pwl(&liberty::ck_pin(edge, N_EDGES, liberty::ramp(pts[0].0), vdd)));
        let _ = writeln!(s, "Vmcc mcc 0 {}", ngspice::pwl(&ngspice::digital_points(0, &ev, rd, vdd)));
        let _ = writeln!(s, "{}", liberty::flop_line(d, "dutc", "mcc", "ckc", "qc", "vdd"));
        let _ = writeln!(s, "Clc qc 0 {:e}", pts[0].1 * 1e-12);
    }
    // the last Q transition read comes within 5 edges after the window; the deck runs to the
    // clock's return after the last edge
    let stop = liberty::te(N_EDGES - 1) + t / 2.0;
    let _ = writeln!(s, ".tran 5p {stop:e} 0 {:e}", liberty::tmax());
    let (h, lo, hi) = (vdd * threshold::delay(), vdd * threshold::slew_lower(), vdd * threshold::slew_upper());
    let tw = t_window();
    for (i, _) in pts.iter().enumerate() {
        let k = k0 + i;
        for m in 0..2u8 {
            let q = format!("v(q{k}_{m})");
            for (nm, dir) in [("r", "RISE"), ("f", "FALL")] {
                for (lv, v) in [("50", h), ("20", lo), ("80", hi)] {
                    let _ = writeln!(s, ".meas tran tq{nm}{lv}_{k}_{m} WHEN {q}={v} {dir}=1 TD={tw:e}");
                }
            }
        }
    }
    if caps {
        let win = |t0: f64, r: f64| (t0 - 5e-12, t0 + r + 150e-12);
        let r0 = liberty::ramp(pts[0].0);
        let ckv = format!("vck{k0}_0");
        let q = [
            ("qck_r", ckv.clone(), liberty::te(CK_EDGE), r0),
            ("qck_f", ckv, liberty::te(CK_EDGE) + t / 2.0, r0),
            ("qd_r", "vmcc".to_string(), liberty::te(MC_EDGE) + t / 4.0, rd),
            ("qd_f", "vmcc".to_string(), liberty::te(MC_EDGE + 2) + t / 4.0, rd),
        ];
        for (nm, src, t0, r) in q {
            let (a, b) = win(t0, r);
            let _ = writeln!(s, ".meas tran {nm} INTEG i({src}) FROM={a:e} TO={b:e}");
        }
    }
    let _ = writeln!(s, ".end");
    s
}

/// Power copies of a divider (MC held 0 / 1, the clock held in either phase after the last edge):
/// the energy over [`P_PERIODS`] input periods and the held states of the leakage decks.
pub fn power_deck(d: &Dut, c: &Corner, nodes: &[String]) -> String {
    let mut s = String::new();
    liberty::header(&mut s, "divider supply energy over whole output periods, held states", &d.cell, c);
    let mut meas = String::new();
    let stop = liberty::power_copies_over(&mut s, &mut meas, d, c, nodes, P_EDGES, P_FROM, P_PERIODS);
    let _ = writeln!(s, ".tran 5p {stop:e} 0 {:e}", liberty::tmax());
    s.push_str(&meas);
    let _ = writeln!(s, ".end");
    s
}

/// Delay (Q 50 % after the last CK 50 % crossing before it) and transition of one Q edge from its
/// crossing times (s); NaN when a crossing is missing or comes before the first edge.
pub fn edge_timing(t50: f64, t20: f64, t80: f64, slew_ns: f64, rise: bool) -> (f64, f64) {
    if !(t50.is_finite() && t20.is_finite() && t80.is_finite()) {
        return (f64::NAN, f64::NAN);
    }
    let Some(k) = (0..N_EDGES).rev().find(|&k| ck50(k, slew_ns) <= t50) else { return (f64::NAN, f64::NAN) };
    let tr = if rise { t80 - t20 } else { t20 - t80 };
    (t50 - ck50(k, slew_ns), tr)
}

/// The greater of two measurements, NaN when either is missing (the table then is not whole and the
/// writer refuses it).
pub fn worst(a: f64, b: f64) -> f64 {
    if a.is_nan() || b.is_nan() {
        f64::NAN
    } else {
        a.max(b)
    }
}

/// The `.meas` results with the flops' clock-to-Q keys added (dlr_k, dlf_k, trr_k, trf_k; s) for the
/// points `pts` (copy k = index in `pts`), each the worse of the two moduli.
pub fn with_arcs(m: &HashMap<String, f64>, pts: &[(f64, f64)]) -> HashMap<String, f64> {
    let mut m2 = m.clone();
    let get = |k: String| m.get(&k).copied().unwrap_or(f64::NAN);
    for (k, (sl, _)) in pts.iter().enumerate() {
        for (nm, rise) in [("r", true), ("f", false)] {
            let per: Vec<(f64, f64)> = (0..2)
                .map(|md| edge_timing(get(format!("tq{nm}50_{k}_{md}")), get(format!("tq{nm}20_{k}_{md}")), get(format!("tq{nm}80_{k}_{md}")), *sl, rise))
                .collect();
            m2.insert(format!("dl{nm}_{k}"), worst(per[0].0, per[1].0));
            m2.insert(format!("tr{nm}_{k}"), worst(per[0].1, per[1].1));
        }
    }
    m2
}

/// The Liberty data of a divider at one corner from the merged `.meas` results of its decks (`lk`:
/// the last leakage deck's text): the CK -> Q entries the worse of the two moduli, the rest as a
/// flop's (crate::liberty::parse, MC in D's place), the clock energy per input period.
pub fn parse(d: &Dut, c: &Corner, m: &HashMap<String, f64>, lk: &str) -> LibData {
    let m2 = with_arcs(m, &liberty::grid());
    let mut r = liberty::parse(Some(d), &d.cell, c, &m2, lk);
    // the power copies' window is P_PERIODS input periods long
    for e in r.e_ck.iter_mut() {
        *e /= P_PERIODS as f64;
    }
    r
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn the_worse_modulus_is_taken_in_either_order() {
        assert_eq!(worst(0.12, 0.15), 0.15);
        assert_eq!(worst(0.15, 0.12), 0.15);
        assert_eq!(worst(-0.02, -0.01), -0.01);
        assert!(worst(f64::NAN, 0.1).is_nan() && worst(0.1, f64::NAN).is_nan());
    }
    #[test]
    fn a_q_edge_is_timed_from_the_ck_crossing_before_it() {
        let sl = liberty::slews()[1];
        let c5 = ck50(5, sl);
        let (dl, tr) = edge_timing(c5 + 80e-12, c5 + 70e-12, c5 + 95e-12, sl, true);
        assert!((dl - 80e-12).abs() < 1e-18 && (tr - 25e-12).abs() < 1e-18, "{dl} {tr}");
        // a fall: 80 % first
        let (dl, tr) = edge_timing(c5 + 60e-12, c5 + 75e-12, c5 + 50e-12, sl, false);
        assert!((dl - 60e-12).abs() < 1e-18 && (tr - 25e-12).abs() < 1e-18, "{dl} {tr}");
        // just after the next crossing: timed from that one, not the one before
        let c6 = ck50(6, sl);
        assert!((edge_timing(c6 + 1e-12, c6, c6 + 2e-12, sl, true).0 - 1e-12).abs() < 1e-18);
        // before the first edge, or a crossing missing: not measured
        assert!(edge_timing(ck50(0, sl) - 1e-12, 0.0, 1e-12, sl, true).0.is_nan());
        assert!(edge_timing(c5 + 80e-12, f64::NAN, c5 + 95e-12, sl, true).1.is_nan());
    }
    #[test]
    fn divider_ports() {
        let p = |v: &[&str]| v.iter().map(|s| s.to_string()).collect::<Vec<_>>();
        assert!(is_divider_ports(&p(&["CK", "MC", "Q", "VDD", "VSS"])));
        assert!(is_divider_ports(&p(&["ck", "mc", "q", "vdd", "vss"])));
        assert!(!is_divider_ports(&p(&["D", "CK", "Q", "VDD", "VSS"])));
        assert!(is_divider_ports(&p(&["VSS", "VDD", "CK", "MC", "Q"])));
        assert!(!is_divider_ports(&p(&["CK", "MC", "QN", "VDD", "VSS"])));
        assert!(!is_divider_ports(&p(&["CK", "MC", "Q", "VDD"])));
        assert!(is_divider("evf_tspcdiv45_1"));
        assert!(!is_divider("evf_tspc_1") && !is_divider("evf_inv_1"));
    }
    #[test]
    fn the_energy_window_is_whole_output_periods_of_both_moduli() {
        assert_eq!(P_PERIODS % 4, 0);
        assert_eq!(P_PERIODS % 5, 0);
        assert!(P_FROM >= 2 && P_FROM + P_PERIODS < P_EDGES);
        assert!(N_EDGES >= WARM + 5 + 1);
        assert!(MC_EDGE >= WARM && MC_EDGE + 2 < N_EDGES && CK_EDGE < N_EDGES);
    }
}
