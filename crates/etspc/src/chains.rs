//! Data chains of Definition 1: acyclic paths through static and same-side blocks, starting at an
//! external input or after an opposite-side block (past its trailing static blocks), ending at an
//! external output or at the input of the first opposite-side block.
use crate::analysis::Analysis;
use crate::classify::{Kind, Parity, Side};
use std::collections::BTreeSet;

/// Upper bound on chains per side; beyond it the netlist is reported as too large to check.
pub const MAX_CHAINS: usize = 20000;

#[derive(Debug, Clone)]
pub struct Step {
    pub input: String,
    pub block: usize,
    pub output: String,
    pub parity: Parity,
}

#[derive(Debug, Clone, PartialEq)]
pub enum Start {
    /// At external input `0`, or past the static blocks it enters, at net `1` (Definition 1,
    /// item 2, read for external inputs as for block outputs; see `chains`).
    External(String, String),
    /// After block `0` (an opposite-side block), at net `1`.
    After(usize, String),
    /// After block `0` of another clock domain, at net `1`: an input of this domain's system.
    Domain(usize, String),
}


#[derive(Debug, Clone, PartialEq)]
pub enum End {
    Output(String),
    /// At the input net of the first opposite-side block.
    Before(usize, String),
    /// The path would re-enter a block already on it.
    Cycle(usize),
    /// An output nobody reads and that is no port.
    Dangling,
    /// Stopped at a block the checker could not classify.
    Unclassified(usize),
    /// At the input of a block of another clock domain: an output of this domain's system.
    Domain(usize),
}

#[derive(Debug, Clone)]
pub struct Chain {
    pub side: Side,
    pub start: Start,
    pub steps: Vec<Step>,
    pub end: End,
}

struct Walk<'a> {
    an: &'a Analysis,
    side: Side,
    out: Vec<Chain>,
    overflow: bool,
}

impl Walk<'_> {
    fn record(&mut self, start: &Start, path: &[Step], end: End) {
        let has_side = path.iter().any(|s| self.an.classes[s.block].side() == Some(self.side));
        if !has_side {
            return;
        }
        if self.out.len() >= MAX_CHAINS {
            self.overflow = true;
            return;
        }
        self.out.push(Chain { side: self.side, start: start.clone(), steps: path.to_vec(), end });
    }

    /// `dom`: the chain's clock domain once known; `foreign`: a domain whose blocks end the chain
    /// (the one a Domain start leaves).
    #[allow(clippy::too_many_arguments)]
    fn walk(&mut self, start: &Start, net: &str, path: &mut Vec<Step>, first_nonstatic: bool, dom: Option<&(String, bool)>, foreign: Option<&(String, bool)>) {
        if self.overflow {
            return;
        }
        let readers = self.an.readers(net);
        for b in readers {
            let cl = &self.an.classes[b];
            if first_nonstatic && cl.is_static() {
                continue;
            }
            let bd = self.an.domain(b);
            // A chain leaving another domain must enter a clocked block of this one first.
            if foreign.is_some() && dom.is_none() && bd.is_none() {
                continue;
            }
            if let Some(d) = bd {
                if foreign == Some(d) || dom.is_some_and(|x| x != d) {
                    self.record(start, path, End::Domain(b));
                    continue;
                }
            }
            let dom = dom.or(bd);
            let unclassified = matches!(cl.kind, Kind::Unknown(_) | Kind::Dp { n: None, .. });
            if unclassified {
                self.record(start, path, End::Unclassified(b));
                continue;
            }
            if cl.side() == Some(self.side.other()) {
                self.record(start, path, End::Before(b, net.to_string()));
                continue;
            }
            if path.iter().any(|s| s.block == b) {
                self.record(start, path, End::Cycle(b));
                continue;
            }
            for o in self.an.data_outputs(b) {
                let parity = self.an.parity(b, net, &o);
                if parity == Parity::Independent {
                    continue;
                }
                path.push(Step { input: net.to_string(), block: b, output: o.clone(), parity });
                if self.an.circuit.is_port(&o) {
                    self.record(start, path, End::Output(o.clone()));
                }
                if !self.an.readers(&o).is_empty() {
                    self.walk(start, &o, path, false, dom, foreign);
                } else if !self.an.circuit.is_port(&o) {
                    self.record(start, path, End::Dangling);
                }
                path.pop();
            }
        }
    }
}

/// Nets from which chains start past `from`: the nets themselves and the outputs of the static
/// blocks that follow them (Definition 1, item 2: a chain starts after the last static block).
fn past_statics(an: &Analysis, from: Vec<String>) -> Vec<String> {
    let mut seen: BTreeSet<String> = BTreeSet::new();
    let mut out = vec![];
    let mut todo = from;
    while let Some(n) = todo.pop() {
        if !seen.insert(n.clone()) {
            continue;
        }
        out.push(n.clone());
        for r in an.readers(&n) {
            if an.classes[r].is_static() {
                todo.extend(an.data_outputs(r));
            }
        }
    }
    out
}

/// All x-data chains of the circuit; Err if there are more than MAX_CHAINS.
///
/// Starts (Definition 1, item 2): an external input; the output of an opposite-side block; and,
/// with several clock domains, the output of a block of another domain (an input of this domain's
/// system, like an external input). In every case static blocks that follow are passed over and
/// the chain starts at the output of the last static block. The paper writes that clause for block
/// outputs; it is applied to external inputs too because the proofs use a chain input only through
/// its stability in the evaluation phase (hyp2 for an external input, Theorem 4 for a p-latch
/// output, Theorem 5 case ii.a "any number of static inversions"), and a static function of
/// stable inputs is stable: a gate in front of a flop is the Fig. 3 situation seen with the circuit
/// boundary drawn one gate earlier. r1 then still forbids a chain input at a pc-input.
pub fn chains(an: &Analysis, side: Side) -> Result<Vec<Chain>, String> {
    let mut w = Walk { an, side, out: vec![], overflow: false };
    for n in an.external_inputs() {
        for at in past_statics(an, vec![n.clone()]) {
            let st = Start::External(n.clone(), at.clone());
            w.walk(&st, &at, &mut vec![], true, None, None);
        }
    }
    for (b, cl) in an.classes.iter().enumerate() {
        let dom = an.domain(b);
        if cl.side() == Some(side.other()) {
            for n in past_statics(an, an.data_outputs(b)) {
                let st = Start::After(b, n.clone());
                w.walk(&st, &n, &mut vec![], true, dom, None);
            }
        }
        if let Some(d) = dom {
            for n in past_statics(an, an.data_outputs(b)) {
                let st = Start::Domain(b, n.clone());
                w.walk(&st, &n, &mut vec![], true, None, Some(d));
            }
        }
    }
    if w.overflow {
        return Err(format!("more than {MAX_CHAINS} {}-data chains: netlist too large for path enumeration", side.tag()));
    }
    Ok(w.out)
}
