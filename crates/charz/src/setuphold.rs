//! Setup and hold: the push-out criterion and the bracketing search of one arc (issue 6), used by
//! the setup/hold table bench (crate::constraint, which holds the bench: sources, timing, decks) at
//! every point of the Liberty's tables, per data input and sensitizing state (issue 8).
//!
//! - arcs are named as Liberty names a constraint: by the edge of the data pin **at the check**
//!   (OpenSTA reads a hold `rise_constraint` as the limit for a D rise after the clock edge):
//!   setup rise (fall): D is 0 (1) from the start and rises (falls) `s` before the measured edge
//!   e2, capturing 1 (0); hold rise (fall): D goes to 0 (1) well before e2, is captured, and rises
//!   (falls) `h` after e2;
//! - pass: Q at e2 + the bench's observation time is the new value (beyond 10 %/90 % VDD) and the
//!   clock-to-Q at e2 is at most [`push`] x the reference clock-to-Q (same bench, D changed well
//!   before e2 and held; two reference copies, new value 1 and 0, in the first round's deck);
//! - search ([`Search`]): per arc a bracket of the source offset (largest failing trial, smallest
//!   passing trial above it) narrowed until it is at most [`FINE`] (4.7 ps) wide, or [`FINE_STEEP`]
//!   (1.2 ps) where the figure cannot be interpolated (the failing end did not fail by push-out
//!   alone). Each round proposes the trials of every arc; the four arcs of a sensitization are the
//!   copies of one deck per round, all decks of a round run in parallel. A round's trials:
//!   - no information on the push-out yet: bisection of the bracket, [[`LO`], [`HI`]] at first,
//!     extended up to [`hi_ext`] when nothing passes up to [`HI`] (as before); a seeded search
//!     (the slow corner, from the typical corner's figure x [`SLOW_RATIO`]) starts with a pair
//!     [`SEED_HALF`] either side of its guess and leaves it in steps growing 4x on the side that
//!     did not bracket the figure;
//!   - once the bracket's failing end failed by push-out alone (Q reached the new value): a
//!     regula-falsi step on ln(push-out) between the two ends (the push-out decays about
//!     exponentially away from the failure, so ln(push-out) is nearly linear in the offset);
//!     a bracket at most [`CLOSE_W`] wide is closed at once by a pair under 4.7 ps apart around
//!     the estimate; a wider one gets a pair 1/8 of its width either side; an interpolation that
//!     did not halve the bracket is followed by one bisection (regula falsi can stall on one end);
//!   - two passes (or two push-out failures) whose push-out visibly changes with the offset
//!     ([`CURVE`]) extrapolate to the limit the same way;
//!   - steep brackets (failing end without a push-out) within 9.4 ps: bisection only;
//!   - a search that passes everywhere down to [`LO`] gives only a bound; the table bench then
//!     searches below it ([`Search::below`], down to -[`hi_ext`]).
//!
//!   The search stops only on a bracket of the stated width whose two ends are trials of this
//!   bench, so the figure is found with the same resolution as by the bisection it replaces
//!   (8 halvings of 1200 ps, then two more where it cannot be interpolated): the model steps only
//!   choose where the trials go. The earlier figures moved by less than that step.
//! - walk above the result (the guarantee that no failure lies above the figure, at 4.7 ps): from
//!   the passing end up to the first clear pass (clock-to-Q at most [`NEAR`] x the limit) every
//!   offset at most 4.7 ps above the previous one is a passing trial; the walk counts the trials
//!   already there and adds the missing ones ([`SWEEP_STEP`] a round, one where the push-out line
//!   predicts a clear pass; a closing pair whose passing end is predicted not clear brings the
//!   first one along); a failure found moves the bracket above it and the search goes on there;
//! - result: CK pin 50 % minus D pin 50 % (setup) or D pin 50 % minus CK pin 50 % (hold) at the
//!   10 % push-out point, interpolated linearly (in clock-to-Q over the pin offset) between the two
//!   trials that close the final bracket when the failing one failed by push-out alone (Q reached
//!   the new value); otherwise the pin offset of the passing end (the bound the bracket gives).
//!   Pin-referenced, so driver delays do not enter.
use crate::threshold;
use std::collections::HashMap;
use tech::spec;

// The limit is the specification's (limit.setup_hold_pushout); the search constants below ([`LO`],
// [`HI`], [`FINE`], ...) are the method's.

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
/// A search that finds no pass up to [`HI`] goes on up to a quarter of the bench period (hi_ext(),
/// 1 ns): D then changes half-way between the measured edge and the clock's inactive edge before it
/// (setup) or after it (hold), and a ramp of the largest transition (1.07 ns) reaches neither edge's
/// 50 % point; a larger setup or hold is not stated. (evf_tspcs_* at ss: clock-to-Q rise 0.68 ns,
/// setup rise beyond 0.8 ns.)
pub fn hi_ext() -> f64 {
    crate::constraint::period() / 4.0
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

/// Search state of one arc: bracket (fail side, pass side), the trials at its ends, every trial.
#[derive(Clone, Debug)]
pub struct Search {
    pub lo: f64,
    pub hi: f64,
    pub lo_t: Option<Trial>,
    pub hi_t: Option<Trial>,
    /// Push-out limit (PUSH x the reference clock-to-Q), known after the first round; NaN before.
    pub lim: f64,
    /// Every trial so far (source offset, trial).
    pub hist: Vec<(f64, Trial)>,
    /// Seed: guessed source offset of the figure and the half-width of the first round's bracket.
    seed: Option<(f64, f64)>,
    /// Steps taken outward from the seed while no trial has failed (passed) on that side.
    steps: i32,
    /// Bracket width when the last model step was proposed; infinite after any other step.
    model_w: f64,
}

impl Default for Search {
    fn default() -> Self {
        Search { lo: LO, hi: HI, lo_t: None, hi_t: None, lim: f64::NAN, hist: Vec::new(), seed: None, steps: 0, model_w: f64::INFINITY }
    }
}

/// Once the bracket has converged, offsets above the result are tried at [`FINE`] spacing until a
/// clear pass (clock-to-Q at most [`NEAR`] x the limit): push-out can cross the limit more than
/// once, and a search that converges on one crossing finds only that one. evf_etspcmux_1 tt D0/D1
/// setup rise: passes from -14.7 to -5.0 ps (clock-to-Q 1.096-1.100 x the reference), fails from
/// -3.1 to +7.1 ps (up to 1.104 x), passes again from +9.5 ps; the bisection alone gave -16.3 ps
/// (its trials above the result were at +13 and +63 ps, the latter the first clear pass).
pub const NEAR: f64 = 0.99;
/// Trials a round of that walk, unless the push-out curve predicts a clear pass one step up.
pub const SWEEP_STEP: usize = 2;
/// Push-out (clock-to-Q over the reference, minus 1) from which a passing trial tells how far the
/// limit is: far passes scatter by about 1 % around the reference (the D edge moves internal nodes).
pub const P_INFO: f64 = 0.02;
/// Two trials extrapolate to the limit only where the push-out of the one nearer the failure is
/// this much larger (and the limit lies at most 4 x their distance away).
pub const CURVE: f64 = 1.05;
/// An interpolable bracket this narrow is closed at once: the log-push-out interpolation over up
/// to 4 steps (19 ps) was within +-1.5 ps of the figure for 80 % of the earlier searches' brackets.
pub const CLOSE_W: f64 = 4.0 * FINE;
/// Half-width of the closing pair around the estimate: the pair is under [`FINE`] apart.
pub const CLOSE_H: f64 = 0.49 * FINE;
/// Slow-corner figure over the typical corner's (source offset), for the seeded search: 1.5 .. 1.9
/// over this library's arcs (all 4 arc kinds, every sensitization), most within 1.6 .. 1.7.
pub const SLOW_RATIO: f64 = 1.65;
/// Half-width of a seeded first round: the slow corner's figure was within 6 ps of SLOW_RATIO x
/// the typical one's for 2/3 of the arcs.
pub const SEED_HALF: f64 = 6e-12;

impl Search {
    /// Search seeded with a guess `x` of the figure's source offset: the first round tries `x` -
    /// `half` and `x` + `half`; a side that does not bracket the figure is left in steps growing 4x,
    /// up to the ends of the search ([`LO`], [`hi_ext`]); a non-finite guess gives the default search.
    pub fn seeded(x: f64, half: f64) -> Search {
        if !x.is_finite() {
            return Search::default();
        }
        let x = x.clamp(LO + half + FINE, hi_ext() - half - FINE);
        Search { hi: hi_ext(), seed: Some((x, half)), ..Default::default() }
    }
    /// A search below the default bracket, for an arc whose default search passed at its lowest
    /// offset (an upper bound, [`Search::at_lowest`]): over [`lo`, `hi`], `hi` = [`LO`] + [`FINE`]
    /// (the default search's last passing end or above it); the first round tries `hi` itself and the
    /// middle of the bracket, and a side that does not bracket the figure is left in steps growing 4x.
    pub fn below(lo: f64, hi: f64) -> Search {
        let g = 0.5 * (0.5 * (lo + hi) + hi);
        Search { lo, hi: hi + FINE, seed: Some((g, hi - g)), ..Default::default() }
    }
    /// The search ended passing at the lowest offset of the default bracket, with no failure: its
    /// figure is only an upper bound.
    pub fn at_lowest(&self) -> bool {
        self.lo == LO && self.lo_t.is_none() && self.hi_t.is_some() && self.hi - self.lo <= FINE
    }
    /// Push-out of a trial that reached the new value with a measured clock-to-Q.
    fn pushout(&self, t: &Trial) -> Option<f64> {
        (t.q_ok && t.tcq.is_finite() && self.lim.is_finite()).then(|| t.tcq * push() / self.lim - 1.0)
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
    /// Estimate of the source offset where the push-out reaches the limit, its uncertainty (0: close
    /// the bracket around it) and whether it interpolates the bracket, from the push-out curve: ln(push-out) is close to linear in
    /// the offset near the limit (push-out decays about exponentially away from the failure), so
    /// - an interpolable bracket: ln(push-out) interpolated between its ends (regula falsi on it);
    /// - else two passes (or two failures by push-out alone) whose push-out visibly falls with the
    ///   offset ([`CURVE`]): extrapolated to the limit.
    fn estimate(&self) -> Option<(f64, f64, bool)> {
        let y = (push() - 1.0).ln();
        let w = self.hi - self.lo;
        if let (Some(l), Some(h)) = (self.lo_t, self.hi_t) {
            if let (Some(pl), Some(ph)) = (self.pushout(&l), self.pushout(&h)) {
                if pl > push() - 1.0 && ph <= push() - 1.0 {
                    let (a, b) = (pl.ln(), ph.max(1e-3).ln());
                    let x = self.hi + (y - b) / (a - b) * (self.lo - self.hi);
                    let u = if w <= CLOSE_W && ph >= P_INFO { 0.0 } else { w / 8.0 };
                    return Some((x, u, true));
                }
            }
        }
        // no interpolable bracket: two trials on one side with a push-out that changes with the
        // offset, extrapolated to the limit; the two lowest passes above the failing end (push-out
        // at least P_INFO), else the two highest failures by push-out alone below the passing end
        let pts = |pass: bool| -> Vec<(f64, f64)> {
            let mut v: Vec<(f64, f64)> = self
                .hist
                .iter()
                .filter(|(o, t)| t.pass == pass && if pass { *o > self.lo } else { *o < self.hi })
                .filter_map(|(o, t)| self.pushout(t).map(|p| (*o, p)))
                .filter(|(_, p)| if pass { *p >= P_INFO } else { *p > push() - 1.0 })
                .collect();
            v.sort_by(|a, b| a.0.total_cmp(&b.0));
            v
        };
        let ps = pts(true);
        let fs = pts(false);
        let pair = if ps.len() >= 2 {
            Some((ps[0], ps[1]))
        } else if fs.len() >= 2 {
            Some((fs[fs.len() - 2], fs[fs.len() - 1]))
        } else {
            None
        };
        let ((x1, p1), (x2, p2)) = pair?;
        // the push-out must visibly fall with the offset (a plateau of a few % over the reference
        // tells nothing of where the limit is), and the limit must not lie far outside the pair
        if !(p1 >= CURVE * p2 && x2 > x1) {
            return None;
        }
        let x = x1 + (y - p1.ln()) / (p2.ln() - p1.ln()) * (x2 - x1);
        let d = if x < x1 { x1 - x } else { (x - x2).max(0.0) };
        (d <= 4.0 * (x2 - x1)).then(|| (x, (0.5 * d).max(CLOSE_H), false))
    }
    /// Trials around an estimate, inside the bracket: `x` +- `u`, or for `u` = 0 the closing pair
    /// `x` +- [`CLOSE_H`] (moved inside the bracket), plus the first step of the walk above the
    /// pair's passing trial when its push-out is predicted above NEAR x the limit.
    fn around(&self, x: f64, u: f64) -> Vec<f64> {
        let eps = 0.02 * FINE;
        let (lo, hi) = (self.lo + eps, self.hi - eps);
        let (mut a, mut b) = if u > 0.0 { (x - u, x + u) } else { (x - CLOSE_H, x + CLOSE_H) };
        if u <= 0.0 {
            if a <= lo {
                a = f64::NAN;
                b = self.lo + 2.0 * CLOSE_H;
            } else if b >= hi {
                b = f64::NAN;
                a = self.hi - 2.0 * CLOSE_H;
            }
        }
        let mut v: Vec<f64> = [a, b].into_iter().filter(|z| z.is_finite() && *z > lo && *z < hi).collect();
        if v.is_empty() {
            v.push(0.5 * (self.lo + self.hi));
        }
        if u <= 0.0 && b.is_finite() && b > lo && b < hi && !self.clear_at(b) {
            let z = b + FINE;
            if z <= hi_ext() && !self.hist.iter().any(|(o, _)| (o - z).abs() < eps) {
                v.push(z);
            }
        }
        v
    }
    /// Predicted clear pass at `x` above the bracket (ln-push-out line through its ends).
    fn clear_at(&self, x: f64) -> bool {
        let (Some(l), Some(h)) = (self.lo_t, self.hi_t) else { return false };
        let (Some(pl), Some(ph)) = (self.pushout(&l), self.pushout(&h)) else { return false };
        if !(pl > 0.0 && ph > 0.0) || self.hi <= self.lo {
            return false;
        }
        let s = (ph.ln() - pl.ln()) / (self.hi - self.lo);
        let p = (ph.ln() + s * (x - self.hi)).exp();
        s < 0.0 && 1.0 + p <= NEAR * push()
    }
    /// Trial offsets of the next round (empty when the search is done): see the module comment.
    pub fn next_batch(&mut self) -> Vec<f64> {
        if self.hist.is_empty() {
            return match self.seed {
                Some((g, s)) => vec![g - s, g + s],
                None => vec![0.5 * (self.lo + self.hi)],
            };
        }
        // an interpolation that did not halve the bracket is followed by one bisection (regula
        // falsi can keep one end for many rounds)
        let model_ok = !(self.model_w.is_finite() && self.hi - self.lo > 0.5 * self.model_w);
        let w = self.hi - self.lo;
        self.model_w = f64::INFINITY;
        match (self.lo_t.is_some(), self.hi_t.is_some()) {
            (true, true) => {
                if w <= if self.steep() { FINE_STEEP } else { FINE } {
                    return self.sweep();
                }
                if model_ok && !(self.steep() && w <= 2.0 * FINE) {
                    if let Some((x, u, interp)) = self.estimate() {
                        if interp {
                            self.model_w = w;
                        }
                        return self.around(x, u);
                    }
                }
                vec![0.5 * (self.lo + self.hi)]
            }
            (false, true) => {
                // no failure below the passing end yet
                if w <= FINE {
                    return self.sweep();
                }
                if model_ok {
                    if let Some((x, u, _)) = self.estimate() {
                        return self.around(x, u.max(CLOSE_H));
                    }
                }
                if let Some((_, s)) = self.seed {
                    self.steps += 1;
                    let x = self.hi - s * 4f64.powi(self.steps);
                    if x > self.lo + FINE {
                        return vec![x];
                    }
                }
                vec![0.5 * (self.lo + self.hi)]
            }
            (true, false) => {
                // no pass above the failing end yet
                if w <= FINE {
                    if self.seed.is_none() && self.hi < hi_ext() {
                        // no pass up to HI: the figure lies beyond the default bracket
                        self.lo = self.hi;
                        self.hi = hi_ext();
                    } else {
                        return Vec::new();
                    }
                } else if let Some((x, u, _)) = self.estimate() {
                    return self.around(x, u.max(CLOSE_H));
                } else if let Some((_, s)) = self.seed {
                    self.steps += 1;
                    let x = self.lo + s * 4f64.powi(self.steps);
                    if x < self.hi - FINE {
                        return vec![x];
                    }
                }
                vec![0.5 * (self.lo + self.hi)]
            }
            (false, false) => Vec::new(),
        }
    }
    /// The walk above the result: from the passing end up through the trials already there (each
    /// at most [`FINE`] above the previous one) to the first clear pass; if none, the next
    /// [`SWEEP_STEP`] offsets [`FINE`] apart (one where the push-out line predicts a clear pass).
    fn sweep(&self) -> Vec<f64> {
        let Some(mut t) = self.hi_t else { return Vec::new() };
        if !self.lim.is_finite() {
            return Vec::new();
        }
        let mut cur = self.hi;
        loop {
            if t.pass && t.tcq <= NEAR * self.lim {
                return Vec::new();
            }
            let up = self.hist.iter().filter(|(o, _)| *o > cur && *o <= cur + FINE + 0.01 * FINE).max_by(|a, b| a.0.total_cmp(&b.0));
            match up {
                Some(&(o, tr)) => {
                    cur = o;
                    t = tr;
                }
                None => break,
            }
        }
        let n = if self.clear_at(cur + FINE) { 1 } else { SWEEP_STEP };
        (1..=n).map(|k| cur + k as f64 * FINE).filter(|o| *o <= hi_ext()).collect()
    }
    /// The bracket is the largest failing offset and the smallest passing one above it: a trial
    /// inside it moves one end; a failure above the passing end (the walk's find) moves both.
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
        use crate::constraint::{d_events, e2};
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
    fn trial_of(lim: f64, x: f64, tcq: f64, q_ok: bool) -> Trial {
        Trial { pass: q_ok && tcq.is_finite() && tcq <= lim, tcq, q_ok, pin: x }
    }
    /// Runs a search on a curve (offset -> (clock-to-Q, Q reached the new value)); returns rounds
    /// and trials.
    fn drive(s: &mut Search, f: &dyn Fn(f64) -> (f64, bool)) -> (usize, usize) {
        let (mut rounds, mut n) = (0, 0);
        loop {
            let b = s.next_batch();
            if b.is_empty() {
                break;
            }
            for x in b {
                let (tcq, ok) = f(x);
                let t = trial_of(s.lim, x, tcq, ok);
                s.update(x, t);
                n += 1;
            }
            rounds += 1;
            assert!(rounds <= MAX_ROUNDS, "{s:?}");
        }
        (rounds, n)
    }
    const REF: f64 = 100e-12;
    fn fresh() -> Search {
        Search { lim: push() * REF, ..Default::default() }
    }
    /// Push-out decaying exponentially above the crossing `xs` (decay length `tau`), Q wrong more
    /// than `band` below it.
    fn curve(xs: f64, tau: f64, band: f64) -> impl Fn(f64) -> (f64, bool) {
        move |x: f64| {
            if x < xs - band {
                (f64::NAN, false)
            } else {
                (REF * (1.0 + (push() - 1.0) * (-(x - xs) / tau).exp()), true)
            }
        }
    }
    #[test]
    fn converges_to_the_stated_step() {
        // push-out band: the figure is interpolated between ends under 4.7 ps apart, in fewer
        // trials than the 8 halvings of the bisection
        for xs in [-123e-12, 31e-12, 123e-12, 457e-12] {
            let mut s = fresh();
            let (_, n) = drive(&mut s, &curve(xs, 12e-12, 15e-12));
            let (p, interp) = s.result(REF);
            assert!(interp && s.hi - s.lo <= FINE && s.lo < xs && s.hi >= xs, "{xs:e}: {s:?}");
            assert!((p - xs).abs() < 0.5e-12, "{xs:e}: figure {p:e}");
            assert!(n <= 10, "{xs:e}: {n} trials");
            // walk: every 4.7 ps above the figure up to a clear pass was tried
            let mut cur = s.hi;
            while s.hist.iter().find(|(o, _)| (*o - cur).abs() < 1e-15).is_some_and(|(_, t)| t.tcq > NEAR * s.lim) {
                let next = s.hist.iter().filter(|(o, _)| *o > cur && *o <= cur + 1.01 * FINE).map(|x| x.0).fold(f64::NAN, f64::max);
                assert!(next.is_finite(), "{xs:e}: gap above {cur:e}");
                cur = next;
            }
        }
        // Q wrong right below the limit: the passing end, within 1.2 ps
        let mut s = fresh();
        drive(&mut s, &|x: f64| if x < 123e-12 { (f64::NAN, false) } else { (REF, true) });
        let (p, interp) = s.result(REF);
        assert!(!interp && p >= 123e-12 && p - 123e-12 <= FINE_STEEP, "{s:?}");
    }
    #[test]
    fn seeded_search_leaves_a_wrong_guess() {
        for (guess, xs) in [(50e-12, 300e-12), (300e-12, 50e-12), (100e-12, 104e-12), (-300e-12, 950e-12)] {
            let mut s = Search::seeded(guess, SEED_HALF);
            s.lim = push() * REF;
            let (rounds, _) = drive(&mut s, &curve(xs, 12e-12, 15e-12));
            assert!(s.lo < xs && s.hi >= xs && s.hi - s.lo <= FINE && rounds <= MAX_ROUNDS, "{guess:e} {xs:e}: {s:?}");
        }
        // a close guess: two rounds of two trials (the walk aside)
        let mut s = Search::seeded(100e-12, SEED_HALF);
        s.lim = push() * REF;
        let mut n = 0;
        for _ in 0..2 {
            for x in s.next_batch() {
                let (tcq, ok) = curve(104e-12, 12e-12, 15e-12)(x);
                s.update(x, trial_of(s.lim, x, tcq, ok));
                n += 1;
            }
        }
        assert!(s.hi - s.lo <= FINE && n <= 5, "{n}: {s:?}");
    }
    #[test]
    fn no_pass_and_passes_everywhere() {
        // never a pass: no figure (NaN), the search went on up to half the period
        let mut s = fresh();
        drive(&mut s, &|_| (f64::NAN, false));
        assert!(s.result(REF).0.is_nan() && s.hi == hi_ext());
        // no pass below HI: found beyond it, up to half the period
        let mut s = fresh();
        drive(&mut s, &curve(900e-12, 12e-12, 15e-12));
        assert!(s.hi >= 900e-12 && s.lo < 900e-12 && s.hi - s.lo <= FINE, "{s:?}");
        // passes everywhere: the bracket shrinks onto LO (an upper bound)
        let mut s = fresh();
        drive(&mut s, &|_| (REF, true));
        assert!(s.lo == LO && s.hi - LO <= FINE);
    }
    #[test]
    fn a_figure_below_the_default_bracket() {
        // passes everywhere down to LO: an upper bound; the search below finds the figure at -620 ps
        let mut s = fresh();
        drive(&mut s, &curve(-620e-12, 12e-12, 15e-12));
        assert!(s.at_lowest(), "{s:?}");
        let mut b = Search::below(-hi_ext(), LO + FINE);
        b.lim = push() * REF;
        let first = b.next_batch();
        assert!(first.iter().any(|x| (x - (LO + FINE)).abs() < 1e-15) && first.len() == 2, "{first:?}");
        for x in first {
            let (tcq, ok) = curve(-620e-12, 12e-12, 15e-12)(x);
            b.update(x, trial_of(b.lim, x, tcq, ok));
        }
        drive(&mut b, &curve(-620e-12, 12e-12, 15e-12));
        let (p, interp) = b.result(REF);
        assert!(interp && (p + 620e-12).abs() < 0.5e-12 && !b.at_lowest(), "{p:e} {b:?}");
        // a figure inside the default bracket is not a bound
        let mut s = fresh();
        drive(&mut s, &curve(-123e-12, 12e-12, 15e-12));
        assert!(!s.at_lowest());
    }
    #[test]
    fn walk_finds_a_second_crossing() {
        // non-monotonic push-out: fails below -16, passes from -16 to -5 near the limit, fails from
        // -3 to +7, passes from +9: a search converging near -16 alone misses the failures above;
        // the walk finds them and the figure moves above +7
        let ratio = |x: f64| -> f64 {
            let p = x * 1e12;
            if p < -16.0 { 1.2 } else if p < -4.0 { 1.097 } else if p < 8.0 { 1.103 } else { 1.098 - 0.0015 * (p - 8.0) }
        };
        let mut s = fresh();
        drive(&mut s, &|x| (ratio(x) * REF, true));
        let (p, _) = s.result(REF);
        // (the curve jumps at +8: the figure lies in the final bracket around it)
        assert!(s.lo < 8e-12 && s.hi >= 8e-12 && s.hi - s.lo <= FINE && p > s.lo && p <= s.hi, "figure {p:e}, {s:?}");
    }
}
