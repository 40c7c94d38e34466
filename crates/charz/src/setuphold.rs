//! Setup and hold by bisection on a clock-to-Q push-out criterion (issue 6, first version).
//!
//! Bench per cell and corner: clock period 2 ns through a kit `sg13g2_inv_1` (ideal 40 ps ramps),
//! active edges e0, e1, e2 at 2, 4, 6 ns; the arc is measured at e2. D through its own kit
//! inverter; Q loaded as in the energy bench (kit `sg13g2_inv_1` + 2 fF), QN likewise.
//! - setup, D rise (fall): D is 0 (1) from the start and goes to 1 (0) `s` before e2 (ideal
//!   source times); hold, D rise (fall): D goes to 1 (0) 1 ns before e2 and back `h` after e2;
//! - pass: Q at e2 + 0.9 ns is the new value (beyond 10 %/90 % VDD) and the clock-to-Q at e2
//!   is at most 1.10 x the reference clock-to-Q of the same deck (D changed 1 ns before e2, held);
//! - search: for each arc, the offset bracket [-400 ps, 800 ps] (fail side / pass side) is cut in
//!   four by three copies per round, 4 rounds (4.7 ps); all arcs of a cell and corner are
//!   copies in one deck per round;
//! - reported setup (hold) = CK pin 50 % minus D pin 50 % (D pin 50 % minus CK pin 50 %) of the
//!   passing copy at the bracket's pass end, so driver delays do not enter.
use crate::measure::Dut;
use crate::ngspice;
use crate::postlayout::{active_edge, Edge, Role};
use crate::Corner;
use std::fmt::Write as _;

pub const T: f64 = 2e-9;
pub const RAMP: f64 = 40e-12;
pub const PUSH: f64 = 1.10;
pub const LO: f64 = -400e-12;
pub const HI: f64 = 800e-12;
pub const ROUNDS: usize = 4;

/// Arcs: (name, is_setup, new D value).
pub const ARCS: [(&str, bool, u8); 4] = [("sr", true, 1), ("sf", true, 0), ("hr", false, 1), ("hf", false, 0)];

fn te(k: usize) -> f64 {
    T * (k + 1) as f64
}

/// Deck with, per arc, one copy per offset in `offs[arc]`, plus the two reference copies.
pub fn deck(d: &Dut, c: &Corner, offs: &[Vec<f64>; 4], c_wire: f64, tstep: f64) -> String {
    let vdd = c.vdd;
    let edge = active_edge(&d.cell);
    let mut s = String::new();
    let _ = writeln!(s, "* evalflop setup/hold: {}, {} ({}, {} V, {} C), extracted netlist pre_layout=0", d.cell, c.name, c.mos_lib, vdd, c.temp_c);
    let _ = writeln!(s, ".lib cornerMOSlv.lib {}\n.include {}\n.include dut.spice\n.temp {}", c.mos_lib, crate::kit::stdcell_spice().display(), c.temp_c);
    let _ = writeln!(s, "Vvdd vdd 0 {vdd}\nVvss vss 0 0");
    let (inact, act) = match edge {
        Edge::Rise => (0u8, 1u8),
        Edge::Fall => (1u8, 0u8),
    };
    let mut ev = Vec::new();
    for k in 0..4 {
        ev.push((te(k), 1 - act));
        ev.push((te(k) + T / 2.0, 1 - inact));
    }
    let _ = writeln!(s, "Vck ckn 0 {}", ngspice::pwl(&ngspice::digital_points(1 - inact, &ev, RAMP, vdd)));
    let ckdir = if edge == Edge::Rise { "RISE" } else { "FALL" };
    let h = vdd / 2.0;
    let has_qn = d.ports.iter().any(|(_, r)| *r == Role::Qn);
    // copies: (id, new value, d events as (time, level) of the pin)
    let mut copies: Vec<(String, u8, Vec<(f64, u8)>)> = Vec::new();
    for nv in [1u8, 0u8] {
        copies.push((format!("ref{nv}"), nv, vec![(te(2) - 1e-9, nv)]));
    }
    for (a, (nm, setup, nv)) in ARCS.iter().enumerate() {
        for (i, o) in offs[a].iter().enumerate() {
            let evs = if *setup { vec![(te(2) - o, *nv)] } else { vec![(te(2) - 1e-9, *nv), (te(2) + o, 1 - *nv)] };
            copies.push((format!("{nm}{i}"), *nv, evs));
        }
    }
    for (id, nv, evs) in &copies {
        // the ideal source carries the inverse level (a kit inverter follows)
        let inv: Vec<(f64, u8)> = evs.iter().map(|(t, b)| (*t, 1 - *b)).collect();
        let _ = writeln!(s, "Vd{id} dn{id} 0 {}", ngspice::pwl(&ngspice::digital_points(*nv, &inv, RAMP, vdd)));
        let _ = writeln!(s, "Xdd{id} d{id} dn{id} vdd vss sg13g2_inv_1\nXcd{id} ck{id} ckn vdd vss sg13g2_inv_1");
        let nodes: Vec<String> = d
            .ports
            .iter()
            .map(|(_, r)| match r {
                Role::Vdd | Role::TieHigh => "vdd".to_string(),
                Role::Vss | Role::TieLow => "vss".to_string(),
                Role::D => format!("d{id}"),
                Role::Clock => format!("ck{id}"),
                Role::Q => format!("q{id}"),
                Role::Qn => format!("qn{id}"),
            })
            .collect();
        let _ = writeln!(s, "Xdut{id} {} {}_pex", nodes.join(" "), d.cell);
        let _ = writeln!(s, "Xlq{id} lq{id} q{id} vdd vss sg13g2_inv_1\nCwq{id} q{id} 0 {c_wire:e}");
        if has_qn {
            let _ = writeln!(s, "Xlqn{id} lqn{id} qn{id} vdd vss sg13g2_inv_1\nCwqn{id} qn{id} 0 {c_wire:e}");
        }
    }
    let _ = writeln!(s, ".tran {tstep:e} {:e}", te(2) + T / 2.0);
    let td = te(2) - T / 4.0;
    for (id, nv, _) in &copies {
        // Q's new value: the complement of D's for an inverting merged flop (NAND, B = 1)
        let qdir = if (*nv ^ d.invert as u8) == 1 { "RISE" } else { "FALL" };
        let _ = writeln!(s, ".meas tran tcq_{id} TRIG v(ck{id}) VAL={h} {ckdir}=1 TD={td:e} TARG v(q{id}) VAL={h} {qdir}=1 TD={td:e}");
        let _ = writeln!(s, ".meas tran qs_{id} FIND v(q{id}) AT={:e}", te(2) + 0.45 * T);
        let _ = writeln!(s, ".meas tran ckx_{id} WHEN v(ck{id})={h} {ckdir}=1 TD={td:e}");
        // D pin crossing nearest the edge: setup -> the one transition; hold -> the return (second)
        let _ = writeln!(s, ".meas tran dx1_{id} WHEN v(d{id})={h} CROSS=1 TD={:e}", te(1) + T / 2.0);
        let _ = writeln!(s, ".meas tran dx2_{id} WHEN v(d{id})={h} CROSS=2 TD={:e}", te(1) + T / 2.0);
    }
    let _ = writeln!(s, ".end");
    s
}

/// Per arc: (pass flags of the copies, pin-referenced offsets of the copies).
pub fn evaluate(m: &std::collections::HashMap<String, f64>, offs: &[Vec<f64>; 4], vdd: f64, invert: bool) -> Vec<(Vec<bool>, Vec<f64>)> {
    let mut out = Vec::new();
    for (a, (nm, setup, nv)) in ARCS.iter().enumerate() {
        let tref = m.get(&format!("tcq_ref{nv}")).copied();
        let mut pass = Vec::new();
        let mut pin = Vec::new();
        for i in 0..offs[a].len() {
            let id = format!("{nm}{i}");
            let q = m.get(&format!("qs_{id}")).copied();
            let qv = *nv ^ invert as u8;
            let ok_q = q.map_or(false, |v| if qv == 1 { v > 0.9 * vdd } else { v < 0.1 * vdd });
            let ok_t = match (m.get(&format!("tcq_{id}")), tref) {
                (Some(t), Some(r)) => *t <= PUSH * r,
                _ => false,
            };
            pass.push(ok_q && ok_t);
            let ck = m.get(&format!("ckx_{id}")).copied().unwrap_or(f64::NAN);
            let dx = if *setup { m.get(&format!("dx1_{id}")) } else { m.get(&format!("dx2_{id}")) };
            let dx = dx.copied().unwrap_or(f64::NAN);
            pin.push(if *setup { ck - dx } else { dx - ck });
        }
        out.push((pass, pin));
    }
    out
}
