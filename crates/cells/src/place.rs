use crate::devices::Devices;
use crate::rng::Rng;
use crate::route::{self, Routing};
use crate::Frame;

/// What one row holds at one column of the grid.
#[derive(Clone, Debug, PartialEq, Eq, Hash)]
pub enum Slot {
    Empty,
    /// A diffusion contact on this net.
    Contact(String),
    /// The gate of device `list[i]`.
    Gate(usize),
}

/// Column contents of the NMOS and PMOS rows; index 0 is the left cell edge and always empty.
#[derive(Clone, Debug, PartialEq, Eq, Hash)]
pub struct Placement {
    pub n: Vec<Slot>,
    pub p: Vec<Slot>,
}

impl Placement {
    /// Number of columns including the empty edge columns on both sides.
    pub fn columns(&self) -> usize {
        self.n.len().max(self.p.len()) + 1
    }
    pub fn slot(&self, pmos: bool, k: usize) -> &Slot {
        let row = if pmos { &self.p } else { &self.n };
        row.get(k).unwrap_or(&Slot::Empty)
    }
}

/// A diffusion chain: devices in order, each with its (left net, right net).
type Chain = Vec<(usize, String, String)>;

/// Builds diffusion chains of one row greedily; `rng` picks among equal choices so that the
/// search sees different decompositions.
fn chains(devs: &Devices, pmos: bool, rng: &mut Rng) -> Vec<Chain> {
    let mut left: Vec<usize> = (0..devs.list.len()).filter(|&i| devs.list[i].pmos == pmos).collect();
    let mut out = Vec::new();
    while !left.is_empty() {
        let first = left.remove(rng.below(left.len()));
        let d = &devs.list[first];
        let (a, b) = if rng.below(2) == 0 { (d.s.clone(), d.d.clone()) } else { (d.d.clone(), d.s.clone()) };
        let mut chain: Chain = vec![(first, a, b)];
        loop {
            let end = chain.last().unwrap().2.clone();
            let cands: Vec<usize> = (0..left.len())
                .filter(|&j| {
                    let e = &devs.list[left[j]];
                    e.s == end || e.d == end
                })
                .collect();
            if cands.is_empty() {
                break;
            }
            // Prefer sharing a net that needs no contact: it saves a column.
            let internal: Vec<usize> = cands.iter().copied().filter(|_| devs.is_internal(&end, pmos)).collect();
            let pick = if !internal.is_empty() { internal[rng.below(internal.len())] } else { cands[rng.below(cands.len())] };
            let j = left.remove(pick);
            let e = &devs.list[j];
            let other = if e.s == end { e.d.clone() } else { e.s.clone() };
            chain.push((j, end, other));
        }
        // Grow the other end too.
        loop {
            let end = chain[0].1.clone();
            let cands: Vec<usize> = (0..left.len())
                .filter(|&j| {
                    let e = &devs.list[left[j]];
                    e.s == end || e.d == end
                })
                .collect();
            if cands.is_empty() {
                break;
            }
            let j = left.remove(cands[rng.below(cands.len())]);
            let e = &devs.list[j];
            let other = if e.s == end { e.d.clone() } else { e.s.clone() };
            chain.insert(0, (j, other, end));
        }
        out.push(chain);
    }
    out
}

fn row_slots(devs: &Devices, pmos: bool, mut chains: Vec<Chain>, offset: usize, rng: &mut Rng) -> Vec<Slot> {
    // Random order and orientation of the chains.
    for i in (1..chains.len()).rev() {
        let j = rng.below(i + 1);
        chains.swap(i, j);
    }
    let mut slots = vec![Slot::Empty; 1 + offset];
    for (ci, mut ch) in chains.into_iter().enumerate() {
        if rng.below(2) == 1 {
            ch.reverse();
            for e in ch.iter_mut() {
                std::mem::swap(&mut e.1, &mut e.2);
            }
        }
        if ci > 0 {
            slots.push(Slot::Empty);
        }
        slots.push(Slot::Contact(ch[0].1.clone()));
        for (i, (dev, _, right)) in ch.iter().enumerate() {
            slots.push(Slot::Gate(*dev));
            let last = i + 1 == ch.len();
            if last || !devs.is_internal(right, pmos) {
                slots.push(Slot::Contact(right.clone()));
            }
        }
    }
    slots
}

/// Searches placements (chain decompositions, orders, orientations, row offsets) with a fixed seed
/// and returns the narrowest one that routes, then the one with the least Metal2.
pub fn search(devs: &Devices, f: &Frame) -> Result<(Placement, Routing), String> {
    let mut rng = Rng::new(seed_parts());
    let mut cands: Vec<Placement> = Vec::new();
    let mut seen = std::collections::HashSet::new();
    for _ in 0..6000 {
        let nch = chains(devs, false, &mut rng);
        let pch = chains(devs, true, &mut rng);
        let on = rng.below(2);
        let op = rng.below(2);
        let pl = Placement { n: row_slots(devs, false, nch, on, &mut rng), p: row_slots(devs, true, pch, op, &mut rng) };
        if seen.insert(pl.clone()) {
            cands.push(pl);
        }
    }
    cands.sort_by_key(|p| p.columns());
    let mut best: Option<(usize, i64, Placement, Routing)> = None;
    let mut last_err = String::from("no placement");
    let mut tried = 0;
    for pl in cands {
        if let Some((w, _, _, _)) = &best {
            if pl.columns() > *w {
                break;
            }
        }
        tried += 1;
        if tried > 400 && best.is_some() {
            break;
        }
        match route::route(devs, f, &pl) {
            Ok(r) => {
                let cost = r.metal2_length();
                if best.as_ref().map_or(true, |(w, c, _, _)| (pl.columns(), cost) < (*w, *c)) {
                    best = Some((pl.columns(), cost, pl, r));
                }
            }
            Err(e) => last_err = e,
        }
    }
    best.map(|(_, _, p, r)| (p, r)).ok_or(format!("{}: no routable placement ({last_err})", devs.name))
}

/// Fixed search seed: the same CDL always gives the same layout.
const fn seed_parts() -> u64 {
    0x5eed_f10f
}
