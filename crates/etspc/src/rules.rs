//! Composition rules r1–r5 of the E-TSPC paper (§2.2) on each data chain, and the series-TSPC
//! exception (re, §2.4) limited to the Fig. 3 shape.
use crate::analysis::Analysis;
use crate::chains::{Chain, End, Start};
use crate::classify::{Kind, Parity, Side};

#[derive(Debug, Clone, PartialEq)]
pub struct Violation {
    pub rule: String,
    /// Blocks the rule is about, in chain order (block ids).
    pub blocks: Vec<usize>,
    pub chain: usize,
    pub inversions: Option<u32>,
    pub detail: String,
}

#[derive(Debug, Clone)]
pub struct Exception {
    /// Rules waived on this chain.
    pub waived: Vec<String>,
    pub detail: String,
}

/// Inversions through the blocks strictly between steps i and j (None if a binate block is there).
fn inversions(ch: &Chain, i: usize, j: usize) -> Option<u32> {
    let mut n = 0;
    for s in &ch.steps[i + 1..j] {
        match s.parity {
            Parity::Inverting => n += 1,
            Parity::NonInverting => {}
            _ => return None,
        }
    }
    Some(n)
}

fn inv_text(n: Option<u32>) -> String {
    n.map_or("undefined (binate block between)".into(), |n| format!("{n} ({})", if n % 2 == 0 { "even" } else { "odd" }))
}

pub fn check_chain(an: &Analysis, ci: usize, ch: &Chain) -> (Vec<Violation>, Option<Exception>) {
    let cls = |k: usize| &an.classes[ch.steps[k].block];
    let name = |k: usize| an.block_label(ch.steps[k].block);
    let x = ch.side;
    let mut v: Vec<Violation> = vec![];
    let mut add = |rule: &str, ks: &[usize], inv: Option<u32>, detail: String| {
        v.push(Violation { rule: rule.into(), blocks: ks.iter().map(|&k| ch.steps[k].block).collect(), chain: ci, inversions: inv, detail });
    };
    // r1: the chain input enters a dynamic block, a latch, or a non-pc input of a Dp block.
    if let Some(first) = ch.steps.first() {
        let c = cls(0);
        if c.is_static() {
            add("r1", &[0], None, format!("{}-data chain input {} enters static block {} instead of a dynamic block, latch or Dp non-pc input", x.tag(), first.input, name(0)));
        } else if c.is_dp() && c.pc.contains(&first.input) {
            add("r1", &[0], None, format!("{}-data chain input {} is a pc-input of {}", x.tag(), first.input, name(0)));
        }
    }
    let special: Vec<usize> = (0..ch.steps.len()).filter(|&k| !cls(k).is_static()).collect();
    // r2: an x-latch must not drive (directly or through static blocks) an x-dynamic or x-Dp block.
    for w in special.windows(2) {
        let (a, b) = (w[0], w[1]);
        if cls(a).is_latch() && (cls(b).is_dynamic() || cls(b).is_dp()) {
            add("r2", &[a, b], inversions(ch, a, b), format!("{}-latch {} drives {} through static blocks only", x.tag(), name(a), name(b)));
        }
    }
    // r3: parity between adjacent dynamic/Dp blocks (only static blocks between them).
    for w in special.windows(2) {
        let (a, b) = (w[0], w[1]);
        let (ca, cb) = (cls(a), cls(b));
        let dyn_or_dp = |c: &crate::classify::Class| c.is_dynamic() || c.is_dp();
        if !dyn_or_dp(ca) || !dyn_or_dp(cb) {
            continue;
        }
        let inv = inversions(ch, a, b);
        let ph = |c: &crate::classify::Class| matches!(c.kind, Kind::Dp { ph: true, .. });
        let (rule, want_odd) = if ca.is_dynamic() && cb.is_dynamic() {
            ("r3a", true)
        } else if ca.is_dp() && cb.is_dp() {
            if ph(ca) == ph(cb) { ("r3b", true) } else { ("r3c", false) }
        } else {
            let dp = if ca.is_dp() { ca } else { cb };
            // PH with n-dynamic in an n-chain (PL with p-dynamic in a p-chain): even.
            let same_family = ph(dp) == (x == Side::N);
            if same_family { ("r3d", false) } else { ("r3e", true) }
        };
        let ok = inv.is_some_and(|n| (n % 2 == 1) == want_odd);
        if !ok {
            add(rule, &[a, b], inv, format!("inversions between {} and {} must be {}, found {}", name(a), name(b), if want_odd { "odd" } else { "even" }, inv_text(inv)));
        }
    }
    let dyns: Vec<usize> = special.iter().copied().filter(|&k| cls(k).is_dynamic()).collect();
    let latches: Vec<usize> = special.iter().copied().filter(|&k| cls(k).is_latch()).collect();
    let mut r45: Vec<Violation> = vec![];
    // r4: from the last dynamic block to at least one x-latch, an even number of inversions.
    if let Some(&d) = dyns.last() {
        let good = latches.iter().any(|&l| l > d && inversions(ch, d, l).is_some_and(|n| n % 2 == 0));
        if !good {
            let after: Vec<String> = latches.iter().filter(|&&l| l > d).map(|&l| format!("{} at {}", name(l), inv_text(inversions(ch, d, l)))).collect();
            r45.push(Violation {
                rule: "r4".into(),
                blocks: vec![ch.steps[d].block],
                chain: ci,
                inversions: latches.iter().find(|&&l| l > d).and_then(|&l| inversions(ch, d, l)),
                detail: format!(
                    "no {}-latch after last dynamic block {} at an even inversion count ({})",
                    x.tag(),
                    name(d),
                    if after.is_empty() { "no latch follows".into() } else { after.join(", ") }
                ),
            });
        }
    }
    // r5: (a) a dynamic block and a latch, or (b) two latches with even inversions between.
    let r5a = !dyns.is_empty() && !latches.is_empty();
    let r5b = latches.iter().enumerate().any(|(i, &a)| latches[i + 1..].iter().any(|&b| inversions(ch, a, b).is_some_and(|n| n % 2 == 0)));
    if !r5a && !r5b {
        let ks: Vec<usize> = if latches.is_empty() { special.clone() } else { latches.clone() };
        let inv = if latches.len() >= 2 { inversions(ch, latches[0], latches[1]) } else { None };
        r45.push(Violation {
            rule: "r5".into(),
            blocks: ks.iter().map(|&k| ch.steps[k].block).collect(),
            chain: ci,
            inversions: inv,
            detail: format!(
                "{}-data chain has {} dynamic block(s) and {} latch(es){}: needs a dynamic block and a latch (r5a) or two latches with even inversions between (r5b)",
                x.tag(),
                dyns.len(),
                latches.len(),
                if latches.len() >= 2 { format!(", inversions between latches {}", inv_text(inv)) } else { String::new() }
            ),
        });
    }
    let mut exc = None;
    if !r45.is_empty() {
        if let Some(why) = series_tspc(an, ch) {
            exc = Some(Exception { waived: r45.iter().map(|v| v.rule.clone()).collect(), detail: why });
            r45.clear();
        }
    }
    v.extend(r45);
    (v, exc)
}

/// The exception rule applies only to the Fig. 3 shape: the chain holds one x-latch L and otherwise
/// only static blocks, it starts at an external input or after an opposite-side latch (the slave of
/// the previous flop), and it ends at the input of an opposite-side dynamic block whose output goes
/// straight (even inversions, statics only) into an opposite-side latch — L is the master stage of
/// a TSPC flop. Returns the reason text when it applies.
fn series_tspc(an: &Analysis, ch: &Chain) -> Option<String> {
    let cls = |b: usize| &an.classes[b];
    let nonstatic: Vec<usize> = ch.steps.iter().map(|s| s.block).filter(|&b| !cls(b).is_static()).collect();
    if nonstatic.len() != 1 || !cls(nonstatic[0]).is_latch() {
        return None;
    }
    let start_ok = match &ch.start {
        Start::External(..) | Start::Domain(..) => true,
        Start::After(b, _) => cls(*b).is_latch() && cls(*b).side() == Some(ch.side.other()),
    };
    let End::Before(dynb, _) = &ch.end else { return None };
    let d = cls(*dynb);
    if !start_ok || !d.is_dynamic() || d.side() != Some(ch.side.other()) {
        return None;
    }
    // From the dynamic block, through static blocks only, to an opposite-side latch at even parity.
    let mut todo: Vec<(usize, String, u32)> = an.data_outputs(*dynb).into_iter().map(|o| (*dynb, o, 0)).collect();
    let mut seen = std::collections::BTreeSet::new();
    while let Some((_, net, inv)) = todo.pop() {
        if !seen.insert(net.clone()) {
            continue;
        }
        for r in an.readers(&net) {
            let c = cls(r);
            if c.is_latch() && c.side() == Some(ch.side.other()) && inv % 2 == 0 {
                return Some(format!(
                    "re (series TSPC, Fig. 3): {}-chain through master {} feeds TSPC stage {} -> {}",
                    ch.side.tag(),
                    an.block_label(nonstatic[0]),
                    an.block_label(*dynb),
                    an.block_label(r)
                ));
            }
            if c.is_static() {
                for o in an.data_outputs(r) {
                    let p = an.parity(r, &net, &o);
                    let add = match p {
                        Parity::Inverting => 1,
                        Parity::NonInverting => 0,
                        _ => continue,
                    };
                    todo.push((r, o, inv + add));
                }
            }
        }
    }
    None
}
