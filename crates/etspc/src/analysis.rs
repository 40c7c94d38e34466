//! One checked netlist: blocks, their classes, and the data-flow queries chains need.
use crate::blocks::{partition, Block};
use crate::circuit::Circuit;
use crate::classify::{classify, derive_clocks, find_split_outputs, parity, phase_values, settle_dp, Class, Kind, Parity};
use std::cell::RefCell;
use std::collections::{BTreeMap, BTreeSet};

pub struct Analysis {
    pub circuit: Circuit,
    pub blocks: Vec<Block>,
    pub classes: Vec<Class>,
    parity_cache: RefCell<BTreeMap<(usize, String, String), Parity>>,
}

impl Analysis {
    pub fn new(mut circuit: Circuit) -> Analysis {
        let blocks = partition(&circuit);
        let bufs = derive_clocks(&mut circuit, &blocks);
        find_split_outputs(&mut circuit, &blocks);
        let mut classes: Vec<Class> = blocks.iter().map(|b| classify(&circuit, b, &bufs)).collect();
        let values = phase_values(&circuit, &blocks, &classes);
        settle_dp(&circuit, &blocks, &mut classes, &values);
        Analysis { circuit, blocks, classes, parity_cache: RefCell::new(BTreeMap::new()) }
    }

    fn is_data_net(&self, n: &str) -> bool {
        !self.circuit.is_rail(n) && !self.circuit.clocks.contains_key(n)
    }

    /// Blocks reading `net` as data (gate or channel input), clock buffers excluded.
    pub fn readers(&self, net: &str) -> Vec<usize> {
        if !self.is_data_net(net) {
            return vec![];
        }
        self.blocks
            .iter()
            .filter(|b| self.classes[b.id].kind != Kind::ClockBuf && b.gates.iter().chain(b.terms.iter()).any(|g| self.circuit.rep(g) == net))
            .map(|b| b.id)
            .collect()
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
        let p = parity(&self.circuit, &self.blocks[b], &self.classes[b], input, out);
        self.parity_cache.borrow_mut().insert(key, p);
        p
    }

    pub fn block_label(&self, b: usize) -> String {
        format!("{}[{}]", self.classes[b].label(), self.blocks[b].name)
    }
}
