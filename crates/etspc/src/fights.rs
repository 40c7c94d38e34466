//! Ratio fights of a netlist: for every N-MOS-like or ratioed static block, each input condition
//! (clock phase included) in which both networks conduct on one output, the two conducting
//! networks and the devices the output drives. The dominance check (issue 7) forces these
//! conditions in ngspice and measures the output level.
use crate::analysis::Analysis;
use crate::circuit::Rail;
use crate::classify::{clock_assign, free_inputs, ref_name, Class, Kind};
use crate::switch::{assignments, eval, Assign, Level};
use std::collections::{BTreeMap, BTreeSet};

/// One transistor as the netlist gives it (parallel fingers merged: `w_nm` is the total width).
#[derive(Debug, Clone)]
pub struct Dev {
    pub name: String,
    pub pmos: bool,
    pub d: String,
    pub g: String,
    pub s: String,
    pub b: String,
    pub model: String,
    pub w_nm: i64,
    pub l_nm: i64,
}

/// One conducting condition of a ratioed block in which both networks drive `out`.
#[derive(Debug, Clone)]
pub struct Fight {
    /// Block class, e.g. "N-MOS-like p-dynamic".
    pub label: String,
    pub block: String,
    pub out: String,
    /// Net the phase is stated against (the clock pin, or the local inverted clock) and its value.
    pub phase_ref: String,
    pub phase: bool,
    /// Clock pin and its value in this phase (to keep a local clock buffer consistent).
    pub clock_pin: Option<(String, bool)>,
    /// Values of every input of the block (clock nets included) in this condition.
    pub inputs: Vec<(String, bool)>,
    /// The level the sizing makes the output take (true = high).
    pub high: bool,
    /// Table 1 row (block type and phase) in words.
    pub condition: String,
    /// Conducting devices on the strongest path from `out` to the winning / losing supply.
    pub winners: Vec<Dev>,
    pub losers: Vec<Dev>,
    /// Effective W/L of each side (series devices: 1 / sum(L/W)), without mobility weighting.
    pub wl_win: f64,
    pub wl_lose: f64,
    /// The checker's strength ratio (p devices weighted by P_WEAKNESS).
    pub checker_ratio: f64,
    /// Devices whose gate is `out` (what the level must not turn on), and whether they form a
    /// static block (an inverter: both device types driven).
    pub driven: Vec<Dev>,
    pub drives_static: bool,
}

fn dev(an: &Analysis, i: usize) -> Dev {
    let m = &an.circuit.mos[i];
    Dev {
        name: m.name.clone(),
        pmos: an.circuit.pmos[i],
        d: m.d.clone(),
        g: m.g.clone(),
        s: m.s.clone(),
        b: m.b.clone(),
        model: m.model.clone(),
        w_nm: m.w_nm * m.m.max(1) as i64,
        l_nm: m.l_nm,
    }
}

/// Table 1 (Navarro & Van Noije) in words for a block kind and the level it must take.
fn table1(cl: &Class, phase_ref: &str, phase: bool, high: bool) -> String {
    let lv = if high { "high" } else { "low" };
    let rule = match cl.kind {
        Kind::NDyn => "output high independently of inputs".to_string(),
        Kind::PDyn => "output low independently of inputs".to_string(),
        Kind::NLatch => "output high if the p-logic conducts".to_string(),
        Kind::PLatch => "output low if the n-logic conducts".to_string(),
        _ => format!("output {lv} when both networks conduct (ratioed)"),
    };
    format!("{}, {}={}: {}", cl.label(), phase_ref, phase as u8, rule)
}

/// Shortest conducting path (raw L/W per device) from `out` to a source of value `want`;
/// returns the sum of L/W and the devices on the path.
fn best_path(an: &Analysis, bi: usize, out: &str, a: &Assign, want: bool) -> Option<(f64, Vec<usize>)> {
    let c = &an.circuit;
    let b = &an.blocks[bi];
    let value = |n: &str| -> Option<bool> {
        match c.rails.get(n) {
            Some(Rail::High) => Some(true),
            Some(Rail::Low) => Some(false),
            None => a.get(n).or_else(|| a.get(c.rep(n))).copied(),
        }
    };
    let mut dist: BTreeMap<String, (f64, Option<(usize, String)>)> = BTreeMap::new();
    let mut done: BTreeSet<String> = BTreeSet::new();
    dist.insert(out.to_string(), (0.0, None));
    let mut best: Option<(f64, String)> = None;
    loop {
        let Some((n, d)) = dist.iter().filter(|(k, _)| !done.contains(*k)).min_by(|x, y| x.1 .0.total_cmp(&y.1 .0)).map(|(k, v)| (k.clone(), v.0)) else { break };
        done.insert(n.clone());
        if n != out && (c.is_rail(&n) || b.terms.contains(&n)) {
            if value(&n) == Some(want) && best.as_ref().map_or(true, |x| d < x.0) {
                best = Some((d, n.clone()));
            }
            continue;
        }
        for &i in &b.mos {
            let m = &c.mos[i];
            let g = value(&m.g).unwrap_or(false);
            let on = if c.pmos[i] { !g } else { g };
            if !on {
                continue;
            }
            let other = if m.d == n { &m.s } else if m.s == n { &m.d } else { continue };
            let nd = d + m.l_nm as f64 / (m.w_nm as f64 * m.m.max(1) as f64);
            let e = dist.entry(other.clone()).or_insert((f64::INFINITY, None));
            if nd < e.0 && !done.contains(other) {
                *e = (nd, Some((i, n.clone())));
            }
        }
    }
    let (d, mut at) = best?;
    let mut devs = vec![];
    while let Some((_, Some((i, prev)))) = dist.get(&at).cloned() {
        devs.push(i);
        at = prev;
    }
    devs.reverse();
    Some((d, devs))
}

/// Every ratio fight of every N-MOS-like / ratioed block in the analysed netlist.
pub(crate) fn fights(an: &Analysis) -> Vec<Fight> {
    let c = &an.circuit;
    let mut out = vec![];
    for (bi, b) in an.blocks.iter().enumerate() {
        let cl = &an.classes[bi];
        if cl.ratio.is_none() || matches!(cl.kind, Kind::ClockBuf | Kind::ClockLoad | Kind::Unknown(_)) {
            continue;
        }
        let vars: Vec<String> = free_inputs(c, b).into_iter().filter(|n| !cl.derived.iter().any(|d| &d.0 == n)).collect();
        let phase_ref = ref_name(c, b);
        let dom_inv = b.dom.as_ref().is_some_and(|d| d.1);
        for o in &b.outputs {
            if c.alias.contains_key(o) || c.global.contains(o) {
                continue;
            }
            for ph in [false, true] {
                let base: Assign = clock_assign(c, b, ph);
                for mut a in assignments(&vars, &base) {
                    crate::classify::complete(c, &an.blocks, &cl.derived, &mut a, None);
                    let dr = eval(c, b, o, &a);
                    let Some(r) = dr.fight else { continue };
                    let high = dr.level == Level::One;
                    let (Some((dw, win)), Some((dl, lose))) = (best_path(an, bi, o, &a, high), best_path(an, bi, o, &a, !high)) else { continue };
                    let inputs: Vec<(String, bool)> = b.gates.iter().chain(b.terms.iter()).filter(|n| !c.is_rail(n)).map(|n| (n.clone(), a.get(n).or_else(|| a.get(c.rep(n))).copied().unwrap_or(false))).collect::<BTreeMap<_, _>>().into_iter().collect();
                    let driven_idx: Vec<usize> = (0..c.mos.len()).filter(|&i| &c.mos[i].g == o).collect();
                    let drives_static = an.blocks.iter().zip(&an.classes).any(|(ob, ocl)| {
                        ocl.kind == Kind::Static && ob.id != bi && ob.mos.iter().any(|i| driven_idx.contains(i) && c.pmos[*i]) && ob.mos.iter().any(|i| driven_idx.contains(i) && !c.pmos[*i])
                    });
                    out.push(Fight {
                        label: cl.label(),
                        block: b.name.clone(),
                        out: o.clone(),
                        phase_ref: phase_ref.clone(),
                        phase: ph,
                        clock_pin: if c.clock_pin.is_empty() { None } else { Some((c.clock_pin.clone(), a.get(&c.clock_pin).copied().unwrap_or(ph ^ dom_inv ^ c.clocks.get(&c.clock_pin).copied().unwrap_or(false)))) },
                        inputs,
                        high,
                        condition: table1(cl, &phase_ref, ph, high),
                        winners: win.iter().map(|&i| dev(an, i)).collect(),
                        losers: lose.iter().map(|&i| dev(an, i)).collect(),
                        wl_win: 1.0 / dw,
                        wl_lose: 1.0 / dl,
                        checker_ratio: r,
                        driven: driven_idx.iter().map(|&i| dev(an, i)).collect(),
                        drives_static,
                    });
                }
            }
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use std::path::Path;

    /// The ratioed TSPC flop: two fights, stage c (ckb=1, b=0: MN3 wins against MP1) and stage xn
    /// (ckb=0, c=1: MN4 wins against MP2, drives the output inverter).
    #[test]
    fn tspcr_fights() {
        let p = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../cdl/evf_tspcr_1.cdl");
        let f = crate::fights_file(&p, Some("evf_tspcr_1"), None).unwrap();
        assert_eq!(f.len(), 2);
        let c = f.iter().find(|x| x.out == "c").unwrap();
        assert!(!c.high && c.phase && c.label == "N-MOS-like p-dynamic");
        assert_eq!(c.winners.iter().map(|d| d.name.as_str()).collect::<Vec<_>>(), ["MN3"]);
        assert_eq!(c.losers.iter().map(|d| d.name.as_str()).collect::<Vec<_>>(), ["MP1"]);
        assert!((c.wl_win / c.wl_lose - 1.0 / 0.42).abs() < 1e-9);
        assert!(c.inputs.contains(&("b".into(), false)) && c.inputs.contains(&("ckb".into(), true)));
        assert_eq!(c.clock_pin, Some(("CK".into(), false)));
        assert!(!c.drives_static && c.driven.iter().all(|d| d.name == "MN4"));
        let xn = f.iter().find(|x| x.out == "xn").unwrap();
        assert!(!xn.high && !xn.phase && xn.drives_static);
    }
}
