//! Setup and hold by bisection on a clock-to-Q push-out criterion (issue 6), per data input and
//! per sensitizing state of the other inputs (issue 8).
//!
//! Bench per cell, corner and sensitization (crate::measure::sensitizations; its constants are the
//! specification's, [bench.setuphold]): D (the driven data input) and CK each through a kit
//! `sg13g2_inv_1` (ideal 40 ps ramps at their inputs); Q loaded
//! as in the energy bench (kit `sg13g2_inv_1` + 2 fF), QN likewise. Ideal clock source: active
//! edge e1 at [`first_edge`] (captures the old value, the circuit starts from its DC operating point with
//! the clock inactive), e2 = e1 + [`period`] is the measured edge; the clock returns to its inactive
//! level T/2 after e1. The run stops [`observe`] + 50 ps after e2.
//! - arcs are named as Liberty names a constraint: by the edge of the data pin **at the check**
//!   (OpenSTA reads a hold `rise_constraint` as the limit for a D rise after the clock edge):
//!   setup rise (fall): D is 0 (1) from the start and rises (falls) `s` before e2 (ideal source
//!   times), capturing 1 (0); hold rise (fall): D goes to 0 (1) [`d_early`] before e2, is
//!   captured, and rises (falls) `h` after e2;
//! - pass: Q at e2 + [`observe`] is the new value (beyond 10 %/90 % VDD) and the clock-to-Q at e2 is at
//!   most [`push`] x the reference clock-to-Q (same bench, D changed [`d_early`] before e2 and held;
//!   two reference copies, new value 1 and 0, in the first round's deck);
//! - search: per arc a bisection of the offset bracket [[`LO`], [`HI`]] (fail side, pass side),
//!   one trial per arc and round, until the bracket is [`FINE`] (4.7 ps), or [`FINE_STEEP`]
//!   (1.2 ps) where the figure cannot be interpolated; no pass up to [`HI`]: on up to [`hi_ext`];
//!   then the region from the result up to the first clear pass (clock-to-Q 1 % under the limit) is
//!   swept at 4.7 ps and a failure there moves the figure above it ([`NEAR`]); the four
//!   arcs of a sensitization are the copies of one deck per round, all decks of a round run in
//!   parallel;
//! - result: CK pin 50 % minus D pin 50 % (setup) or D pin 50 % minus CK pin 50 % (hold) at the
//!   10 % push-out point, interpolated linearly (in clock-to-Q over the pin offset) between the two
//!   trials that close the final bracket when the failing one failed by push-out alone (Q reached
//!   the new value); otherwise the pin offset of the passing end (the bound the bracket gives).
//!   Pin-referenced, so driver delays do not enter.
use crate::measure::{self, Dut};
use crate::ngspice;
use crate::postlayout::{active_edge, Edge, Role};
use crate::{threshold, Corner};
use std::collections::HashMap;
use std::fmt::Write as _;
use tech::spec;

// The bench constants are those of the specification ([bench.setuphold], limit.setup_hold_pushout):
// [`period`] (T), [`first_edge`] (E1), [`observe`] (OBS), [`ramp`], [`d_early`] (D_EARLY), [`push`]
// (PUSH). The search constants below ([`LO`], [`HI`], [`FINE`], ...) are the method's.

/// Active edge to active edge (the measured edge is the second one), T.
pub fn period() -> f64 {
    spec::ps("bench.setuphold.period_ps")
}
/// First active edge (ideal source time), E1.
pub fn first_edge() -> f64 {
    spec::ps("bench.setuphold.first_edge_ps")
}
/// Q is checked this long after the measured edge, OBS.
pub fn observe() -> f64 {
    spec::ps("bench.setuphold.observe_ps")
}
/// Ramp of the ideal sources in front of the kit inverters.
pub fn ramp() -> f64 {
    spec::ps("bench.setuphold.ramp_ps")
}
/// The reference copies, and the hold copies before their checked edge, change D this long before
/// the measured edge (ideal source time), D_EARLY: 0.8 ns after the previous active edge, inside its
/// active phase, as a flop-to-flop path does and as the Liberty delay bench does (D changes a quarter
/// period after an edge). Not at T/2 = 1 ns: there D changes as the clock returns to its inactive
/// level, and evf_tspcmux_2's reference clock-to-Q came out 3.6 ps shorter than from 1.1 ns on (a
/// flat region), which made its setup 15 ps pessimistic against an independent bench.
pub fn d_early() -> f64 {
    spec::ps("bench.setuphold.d_early_ps")
}
/// Clock-to-Q push-out that ends the window (x the reference clock-to-Q), PUSH.
pub fn push() -> f64 {
    spec::num("limit.setup_hold_pushout")
}
pub const LO: f64 = -400e-12;
pub const HI: f64 = 800e-12;
/// Final bracket of the bisection (1200 ps / 2^8 = 4.7 ps); rounds at most (a seeded bracket
/// that has to be left costs more than 8).
pub const FINE: f64 = (HI - LO) / 256.0 * 1.001;
/// Final bracket where the failing end did not fail by push-out alone (Q took the wrong value, so
/// the limit cannot be interpolated and the passing end is given): two more halvings, so that such a
/// figure is at most 1.2 ps pessimistic (4.7 ps was enough to fail the STA-against-transient check).
pub const FINE_STEEP: f64 = FINE / 4.0;
pub const MAX_ROUNDS: usize = 24;
/// A search that finds no pass up to [`HI`] goes on up to half the period (hi_ext()): there the
/// reference copies change D (D then changes as the clock returns to its inactive level before the
/// measured edge), so a larger setup or hold cannot be stated at this bench period. (evf_tspcs_* at
/// ss: clock-to-Q rise 0.68 ns, setup rise beyond 0.8 ns.)
pub fn hi_ext() -> f64 {
    period() / 2.0
}

/// One setup or hold arc, named by the edge of the data pin at the check (Liberty convention).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Arc {
    pub name: &'static str,
    pub setup: bool,
    /// Level the data pin goes to at the checked edge (1 = rise).
    pub edge: u8,
}

impl Arc {
    /// Value of the data pin taken by the measured clock edge: the new level for setup; for hold,
    /// the level before the checked edge (the edge after the clock must not disturb it).
    pub fn captured(&self) -> u8 {
        if self.setup {
            self.edge
        } else {
            1 - self.edge
        }
    }
    /// This arc's reference clock-to-Q out of `tref` = [captured 1, captured 0] (see [`refs`]).
    pub fn reference(&self, tref: [f64; 2]) -> f64 {
        if self.captured() == 1 {
            tref[0]
        } else {
            tref[1]
        }
    }
}

/// The four arcs in the order of every `[f64; 4]` setup/hold array of this crate and of
/// views/lib/char.tsv: setup rise, setup fall, hold rise, hold fall.
pub const ARCS: [Arc; 4] = [
    Arc { name: "setup rise", setup: true, edge: 1 },
    Arc { name: "setup fall", setup: true, edge: 0 },
    Arc { name: "hold rise", setup: false, edge: 1 },
    Arc { name: "hold fall", setup: false, edge: 0 },
];

fn e2() -> f64 {
    first_edge() + period()
}

/// Data pin events (ideal source time, level) of a trial of arc `a` at source offset `o`; the pin
/// starts at the complement of the captured value (taken by the first edge).
pub fn d_events(a: usize, o: f64) -> Vec<(f64, u8)> {
    let arc = ARCS[a];
    if arc.setup {
        vec![(e2() - o, arc.edge)]
    } else {
        vec![(e2() - d_early(), arc.captured()), (e2() + o, arc.edge)]
    }
}

/// Deck with one copy per trial (arc index, source offset) and, with `refs`, the two reference
/// copies.
pub fn deck(d: &Dut, c: &Corner, trials: &[(usize, f64)], refs: bool, c_wire: f64, tstep: f64) -> String {
    let vdd = c.vdd;
    let (t, e1, obs, ramp, d_early) = (period(), first_edge(), observe(), ramp(), d_early());
    let (dcell, lcell) = (measure::driver(), measure::load());
    let edge = active_edge(&d.cell);
    let mut s = String::new();
    let _ = writeln!(s, "* evalflop setup/hold: {}, {} ({}, {} V, {} C), extracted netlist pre_layout=0", d.cell, c.name, c.mos_lib, vdd, c.temp_c);
    if !d.ties.is_empty() {
        let _ = writeln!(s, "* sensitization: {}", d.ties);
    }
    let _ = writeln!(s, ".lib cornerMOSlv.lib {}\n.include {}\n.include dut.spice\n.temp {}", c.mos_lib, crate::kit::stdcell_spice().display(), c.temp_c);
    let _ = writeln!(s, "Vvdd vdd 0 {vdd}\nVvss vss 0 0");
    let (inact, act) = match edge {
        Edge::Rise => (0u8, 1u8),
        Edge::Fall => (1u8, 0u8),
    };
    // ideal source carries the inverse of the pin level (a kit inverter follows)
    let ev = vec![(e1, 1 - act), (e1 + t / 2.0, 1 - inact), (e2(), 1 - act), (e2() + t / 2.0, 1 - inact)];
    let _ = writeln!(s, "Vck ckn 0 {}", ngspice::pwl(&ngspice::digital_points(1 - inact, &ev, ramp, vdd)));
    let ckdir = if edge == Edge::Rise { "RISE" } else { "FALL" };
    let h = vdd * threshold::delay();
    let has_qn = d.ports.iter().any(|(_, r)| *r == Role::Qn);
    // copies: (id, new value, d events as (time, level) of the pin)
    let mut copies: Vec<(String, u8, Vec<(f64, u8)>)> = Vec::new();
    if refs {
        for nv in [1u8, 0u8] {
            copies.push((format!("ref{nv}"), nv, vec![(e2() - d_early, nv)]));
        }
    }
    for (i, &(a, o)) in trials.iter().enumerate() {
        copies.push((format!("t{i}"), ARCS[a].captured(), d_events(a, o)));
    }
    for (id, nv, evs) in &copies {
        let inv: Vec<(f64, u8)> = evs.iter().map(|(t, b)| (*t, 1 - *b)).collect();
        let _ = writeln!(s, "Vd{id} dn{id} 0 {}", ngspice::pwl(&ngspice::digital_points(*nv, &inv, ramp, vdd)));
        let _ = writeln!(s, "Xdd{id} d{id} dn{id} vdd vss {dcell}\nXcd{id} ck{id} ckn vdd vss {dcell}");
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
        let _ = writeln!(s, "Xlq{id} lq{id} q{id} vdd vss {lcell}\nCwq{id} q{id} 0 {c_wire:e}");
        if has_qn {
            let _ = writeln!(s, "Xlqn{id} lqn{id} qn{id} vdd vss {lcell}\nCwqn{id} qn{id} 0 {c_wire:e}");
        }
    }
    // fixed step control: print step = maximum step
    let _ = writeln!(s, ".tran {tstep:e} {:e} 0 {tstep:e}", e2() + obs + 50e-12);
    let td = e2() - t / 4.0;
    let tdd = e1 + t / 4.0;
    for (id, nv, _) in &copies {
        // Q's new value: the complement of D's for an inverting sensitization
        let qdir = if (*nv ^ d.invert as u8) == 1 { "RISE" } else { "FALL" };
        let _ = writeln!(s, ".meas tran tcq_{id} TRIG v(ck{id}) VAL={h} {ckdir}=1 TD={td:e} TARG v(q{id}) VAL={h} {qdir}=1 TD={td:e}");
        let _ = writeln!(s, ".meas tran qs_{id} FIND v(q{id}) AT={:e}", e2() + obs);
        let _ = writeln!(s, ".meas tran ckx_{id} WHEN v(ck{id})={h} {ckdir}=1 TD={td:e}");
        // D pin crossings after e1: setup -> the one transition; hold -> the return (second)
        let _ = writeln!(s, ".meas tran dx1_{id} WHEN v(d{id})={h} CROSS=1 TD={tdd:e}");
        let _ = writeln!(s, ".meas tran dx2_{id} WHEN v(d{id})={h} CROSS=2 TD={tdd:e}");
    }
    let _ = writeln!(s, ".end");
    s
}

/// Reference clock-to-Q (new value 1, new value 0) of a first-round deck.
pub fn refs(m: &HashMap<String, f64>) -> [f64; 2] {
    let g = |k: &str| m.get(k).copied().unwrap_or(f64::NAN);
    [g("tcq_ref1"), g("tcq_ref0")]
}

/// One trial: passed?, clock-to-Q (NaN if not measured), Q reached the new value?, pin offset.
#[derive(Clone, Copy, Debug)]
pub struct Trial {
    pub pass: bool,
    pub tcq: f64,
    pub q_ok: bool,
    pub pin: f64,
}

/// Trial `i` (copy t{i}) of arc `a`; `tref` = [new value 1, new value 0].
pub fn trial(m: &HashMap<String, f64>, i: usize, a: usize, tref: [f64; 2], vdd: f64, invert: bool) -> Trial {
    let (setup, nv) = (ARCS[a].setup, ARCS[a].captured());
    let id = format!("t{i}");
    let g = |k: String| m.get(&k).copied().unwrap_or(f64::NAN);
    let q = g(format!("qs_{id}"));
    let qv = nv ^ invert as u8;
    let q_ok = if qv == 1 { q > threshold::high() * vdd } else { q < threshold::low() * vdd };
    let r = ARCS[a].reference(tref);
    let tcq = g(format!("tcq_{id}"));
    let pass = q_ok && tcq.is_finite() && r.is_finite() && tcq <= push() * r;
    let ck = g(format!("ckx_{id}"));
    let pin = if setup { ck - g(format!("dx1_{id}")) } else { g(format!("dx2_{id}")) - ck };
    Trial { pass, tcq, q_ok, pin }
}

/// Bisection state of one arc: bracket (fail side, pass side) and the trials at its ends.
#[derive(Clone, Debug)]
pub struct Search {
    pub lo: f64,
    pub hi: f64,
    pub lo_t: Option<Trial>,
    pub hi_t: Option<Trial>,
    pub seeded: bool,
    /// Push-out limit (PUSH x the reference clock-to-Q), known after the first round; NaN before.
    pub lim: f64,
    /// Every trial so far (source offset, trial).
    pub hist: Vec<(f64, Trial)>,
    /// The region above the result was swept up to this offset.
    swept_to: f64,
}

impl Default for Search {
    fn default() -> Self {
        Search { lo: LO, hi: HI, lo_t: None, hi_t: None, seeded: false, lim: f64::NAN, hist: Vec::new(), swept_to: f64::NEG_INFINITY }
    }
}

/// Once the bisection has converged, offsets above the result are tried at [`FINE`] spacing,
/// [`SWEEP_STEP`] a round, until a clear pass (clock-to-Q at most [`NEAR`] x the limit): push-out
/// can cross the limit more than once, and the bisection finds only one crossing. evf_etspcmux_1 tt D0/D1
/// setup rise: passes from -14.7 to -5.0 ps (clock-to-Q 1.096-1.100 x the reference), fails from
/// -3.1 to +7.1 ps (up to 1.104 x), passes again from +9.5 ps; the bisection alone gave -16.3 ps
/// (its trials above the result were at +13 and +63 ps, the latter the first clear pass).
pub const NEAR: f64 = 0.99;
/// Trials a round of that walk (a steep crossing usually ends it in one round).
pub const SWEEP_STEP: usize = 2;

impl Search {
    /// Bracket seeded from the same arc at the typical corner (source offset `x` of its result):
    /// the slow corner's figure is 1.3 .. 2.4 x that (+-20 ps). The ends are assumptions, as the
    /// default bracket's are; a search that never passes (fails) inside them continues outside.
    pub fn seeded(x: f64) -> Search {
        if !x.is_finite() {
            return Search::default();
        }
        let (a, b) = (1.3 * x, 2.4 * x);
        let lo = (a.min(b) - 20e-12).max(LO);
        let hi = (a.max(b) + 20e-12).min(HI);
        if hi - lo < 4.0 * FINE {
            return Search::default();
        }
        Search { lo, hi, seeded: true, ..Default::default() }
    }
    /// The two trials that close the bracket allow interpolating the push-out limit `lim`: the
    /// failing one reached the new value with a clock-to-Q above the limit, the passing one below.
    fn interpolable(&self, lim: f64) -> Option<(Trial, Trial)> {
        let (l, h) = (self.lo_t?, self.hi_t?);
        (l.q_ok && l.tcq.is_finite() && h.tcq.is_finite() && l.pin.is_finite() && h.pin.is_finite() && l.tcq > lim && h.tcq <= lim).then_some((l, h))
    }
    /// Both ends tried, and the failing one did not fail by push-out alone (Q wrong or no clock-to-Q):
    /// the figure will be the passing end, not an interpolation.
    fn steep(&self) -> bool {
        match (self.lo_t, self.hi_t) {
            (Some(l), Some(_)) => !(l.q_ok && l.tcq.is_finite() && l.pin.is_finite()),
            _ => false,
        }
    }
    /// Offset of the next trial (bisection), None when the bracket is at most FINE (FINE_STEEP where
    /// the figure cannot be interpolated).
    pub fn next(&mut self) -> Option<f64> {
        if self.hi - self.lo <= FINE {
            // a seeded bracket whose end was never confirmed: the figure lies beyond it
            if self.seeded && self.hi_t.is_none() && self.hi < HI {
                self.hi = HI;
                self.seeded = false;
            } else if self.seeded && self.lo_t.is_none() && self.lo > LO {
                self.lo = LO;
                self.seeded = false;
            } else if !self.seeded && self.hi_t.is_none() && self.hi < hi_ext() {
                // no pass up to HI: the figure lies beyond the default bracket
                self.lo = self.hi;
                self.hi = hi_ext();
            } else if self.steep() && self.hi - self.lo > FINE_STEEP {
                // the passing end will be the figure: halve on
            } else {
                return None;
            }
        }
        Some(0.5 * (self.lo + self.hi))
    }
    /// Trial offsets of the next round: the bisection's next trial, or, once it has converged, the
    /// next steps of the walk above the result up to a clear pass (empty when the search is done).
    pub fn next_batch(&mut self) -> Vec<f64> {
        if let Some(x) = self.next() {
            return vec![x];
        }
        self.sweep()
    }
    fn sweep(&mut self) -> Vec<f64> {
        if !self.lim.is_finite() || self.hi_t.is_none() {
            return Vec::new();
        }
        // walk up from the result, SWEEP_STEP trials a round, until the highest trial is a clear pass
        // (clock-to-Q at least 1 % under the limit); a failure on the way moves the bracket (update)
        // and the bisection resumes there
        let cur = self.hi.max(self.swept_to);
        let at = self.hist.iter().filter(|(o, _)| (o - cur).abs() < 0.5 * FINE).map(|x| x.1).last();
        if at.is_some_and(|t| t.pass && t.tcq <= NEAR * self.lim) || cur + FINE > hi_ext() {
            return Vec::new();
        }
        let v: Vec<f64> = (1..=SWEEP_STEP).map(|k| cur + k as f64 * FINE).filter(|o| *o <= hi_ext()).collect();
        self.swept_to = v.last().copied().unwrap_or(cur);
        v
    }
    /// The bracket is the largest failing offset and the smallest passing one above it: a bisection
    /// trial moves one end as before; a failure above the passing end (a sweep's find) moves both.
    pub fn update(&mut self, off: f64, t: Trial) {
        self.hist.push((off, t));
        if t.pass {
            if off < self.hi && off > self.lo {
                self.hi = off;
                self.hi_t = Some(t);
            }
        } else if off > self.lo {
            self.lo = off;
            self.lo_t = Some(t);
            if off >= self.hi {
                let above = self.hist.iter().filter(|(o, tr)| tr.pass && *o > off).min_by(|a, b| a.0.total_cmp(&b.0)).copied();
                match above {
                    Some((o, tr)) => {
                        self.hi = o;
                        self.hi_t = Some(tr);
                    }
                    None => {
                        self.hi = hi_ext().max(off + FINE);
                        self.hi_t = None;
                    }
                }
            }
        }
    }
    /// Source offset of the result (interpolated like the pin offset), for seeding.
    pub fn result_offset(&self, tref: f64) -> f64 {
        let Some(h) = self.hi_t else { return f64::NAN };
        if let Some((l, h)) = self.interpolable(push() * tref) {
            let f = (push() * tref - h.tcq) / (l.tcq - h.tcq);
            return self.hi + f * (self.lo - self.hi);
        }
        let _ = h;
        self.hi
    }
    /// (result pin offset in s, NaN if no trial passed; interpolated?)
    pub fn result(&self, tref: f64) -> (f64, bool) {
        let Some(h) = self.hi_t else { return (f64::NAN, false) };
        if let Some((l, h)) = self.interpolable(push() * tref) {
            let f = (push() * tref - h.tcq) / (l.tcq - h.tcq);
            return (h.pin + f * (l.pin - h.pin), true);
        }
        (h.pin, false)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn arcs_named_by_the_data_edge_at_the_check() {
        // Liberty: a hold rise_constraint limits a D *rise after* the clock edge (the value captured
        // is 0); a setup rise_constraint a D rise before it (captured 1)
        let names: Vec<&str> = ARCS.iter().map(|a| a.name).collect();
        assert_eq!(names, ["setup rise", "setup fall", "hold rise", "hold fall"]);
        for (a, arc) in ARCS.iter().enumerate() {
            let ev = d_events(a, 30e-12);
            let (t, lv) = *ev.last().unwrap();
            assert_eq!(lv, arc.edge, "{}: last D edge", arc.name);
            if arc.setup {
                assert!(t < e2() && ev.len() == 1, "{}", arc.name);
                assert_eq!(arc.captured(), arc.edge);
            } else {
                assert!(t > e2(), "{}: the checked edge follows the clock", arc.name);
                // before it, D settles at the captured value, the complement of the checked edge
                assert_eq!(ev[0].1, arc.captured());
                assert_eq!(arc.captured(), 1 - arc.edge);
            }
        }
        assert_eq!(ARCS[2].captured(), 0);
        assert_eq!(ARCS[3].captured(), 1);
    }
    #[test]
    fn bisection_interpolates() {
        let mut s = Search::default();
        let t = |pass, tcq, pin| Trial { pass, tcq, q_ok: true, pin };
        assert_eq!(s.next(), Some(200e-12));
        s.update(200e-12, t(true, 100e-12, 210e-12));
        s.update(100e-12, t(false, 130e-12, 110e-12));
        // limit 110 ps: a third of the way from the passing end
        let (p, i) = s.result(100e-12);
        assert!(i);
        assert!((p - (210e-12 - 100e-12 / 3.0)).abs() < 1e-15);
        assert_eq!(s.next(), Some(150e-12));
        // eight halvings of the default bracket end the search
        let mut s = Search::default();
        let mut n = 0;
        while let Some(x) = s.next() {
            s.update(x, t(x > 123e-12, 100e-12, x));
            n += 1;
        }
        assert_eq!(n, 8);
        assert!(s.hi - s.lo <= FINE && s.hi > 123e-12 && s.lo <= 123e-12);
        // a seeded bracket below the figure is left upwards
        let mut s = Search::seeded(50e-12);
        let mut n = 0;
        while let Some(x) = s.next() {
            s.update(x, t(x > 300e-12, 100e-12, x));
            n += 1;
        }
        assert!(s.hi > 300e-12 && s.lo <= 300e-12 && s.hi - s.lo <= FINE, "{s:?} after {n}");
        // no pass below HI: the search continues up to half the period, within MAX_ROUNDS
        let mut s = Search::default();
        let mut n = 0;
        while let Some(x) = s.next() {
            s.update(x, t(x > 900e-12, 100e-12, x));
            n += 1;
        }
        assert!(s.hi > 900e-12 && s.lo <= 900e-12 && s.hi - s.lo <= FINE && n <= MAX_ROUNDS, "{s:?} after {n}");
        // a seeded bracket far below, then the default end, then half the period
        let mut s = Search::seeded(50e-12);
        let mut n = 0;
        while let Some(x) = s.next() {
            s.update(x, t(x > 950e-12, 100e-12, x));
            n += 1;
        }
        assert!(s.hi > 950e-12 && s.lo <= 950e-12 && n <= MAX_ROUNDS, "{s:?} after {n}");
        // Q wrong on the failing side: two more halvings, the passing end given
        let mut s = Search::default();
        let mut n = 0;
        let tq = |pass: bool, x: f64| Trial { pass, tcq: if pass { 100e-12 } else { f64::NAN }, q_ok: pass, pin: x };
        while let Some(x) = s.next() {
            s.update(x, tq(x > 123e-12, x));
            n += 1;
        }
        assert_eq!(n, 10);
        assert!(s.hi - s.lo <= FINE_STEEP && s.hi > 123e-12 && s.lo <= 123e-12);
        let (p, interp) = s.result(100e-12);
        assert!(!interp && p - 123e-12 <= FINE_STEEP);
        // non-monotonic push-out: fails below -16, passes from -16 to -5 near the limit, fails from
        // -3 to +7, passes from +9: the bisection alone stops near -16; the sweep finds the second
        // crossing and the figure moves above +7
        let ratio = |x: f64| -> f64 {
            let p = x * 1e12;
            if p < -16.0 { 1.2 } else if p < -4.0 { 1.097 } else if p < 8.0 { 1.103 } else { 1.098 - 0.0015 * (p - 8.0) }
        };
        let mut s = Search::default();
        s.lim = push() * 100e-12;
        let mut n = 0;
        loop {
            let b = s.next_batch();
            if b.is_empty() {
                break;
            }
            for x in b {
                let tcq = ratio(x) * 100e-12;
                s.update(x, Trial { pass: tcq <= s.lim, tcq, q_ok: true, pin: x });
            }
            n += 1;
        }
        let (p, _) = s.result(100e-12);
        assert!(p > 7.9e-12 && p < 8.0e-12 + FINE, "figure {p:e} after {n} rounds, {s:?}");
        assert!(n <= MAX_ROUNDS);
        // a monotonic curve with no near-limit pass far above: no sweep, the same figure as before
        let mut s = Search::default();
        s.lim = push() * 100e-12;
        while let Some(x) = s.next_batch().first().copied() {
            let tcq = if x > 123e-12 { 100e-12 } else { 130e-12 };
            s.update(x, Trial { pass: tcq <= s.lim, tcq, q_ok: true, pin: x });
        }
        assert!(s.hi - s.lo <= FINE && s.lo <= 123e-12 && s.hi > 123e-12 && s.hist.len() == 8);
        // never a pass: no figure (NaN), not the bracket end
        let mut s = Search::default();
        while let Some(x) = s.next() {
            s.update(x, t(false, f64::NAN, x));
        }
        assert!(s.result(100e-12).0.is_nan() && s.hi == hi_ext());
    }
}
