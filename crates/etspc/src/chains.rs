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
    External(String),
    /// After block `0` (an opposite-side block), at net `1`.
    After(usize, String),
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

    fn walk(&mut self, start: &Start, net: &str, path: &mut Vec<Step>, first_nonstatic: bool) {
        if self.overflow {
            return;
        }
        let readers = self.an.readers(net);
        for b in readers {
            let cl = &self.an.classes[b];
            if first_nonstatic && cl.is_static() {
                continue;
            }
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
                    self.walk(start, &o, path, false);
                } else if !self.an.circuit.is_port(&o) {
                    self.record(start, path, End::Dangling);
                }
                path.pop();
            }
        }
    }
}

/// All x-data chains of the circuit; Err if there are more than MAX_CHAINS.
pub fn chains(an: &Analysis, side: Side) -> Result<Vec<Chain>, String> {
    let mut w = Walk { an, side, out: vec![], overflow: false };
    for n in an.external_inputs() {
        let st = Start::External(n.clone());
        w.walk(&st, &n, &mut vec![], false);
    }
    for (b, cl) in an.classes.iter().enumerate() {
        if cl.side() != Some(side.other()) {
            continue;
        }
        // Past the opposite-side block, trailing static blocks are not part of the chain.
        let mut seen: BTreeSet<String> = BTreeSet::new();
        let mut todo: Vec<String> = an.data_outputs(b);
        while let Some(n) = todo.pop() {
            if !seen.insert(n.clone()) {
                continue;
            }
            let st = Start::After(b, n.clone());
            w.walk(&st, &n, &mut vec![], true);
            for r in an.readers(&n) {
                if an.classes[r].is_static() {
                    todo.extend(an.data_outputs(r));
                }
            }
        }
    }
    if w.overflow {
        return Err(format!("more than {MAX_CHAINS} {}-data chains: netlist too large for path enumeration", side.tag()));
    }
    Ok(w.out)
}
