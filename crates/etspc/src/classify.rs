//! Block classification from switch-level behaviour in the two clock phases:
//! a block is what it does (transparent, forced, holding) when the clock is low and when it is high.
use crate::blocks::Block;
use crate::circuit::Circuit;
use crate::switch::{assignments, eval, Assign, Level};
use std::collections::{BTreeMap, BTreeSet};

/// Blocks with more free inputs than this are not enumerated (2^n evaluations).
const MAX_INPUTS: usize = 12;

#[derive(Debug, Clone, PartialEq)]
pub enum Kind {
    Static,
    /// Static block whose only inputs are clocks: makes a derived clock.
    ClockBuf,
    NDyn,
    PDyn,
    NLatch,
    PLatch,
    /// Data-precharged block: `ph` (n branches cut) or PL; `n` = Some(true) n-Dp, Some(false) p-Dp,
    /// None when no clock phase precharges its pc-inputs.
    Dp { ph: bool, n: Option<bool> },
    Unknown(String),
}

/// n or p side of the E-TSPC block families.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Side {
    N,
    P,
}

impl Side {
    pub fn other(self) -> Side {
        if self == Side::N { Side::P } else { Side::N }
    }
    pub fn tag(self) -> &'static str {
        if self == Side::N { "n" } else { "p" }
    }
}

#[derive(Debug, Clone)]
pub struct Class {
    pub kind: Kind,
    /// A ratio fight was decided by sizing (N-MOS-like block); the weakest winning ratio.
    pub ratio: Option<f64>,
    /// Behaviour summary per phase, e.g. "CK=0 transparent, CK=1 hold".
    pub phases: String,
    /// pc-inputs of a Dp block.
    pub pc: Vec<String>,
}

impl Class {
    pub fn side(&self) -> Option<Side> {
        match self.kind {
            Kind::NDyn | Kind::NLatch | Kind::Dp { n: Some(true), .. } => Some(Side::N),
            Kind::PDyn | Kind::PLatch | Kind::Dp { n: Some(false), .. } => Some(Side::P),
            _ => None,
        }
    }
    pub fn is_dynamic(&self) -> bool {
        matches!(self.kind, Kind::NDyn | Kind::PDyn)
    }
    pub fn is_latch(&self) -> bool {
        matches!(self.kind, Kind::NLatch | Kind::PLatch)
    }
    pub fn is_dp(&self) -> bool {
        matches!(self.kind, Kind::Dp { .. })
    }
    pub fn is_static(&self) -> bool {
        matches!(self.kind, Kind::Static)
    }
    pub fn label(&self) -> String {
        let nm = if self.ratio.is_some() && (self.is_dynamic() || self.is_latch()) { "N-MOS-like " } else { "" };
        let k = match &self.kind {
            Kind::Static => if self.ratio.is_some() { "static (ratioed)".into() } else { "static".into() },
            Kind::ClockBuf => "clock-buffer".into(),
            Kind::NDyn => "n-dynamic".into(),
            Kind::PDyn => "p-dynamic".into(),
            Kind::NLatch => "n-latch".into(),
            Kind::PLatch => "p-latch".into(),
            Kind::Dp { ph, n } => format!("{} {}", if *ph { "PH" } else { "PL" }, match n { Some(true) => "n-Dp", Some(false) => "p-Dp", None => "Dp(unprecharged)" }),
            Kind::Unknown(_) => "unclassifiable".into(),
        };
        format!("{nm}{k}")
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Beh {
    Transparent,
    Forced1,
    Forced0,
    HoldRise,
    HoldFall,
    Hold,
    /// Unclocked and sometimes floating: the mark of a data-precharged block.
    Partial,
}

fn beh_name(b: Beh) -> &'static str {
    match b {
        Beh::Transparent => "transparent",
        Beh::Forced1 => "forced high",
        Beh::Forced0 => "forced low",
        Beh::HoldRise => "hold (may rise)",
        Beh::HoldFall => "hold (may fall)",
        Beh::Hold => "hold",
        Beh::Partial => "partly floating",
    }
}

/// Inputs whose value is free in an evaluation (clocks are fixed by the phase).
fn free_inputs(c: &Circuit, b: &Block) -> Vec<String> {
    b.gates.iter().chain(b.terms.iter()).filter(|n| !c.clocks.contains_key(*n)).map(|n| c.rep(n).to_string()).collect::<BTreeSet<_>>().into_iter().collect()
}

/// Split outputs (Razavi Fig. 7): outputs of one block that are equal whenever all are driven in
/// some clock phase carry one signal; the next stage sees them as one input, otherwise their
/// independent enumeration would invent fights and floats that cannot occur.
pub fn find_split_outputs(c: &mut Circuit, blocks: &[Block]) {
    for _ in 0..blocks.len() + 1 {
        let mut changed = false;
        for b in blocks {
            let outs: Vec<String> = b.outputs.iter().filter(|o| !c.clocks.contains_key(*o) && !c.alias.contains_key(*o)).cloned().collect();
            if outs.len() < 2 {
                continue;
            }
            let vars = free_inputs(c, b);
            if vars.len() > MAX_INPUTS {
                continue;
            }
            for ck in [false, true] {
                let (mut agree, mut seen) = (true, false);
                let mut vals = std::collections::BTreeSet::new();
                for a in assignments(&vars, &clock_assign(c, ck)) {
                    let lv: Vec<Level> = outs.iter().map(|o| eval(c, b, o, &a).level).collect();
                    if lv.iter().any(|&l| l == Level::Float) {
                        continue;
                    }
                    seen = true;
                    vals.insert(lv[0] == Level::One);
                    if lv.iter().any(|&l| l != lv[0]) {
                        agree = false;
                        break;
                    }
                }
                // Transparent in this phase (both values seen) and always equal: one signal.
                if agree && seen && vals.len() == 2 {
                    for o in &outs[1..] {
                        c.alias.insert(o.clone(), outs[0].clone());
                    }
                    changed = true;
                    break;
                }
            }
        }
        if !changed {
            return;
        }
    }
}

fn clock_assign(c: &Circuit, ck: bool) -> Assign {
    c.clocks.iter().map(|(n, &inv)| (n.clone(), ck ^ inv)).collect()
}

/// Behaviour of one output in one phase, plus the weakest ratio of any fight.
fn behaviour(c: &Circuit, b: &Block, out: &str, ck: bool, vars: &[String]) -> (Beh, Option<f64>) {
    let base = clock_assign(c, ck);
    let (mut one, mut zero, mut flt) = (false, false, false);
    let mut ratio: Option<f64> = None;
    for a in assignments(vars, &base) {
        let d = eval(c, b, out, &a);
        if let Some(r) = d.fight {
            ratio = Some(ratio.map_or(r, |x: f64| x.min(r)));
        }
        match d.level {
            Level::One => one = true,
            Level::Zero => zero = true,
            Level::Float => flt = true,
        }
    }
    let beh = match (one, zero, flt) {
        (true, true, false) => Beh::Transparent,
        (true, false, false) => Beh::Forced1,
        (false, true, false) => Beh::Forced0,
        (true, false, true) => Beh::HoldRise,
        (false, true, true) => Beh::HoldFall,
        (true, true, true) => Beh::Partial,
        (false, false, _) => Beh::Hold,
    };
    (beh, ratio)
}

/// Merge the outputs of a (possibly split-output) block: any transparent output makes the
/// block transparent; all forced alike makes it forced; otherwise it holds.
fn merge(bs: &[Beh]) -> Beh {
    if bs.contains(&Beh::Transparent) {
        return Beh::Transparent;
    }
    if bs.contains(&Beh::Partial) {
        return Beh::Partial;
    }
    let first = bs.first().copied().unwrap_or(Beh::Hold);
    if bs.iter().all(|&x| x == first) { first } else { Beh::Hold }
}

/// Find derived clocks: static blocks fed only by clocks (inverters, buffers) produce clock nets.
pub fn derive_clocks(c: &mut Circuit, blocks: &[Block]) -> BTreeSet<usize> {
    let bufs = clock_buffers(c, blocks);
    // If every clocked data block sees only inverted clocks, state phases against that clock
    // (a local ckb driving the whole flop): the E-TSPC block families are defined by the clock
    // the block receives.
    let used: BTreeSet<(String, bool)> = blocks
        .iter()
        .filter(|b| !bufs.contains(&b.id))
        .flat_map(|b| b.gates.iter().filter_map(|g| c.clocks.get(g).map(|&p| (g.clone(), p))))
        .collect();
    if !used.is_empty() && used.iter().all(|(_, p)| *p) {
        for v in c.clocks.values_mut() {
            *v = !*v;
        }
        let names: Vec<String> = used.iter().map(|(n, _)| n.clone()).collect();
        c.phase_ref = names.join("/");
    }
    bufs
}

fn clock_buffers(c: &mut Circuit, blocks: &[Block]) -> BTreeSet<usize> {
    let mut bufs = BTreeSet::new();
    loop {
        let mut changed = false;
        for b in blocks {
            if bufs.contains(&b.id) || !b.terms.is_empty() || b.gates.is_empty() || !b.gates.iter().all(|g| c.clocks.contains_key(g)) {
                continue;
            }
            let mut any = false;
            for o in &b.outputs {
                let lo = eval(c, b, o, &clock_assign(c, false)).level;
                let hi = eval(c, b, o, &clock_assign(c, true)).level;
                let pol = match (lo, hi) {
                    (Level::Zero, Level::One) => false,
                    (Level::One, Level::Zero) => true,
                    _ => continue,
                };
                c.clocks.insert(o.clone(), pol);
                any = true;
            }
            if any {
                bufs.insert(b.id);
                changed = true;
            }
        }
        if !changed {
            return bufs;
        }
    }
}

pub fn classify(c: &Circuit, b: &Block, clock_bufs: &BTreeSet<usize>) -> Class {
    let mk = |kind: Kind, phases: String| Class { kind, ratio: None, phases, pc: vec![] };
    if clock_bufs.contains(&b.id) {
        return mk(Kind::ClockBuf, "clock".into());
    }
    if b.outputs.is_empty() {
        return mk(Kind::Unknown(format!("block of {} devices drives nothing", b.mos.len())), String::new());
    }
    let vars = free_inputs(c, b);
    if vars.len() > MAX_INPUTS {
        return mk(Kind::Unknown(format!("{} inputs, more than the {MAX_INPUTS} enumerated", vars.len())), String::new());
    }
    let clocked = b.gates.iter().chain(b.terms.iter()).any(|g| c.clocks.contains_key(g));
    let mut ratio: Option<f64> = None;
    let mut per_phase = [Beh::Hold; 2];
    for ck in [false, true] {
        let mut bs = vec![];
        for o in &b.outputs {
            let (beh, r) = behaviour(c, b, o, ck, &vars);
            if let Some(r) = r {
                ratio = Some(ratio.map_or(r, |x: f64| x.min(r)));
            }
            bs.push(beh);
        }
        per_phase[ck as usize] = merge(&bs);
    }
    let ckn = &c.phase_ref;
    let phases = format!("{ckn}=0 {}, {ckn}=1 {}", beh_name(per_phase[0]), beh_name(per_phase[1]));
    use Beh::*;
    let holdish = |x: Beh| matches!(x, HoldRise | HoldFall | Hold | Partial);
    let kind = if !clocked {
        match per_phase[0] {
            Transparent | Forced1 | Forced0 => Kind::Static,
            Partial => {
                // Which network was cut: the one with fewer devices (the paper forms Dp blocks
                // by removing parallel branches from one side of a static gate).
                let np = b.mos.iter().filter(|&&i| c.pmos[i]).count();
                let nn = b.mos.len() - np;
                if nn == np {
                    Kind::Unknown(format!("floats for some inputs but neither network is reduced ({np} p, {nn} n): not a static, dynamic or Dp block"))
                } else {
                    Kind::Dp { ph: nn < np, n: None }
                }
            }
            other => Kind::Unknown(format!("unclocked block that only {}", beh_name(other))),
        }
    } else {
        match (per_phase[0], per_phase[1]) {
            (Transparent, Transparent) => Kind::Static,
            (Transparent, Forced1 | Forced0) | (Forced1 | Forced0, Transparent) => Kind::Static,
            (Transparent, x) if holdish(x) => Kind::PLatch,
            (x, Transparent) if holdish(x) => Kind::NLatch,
            (Forced1, HoldFall) => Kind::NDyn,
            (HoldRise, Forced0) => Kind::PDyn,
            _ => Kind::Unknown(format!("clocked block with no E-TSPC behaviour ({phases})")),
        }
    };
    let mut cl = Class { kind, ratio, phases, pc: vec![] };
    if let Kind::Dp { ph, .. } = cl.kind {
        // pc-inputs: PH inputs on n devices, PL inputs on p devices.
        let pc: BTreeSet<String> = b.mos.iter().filter(|&&i| c.pmos[i] != ph).map(|&i| c.mos[i].g.clone()).filter(|g| !c.is_rail(g)).collect();
        cl.pc = pc.into_iter().collect();
    }
    cl
}

/// Net values fixed by the clock in each phase (precharged nodes and what static logic makes of
/// them); index 0 is clock low, 1 clock high. Used to tell n-Dp from p-Dp blocks.
pub fn phase_values(c: &Circuit, blocks: &[Block], classes: &[Class]) -> [BTreeMap<String, bool>; 2] {
    let mut out = [BTreeMap::new(), BTreeMap::new()];
    for ck in [false, true] {
        let known = &mut out[ck as usize];
        for (n, &inv) in &c.clocks {
            known.insert(n.clone(), ck ^ inv);
        }
        for _ in 0..blocks.len() + 1 {
            let mut changed = false;
            for (b, cl) in blocks.iter().zip(classes) {
                if cl.is_latch() || matches!(cl.kind, Kind::Unknown(_)) {
                    continue;
                }
                let vars: Vec<String> = b.gates.iter().chain(b.terms.iter()).filter(|n| !known.contains_key(*n)).map(|n| c.rep(n).to_string()).collect::<BTreeSet<_>>().into_iter().collect();
                if vars.len() > MAX_INPUTS {
                    continue;
                }
                for o in &b.outputs {
                    if known.contains_key(o) {
                        continue;
                    }
                    let mut seen: Option<Level> = None;
                    let mut same = true;
                    for a in assignments(&vars, known) {
                        let l = eval(c, b, o, &a).level;
                        if l == Level::Float || seen.is_some_and(|s| s != l) {
                            same = false;
                            break;
                        }
                        seen = Some(l);
                    }
                    if let (true, Some(l)) = (same, seen) {
                        for (m, r) in &c.alias {
                            if r == o {
                                known.insert(m.clone(), l == Level::One);
                            }
                        }
                        known.insert(o.clone(), l == Level::One);
                        changed = true;
                    }
                }
            }
            if !changed {
                break;
            }
        }
    }
    out
}

/// Settle each Dp block's n/p type from the precharge values of its pc-inputs.
pub fn settle_dp(classes: &mut [Class], values: &[BTreeMap<String, bool>; 2]) {
    for cl in classes.iter_mut() {
        if let Kind::Dp { ph, .. } = cl.kind {
            // PH pc-inputs precharge high, PL ones low; the phase in which they do names the type.
            let want = ph;
            let at = |ck: usize| !cl.pc.is_empty() && cl.pc.iter().all(|n| values[ck].get(n) == Some(&want));
            let n = if at(0) { Some(true) } else if at(1) { Some(false) } else { None };
            cl.kind = Kind::Dp { ph, n };
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Parity {
    Inverting,
    NonInverting,
    /// Output rises and falls with this input depending on the others (XOR-like).
    Binate,
    /// The output does not depend on this input in the block's active phase.
    Independent,
}

/// How `out` follows `input` while the block passes data (evaluation/transparent phases).
pub fn parity(c: &Circuit, b: &Block, cl: &Class, input: &str, out: &str) -> Parity {
    let (phases, float_as): (Vec<bool>, Option<bool>) = match cl.kind {
        Kind::NLatch => (vec![true], None),
        Kind::PLatch => (vec![false], None),
        Kind::NDyn => (vec![true], Some(true)),
        Kind::PDyn => (vec![false], Some(false)),
        _ => (vec![false, true], None),
    };
    let others: Vec<String> = free_inputs(c, b).into_iter().filter(|n| n != input).collect();
    let (mut inc, mut dec) = (false, false);
    let val = |l: Level| match l {
        Level::One => Some(true),
        Level::Zero => Some(false),
        Level::Float => float_as,
    };
    for ck in phases {
        let base = clock_assign(c, ck);
        for mut a in assignments(&others, &base) {
            a.insert(input.to_string(), false);
            let v0 = val(eval(c, b, out, &a).level);
            a.insert(input.to_string(), true);
            let v1 = val(eval(c, b, out, &a).level);
            match (v0, v1) {
                (Some(false), Some(true)) => inc = true,
                (Some(true), Some(false)) => dec = true,
                _ => {}
            }
        }
    }
    match (inc, dec) {
        (true, true) => Parity::Binate,
        (true, false) => Parity::NonInverting,
        (false, true) => Parity::Inverting,
        (false, false) => Parity::Independent,
    }
}
