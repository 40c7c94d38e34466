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

/// Positions in `left` of the devices with a source or drain on `net`.
fn touching(devs: &Devices, left: &[usize], net: &str) -> Vec<usize> {
    (0..left.len()).filter(|&j| devs.list[left[j]].s == net || devs.list[left[j]].d == net).collect()
}

/// Builds diffusion chains of one row greedily; `rng` picks among equal choices so that the
/// search sees different decompositions.
fn chains(devs: &Devices, members: &[usize], pmos: bool, rng: &mut Rng) -> Vec<Chain> {
    let mut left: Vec<usize> = members.iter().copied().filter(|&i| devs.list[i].pmos == pmos).collect();
    let mut out = Vec::new();
    while !left.is_empty() {
        let first = left.remove(rng.below(left.len()));
        let d = &devs.list[first];
        let (a, b) = if rng.below(2) == 0 { (d.s.clone(), d.d.clone()) } else { (d.d.clone(), d.s.clone()) };
        let mut chain: Chain = vec![(first, a, b)];
        loop {
            let end = chain.last().unwrap().2.clone();
            let cands = touching(devs, &left, &end);
            if cands.is_empty() {
                break;
            }
            let j = left.remove(cands[rng.below(cands.len())]);
            let e = &devs.list[j];
            let other = if e.s == end { e.d.clone() } else { e.s.clone() };
            chain.push((j, end, other));
        }
        // Grow the other end too.
        loop {
            let end = chain[0].1.clone();
            let cands = touching(devs, &left, &end);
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

/// Orders chains: by CDL order (the designer wrote stages in signal order) or at random, and
/// orients them at random.
fn shuffle_chains(mut chains: Vec<Chain>, rng: &mut Rng) -> Vec<Chain> {
    if rng.below(3) == 0 {
        chains.sort_by_key(|c| c.iter().map(|e| e.0).min());
    } else {
        for i in (1..chains.len()).rev() {
            let j = rng.below(i + 1);
            chains.swap(i, j);
        }
    }
    for ch in chains.iter_mut() {
        if rng.below(2) == 1 {
            flip(ch);
        }
    }
    chains
}

fn flip(ch: &mut Chain) {
    ch.reverse();
    for e in ch.iter_mut() {
        std::mem::swap(&mut e.1, &mut e.2);
    }
}

/// Orders and orients the chains of one row to follow the nets of the other row, so that
/// terminals of a net sit in nearby columns.
fn follow(devs: &Devices, mut chains: Vec<Chain>, other: &[Slot], rng: &mut Rng) -> Vec<Chain> {
    let mut pos: std::collections::HashMap<String, Vec<f64>> = Default::default();
    for (k, s) in other.iter().enumerate() {
        let net = match s {
            Slot::Contact(n) => n.clone(),
            Slot::Gate(i) => devs.list[*i].g.clone(),
            Slot::Empty => continue,
        };
        pos.entry(net).or_default().push(k as f64);
    }
    let centre = |net: &str| pos.get(net).filter(|_| !devs.is_supply(net)).map(|v| v.iter().sum::<f64>() / v.len() as f64);
    let where_ = |e: &(usize, String, String)| centre(&devs.list[e.0].g).or_else(|| centre(&e.1)).or_else(|| centre(&e.2));
    let mut keyed: Vec<(f64, Chain)> = chains
        .drain(..)
        .map(|mut ch| {
            let ps: Vec<(usize, f64)> = ch.iter().enumerate().filter_map(|(i, e)| where_(e).map(|p| (i, p))).collect();
            if ps.len() >= 2 && ps.first().unwrap().1 > ps.last().unwrap().1 {
                flip(&mut ch);
            }
            let mean = if ps.is_empty() { rng.below(40) as f64 } else { ps.iter().map(|x| x.1).sum::<f64>() / ps.len() as f64 };
            (mean + rng.below(3) as f64 * 0.5, ch)
        })
        .collect();
    keyed.sort_by(|a, b| a.0.partial_cmp(&b.0).unwrap());
    keyed.into_iter().map(|x| x.1).collect()
}

fn row_slots(devs: &Devices, pmos: bool, chains: Vec<Chain>, offset: usize) -> Vec<Slot> {
    let mut slots = vec![Slot::Empty; 1 + offset];
    for (ci, ch) in chains.into_iter().enumerate() {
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

/// Stages: devices joined through non-supply source/drain nets (channel-connected components).
/// Placing stage by stage keeps each stage's nets within a few columns.
fn stages(devs: &Devices) -> Vec<Vec<usize>> {
    let n = devs.list.len();
    let mut parent: Vec<usize> = (0..n).collect();
    fn root(p: &mut Vec<usize>, i: usize) -> usize {
        let mut r = i;
        while p[r] != r {
            r = p[r];
        }
        p[i] = r;
        r
    }
    for i in 0..n {
        for j in 0..i {
            let (a, b) = (&devs.list[i], &devs.list[j]);
            let shared = [&a.s, &a.d].iter().any(|x| !devs.is_supply(x) && (*x == &b.s || *x == &b.d));
            if shared {
                let (ri, rj) = (root(&mut parent, i), root(&mut parent, j));
                parent[ri] = rj;
            }
        }
    }
    let mut groups: std::collections::BTreeMap<usize, Vec<usize>> = Default::default();
    for i in 0..n {
        let r = root(&mut parent, i);
        groups.entry(r).or_default().push(i);
    }
    let mut v: Vec<Vec<usize>> = groups.into_values().collect();
    v.sort_by_key(|g| g[0]);
    v
}

/// One stage as two equally long rows of slots (no leading edge column).
fn stage_slots(devs: &Devices, members: &[usize], rng: &mut Rng) -> (Vec<Slot>, Vec<Slot>) {
    let nch = chains(devs, members, false, rng);
    let pch = chains(devs, members, true, rng);
    let (mut n, mut p) = if rng.below(2) == 0 || pch.is_empty() {
        let n = row_slots(devs, false, shuffle_chains(nch, rng), 0);
        let p = row_slots(devs, true, follow(devs, pch, &n, rng), 0);
        (n, p)
    } else {
        let p = row_slots(devs, true, shuffle_chains(pch, rng), 0);
        let n = row_slots(devs, false, follow(devs, nch, &p, rng), 0);
        (n, p)
    };
    n.remove(0);
    p.remove(0);
    let len = n.len().max(p.len());
    n.resize(len, Slot::Empty);
    p.resize(len, Slot::Empty);
    (n, p)
}

/// A row is drawable when no two different diffusions touch: a contact is never directly beside
/// another contact, and a gate never beside an empty column.
fn row_ok(r: &[Slot]) -> bool {
    r.windows(2).all(|w| match (&w[0], &w[1]) {
        (Slot::Contact(_), Slot::Contact(_)) => false,
        (Slot::Gate(_), Slot::Empty) | (Slot::Empty, Slot::Gate(_)) => false,
        _ => true,
    })
}

/// Appends a stage, sharing the boundary column when both rows agree there (same contact net,
/// or one side empty), else abutting, else leaving one empty column.
fn append(pl: &mut Placement, n: Vec<Slot>, p: Vec<Slot>) {
    // Column 0 is the cell edge and stays empty: the first stage starts at column 1.
    let first = pl.n.len() == 1 && pl.p.len() == 1;
    for overlap in if first { vec![0usize] } else { vec![1usize, 0] } {
        let mut a = pl.clone();
        let mut ok = true;
        for (row, add) in [(&mut a.n, &n), (&mut a.p, &p)] {
            if overlap == 1 {
                let last = row.last().cloned().unwrap_or(Slot::Empty);
                let first = add[0].clone();
                let merged = match (&last, &first) {
                    (Slot::Empty, x) | (x, Slot::Empty) => x.clone(),
                    (Slot::Contact(x), Slot::Contact(y)) if x == y => last.clone(),
                    _ => {
                        ok = false;
                        break;
                    }
                };
                *row.last_mut().unwrap() = merged;
                row.extend(add[1..].iter().cloned());
            } else {
                row.extend(add.iter().cloned());
            }
        }
        if ok && row_ok(&a.n) && row_ok(&a.p) {
            *pl = a;
            return;
        }
    }
    pl.n.push(Slot::Empty);
    pl.p.push(Slot::Empty);
    pl.n.extend(n);
    pl.p.extend(p);
}

/// Searches placements (stage order, chain decompositions, orders and orientations) with a fixed
/// seed and returns the narrowest one that routes, then the one with the least Metal2.
pub fn search(devs: &Devices, f: &Frame) -> Result<(Placement, Routing), String> {
    // A hard cell gets further rounds with more samples and fresh seeds (still deterministic).
    let mut last = String::new();
    for round in 0..3u64 {
        match search_round(devs, f, seed_parts() + round, 6000 * (1 + 2 * round as usize)) {
            Ok(r) => return Ok(r),
            Err(e) => last = e,
        }
    }
    Err(last)
}

fn search_round(devs: &Devices, f: &Frame, seed: u64, samples: usize) -> Result<(Placement, Routing), String> {
    let mut rng = Rng::new(seed);
    let groups = stages(devs);
    let mut cands: Vec<Placement> = Vec::new();
    let mut seen = std::collections::HashSet::new();
    for _ in 0..samples {
        let mut order: Vec<usize> = (0..groups.len()).collect();
        if rng.below(3) != 0 {
            for i in (1..order.len()).rev() {
                let j = rng.below(i + 1);
                order.swap(i, j);
            }
        }
        let mut pl = Placement { n: vec![Slot::Empty], p: vec![Slot::Empty] };
        for &g in &order {
            let (n, p) = stage_slots(devs, &groups[g], &mut rng);
            append(&mut pl, n, p);
        }
        if seen.insert(pl.clone()) {
            cands.push(pl);
        }
        // Also whole rows at once: narrower when stages share supply diffusion.
        let (n, p) = stage_slots(devs, &(0..devs.list.len()).collect::<Vec<_>>(), &mut rng);
        let mut pl = Placement { n: vec![Slot::Empty], p: vec![Slot::Empty] };
        append(&mut pl, n, p);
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
