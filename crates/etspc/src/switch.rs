//! Switch-level evaluation of one block: which rails (or channel inputs) an output node reaches
//! through conducting devices, and which side wins when both do (ratioed, N-MOS-like blocks).
use crate::blocks::Block;
use crate::circuit::{Circuit, Rail};
use std::collections::BTreeMap;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Level {
    One,
    Zero,
    /// Neither network conducts: the node keeps its charge.
    Float,
}

#[derive(Debug, Clone, Copy)]
pub struct Drive {
    pub level: Level,
    /// Both networks conducted and sizing decided (strength ratio winner/loser).
    pub fight: Option<f64>,
}

/// Values of the block's inputs (gates and channel terminals) for one evaluation.
pub type Assign = BTreeMap<String, bool>;

/// Evaluate `out` of block `b` with inputs `a` (which must cover every non-rail gate and terminal).
pub fn eval(c: &Circuit, b: &Block, out: &str, a: &Assign) -> Drive {
    let value = |n: &str| -> Option<bool> {
        match c.rails.get(n) {
            Some(Rail::High) => Some(true),
            Some(Rail::Low) => Some(false),
            None => a.get(n).or_else(|| a.get(c.rep(n))).copied(),
        }
    };
    // Dijkstra over nets with device cost; sources are rails and channel terminals.
    let mut dist: BTreeMap<&str, f64> = BTreeMap::new();
    let mut done: BTreeMap<&str, bool> = BTreeMap::new();
    dist.insert(out, 0.0);
    let (mut best1, mut best0): (Option<f64>, Option<f64>) = (None, None);
    loop {
        let Some((&n, &d)) = dist.iter().filter(|(k, _)| !done.contains_key(*k)).min_by(|x, y| x.1.total_cmp(y.1)) else { break };
        done.insert(n, true);
        let is_source = n != out && (c.is_rail(n) || b.terms.contains(n));
        if is_source {
            match value(n) {
                Some(true) => best1 = Some(best1.map_or(d, |x: f64| x.min(d))),
                Some(false) => best0 = Some(best0.map_or(d, |x: f64| x.min(d))),
                None => {}
            }
            continue; // never conduct through a supply or an input port
        }
        for &i in &b.mos {
            let m = &c.mos[i];
            let g = value(&m.g).unwrap_or(false);
            let on = if c.pmos[i] { !g } else { g };
            if !on {
                continue;
            }
            let other = if m.d == n { &m.s } else if m.s == n { &m.d } else { continue };
            let nd = d + c.cost(i);
            let e = dist.entry(other.as_str()).or_insert(f64::INFINITY);
            if nd < *e && !done.contains_key(other.as_str()) {
                *e = nd;
            }
        }
    }
    match (best1, best0) {
        (None, None) => Drive { level: Level::Float, fight: None },
        (Some(_), None) => Drive { level: Level::One, fight: None },
        (None, Some(_)) => Drive { level: Level::Zero, fight: None },
        (Some(r1), Some(r0)) => {
            let (level, ratio) = if r1 < r0 { (Level::One, r0 / r1) } else { (Level::Zero, r1 / r0.max(1e-12)) };
            Drive { level, fight: Some(ratio) }
        }
    }
}

/// All assignments of `vars` (little-endian bit order), merged onto `base`.
pub fn assignments<'a>(vars: &'a [String], base: &Assign) -> impl Iterator<Item = Assign> + 'a {
    let n = vars.len();
    let base = base.clone();
    (0u64..(1u64 << n)).map(move |k| {
        let mut a = base.clone();
        for (i, v) in vars.iter().enumerate() {
            a.insert(v.clone(), (k >> i) & 1 == 1);
        }
        a
    })
}
