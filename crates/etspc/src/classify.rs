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
    /// Block whose only inputs are clocks and whose outputs nobody reads: a dummy clock load (CTS).
    ClockLoad,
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
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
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
    /// Inputs that a static block computes from this block's other inputs (a local select
    /// inverter): enumerated as that function, not as free inputs. (net, driving block id)
    pub derived: Vec<(String, usize)>,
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
            Kind::ClockLoad => "clock-load".into(),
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
pub fn free_inputs(c: &Circuit, b: &Block) -> Vec<String> {
    b.gates.iter().chain(b.terms.iter()).filter(|n| !b.clk.contains(*n)).map(|n| c.rep(n).to_string()).collect::<BTreeSet<_>>().into_iter().collect()
}

/// Values of a block's clock inputs when its own clock (its domain's, inverted if the block only
/// sees the inverted root) is `ck`.
pub fn clock_assign(c: &Circuit, b: &Block, ck: bool) -> Assign {
    let inv = b.dom.as_ref().is_some_and(|d| d.1);
    b.clk.iter().map(|n| (n.clone(), ck ^ c.clocks.get(n).copied().unwrap_or(false) ^ inv)).collect()
}

/// Name of the clock a block's phases are stated against.
pub fn ref_name(c: &Circuit, b: &Block) -> String {
    match &b.dom {
        Some((root, true)) => {
            // the nets the block sees that are the inverted root, or ~root when it sees none
            let names: Vec<String> = b.clk.iter().filter(|n| c.clocks.get(*n) == Some(&true)).cloned().collect();
            if names.is_empty() { format!("~{root}") } else { names.join("/") }
        }
        Some((root, false)) => root.clone(),
        None => c.phase_ref.clone(),
    }
}

/// Fill the derived inputs of `a` (in order; each driver's inputs are already in `a`).
pub fn complete(c: &Circuit, blocks: &[Block], derived: &[(String, usize)], a: &mut Assign, skip: Option<&str>) {
    for _ in 0..2 {
        for (n, d) in derived {
            if Some(n.as_str()) == skip {
                continue;
            }
            let v = eval(c, &blocks[*d], n, a).level == Level::One;
            a.insert(n.clone(), v);
        }
    }
}

/// Split outputs (Razavi Fig. 7): outputs of one block that are equal whenever all are driven in
/// some clock phase carry one signal; the next stage sees them as one input, otherwise their
/// independent enumeration would invent fights and floats that cannot occur.
pub fn find_split_outputs(c: &mut Circuit, blocks: &[Block]) {
    for _ in 0..blocks.len() + 1 {
        let mut changed = false;
        for b in blocks {
            let outs: Vec<String> = b.outputs.iter().filter(|o| !c.global.contains(*o) && !c.alias.contains_key(*o)).cloned().collect();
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
                for a in assignments(&vars, &clock_assign(c, b, ck)) {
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

/// Behaviour of one output in one phase, plus the weakest ratio of any fight.
fn behaviour(c: &Circuit, b: &Block, out: &str, ck: bool, vars: &[String], dep: &Dep) -> (Beh, Option<f64>) {
    let base = clock_assign(c, b, ck);
    let (mut one, mut zero, mut flt) = (false, false, false);
    let mut ratio: Option<f64> = None;
    for mut a in assignments(vars, &base) {
        if let Some((blocks, derived)) = dep {
            complete(c, blocks, derived, &mut a, None);
        }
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

/// Optional local dependencies for an evaluation: the blocks and the derived inputs to fill.
pub type Dep<'a> = Option<(&'a [Block], &'a [(String, usize)])>;

/// The output `o` of a block whose single non-supply input is `i` follows or inverts it:
/// Some(true) inverting, Some(false) buffering, None otherwise.
fn single_input_polarity(c: &Circuit, b: &Block, o: &str) -> Option<(String, bool)> {
    if !b.terms.is_empty() || b.gates.len() != 1 {
        return None;
    }
    let i = b.gates.iter().next().unwrap().clone();
    let lv = |v: bool| eval(c, b, o, &[(i.clone(), v)].into_iter().collect()).level;
    match (lv(false), lv(true)) {
        (Level::One, Level::Zero) => Some((i, true)),
        (Level::Zero, Level::One) => Some((i, false)),
        _ => None,
    }
}

/// Find the clocks. A net is a clock for the devices that read it as one:
/// * the named clock pin, and what static blocks fed only by such nets make of it (local inverted
///   clocks, clock-tree buffers): clocks for every reader (`global`);
/// * an instance's clock pin (CK/CLK): a clock for that instance's devices (set by the caller);
/// * the input of a static buffer/inverter whose outputs are read as clocks only: the buffer is a
///   clock buffer and its input is read as a clock (clock trees of derived clocks).
/// Each clock net gets a root (traced back through single-input static blocks, clock buffers or
/// not, e.g. to a counter flop's latch node) and a polarity against it; each clocked block a
/// domain (root, and whether it sees the root inverted on every clock input).
/// Returns the clock-buffer blocks.
pub fn derive_clocks(c: &mut Circuit, blocks: &mut [Block]) -> BTreeSet<usize> {
    let mut bufs = BTreeSet::new();
    let mut by_gate: BTreeMap<String, Vec<usize>> = BTreeMap::new();
    for (i, m) in c.mos.iter().enumerate() {
        by_gate.entry(m.g.clone()).or_default().push(i);
    }
    // Forward from the named clock: static blocks fed only by global clocks.
    loop {
        let mut changed = false;
        for b in blocks.iter() {
            if bufs.contains(&b.id) || !b.terms.is_empty() || b.gates.is_empty() || !b.gates.iter().all(|g| c.global.contains(g)) {
                continue;
            }
            let mut any = false;
            for o in &b.outputs {
                let at = |ck: bool| -> Assign { b.gates.iter().map(|g| (g.clone(), ck ^ c.clocks[g])).collect() };
                let lo = eval(c, b, o, &at(false)).level;
                let hi = eval(c, b, o, &at(true)).level;
                let pol = match (lo, hi) {
                    (Level::Zero, Level::One) => false,
                    (Level::One, Level::Zero) => true,
                    _ => continue,
                };
                c.clocks.insert(o.clone(), pol);
                c.roots.insert(o.clone(), c.clock_pin.clone());
                c.global.insert(o.clone());
                for &i in by_gate.get(o).map(|v| v.as_slice()).unwrap_or(&[]) {
                    c.ck_dev[i] = true;
                }
                any = true;
            }
            if any {
                bufs.insert(b.id);
                changed = true;
            }
        }
        if !changed {
            break;
        }
    }
    let term_read: BTreeSet<String> = blocks.iter().flat_map(|b| b.terms.iter().cloned()).collect();
    // A net read only as a clock (at least once, never as data, no port).
    let clock_only = |c: &Circuit, n: &str| -> bool {
        let devs = by_gate.get(n).map(|v| v.as_slice()).unwrap_or(&[]);
        !devs.is_empty() && devs.iter().all(|&i| c.ck_dev[i]) && !term_read.contains(n) && !c.is_port(n)
    };
    // Backward: static buffers/inverters that only feed clock inputs.
    loop {
        let mut changed = false;
        for b in blocks.iter() {
            if bufs.contains(&b.id) || b.outputs.is_empty() || !b.outputs.iter().all(|o| clock_only(c, o)) {
                continue;
            }
            if !b.outputs.iter().all(|o| single_input_polarity(c, b, o).is_some()) {
                continue;
            }
            for &i in &b.mos {
                if !c.is_rail(&c.mos[i].g) {
                    c.ck_dev[i] = true;
                }
            }
            bufs.insert(b.id);
            changed = true;
        }
        if !changed {
            break;
        }
    }
    // Roots and polarities of every net read as a clock.
    let mut driver: BTreeMap<String, usize> = BTreeMap::new();
    for b in blocks.iter() {
        for n in &b.nets {
            driver.insert(n.clone(), b.id);
        }
    }
    let ck_nets: BTreeSet<String> = (0..c.mos.len()).filter(|&i| c.ck_dev[i]).map(|i| c.mos[i].g.clone()).collect();
    for n in &ck_nets {
        if c.global.contains(n) {
            continue;
        }
        let (mut at, mut pol) = (n.clone(), false);
        let mut seen = BTreeSet::new();
        while seen.insert(at.clone()) {
            if c.global.contains(&at) {
                pol ^= c.clocks[&at];
                at = c.clock_pin.clone();
                break;
            }
            let Some(&d) = driver.get(&at) else { break };
            let Some((i, inv)) = single_input_polarity(c, &blocks[d], &at) else { break };
            pol ^= inv;
            at = i;
        }
        c.clocks.insert(n.clone(), pol);
        c.roots.insert(n.clone(), at);
    }
    // Domains of the clocked blocks. The blocks of one flop instance (the innermost instance with a
    // clock pin that holds all their devices; the top for a flat cell) share one reference: the clock
    // on that pin, or its inverted copy when every clocked data block of the instance sees only the
    // inverted copy (a local ckb driving the whole flop). So a flop on an inverted or derived clock is
    // its own domain, while a cell that mixes CK and ckb blocks keeps them in one (and its ckb blocks
    // are judged against CK).
    let group = |b: &Block| -> Option<(String, String)> {
        c.pin_groups
            .iter()
            .filter(|(pre, _)| b.mos.iter().all(|&i| c.mos[i].name.starts_with(pre.as_str())))
            .max_by_key(|(pre, _)| pre.len())
            .cloned()
    };
    let mut members: BTreeMap<Option<(String, String)>, Vec<usize>> = BTreeMap::new();
    for b in blocks.iter_mut() {
        b.clk = b.mos.iter().filter(|&&i| c.ck_dev[i] && !c.is_rail(&c.mos[i].g)).map(|&i| c.mos[i].g.clone()).collect();
        if b.clk.is_empty() {
            continue;
        }
        let roots: BTreeSet<&String> = b.clk.iter().map(|n| &c.roots[n]).collect();
        if roots.len() > 1 {
            b.dom_err = Some(format!("clocked by nets of unrelated clocks ({})", roots.into_iter().cloned().collect::<Vec<_>>().join(", ")));
            continue;
        }
        b.dom = Some((roots.into_iter().next().unwrap().clone(), false));
        // clock buffers and dummy clock loads (no outputs) do not set a flop's reference
        if !bufs.contains(&b.id) && !b.outputs.is_empty() {
            members.entry(group(b)).or_default().push(b.id);
        }
    }
    for (g, ids) in &members {
        // Polarity of the group's clock pin against its root (the top: the named clock, false).
        let pin_pol = g.as_ref().map_or(false, |(_, net)| c.clocks.get(net).copied().unwrap_or(false));
        let all_inv = ids.iter().all(|&i| blocks[i].clk.iter().all(|n| c.clocks[n] != pin_pol));
        let inv = pin_pol ^ all_inv;
        for &i in ids {
            if let Some(d) = blocks[i].dom.as_mut() {
                d.1 = inv;
            }
        }
        if g.is_none() && all_inv && ids.iter().all(|&i| blocks[i].dom.as_ref().is_some_and(|d| d.0 == c.clock_pin)) {
            // The header's reference for a flat cell on a local inverted clock.
            let names: BTreeSet<&String> = ids.iter().flat_map(|&i| blocks[i].clk.iter()).collect();
            c.phase_ref = names.into_iter().cloned().collect::<Vec<_>>().join("/");
            c.ref_inv = true;
        }
    }
    bufs
}

pub fn classify(c: &Circuit, b: &Block, clock_bufs: &BTreeSet<usize>) -> Class {
    classify_dep(c, b, clock_bufs, None)
}

/// Classify a block whose failing (unclassifiable or Dp-looking) behaviour may come from treating
/// a locally made input as free: if some inputs are outputs of static blocks whose inputs are all
/// among this block's other inputs (a mux's select inverter), enumerate them as those functions.
/// The block is accepted only if it then behaves as a static block.
pub fn classify_local(c: &Circuit, blocks: &[Block], classes: &[Class], bi: usize, clock_bufs: &BTreeSet<usize>) -> Option<Class> {
    let b = &blocks[bi];
    let vars = free_inputs(c, b);
    let mut derived = vec![];
    for n in &vars {
        let Some(d) = blocks.iter().position(|x| x.id != bi && x.nets.contains(n) && x.outputs.contains(n)) else { continue };
        let (db, dc) = (&blocks[d], &classes[d]);
        if dc.kind != Kind::Static || dc.ratio.is_some() || !db.clk.is_empty() || !db.terms.is_empty() {
            continue;
        }
        if free_inputs(c, db).iter().all(|x| x != n && vars.contains(x)) {
            derived.push((n.clone(), d));
        }
    }
    if derived.is_empty() {
        return None;
    }
    let mut cl = classify_dep(c, b, clock_bufs, Some((blocks, &derived)));
    if cl.kind != Kind::Static {
        return None;
    }
    let made: Vec<String> = derived.iter().map(|(n, d)| format!("{n} made by static[{}]", blocks[*d].name)).collect();
    cl.phases = format!("{} ({})", cl.phases, made.join(", "));
    cl.derived = derived;
    Some(cl)
}

fn classify_dep(c: &Circuit, b: &Block, clock_bufs: &BTreeSet<usize>, dep: Dep) -> Class {
    let mk = |kind: Kind, phases: String| Class { kind, ratio: None, phases, pc: vec![], derived: vec![] };
    if clock_bufs.contains(&b.id) {
        return mk(Kind::ClockBuf, "clock".into());
    }
    if let Some(e) = &b.dom_err {
        return mk(Kind::Unknown(e.clone()), String::new());
    }
    let vars: Vec<String> = {
        let d: BTreeSet<&String> = dep.map(|(_, d)| d.iter().map(|x| &x.0).collect()).unwrap_or_default();
        free_inputs(c, b).into_iter().filter(|n| !d.contains(n)).collect()
    };
    if b.outputs.is_empty() {
        // A CTS dummy load: clock inputs only, drives nothing. Anything else driving nothing is
        // left for a designer to look at.
        if vars.is_empty() && !b.clk.is_empty() {
            return mk(Kind::ClockLoad, "clock load (drives nothing)".into());
        }
        return mk(Kind::Unknown(format!("block of {} devices drives nothing", b.mos.len())), String::new());
    }
    if vars.len() > MAX_INPUTS {
        return mk(Kind::Unknown(format!("{} inputs, more than the {MAX_INPUTS} enumerated", vars.len())), String::new());
    }
    let clocked = !b.clk.is_empty();
    let mut ratio: Option<f64> = None;
    let mut per_phase = [Beh::Hold; 2];
    for ck in [false, true] {
        let mut bs = vec![];
        for o in &b.outputs {
            let (beh, r) = behaviour(c, b, o, ck, &vars, &dep);
            if let Some(r) = r {
                ratio = Some(ratio.map_or(r, |x: f64| x.min(r)));
            }
            bs.push(beh);
        }
        per_phase[ck as usize] = merge(&bs);
    }
    let ckn = ref_name(c, b);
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
    let mut cl = Class { kind, ratio, phases, pc: vec![], derived: vec![] };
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
        // Nets every reader reads as a clock, in the header's phase (derived clocks of other roots
        // have no fixed value in a phase of this one).
        for n in &c.global {
            known.insert(n.clone(), ck ^ c.clocks[n] ^ c.ref_inv);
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

/// What feeds a Dp block's pc-inputs, found by walking back through static blocks.
#[derive(Default)]
struct Feeders {
    /// Sides of the nearest dynamic or typed Dp blocks reached.
    sides: BTreeSet<Side>,
    /// Labels of those blocks (for messages), and of latches reached instead.
    names: Vec<String>,
    latches: Vec<String>,
    /// A Dp block not typed yet was reached.
    pending: bool,
}

fn feeders(c: &Circuit, blocks: &[Block], classes: &[Class], driver: &BTreeMap<String, usize>, me: usize) -> Feeders {
    let mut f = Feeders::default();
    let mut seen: BTreeSet<String> = BTreeSet::new();
    let mut todo: Vec<String> = classes[me].pc.iter().map(|n| c.rep(n).to_string()).collect();
    while let Some(n) = todo.pop() {
        if c.global.contains(&n) || c.is_rail(&n) || !seen.insert(n.clone()) {
            continue;
        }
        let Some(&d) = driver.get(&n) else { continue }; // external input: feeds no precharge
        let cl = &classes[d];
        let label = format!("{}[{}]", cl.label(), blocks[d].name);
        match cl.kind {
            Kind::NDyn | Kind::PDyn | Kind::Dp { n: Some(_), .. } => {
                if d != me {
                    f.sides.insert(cl.side().unwrap());
                    f.names.push(label);
                }
            }
            Kind::Dp { n: None, .. } => f.pending |= d != me,
            Kind::NLatch | Kind::PLatch => f.latches.push(label),
            Kind::Static => todo.extend(blocks[d].gates.iter().chain(blocks[d].terms.iter()).map(|g| c.rep(g).to_string())),
            Kind::ClockBuf | Kind::ClockLoad | Kind::Unknown(_) => {}
        }
    }
    f.names.sort();
    f.names.dedup();
    f.latches.sort();
    f.latches.dedup();
    f
}

/// Settle each Dp block's n/p type. The paper (§2.1) names a Dp block n or p by the phase in
/// which its pc-inputs sit at their precharge value (PH high, PL low); Theorem 1 shows that value
/// is the one the nearest dynamic or Dp block feeding the pc-inputs imposes in its precharge
/// phase, *provided* r3 holds. So the type comes from that nearest block (through static blocks):
/// fed by n-dynamic/n-Dp blocks it is an n-Dp block, and a wrong inversion count then shows up as
/// the r3b–r3e violation it is, not as an untypable block. Only when no dynamic or Dp block feeds
/// the pc-inputs does the clock-fixed value of the pc-inputs decide (`values`, index = clock).
pub fn settle_dp(c: &Circuit, blocks: &[Block], classes: &mut [Class], values: &[BTreeMap<String, bool>; 2]) {
    let mut driver: BTreeMap<String, usize> = BTreeMap::new();
    for b in blocks {
        for n in &b.nets {
            driver.insert(n.clone(), b.id);
        }
    }
    let dps: Vec<usize> = (0..classes.len()).filter(|&i| classes[i].is_dp()).collect();
    // Upstream Dp blocks first: type a block only once every Dp block feeding it is typed; what a
    // loop of Dp blocks leaves over is typed from whatever typed feeders it has.
    for final_round in [false, true] {
        loop {
            let mut changed = false;
            for &i in &dps {
                let Kind::Dp { ph, n: None } = classes[i].kind else { continue };
                let f = feeders(c, blocks, classes, &driver, i);
                if f.pending && !final_round {
                    continue;
                }
                let kind = match f.sides.len() {
                    1 => Kind::Dp { ph, n: Some(f.sides.contains(&Side::N)) },
                    0 => continue,
                    _ => Kind::Unknown(format!(
                        "{} block whose pc-inputs ({}) are fed by both n- and p- blocks ({}): neither an n-Dp nor a p-Dp block",
                        if ph { "PH" } else { "PL" },
                        classes[i].pc.join(" "),
                        f.names.join(", ")
                    )),
                };
                classes[i].kind = kind;
                changed = true;
            }
            if !changed {
                break;
            }
        }
    }
    // No dynamic or Dp block feeds the pc-inputs: the phase in which the clock alone fixes them at
    // the precharge value (PH high, PL low) names the type.
    for &i in &dps {
        let cl = &mut classes[i];
        if let Kind::Dp { ph, n: None } = cl.kind {
            let want = ph;
            let at = |ck: usize| !cl.pc.is_empty() && cl.pc.iter().all(|n| values[ck].get(n) == Some(&want));
            let n = if at(0) { Some(true) } else if at(1) { Some(false) } else { None };
            cl.kind = Kind::Dp { ph, n };
            if n.is_none() {
                let f = feeders(c, blocks, classes, &driver, i);
                let by = if f.latches.is_empty() { String::new() } else { format!(" (only by {})", f.latches.join(", ")) };
                classes[i].phases = format!("pc-inputs ({}) are fed by no dynamic or Dp block{by} and the clock does not precharge them in either phase", classes[i].pc.join(" "));
            }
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
pub fn parity(c: &Circuit, blocks: &[Block], b: &Block, cl: &Class, input: &str, out: &str) -> Parity {
    let (phases, float_as): (Vec<bool>, Option<bool>) = match cl.kind {
        Kind::NLatch => (vec![true], None),
        Kind::PLatch => (vec![false], None),
        Kind::NDyn => (vec![true], Some(true)),
        Kind::PDyn => (vec![false], Some(false)),
        // A floating Dp output keeps the value its pc-inputs force (PH low, PL high): a non-pc
        // input that only cuts the other network still decides what the block passes on.
        Kind::Dp { ph, .. } => (vec![false, true], Some(!ph)),
        _ => (vec![false, true], None),
    };
    // Inputs a static block makes from the others follow them, unless the input asked about is
    // one of them (then it is flipped on its own: the block's local response to it).
    let others: Vec<String> = free_inputs(c, b).into_iter().filter(|n| n != input && !cl.derived.iter().any(|d| &d.0 == n)).collect();
    let (mut inc, mut dec) = (false, false);
    let val = |l: Level| match l {
        Level::One => Some(true),
        Level::Zero => Some(false),
        Level::Float => float_as,
    };
    for ck in phases {
        let base = clock_assign(c, b, ck);
        for mut a in assignments(&others, &base) {
            let mut at = |v: bool| {
                a.insert(input.to_string(), v);
                complete(c, blocks, &cl.derived, &mut a, Some(input));
                val(eval(c, b, out, &a).level)
            };
            let v0 = at(false);
            let v1 = at(true);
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
