use crate::devices::Devices;
use crate::place::{Placement, Slot};
use crate::Frame;
use geom::Nm;
use std::collections::{BTreeMap, BTreeSet};

/// Something in one column that Metal1 must reach: a diffusion contact stack or a gate pad.
#[derive(Clone, Debug)]
pub struct Term {
    pub net: String,
    /// y extent of the Metal1 the terminal itself needs.
    pub base: (Nm, Nm),
    /// Connected to its rail straight down or up, never through Metal2.
    pub supply: bool,
}

/// Geometry of one column derived from the placement, before routing.
#[derive(Clone, Debug, Default)]
pub struct ColGeom {
    /// Bottom y of each diffusion contact of the NMOS and PMOS rows.
    pub n_conts: Vec<Nm>,
    pub p_conts: Vec<Nm>,
    /// Bottom y of the gate pads: NMOS-only gate, PMOS-only gate, or one pad for a shared gate.
    pub n_pad: Option<Nm>,
    pub p_pad: Option<Nm>,
    pub shared_pad: Option<Nm>,
    /// Terminals bottom to top (at most two).
    pub terms: Vec<Term>,
}

/// A routed cell: per column Metal1 stripes and vias, and Metal2 tracks.
pub struct Routing {
    pub cols: Vec<ColGeom>,
    /// Metal1 stripes: (column, net, y0, y1).
    pub stripes: Vec<(usize, String, Nm, Nm)>,
    pub vias: Vec<(usize, Nm)>,
    /// Metal2 lines: (net, y, first column, last column).
    pub m2: Vec<(String, Nm, usize, usize)>,
}

impl Routing {
    pub fn metal2_length(&self) -> i64 {
        self.m2.iter().map(|(_, _, a, b)| (b - a) as i64).sum()
    }
}

/// Activ height at column k of one row: the widest device whose gate is at or beside k.
fn act_w(devs: &Devices, pl: &Placement, pmos: bool, k: usize) -> Option<Nm> {
    let mut w = None;
    for j in [k.wrapping_sub(1), k, k + 1] {
        if let Slot::Gate(i) = pl.slot(pmos, j) {
            w = Some(w.unwrap_or(0).max(devs.list[*i].w));
        }
    }
    w
}

fn col_geom(devs: &Devices, f: &Frame, pl: &Placement, k: usize) -> Result<ColGeom, String> {
    let mut g = ColGeom::default();
    let pad = f.pad();
    let cpitch = f.cont + f.cont_space;
    let ncont = |w: Nm| ((w - 2 * f.act_enc_cont + f.cont_space) / cpitch).max(1) as usize;
    // Activ extent of each row in this column (for pad clearances).
    let n_top = act_w(devs, pl, false, k).map(|w| f.n_act_y0 + w);
    let p_bot = act_w(devs, pl, true, k).map(|w| f.p_act_y1 - w);
    let ns = pl.slot(false, k).clone();
    let ps = pl.slot(true, k).clone();
    let err = |m: &str| Err(format!("column {k}: {m}"));
    let mut lo: Option<Term> = None;
    let mut hi: Option<Term> = None;
    if let Slot::Contact(net) = &ns {
        let w = act_w(devs, pl, false, k).unwrap();
        let y0 = f.n_act_y0 + f.act_enc_cont;
        g.n_conts = (0..ncont(w)).map(|i| y0 + i as Nm * cpitch).collect();
        let top = g.n_conts.last().unwrap() + f.cont + f.m1_endcap_cont;
        if *net == devs.vdd {
            return err("VDD on an NMOS diffusion");
        }
        let supply = *net == devs.vss;
        lo = Some(Term { net: net.clone(), base: (if supply { 0 } else { y0 - f.m1_endcap_cont }, top), supply });
    }
    if let Slot::Contact(net) = &ps {
        let w = act_w(devs, pl, true, k).unwrap();
        let y1 = f.p_act_y1 - f.act_enc_cont;
        g.p_conts = (0..ncont(w)).map(|i| y1 - f.cont - i as Nm * cpitch).collect();
        let bot = g.p_conts.last().unwrap() - f.m1_endcap_cont;
        if *net == devs.vss {
            return err("VSS on a PMOS diffusion");
        }
        let supply = *net == devs.vdd;
        hi = Some(Term { net: net.clone(), base: (bot, if supply { f.height } else { y1 + f.m1_endcap_cont }), supply });
    }
    let gate_net = |s: &Slot| match s {
        Slot::Gate(i) => Some(devs.list[*i].g.clone()),
        _ => None,
    };
    let pad_term = |y0: Nm, net: String| -> Result<Term, String> {
        if devs.is_supply(&net) {
            return Err(format!("column {k}: gate tied to a supply"));
        }
        let c0 = y0 + f.poly_enc_cont;
        Ok(Term { net, base: (c0 - f.m1_endcap_cont, c0 + f.cont + f.m1_endcap_cont), supply: false })
    };
    match (gate_net(&ns), gate_net(&ps)) {
        (Some(a), Some(b)) if a == b => {
            let (nt, pb) = (n_top.unwrap(), p_bot.unwrap());
            let y0 = crate::frame::snap((nt + pb) / 2 - pad / 2);
            if y0 < nt + f.poly_act_space || y0 + pad > pb - f.poly_act_space {
                return err("no room for a shared gate pad");
            }
            g.shared_pad = Some(y0);
            lo = Some(pad_term(y0, a)?);
        }
        (gn, gp) => {
            if let Some(a) = gn {
                let y0 = n_top.unwrap() + f.poly_act_space;
                g.n_pad = Some(y0);
                lo = Some(pad_term(y0, a)?);
            }
            if let Some(b) = gp {
                let y0 = p_bot.unwrap() - f.poly_act_space - pad;
                g.p_pad = Some(y0);
                hi = Some(pad_term(y0, b)?);
            }
            // Pads and the other row's Activ must clear each other.
            if let Some(y) = g.n_pad {
                let limit = match (g.p_pad, p_bot) {
                    (Some(py), _) => py - f.poly_space,
                    (None, Some(pb)) => pb - f.poly_act_space,
                    _ => f.p_act_y1,
                };
                if y + pad > limit {
                    return err("NMOS gate pad collides with the PMOS row");
                }
            }
            if let (Some(y), None) = (g.p_pad, g.n_pad) {
                if let Some(nt) = n_top {
                    if y < nt + f.poly_act_space {
                        return err("PMOS gate pad collides with the NMOS row");
                    }
                }
            }
        }
    }
    g.terms = lo.into_iter().chain(hi).collect();
    Ok(g)
}

/// The Metal2 of one net: one track, or two tracks (a dogleg) that both run over the net's whole
/// span; each terminal column takes a via to either, and column `join` to both, so that its
/// Metal1 stripe ties the two tracks together.
#[derive(Clone, Copy, Debug)]
pub struct Wire {
    pub a: Nm,
    pub b: Nm,
    pub join: usize,
}

impl Wire {
    fn single(y: Nm) -> Wire {
        Wire { a: y, b: y, join: usize::MAX }
    }
    fn is_dogleg(&self) -> bool {
        self.a != self.b
    }
    /// The via sets the net's terminal in column k may take, in order of preference.
    fn choices(&self, k: usize) -> Choices {
        if !self.is_dogleg() {
            Choices([Vias([self.a, 0], 1), NO_VIAS], 1)
        } else if k == self.join {
            Choices([Vias([self.a, self.b], 2), NO_VIAS], 1)
        } else {
            Choices([Vias([self.a, 0], 1), Vias([self.b, 0], 1)], 2)
        }
    }
}

/// Up to two via heights on one terminal (no allocation: the solver checks columns often).
#[derive(Clone, Copy, Debug)]
struct Vias([Nm; 2], usize);
const NO_VIAS: Vias = Vias([0, 0], 0);
impl Vias {
    fn ys(&self) -> &[Nm] {
        &self.0[..self.1]
    }
}
/// Up to two alternative via sets.
struct Choices([Vias; 2], usize);
impl Choices {
    fn iter(&self) -> impl Iterator<Item = Vias> + '_ {
        self.0[..self.1].iter().copied()
    }
}

/// Metal1 stripe of one terminal given its via heights (if any), grown to the minimum area away
/// from the column's other terminal.
fn stripe(f: &Frame, t: &Term, vias: &[Nm], grow_down: bool) -> (Nm, Nm) {
    let (mut y0, mut y1) = t.base;
    for &y in vias {
        y0 = y0.min(y - f.via_reach());
        y1 = y1.max(y + f.via_reach());
    }
    let short = f.m1_min_len - (y1 - y0);
    if short > 0 && !t.supply {
        if grow_down {
            y0 = (y0 - short).max(f.m1_ymin);
            y1 = y1.max(y0 + f.m1_min_len);
        } else {
            y1 = (y1 + short).min(f.m1_ymax);
            y0 = y0.min(y1 - f.m1_min_len);
        }
    }
    (y0, y1)
}

/// One stripe of a column: terminal index, extent, vias.
type Fit = (usize, Nm, Nm, Vias);

/// Stripes of one column k under a track assignment (the first via choice of its dogleg nets
/// that fits), or None when they clash.
/// `wires` holds the Metal2 of each terminal's net (None for supplies and single-column nets).
fn column_fit(f: &Frame, k: usize, g: &ColGeom, wires: [Option<Wire>; 2]) -> Option<([Fit; 2], usize)> {
    let choices = |i: usize| wires[i].map_or(Choices([NO_VIAS, NO_VIAS], 1), |w| w.choices(k));
    const NONE: Fit = (0, 0, 0, NO_VIAS);
    match g.terms.as_slice() {
        [] => Some(([NONE, NONE], 0)),
        [t] => choices(0).iter().find_map(|v| {
            let s = stripe(f, t, v.ys(), t.base.0 > f.height / 2);
            ok_range(f, t, s).then_some(([(0, s.0, s.1, v), NONE], 1))
        }),
        [a, b] if a.net == b.net => choices(0).iter().find_map(|v| {
            let sa = stripe(f, a, v.ys(), false);
            let sb = stripe(f, b, &[], false);
            let s = (sa.0.min(sb.0), sa.1.max(sb.1));
            ok_range(f, a, s).then_some(([(0, s.0, s.1, v), NONE], 1))
        }),
        [a, b] => {
            let cb = choices(1);
            choices(0).iter().find_map(|va| {
                cb.iter().find_map(|vb| {
                    let sa = stripe(f, a, va.ys(), true);
                    let sb = stripe(f, b, vb.ys(), false);
                    if !ok_range(f, a, sa) || !ok_range(f, b, sb) || sa.1 + f.m1_space > sb.0 {
                        return None;
                    }
                    Some(([(0, sa.0, sa.1, va), (1, sb.0, sb.1, vb)], 2))
                })
            })
        }
        _ => None,
    }
}

/// The stripes of column k as (net, y0, y1, via heights).
fn column_stripes(
    f: &Frame,
    k: usize,
    g: &ColGeom,
    track: &BTreeMap<String, Wire>,
) -> Option<Vec<(String, Nm, Nm, Vec<Nm>)>> {
    let mut wires = [None; 2];
    for (w, t) in wires.iter_mut().zip(&g.terms) {
        if !t.supply {
            *w = track.get(&t.net).copied();
        }
    }
    let (fits, n) = column_fit(f, k, g, wires)?;
    Some(fits[..n].iter().map(|&(i, y0, y1, v)| (g.terms[i].net.clone(), y0, y1, v.ys().to_vec())).collect())
}

fn ok_range(f: &Frame, t: &Term, s: (Nm, Nm)) -> bool {
    t.supply || (s.0 >= f.m1_ymin && s.1 <= f.m1_ymax)
}

pub fn route(devs: &Devices, f: &Frame, pl: &Placement) -> Result<Routing, String> {
    let ncols = pl.columns();
    let cols: Vec<ColGeom> = (0..ncols).map(|k| col_geom(devs, f, pl, k)).collect::<Result<_, _>>()?;
    // Columns where each signal net has a terminal.
    let mut span: BTreeMap<String, Vec<usize>> = BTreeMap::new();
    for (k, g) in cols.iter().enumerate() {
        for t in &g.terms {
            if !t.supply {
                let v = span.entry(t.net.clone()).or_default();
                if v.last() != Some(&k) {
                    v.push(k);
                }
            }
        }
    }
    // Every signal port gets Metal2, declared as part of its LEF pin: a router reaches the pin
    // from Metal3 anywhere along it, where a short Metal1 stripe between the cell's own Metal2
    // tracks would leave it no access point. A port on one column gets a stub over the next
    // column (for the Metal2 minimum area).
    let mut nets: Vec<Net> = span
        .iter()
        .filter(|(n, v)| v.len() > 1 || devs.is_port(n))
        .map(|(n, v)| {
            let (mut a, mut b) = (v[0], *v.last().unwrap());
            if a == b {
                if b + 2 < ncols {
                    b += 1;
                } else {
                    a -= 1;
                }
            }
            Net { name: n.clone(), a, b, cols: v.clone() }
        })
        .collect();
    nets.sort_by_key(|n| std::cmp::Reverse(n.b - n.a));
    if std::env::var("EVALFLOP_DEBUG").is_ok() {
        eprintln!("cols {} nets {:?}", cols.len(), nets.iter().map(|n| (&n.name, n.a, n.b)).collect::<Vec<_>>());
        if std::env::var("EVALFLOP_DEBUG").as_deref() == Ok("2") {
            let t: Vec<String> = cols.iter().map(|g| g.terms.iter().map(|t| if t.supply { "-".to_string() } else { t.net.clone() }).collect::<Vec<_>>().join("/")).collect();
            eprintln!("  terms {}", t.join(" "));
        }
    }
    // Two wires share a track only with a free column between their via columns: net spans
    // [a, b + 1] on one track must be disjoint, so more such spans over one column than tracks
    // means no assignment exists (a dogleg takes two tracks over its span, never fewer). Checked
    // first because the exhaustive straight search below can take long to find that out.
    let mut depth = vec![0usize; cols.len() + 2];
    for n in &nets {
        for d in &mut depth[n.a..=n.b + 1] {
            *d += 1;
        }
    }
    if depth.iter().any(|&d| d > f.tracks.len()) {
        return Err("no Metal2 track assignment".into());
    }
    let cyclic = cyclic_nets(&cols, &nets);
    let none = BTreeSet::new();
    // Straight tracks first; doglegs only when no straight assignment exists, with a bounded search,
    // and only for nets on a cycle of column order constraints (one column wants net x's track below
    // net y's, another the reverse), which no straight assignment can satisfy.
    let mut found = None;
    for dogleg in [false, true] {
        if dogleg && cyclic.is_empty() {
            break;
        }
        let mut s = Solver::new(
            f,
            &cols,
            &nets,
            if dogleg { &cyclic } else { &none },
            if dogleg { DOGLEG_BUDGET } else { u64::MAX },
        );
        let ok = s.solve(0);
        if std::env::var("EVALFLOP_DEBUG").is_ok() {
            eprintln!("  dogleg {dogleg} {cyclic:?} ok {ok} spent {}", if dogleg { DOGLEG_BUDGET - s.budget } else { u64::MAX - s.budget });
        }
        if ok {
            found = Some(s.result());
            break;
        }
    }
    let Some(mut assign) = found else {
        return Err("no Metal2 track assignment".into());
    };
    let per_col = |assign: &BTreeMap<String, Wire>| -> Option<Vec<Vec<(String, Nm, Nm, Vec<Nm>)>>> {
        cols.iter().enumerate().map(|(k, g)| column_stripes(f, k, g, assign)).collect()
    };
    // A dogleg track that only its join column uses is dropped: the net runs on the other one.
    let mut per = per_col(&assign).expect("checked by solve");
    for n in &nets {
        let w = assign[&n.name];
        if !w.is_dogleg() {
            continue;
        }
        let used = |y: Nm| per.iter().enumerate().any(|(k, c)| k != w.join && c.iter().any(|s| s.0 == n.name && s.3.contains(&y)));
        let keep = if !used(w.b) { Some(w.a) } else if !used(w.a) { Some(w.b) } else { None };
        if let Some(y) = keep {
            assign.insert(n.name.clone(), Wire::single(y));
            per = per_col(&assign).ok_or("dropping an unused dogleg track broke a column")?;
        }
    }
    let mut stripes = Vec::new();
    let mut vias = Vec::new();
    // Per net and track: the columns with a via there.
    let mut reach: BTreeMap<(String, Nm), (usize, usize)> = BTreeMap::new();
    for (k, c) in per.into_iter().enumerate() {
        for (net, y0, y1, v) in c {
            for &y in &v {
                let e = reach.entry((net.clone(), y)).or_insert((k, k));
                e.1 = k;
                vias.push((k, y));
            }
            stripes.push((k, net, y0, y1));
        }
    }
    let mut m2 = Vec::new();
    for n in &nets {
        let w = assign[&n.name];
        for y in if w.is_dogleg() { vec![w.a, w.b] } else { vec![w.a] } {
            let (mut c0, mut c1) = reach[&(n.name.clone(), y)];
            if c0 == c1 {
                (c0, c1) = (c0.min(n.a), c1.max(n.b));
            }
            m2.push((n.name.clone(), y, c0, c1));
        }
    }
    Ok(Routing { cols, stripes, vias, m2 })
}

/// Nets on a cycle of the vertical constraint graph: in a column with two different nets, the
/// lower terminal's via must sit below the upper terminal's.
fn cyclic_nets(cols: &[ColGeom], nets: &[Net]) -> BTreeSet<String> {
    let idx: BTreeMap<&str, usize> = nets.iter().enumerate().map(|(i, n)| (n.name.as_str(), i)).collect();
    let n = nets.len();
    let mut reach = vec![vec![false; n]; n];
    for g in cols {
        if let [a, b] = g.terms.as_slice() {
            if let (Some(&i), Some(&j)) = (idx.get(a.net.as_str()), idx.get(b.net.as_str())) {
                if i != j {
                    reach[i][j] = true;
                }
            }
        }
    }
    for k in 0..n {
        for i in 0..n {
            if reach[i][k] {
                for j in 0..n {
                    if reach[k][j] {
                        reach[i][j] = true;
                    }
                }
            }
        }
    }
    (0..n).filter(|&i| reach[i][i]).map(|i| nets[i].name.clone()).collect()
}

/// A net that needs Metal2: its first and last terminal columns and all of them.
#[derive(Debug)]
struct Net {
    name: String,
    a: usize,
    b: usize,
    cols: Vec<usize>,
}

/// Column checks the dogleg search may spend on one placement before it gives up (deterministic).
const DOGLEG_BUDGET: u64 = 20000;

struct Solver<'a> {
    f: &'a Frame,
    cols: &'a [ColGeom],
    nets: &'a [Net],
    /// Per column and terminal: the index in `nets` of the terminal's net, if it needs Metal2.
    term_net: Vec<[Option<usize>; 2]>,
    /// Per net: may it take a dogleg.
    dogleg: Vec<bool>,
    budget: u64,
    assign: Vec<Option<Wire>>,
    /// Per track the column spans already on it.
    on_track: Vec<Vec<(usize, usize)>>,
}

impl<'a> Solver<'a> {
    fn new(f: &'a Frame, cols: &'a [ColGeom], nets: &'a [Net], dogleg: &BTreeSet<String>, budget: u64) -> Self {
        let idx: BTreeMap<&str, usize> = nets.iter().enumerate().map(|(i, n)| (n.name.as_str(), i)).collect();
        let term_net = cols
            .iter()
            .map(|g| {
                let mut r = [None; 2];
                for (x, t) in r.iter_mut().zip(&g.terms) {
                    if !t.supply {
                        *x = idx.get(t.net.as_str()).copied();
                    }
                }
                r
            })
            .collect();
        Solver {
            f,
            cols,
            nets,
            term_net,
            dogleg: nets.iter().map(|n| dogleg.contains(&n.name)).collect(),
            budget,
            assign: vec![None; nets.len()],
            on_track: vec![Vec::new(); f.tracks.len()],
        }
    }

    fn result(&self) -> BTreeMap<String, Wire> {
        self.nets.iter().zip(&self.assign).map(|(n, w)| (n.name.clone(), w.expect("solved"))).collect()
    }

    /// Two lines on one track need a free column between their via columns.
    fn free(&self, t: usize, a: usize, b: usize) -> bool {
        self.on_track[t].iter().all(|&(c, d)| a >= d + 2 || c >= b + 2)
    }

    /// Every column of net i whose nets are all assigned still has non-clashing stripes.
    fn columns_ok(&mut self, i: usize) -> bool {
        for &k in &self.nets[i].cols {
            let tn = self.term_net[k];
            if tn.iter().flatten().any(|&j| self.assign[j].is_none()) {
                continue;
            }
            self.budget = self.budget.saturating_sub(1);
            let wires = tn.map(|x| x.and_then(|j| self.assign[j]));
            if column_fit(self.f, k, &self.cols[k], wires).is_none() {
                return false;
            }
        }
        true
    }

    /// Tries net i on tracks t1 and t2 (equal for a straight wire).
    fn try_wire(&mut self, i: usize, t1: usize, t2: usize, w: Wire) -> bool {
        let (a, b) = (self.nets[i].a, self.nets[i].b);
        if !self.free(t1, a, b) || !self.free(t2, a, b) {
            return false;
        }
        self.assign[i] = Some(w);
        if self.columns_ok(i) {
            self.on_track[t1].push((a, b));
            if t2 != t1 {
                self.on_track[t2].push((a, b));
            }
            if self.solve(i + 1) {
                return true;
            }
            if t2 != t1 {
                self.on_track[t2].pop();
            }
            self.on_track[t1].pop();
        }
        self.assign[i] = None;
        false
    }

    /// Backtracking over tracks, net by net; a column is checked once every net it needs is placed.
    fn solve(&mut self, i: usize) -> bool {
        if i == self.nets.len() {
            return true;
        }
        let nt = self.f.tracks.len();
        for t in 0..nt {
            if self.budget == 0 {
                return false;
            }
            if self.try_wire(i, t, t, Wire::single(self.f.tracks[t])) {
                return true;
            }
        }
        if self.dogleg[i] {
            for jj in 0..self.nets[i].cols.len() {
                let j = self.nets[i].cols[jj];
                for t1 in 0..nt {
                    for t2 in t1 + 1..nt {
                        if self.budget == 0 {
                            return false;
                        }
                        let w = Wire { a: self.f.tracks[t1], b: self.f.tracks[t2], join: j };
                        if self.try_wire(i, t1, t2, w) {
                            return true;
                        }
                    }
                }
            }
        }
        false
    }
}
