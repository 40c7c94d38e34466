//! Channel-connected blocks: transistors joined through drain/source nets, cut at the supplies
//! and at input ports that only reach the circuit through pass devices.
use crate::circuit::Circuit;
use std::collections::{BTreeMap, BTreeSet};

#[derive(Debug, Clone)]
pub struct Block {
    pub id: usize,
    /// Named after its output nets, so reports speak the designer's net names.
    pub name: String,
    pub mos: Vec<usize>,
    /// Non-supply drain/source nets inside the block.
    pub nets: BTreeSet<String>,
    /// Gate nets (not supplies) — the block's inputs, clock nets included.
    pub gates: BTreeSet<String>,
    /// Input ports the block reaches through a channel (pass gates): also inputs.
    pub terms: BTreeSet<String>,
    /// Nets of the block seen outside it (gates of other blocks, ports, terminals of others).
    pub outputs: Vec<String>,
    /// Gate nets the block reads as clocks (filled once clocks are known).
    pub clk: BTreeSet<String>,
    /// Clock domain: the root its clock inputs are made from, and whether the block sees that
    /// root inverted on every clock input (its phases are then stated against the inverted clock).
    pub dom: Option<(String, bool)>,
    /// Clock inputs made from different roots: no phase to state the block against.
    pub dom_err: Option<String>,
}

fn find(p: &mut Vec<usize>, x: usize) -> usize {
    let mut r = x;
    while p[r] != r {
        r = p[r];
    }
    let mut y = x;
    while p[y] != r {
        let n = p[y];
        p[y] = r;
        y = n;
    }
    r
}

/// Ports driven only through pass devices (no device ties them to a supply) are inputs that
/// enter by channel; cutting there keeps a transmission-gate input from merging blocks.
fn channel_input_ports(c: &Circuit) -> BTreeSet<String> {
    let mut out = BTreeSet::new();
    for p in &c.ports {
        if c.is_rail(p) {
            continue;
        }
        let on_sd: Vec<&netlist::Mos> = c.mos.iter().filter(|m| &m.d == p || &m.s == p).collect();
        if on_sd.is_empty() {
            continue;
        }
        let to_rail = on_sd.iter().any(|m| c.is_rail(if &m.d == p { &m.s } else { &m.d }));
        if !to_rail {
            out.insert(p.clone());
        }
    }
    out
}

pub fn partition(c: &Circuit) -> Vec<Block> {
    let cut = channel_input_ports(c);
    let is_cut = |n: &str| c.is_rail(n) || cut.contains(n);
    let mut ids: BTreeMap<String, usize> = BTreeMap::new();
    for m in &c.mos {
        for n in [&m.d, &m.s] {
            if !is_cut(n) {
                let k = ids.len();
                ids.entry(n.clone()).or_insert(k);
            }
        }
    }
    let mut parent: Vec<usize> = (0..ids.len()).collect();
    for m in &c.mos {
        if let (Some(&a), Some(&b)) = (ids.get(&m.d), ids.get(&m.s)) {
            let (ra, rb) = (find(&mut parent, a), find(&mut parent, b));
            parent[ra] = rb;
        }
    }
    let mut groups: BTreeMap<usize, Block> = BTreeMap::new();
    for (i, m) in c.mos.iter().enumerate() {
        let anchor = [&m.d, &m.s].into_iter().find_map(|n| ids.get(n).copied());
        // A device with both ends on supplies/cut nets (tie, decap) joins no block.
        let Some(a) = anchor else { continue };
        let r = find(&mut parent, a);
        let b = groups.entry(r).or_insert_with(|| Block {
            id: 0,
            name: String::new(),
            mos: vec![],
            nets: BTreeSet::new(),
            gates: BTreeSet::new(),
            terms: BTreeSet::new(),
            outputs: vec![],
            clk: BTreeSet::new(),
            dom: None,
            dom_err: None,
        });
        b.mos.push(i);
        for n in [&m.d, &m.s] {
            if cut.contains(n) {
                b.terms.insert(n.clone());
            } else if !c.is_rail(n) {
                b.nets.insert(n.clone());
            }
        }
        if !c.is_rail(&m.g) {
            b.gates.insert(m.g.clone());
        }
    }
    let mut blocks: Vec<Block> = groups.into_values().collect();
    // Outputs: nets read by another block (gate or terminal) or leaving through a port.
    let reads: Vec<BTreeSet<String>> = blocks.iter().map(|b| b.gates.union(&b.terms).cloned().collect()).collect();
    for bi in 0..blocks.len() {
        let outs: Vec<String> = blocks[bi]
            .nets
            .iter()
            .filter(|n| c.is_port(n) || reads.iter().enumerate().any(|(j, r)| j != bi && r.contains(*n)))
            .cloned()
            .collect();
        blocks[bi].outputs = outs;
        blocks[bi].id = bi;
        blocks[bi].name = if blocks[bi].outputs.is_empty() {
            format!("({})", blocks[bi].nets.iter().next().cloned().unwrap_or_default())
        } else {
            blocks[bi].outputs.join(",")
        };
    }
    blocks
}
