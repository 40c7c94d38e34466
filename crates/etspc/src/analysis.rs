//! One checked netlist: blocks, their classes, and the data-flow queries chains need.
use crate::blocks::{partition, Block};
use crate::circuit::Circuit;
use crate::classify::{classify, classify_local, derive_clocks, find_split_outputs, parity, phase_values, settle_dp, Class, Kind, Parity};
use std::cell::RefCell;
use std::collections::{BTreeMap, BTreeSet};

pub struct Analysis {
    pub circuit: Circuit,
    pub blocks: Vec<Block>,
    pub classes: Vec<Class>,
    /// Net -> blocks reading it as data (a gate of a device that does not read a clock, or a
    /// channel input), clock buffers and clock loads excluded.
    data_readers: BTreeMap<String, Vec<usize>>,
    parity_cache: RefCell<BTreeMap<(usize, String, String), Parity>>,
}

impl Analysis {
    pub fn new(mut circuit: Circuit) -> Analysis {
        let mut blocks = partition(&circuit);
        let bufs = derive_clocks(&mut circuit, &mut blocks);
        find_split_outputs(&mut circuit, &blocks);
        let mut classes: Vec<Class> = blocks.iter().map(|b| classify(&circuit, b, &bufs)).collect();
        // Blocks that only fail because a locally made input was enumerated as free (a mux's
        // select inverter) are classified again with that input following its maker.
        for bi in 0..blocks.len() {
            if matches!(classes[bi].kind, Kind::Unknown(_) | Kind::Dp { .. }) {
                if let Some(cl) = classify_local(&circuit, &blocks, &classes, bi, &bufs) {
                    classes[bi] = cl;
                }
            }
        }
        let values = phase_values(&circuit, &blocks, &classes);
        settle_dp(&circuit, &blocks, &mut classes, &values);
        let mut data_readers: BTreeMap<String, Vec<usize>> = BTreeMap::new();
        for b in &blocks {
            if matches!(classes[b.id].kind, Kind::ClockBuf | Kind::ClockLoad) {
                continue;
            }
            let mut nets: BTreeSet<String> = b.mos.iter().filter(|&&i| !circuit.is_ck(i)).map(|&i| circuit.mos[i].g.clone()).collect();
            nets.extend(b.terms.iter().cloned());
            let reps: BTreeSet<String> = nets.iter().filter(|n| !circuit.is_rail(n)).map(|n| circuit.rep(n).to_string()).collect();
            for n in reps {
                data_readers.entry(n).or_default().push(b.id);
            }
        }
        Analysis { circuit, blocks, classes, data_readers, parity_cache: RefCell::new(BTreeMap::new()) }
    }

    fn is_data_net(&self, n: &str) -> bool {
        !self.circuit.is_rail(n) && !self.circuit.global.contains(n)
    }

    /// Blocks reading `net` as data (gate or channel input), clock buffers excluded.
    pub fn readers(&self, net: &str) -> Vec<usize> {
        if !self.is_data_net(net) {
            return vec![];
        }
        self.data_readers.get(net).cloned().unwrap_or_default()
    }

    pub fn data_outputs(&self, b: usize) -> Vec<String> {
        // One entry per signal: split outputs are represented by their first net.
        self.blocks[b].outputs.iter().filter(|o| self.is_data_net(o) && !self.circuit.alias.contains_key(*o)).cloned().collect()
    }

    /// Data ports not driven by any block.
    pub fn external_inputs(&self) -> Vec<String> {
        let driven: BTreeSet<&String> = self.blocks.iter().flat_map(|b| b.nets.iter()).collect();
        self.circuit.ports.iter().filter(|p| self.is_data_net(p) && !driven.contains(p)).cloned().collect()
    }

    pub fn parity(&self, b: usize, input: &str, out: &str) -> Parity {
        let key = (b, input.to_string(), out.to_string());
        if let Some(p) = self.parity_cache.borrow().get(&key) {
            return *p;
        }
        let p = parity(&self.circuit, &self.blocks, &self.blocks[b], &self.classes[b], input, out);
        self.parity_cache.borrow_mut().insert(key, p);
        p
    }

    pub fn block_label(&self, b: usize) -> String {
        format!("{}[{}]", self.classes[b].label(), self.blocks[b].name)
    }

    /// The clock domain of a clocked non-static block (None for static, Dp and unclocked blocks).
    pub fn domain(&self, b: usize) -> Option<&(String, bool)> {
        let cl = &self.classes[b];
        if cl.is_dynamic() || cl.is_latch() {
            self.blocks[b].dom.as_ref()
        } else {
            None
        }
    }
}
