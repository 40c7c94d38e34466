use crate::devices::Devices;
use crate::place::{Placement, Slot};
use crate::Frame;
use geom::Nm;
use std::collections::BTreeMap;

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

/// Metal1 stripe of one terminal given its via height (if any), grown to the minimum area away
/// from the column's other terminal.
fn stripe(f: &Frame, t: &Term, via: Option<Nm>, grow_down: bool) -> (Nm, Nm) {
    let (mut y0, mut y1) = t.base;
    if let Some(y) = via {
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

/// Stripes of one column under a track assignment, or None when they clash.
fn column_stripes(f: &Frame, g: &ColGeom, track: &BTreeMap<String, Nm>) -> Option<Vec<(String, Nm, Nm, Option<Nm>)>> {
    let via = |t: &Term| if t.supply { None } else { track.get(&t.net).copied() };
    match g.terms.as_slice() {
        [] => Some(vec![]),
        [t] => {
            let s = stripe(f, t, via(t), t.base.0 > f.height / 2);
            ok_range(f, t, s).then(|| vec![(t.net.clone(), s.0, s.1, via(t))])
        }
        [a, b] if a.net == b.net => {
            let v = via(a);
            let sa = stripe(f, a, v, false);
            let sb = stripe(f, b, None, false);
            let s = (sa.0.min(sb.0), sa.1.max(sb.1));
            Some(vec![(a.net.clone(), s.0, s.1, v)])
        }
        [a, b] => {
            let sa = stripe(f, a, via(a), true);
            let sb = stripe(f, b, via(b), false);
            if !ok_range(f, a, sa) || !ok_range(f, b, sb) || sa.1 + f.m1_space > sb.0 {
                return None;
            }
            Some(vec![(a.net.clone(), sa.0, sa.1, via(a)), (b.net.clone(), sb.0, sb.1, via(b))])
        }
        _ => None,
    }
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
    let mut nets: Vec<(String, usize, usize)> =
        span.iter().filter(|(_, v)| v.len() > 1).map(|(n, v)| (n.clone(), v[0], *v.last().unwrap())).collect();
    nets.sort_by_key(|(_, a, b)| std::cmp::Reverse(b - a));
    let mut assign: BTreeMap<String, Nm> = BTreeMap::new();
    let mut on_track: Vec<Vec<(usize, usize)>> = vec![Vec::new(); f.tracks.len()];
    let needs: std::collections::BTreeSet<String> = nets.iter().map(|n| n.0.clone()).collect();
    if std::env::var("EVALFLOP_DEBUG").is_ok() {
        eprintln!("cols {} nets {:?}", cols.len(), nets);
    }
    if !solve(f, &cols, &nets, 0, &needs, &mut assign, &mut on_track) {
        return Err("no Metal2 track assignment".into());
    }
    let mut stripes = Vec::new();
    let mut vias = Vec::new();
    for (k, g) in cols.iter().enumerate() {
        for (net, y0, y1, v) in column_stripes(f, g, &assign).expect("checked by solve") {
            stripes.push((k, net, y0, y1));
            if let Some(y) = v {
                vias.push((k, y));
            }
        }
    }
    let m2 = nets.iter().map(|(n, a, b)| (n.clone(), assign[n], *a, *b)).collect();
    Ok(Routing { cols, stripes, vias, m2 })
}

/// Backtracking over tracks, net by net; a column is checked once every net it needs is placed.
fn solve(
    f: &Frame,
    cols: &[ColGeom],
    nets: &[(String, usize, usize)],
    i: usize,
    needs: &std::collections::BTreeSet<String>,
    assign: &mut BTreeMap<String, Nm>,
    on_track: &mut Vec<Vec<(usize, usize)>>,
) -> bool {
    if i == nets.len() {
        return true;
    }
    let (net, a, b) = &nets[i];
    for t in 0..f.tracks.len() {
        // Two lines on one track need a free column between their via columns.
        if on_track[t].iter().any(|&(c, d)| !(*a >= d + 2 || c >= *b + 2)) {
            continue;
        }
        assign.insert(net.clone(), f.tracks[t]);
        let ok = cols.iter().all(|g| {
            if !g.terms.iter().any(|x| &x.net == net) {
                return true;
            }
            let ready = g.terms.iter().all(|x| x.supply || !needs.contains(&x.net) || assign.contains_key(&x.net));
            !ready || column_stripes(f, g, assign).is_some()
        });
        if ok {
            on_track[t].push((*a, *b));
            if solve(f, cols, nets, i + 1, needs, assign, on_track) {
                return true;
            }
            on_track[t].pop();
        }
        assign.remove(net);
    }
    false
}
