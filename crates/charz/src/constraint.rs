//! Setup and hold as tables over the data pin's and the clock pin's transition: the Liberty's
//! constraint tables (`constrained_pin_transition` x `related_pin_transition`).
//!
//! Bench (per cell, corner, sensitizing state of the other data inputs and slew point; constants
//! of the specification, [bench.constraint]): D and CK driven by **ideal** linear ramps on the pins,
//! as a Liberty characteriser drives them, with the table's transition (Liberty slew, 20-80 %, so a
//! ramp of slew s lasts s / 0.6 from rail to rail); the slew points are the Liberty delay tables'
//! input slews (bench.liberty.slews_ns), from the kit's smallest constraint index up to the
//! `max_transition` the files state. Q (and QN) loaded as in the scalar bench of
//! crate::setuphold (kit `sg13g2_inv_1` + the wire). Clock period [`period`] (4 ns: a 0.6408 ns
//! transition lasts 1.07 ns, more than half the 2 ns period of the scalar bench), first active edge
//! e1 at [`first_edge`] (50 % point; the circuit starts from its DC point with the clock inactive),
//! measured edge e2 = e1 + T; the reference and hold copies change D (50 %) [`d_early`] before e2,
//! a quarter period after e1, clear of both e1's hold window and the inactive edge at e1 + T/2.
//! Arcs, pass criterion (clock-to-Q at most 1.10 x the reference of the same CK slew, Q at the new
//! value at e2 + [`observe`]), search and result (pin to pin at 50 %, interpolated at the push-out
//! limit) are those of crate::setuphold: only the drive differs.
//!
//! Cost: one deck per (state, slew point) and round; a point's searches start from its
//! neighbours' figures ([`SeedPlan`]): the smallest slews first (default bracket; at the slow
//! corner seeded from the typical corner's point), then the three points with no largest slew from
//! it, then the five with a largest slew from the bilinear form through the first four.
use crate::measure::{self, Dut, Sens};
use crate::ngspice;
use crate::postlayout::{active_edge, Edge, Role};
use crate::setuphold::{self as sh, Search, ARCS};
use crate::{threshold, Corner, Result};
use std::collections::HashMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use tech::spec;

/// Transition points of the tables (s): the Liberty delay tables' input slews.
pub fn slews() -> Vec<f64> {
    crate::liberty::slews().into_iter().map(|x| x * 1e-9).collect()
}
/// Active edge to active edge, T.
pub fn period() -> f64 {
    spec::ps("bench.constraint.period_ps")
}
/// First active edge (50 % point), e1.
pub fn first_edge() -> f64 {
    spec::ps("bench.constraint.first_edge_ps")
}
/// The reference and hold copies change D (50 %) this long before the measured edge.
pub fn d_early() -> f64 {
    spec::ps("bench.constraint.d_early_ps")
}
/// Q is checked this long after the measured edge.
pub fn observe() -> f64 {
    spec::ps("bench.constraint.observe_ps")
}
/// The measured edge (50 % point), e2 = e1 + T.
pub fn e2() -> f64 {
    first_edge() + period()
}
/// Rail-to-rail time of an ideal linear ramp of Liberty slew `s`.
pub fn ramp_of(s: f64) -> f64 {
    s / threshold::slew_span()
}

/// Pin waveform of ideal ramps: `events` = (50 % time, new level), starting at `initial`.
pub fn pin_points(initial: u8, events: &[(f64, u8)], s: f64, vdd: f64) -> Vec<(f64, f64)> {
    let r = ramp_of(s);
    let shifted: Vec<(f64, u8)> = events.iter().map(|&(t, b)| (t - r / 2.0, b)).collect();
    ngspice::digital_points(initial, &shifted, r, vdd)
}

/// Data pin events of a trial of arc `a` at pin offset `o` (as crate::setuphold::d_events, on
/// this bench's timing).
pub fn d_events(a: usize, o: f64) -> Vec<(f64, u8)> {
    let arc = ARCS[a];
    if arc.setup {
        vec![(e2() - o, arc.edge)]
    } else {
        vec![(e2() - d_early(), arc.captured()), (e2() + o, arc.edge)]
    }
}

/// Deck of one slew point (`sd` data slew, `sck` clock slew, s): one copy per trial (arc, pin
/// offset; copy `t<i>`) and, with `refs`, the two reference copies (`ref1`, `ref0`); measurement
/// names as crate::setuphold reads them (`refs`, `trial`). With `only`, the copy of that name alone
/// (see [`copy_ids`]; the retry of a deck ngspice could not finish).
#[allow(clippy::too_many_arguments)]
pub fn deck(d: &Dut, c: &Corner, sd: f64, sck: f64, trials: &[(usize, f64)], refs: bool, c_wire: f64, tstep: f64, only: Option<&str>) -> String {
    let vdd = c.vdd;
    let (t, e1, obs) = (period(), first_edge(), observe());
    let lcell = measure::load();
    let edge = active_edge(&d.cell);
    let mut s = String::new();
    let _ = writeln!(
        s,
        "* evalflop setup/hold table point: {}, {} ({}, {} V, {} C), D slew {:.4} ns, CK slew {:.4} ns, extracted netlist pre_layout=0",
        d.cell, c.name, c.mos_lib, vdd, c.temp_c, sd * 1e9, sck * 1e9
    );
    if !d.ties.is_empty() {
        let _ = writeln!(s, "* sensitization: {}", d.ties);
    }
    let _ = writeln!(s, ".lib cornerMOSlv.lib {}\n.include {}\n.include dut.spice\n.temp {}", c.mos_lib, crate::kit::stdcell_spice().display(), c.temp_c);
    let _ = writeln!(s, "Vvdd vdd 0 {vdd}\nVvss vss 0 0");
    let (inact, act) = match edge {
        Edge::Rise => (0u8, 1u8),
        Edge::Fall => (1u8, 0u8),
    };
    let ev = vec![(e1, act), (e1 + t / 2.0, inact), (e2(), act), (e2() + t / 2.0, inact)];
    let _ = writeln!(s, "Vck ck 0 {}", ngspice::pwl(&pin_points(inact, &ev, sck, vdd)));
    let ckdir = if edge == Edge::Rise { "RISE" } else { "FALL" };
    let h = vdd * threshold::delay();
    let has_qn = d.ports.iter().any(|(_, r)| *r == Role::Qn);
    let mut copies: Vec<(String, u8, Vec<(f64, u8)>)> = Vec::new();
    if refs {
        for nv in [1u8, 0u8] {
            copies.push((format!("ref{nv}"), nv, vec![(e2() - d_early(), nv)]));
        }
    }
    for (i, &(a, o)) in trials.iter().enumerate() {
        copies.push((format!("t{i}"), ARCS[a].captured(), d_events(a, o)));
    }
    if let Some(k) = only {
        copies.retain(|(id, _, _)| id == k);
    }
    for (id, nv, evs) in &copies {
        let _ = writeln!(s, "Vd{id} d{id} 0 {}", ngspice::pwl(&pin_points(1 - *nv, evs, sd, vdd)));
        let nodes: Vec<String> = d
            .ports
            .iter()
            .map(|(_, r)| match r {
                Role::Vdd | Role::TieHigh => "vdd".to_string(),
                Role::Vss | Role::TieLow => "vss".to_string(),
                Role::D => format!("d{id}"),
                Role::Clock => "ck".to_string(),
                Role::Q => format!("q{id}"),
                Role::Qn => format!("qn{id}"),
            })
            .collect();
        let _ = writeln!(s, "Xdut{id} {} {}_pex", nodes.join(" "), d.cell);
        let _ = writeln!(s, "Xlq{id} lq{id} q{id} vdd vss {lcell}\nCwq{id} q{id} 0 {c_wire:e}");
        if has_qn {
            let _ = writeln!(s, "Xlqn{id} lqn{id} qn{id} vdd vss {lcell}\nCwqn{id} qn{id} 0 {c_wire:e}");
        }
    }
    let _ = writeln!(s, ".tran {tstep:e} {:e} 0 {tstep:e}", e2() + obs + tstep);
    let td = e2() - t / 4.0;
    let tdd = e1 + t / 8.0;
    for (id, nv, _) in &copies {
        let qdir = if (*nv ^ d.invert as u8) == 1 { "RISE" } else { "FALL" };
        let _ = writeln!(s, ".meas tran tcq_{id} TRIG v(ck) VAL={h} {ckdir}=1 TD={td:e} TARG v(q{id}) VAL={h} {qdir}=1 TD={td:e}");
        let _ = writeln!(s, ".meas tran qs_{id} FIND v(q{id}) AT={:e}", e2() + obs);
        let _ = writeln!(s, ".meas tran ckx_{id} WHEN v(ck)={h} {ckdir}=1 TD={td:e}");
        let _ = writeln!(s, ".meas tran dx1_{id} WHEN v(d{id})={h} CROSS=1 TD={tdd:e}");
        let _ = writeln!(s, ".meas tran dx2_{id} WHEN v(d{id})={h} CROSS=2 TD={tdd:e}");
    }
    let _ = writeln!(s, ".end");
    s
}

/// Names of the copies of a [`deck`].
pub fn copy_ids(trials: usize, refs: bool) -> Vec<String> {
    let mut v: Vec<String> = if refs { vec!["ref1".into(), "ref0".into()] } else { Vec::new() };
    v.extend((0..trials).map(|i| format!("t{i}")));
    v
}

/// Which points a stage searches and where each starts, for a table of `n` x `n` points.
pub struct SeedPlan;

impl SeedPlan {
    /// Stages of the typical corner: (0, 0); the points with no largest slew; the rest.
    pub fn stages(n: usize) -> Vec<Vec<(usize, usize)>> {
        let all: Vec<(usize, usize)> = (0..n).flat_map(|i| (0..n).map(move |j| (i, j))).collect();
        let inner: Vec<(usize, usize)> = all.iter().copied().filter(|&(i, j)| i + 1 < n && j + 1 < n && (i, j) != (0, 0)).collect();
        let outer: Vec<(usize, usize)> = all.iter().copied().filter(|&(i, j)| (i + 1 == n || j + 1 == n) && (i, j) != (0, 0)).collect();
        let mut v = vec![vec![(0, 0)]];
        if !inner.is_empty() {
            v.push(inner);
        }
        if !outer.is_empty() {
            v.push(outer);
        }
        v
    }
    /// Guess of a point's figure from the known ones: the bilinear form through the four points
    /// (0..1) x (0..1) when they are known, else the nearest known point (slews `x`, figures by
    /// (i, j)). Returns (guess, distance in table steps to the nearest known point).
    pub fn guess(known: &HashMap<(usize, usize), f64>, x: &[f64], p: (usize, usize)) -> Option<(f64, f64)> {
        let g = |i: usize, j: usize| known.get(&(i, j)).copied().filter(|v| v.is_finite());
        if let (Some(a), Some(b), Some(cc), Some(dd)) = (g(0, 0), g(1, 0), g(0, 1), g(1, 1)) {
            if x.len() >= 2 {
                let u = (x[p.0] - x[0]) / (x[1] - x[0]);
                let v = (x[p.1] - x[0]) / (x[1] - x[0]);
                let y = a + (b - a) * u + (cc - a) * v + (dd - b - cc + a) * u * v;
                return Some((y, (u - 1.0).max(0.0) + (v - 1.0).max(0.0)));
            }
        }
        known
            .iter()
            .filter(|(_, v)| v.is_finite())
            .min_by_key(|(k, _)| (k.0.abs_diff(p.0) + k.1.abs_diff(p.1), k.0, k.1))
            .map(|(k, v)| (*v, (k.0.abs_diff(p.0) + k.1.abs_diff(p.1)) as f64))
    }
}

/// Half-width of a seeded first round: [`sh::SEED_HALF`] near a known point, wider the further
/// the guess reaches (extrapolated three table steps out it is rougher).
pub fn seed_half(dist: f64) -> f64 {
    sh::SEED_HALF * (1.0 + dist)
}

/// Search work of one (cell, corner, state, slew point).
struct Pt {
    cell: usize,
    corner: usize,
    sens: usize,
    p: (usize, usize),
    dir: PathBuf,
    tref: [f64; 2],
    search: [Search; 4],
    started: bool,
}

/// One table of one cell, corner, data pin, state ("-" plain, "*" the worst over states) and arc:
/// values (ps) by [data slew][clock slew], NaN where no offset passed.
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub cell: String,
    pub corner: String,
    pub pin: String,
    pub state: String,
    pub arc: usize,
    pub v: Vec<Vec<f64>>,
}

pub const TSV_HEADER: &str = "cell\tcorner\tpin\tstate\tarc\tvalues_ps";

/// Totals of a run: ngspice runs, CPU seconds, notes (a search cut off, a failed run).
#[derive(Default, Debug)]
pub struct RunInfo {
    pub runs: usize,
    pub cpu: f64,
    pub notes: Vec<String>,
}

/// One deck to run: a point's trials (and, in its first round, the references).
struct Spec {
    dut: Dut,
    corner: Corner,
    sd: f64,
    sck: f64,
    trials: Vec<(usize, f64)>,
    refs: bool,
    dir: PathBuf,
    name: String,
}

/// Runs the decks in parallel and returns each one's measurements. A deck ngspice cannot finish
/// ("timestep too small" where the ramps of several copies meet: evf_tspcmux_2 ss, a hold copy's ramp
/// start at 4.23 ns) runs again as one deck per copy: the same circuits and method, each copy alone
/// finishes; a copy that fails alone too (at the stop time: evf_c2mosmux_2 ss) runs once more at half
/// the maximum step; if that fails, its trial counts as failed.
fn execute(specs: &[Spec], jobs: usize, c_wire: f64, tstep: f64, info: &mut RunInfo) -> Result<Vec<HashMap<String, f64>>> {
    let mut jobs_v = Vec::new();
    for sp in specs {
        let text = deck(&sp.dut, &sp.corner, sp.sd, sp.sck, &sp.trials, sp.refs, c_wire, tstep, None);
        jobs_v.push(ngspice::own_folder(&sp.dir, &format!("{}.sp", sp.name), &text, &["dut.spice"])?);
    }
    let runs = ngspice::run_parallel(&jobs_v, jobs);
    let mut meas: Vec<HashMap<String, f64>> = Vec::new();
    let mut retry = Vec::new();
    for (sp, run) in specs.iter().zip(&runs) {
        info.runs += 1;
        let m = match run {
            Ok(r) => {
                if r.cpu.is_finite() {
                    info.cpu += r.cpu;
                }
                if !r.ok {
                    for id in copy_ids(sp.trials.len(), sp.refs) {
                        let text = deck(&sp.dut, &sp.corner, sp.sd, sp.sck, &sp.trials, sp.refs, c_wire, tstep, Some(&id));
                        retry.push((meas.len(), ngspice::own_folder(&sp.dir, &format!("{}_{id}.sp", sp.name), &text, &["dut.spice"])?));
                    }
                    HashMap::new()
                } else {
                    ngspice::parse_meas(&r.log)
                }
            }
            Err(e) => {
                info.notes.push(e.clone());
                HashMap::new()
            }
        };
        meas.push(m);
    }
    for pass in 0..2 {
        if retry.is_empty() {
            break;
        }
        let rj: Vec<ngspice::Job> = retry.iter().map(|(_, j)| j.clone()).collect();
        let rr = ngspice::run_parallel(&rj, jobs);
        let mut again = Vec::new();
        for ((mi, job), r) in retry.iter().zip(&rr) {
            info.runs += 1;
            match r {
                Ok(r) => {
                    if r.cpu.is_finite() {
                        info.cpu += r.cpu;
                    }
                    if r.ok {
                        meas[*mi].extend(ngspice::parse_meas(&r.log));
                        continue;
                    }
                    match (pass, std::fs::read_to_string(job.dir.join(&job.deck))) {
                        (0, Ok(text)) => {
                            let half = tstep / 2.0;
                            let text = text.replace(&format!(".tran {tstep:e} "), &format!(".tran {half:e} ")).replace(&format!(" 0 {tstep:e}\n"), &format!(" 0 {half:e}\n"));
                            let stem = job.dir.file_name().and_then(|x| x.to_str()).unwrap_or("copy").to_string();
                            let parent = job.dir.parent().unwrap_or(&job.dir).to_path_buf();
                            again.push((*mi, ngspice::own_folder(&parent, &format!("{stem}_half.sp"), &text, &["dut.spice"])?));
                        }
                        _ => info.notes.push(format!("{}: ngspice failed on a copy alone", job.dir.display())),
                    }
                }
                Err(e) => info.notes.push(e.clone()),
            }
        }
        retry = again;
    }
    Ok(meas)
}

/// The searches of one point (data and clock slew) of one cell, corner and state, as [`rounds`]
/// runs them: the arcs in `search` that are `Some`. Also the arcs whose default search passed at its
/// lowest offset ([`Search::at_lowest`]: an upper bound; the hold of the c2mos and mux cells at large
/// transitions, which the STA-against-transient check cannot confirm), searched again below the
/// default bracket, down to -hi_ext, from [`Search::below`] ([`Probe::below`]), after every other
/// search; their references are measured again in their first round, so that they depend on the
/// bound alone and not on the default search's path.
struct Probe {
    dut: Dut,
    corner: Corner,
    slews: (f64, f64),
    dir: PathBuf,
    search: [Option<Search>; 4],
    tref: [f64; 2],
}

impl Probe {
    fn below(dut: Dut, corner: Corner, slews: (f64, f64), dir: PathBuf, arcs: &[usize]) -> Probe {
        let mut search: [Option<Search>; 4] = Default::default();
        for &a in arcs {
            search[a] = Some(Search::below(-sh::hi_ext(), sh::LO + sh::FINE));
        }
        Probe { dut, corner, slews, dir, search, tref: [f64::NAN; 2] }
    }
}

/// Figure (ps) of a finished search; NaN if it did not finish or nothing passed.
fn figure(s: &Search, tref: [f64; 2], a: usize) -> f64 {
    if !s.clone().next_batch().is_empty() {
        return f64::NAN;
    }
    s.result(ARCS[a].reference(tref)).0 * 1e12
}

/// Rounds of the probes' searches until every one is done (at most [`sh::MAX_ROUNDS`]): per probe and
/// round one deck `<prefix><round>` in its folder with the next trials of its arcs, the references
/// in the first round; all decks of a round run in parallel ([`execute`]).
fn rounds(items: &mut [Probe], prefix: &str, jobs: usize, c_wire: f64, tstep: f64, info: &mut RunInfo) -> Result<()> {
    for round in 0..sh::MAX_ROUNDS {
        let mut specs = Vec::new();
        let mut sj = Vec::new();
        for (k, it) in items.iter_mut().enumerate() {
            let mut trials = Vec::new();
            for a in 0..4 {
                if let Some(s) = it.search[a].as_mut() {
                    for off in s.next_batch() {
                        trials.push((a, off));
                    }
                }
            }
            if trials.is_empty() {
                continue;
            }
            sj.push((k, trials.clone()));
            specs.push(Spec { dut: it.dut.clone(), corner: it.corner.clone(), sd: it.slews.0, sck: it.slews.1, trials, refs: round == 0, dir: it.dir.clone(), name: format!("{prefix}{round}") });
        }
        if specs.is_empty() {
            break;
        }
        let meas = execute(&specs, jobs, c_wire, tstep, info)?;
        for ((k, trials), m) in sj.into_iter().zip(meas) {
            let it = &mut items[k];
            if round == 0 {
                it.tref = sh::refs(&m);
                for a in 0..4 {
                    if let Some(s) = it.search[a].as_mut() {
                        s.lim = sh::push() * ARCS[a].reference(it.tref);
                    }
                }
            }
            for (i, &(a, off)) in trials.iter().enumerate() {
                let t = sh::trial(&m, i, a, it.tref, it.corner.vdd, it.dut.invert);
                if let Some(s) = it.search[a].as_mut() {
                    s.update(off, t);
                }
            }
        }
    }
    Ok(())
}

/// Runs the tables of `cells` at `corners` (in order: a corner named "ss" after "tt" starts from
/// the typical corner's figures x [`sh::SLOW_RATIO`]).
/// `points`: the first so many transitions of [`slews`] (1: the smallest alone, as the reports'
/// flop + kit gate benches need).
pub fn run(pex: &Path, out: &Path, cells: &[String], corners: &[Corner], points: usize, jobs: usize, c_wire: f64, tstep: f64) -> Result<(Vec<Table>, RunInfo)> {
    let mut x = slews();
    if points == 0 || points > x.len() {
        return Err(format!("--points {points}: 1 to {}", x.len()));
    }
    x.truncate(points);
    run_at(pex, out, cells, corners, x, jobs, c_wire, tstep)
}

/// [`run`] at the transition points `x` (s, increasing, at most the tables' largest): the same searches at
/// points of a study between the tables' indices (charz-lib constraints --slews).
#[allow(clippy::too_many_arguments)]
pub fn run_at(pex: &Path, out: &Path, cells: &[String], corners: &[Corner], x: Vec<f64>, jobs: usize, c_wire: f64, tstep: f64) -> Result<(Vec<Table>, RunInfo)> {
    if x.is_empty() || x.windows(2).any(|w| w[1] <= w[0]) || x[0] <= 0.0 || *x.last().unwrap() > *slews().last().unwrap() * (1.0 + 1e-9) {
        return Err(format!("transition points {x:?}: increasing, above 0 and at most the tables' largest"));
    }
    std::fs::create_dir_all(out).map_err(|e| format!("{}: {e}", out.display()))?;
    let out = std::fs::canonicalize(out).map_err(|e| e.to_string())?;
    let n = x.len();
    let mut duts: Vec<(Dut, Vec<Sens>)> = Vec::new();
    for cell in cells {
        let d = measure::load_dut(pex, cell)?;
        let ss = measure::sensitizations(&d);
        duts.push((d, ss));
    }
    let mut info = RunInfo::default();
    let mut pts: Vec<Pt> = Vec::new();
    for (ci, c) in corners.iter().enumerate() {
        for (k, (d, ss)) in duts.iter().enumerate() {
            for si in 0..ss.len() {
                for i in 0..n {
                    for j in 0..n {
                        let dir = out.join(&d.cell).join(&c.name).join(format!("s{si}_{i}{j}"));
                        std::fs::create_dir_all(&dir).map_err(|e| format!("{}: {e}", dir.display()))?;
                        std::fs::write(dir.join("dut.spice"), &d.text).map_err(|e| format!("{}: {e}", dir.display()))?;
                        pts.push(Pt { cell: k, corner: ci, sens: si, p: (i, j), dir, tref: [f64::NAN; 2], search: Default::default(), started: false });
                    }
                }
            }
        }
    }
    // the result offset of a finished point's arc (for seeding)
    let offset = |p: &Pt, a: usize| p.search[a].result_offset(ARCS[a].reference(p.tref));
    let find = |pts: &[Pt], cell: usize, corner: usize, sens: usize, q: (usize, usize)| pts.iter().position(|p| p.cell == cell && p.corner == corner && p.sens == sens && p.p == q);
    for (ci, c) in corners.iter().enumerate() {
        let twin = corners.iter().position(|k| k.name == "tt").filter(|&t| t < ci && c.name == "ss");
        let stages = if twin.is_some() { vec![(0..n).flat_map(|i| (0..n).map(move |j| (i, j))).collect()] } else { SeedPlan::stages(n) };
        for (st, stage) in stages.iter().enumerate() {
            // seed this stage's points
            for k in 0..pts.len() {
                if pts[k].corner != ci || !stage.contains(&pts[k].p) {
                    continue;
                }
                let (cell, sens, p) = (pts[k].cell, pts[k].sens, pts[k].p);
                let mut seeds = [None; 4];
                for a in 0..4 {
                    if let Some(t) = twin {
                        if let Some(q) = find(&pts, cell, t, sens, p) {
                            let o = offset(&pts[q], a);
                            seeds[a] = o.is_finite().then(|| (sh::SLOW_RATIO * o, sh::SEED_HALF));
                        }
                    } else if st > 0 {
                        let mut known = HashMap::new();
                        for q in &pts {
                            if q.cell == cell && q.corner == ci && q.sens == sens && q.started && !stage.contains(&q.p) {
                                known.insert(q.p, offset(q, a));
                            }
                        }
                        seeds[a] = SeedPlan::guess(&known, &x, p).map(|(g, dist)| (g, seed_half(dist)));
                    }
                }
                for a in 0..4 {
                    pts[k].search[a] = match seeds[a] {
                        Some((g, h)) => Search::seeded(g, h),
                        None => Search::default(),
                    };
                }
                pts[k].started = true;
            }
            // this stage's points as probes of the shared round loop (their searches moved there and back)
            let ks: Vec<usize> = (0..pts.len()).filter(|&k| pts[k].corner == ci && stage.contains(&pts[k].p)).collect();
            let mut probes: Vec<Probe> = ks
                .iter()
                .map(|&k| {
                    let pt = &mut pts[k];
                    let (d, ss) = &duts[pt.cell];
                    Probe {
                        dut: measure::with_sens(d, &ss[pt.sens]),
                        corner: c.clone(),
                        slews: (x[pt.p.0], x[pt.p.1]),
                        dir: pt.dir.clone(),
                        search: std::array::from_fn(|a| Some(std::mem::take(&mut pt.search[a]))),
                        tref: [f64::NAN; 2],
                    }
                })
                .collect();
            rounds(&mut probes, "r", jobs, c_wire, tstep, &mut info)?;
            for (&k, pr) in ks.iter().zip(probes) {
                pts[k].tref = pr.tref;
                for (a, sr) in pr.search.into_iter().enumerate() {
                    pts[k].search[a] = sr.unwrap_or_default();
                }
            }
        }
    }
    // searches that passed at the lowest offset of the default bracket search again below it
    let mut items = Vec::new();
    let mut owners = Vec::new();
    for (k, pt) in pts.iter().enumerate() {
        let arcs: Vec<usize> = (0..4).filter(|&a| pt.search[a].at_lowest()).collect();
        if arcs.is_empty() {
            continue;
        }
        let (d, ss) = &duts[pt.cell];
        items.push(Probe::below(measure::with_sens(d, &ss[pt.sens]), corners[pt.corner].clone(), (x[pt.p.0], x[pt.p.1]), pt.dir.clone(), &arcs));
        owners.push(k);
    }
    rounds(&mut items, "b", jobs, c_wire, tstep, &mut info)?;
    let mut lowered: HashMap<(usize, usize), f64> = HashMap::new();
    for (it, k) in items.iter().zip(&owners) {
        for a in 0..4 {
            if let Some(s) = &it.search[a] {
                lowered.insert((*k, a), figure(s, it.tref, a));
            }
        }
    }
    // tables per state, then the worst over states per pin
    let mut tabs: Vec<Table> = Vec::new();
    for (ci, c) in corners.iter().enumerate() {
        for (k, (d, ss)) in duts.iter().enumerate() {
            let mut pins: Vec<String> = Vec::new();
            for (si, sens) in ss.iter().enumerate() {
                for a in 0..4 {
                    let mut v = vec![vec![f64::NAN; n]; n];
                    for (pk, pt) in pts.iter().enumerate().filter(|(_, p)| p.cell == k && p.corner == ci && p.sens == si) {
                        if let Some(y) = lowered.get(&(pk, a)) {
                            v[pt.p.0][pt.p.1] = *y;
                            continue;
                        }
                        let s = &pt.search[a];
                        let (r, _) = s.result(ARCS[a].reference(pt.tref));
                        if !s.clone().next_batch().is_empty() {
                            info.notes.push(format!("{} {} {} [{}] {} at ({}, {}): search not finished in {} rounds", d.cell, c.name, sens.pin, sens.state, ARCS[a].name, pt.p.0, pt.p.1, sh::MAX_ROUNDS));
                            continue;
                        }
                        v[pt.p.0][pt.p.1] = r * 1e12;
                    }
                    let state = if sens.state.is_empty() { "-".to_string() } else { sens.state.clone() };
                    tabs.push(Table { cell: d.cell.clone(), corner: c.name.clone(), pin: sens.pin.clone(), state, arc: a, v });
                }
                if !pins.contains(&sens.pin) {
                    pins.push(sens.pin.clone());
                }
            }
            for pin in pins {
                for a in 0..4 {
                    let v = worst_of(&tabs, &d.cell, &c.name, &pin, a, n);
                    tabs.push(Table { cell: d.cell.clone(), corner: c.name.clone(), pin: pin.clone(), state: "*".into(), arc: a, v });
                }
            }
        }
    }
    Ok((tabs, info))
}

/// The worst-over-states table of `cell`, `corner`, `pin` and `arc` from its per-state tables in
/// `tabs` ([`worst`], `n` x `n`).
fn worst_of(tabs: &[Table], cell: &str, corner: &str, pin: &str, arc: usize, n: usize) -> Vec<Vec<f64>> {
    let states: Vec<&Table> = tabs.iter().filter(|t| t.cell == cell && t.corner == corner && t.pin == pin && t.arc == arc && t.state != "*").collect();
    worst(&states, n)
}

/// Entry-wise worst (largest) over the states; a state with no passing offset makes the entry NaN.
pub fn worst(states: &[&Table], n: usize) -> Vec<Vec<f64>> {
    let mut w = vec![vec![f64::NEG_INFINITY; n]; n];
    for t in states {
        for i in 0..n {
            for j in 0..n {
                let x = t.v.get(i).and_then(|r| r.get(j)).copied().unwrap_or(f64::NAN);
                w[i][j] = if w[i][j].is_nan() || x.is_nan() { f64::NAN } else { w[i][j].max(x) };
            }
        }
    }
    if states.is_empty() {
        return vec![vec![f64::NAN; n]; n];
    }
    w
}

fn fmt_v(v: &[Vec<f64>]) -> String {
    v.iter().map(|r| r.iter().map(|x| if x.is_finite() { format!("{x:.1}") } else { "nan".into() }).collect::<Vec<_>>().join(",")).collect::<Vec<_>>().join(";")
}

/// Writes the tables (whole file under a temporary name, then renamed).
pub fn write_tsv(p: &Path, tabs: &[Table]) -> Result<()> {
    let mut s = String::from(TSV_HEADER);
    s.push('\n');
    for t in tabs {
        let _ = writeln!(s, "{}\t{}\t{}\t{}\t{}\t{}", t.cell, t.corner, t.pin, t.state, ARCS[t.arc].name, fmt_v(&t.v));
    }
    let tmp = p.with_extension("tsv.tmp");
    std::fs::write(&tmp, s).map_err(|e| format!("{}: {e}", tmp.display()))?;
    std::fs::rename(&tmp, p).map_err(|e| format!("{}: {e}", p.display()))
}

/// Reads a file written by [`write_tsv`]; errors name the file and line.
pub fn read_tsv(p: &Path) -> Result<Vec<Table>> {
    let text = std::fs::read_to_string(p).map_err(|e| format!("{}: {e}", p.display()))?;
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, h)) if h == TSV_HEADER => {}
        _ => return Err(format!("{}:1: header is not `{}`", p.display(), TSV_HEADER.replace('\t', " "))),
    }
    let mut v = Vec::new();
    for (ln, l) in lines {
        if l.trim().is_empty() {
            continue;
        }
        let f: Vec<&str> = l.split('\t').collect();
        let at = |m: &str| format!("{}:{}: {m}", p.display(), ln + 1);
        if f.len() != 6 {
            return Err(at(&format!("{} fields, 6 expected", f.len())));
        }
        let arc = ARCS.iter().position(|a| a.name == f[4]).ok_or_else(|| at(&format!("unknown arc `{}`", f[4])))?;
        let mut rows = Vec::new();
        for r in f[5].split(';') {
            let mut row = Vec::new();
            for x in r.split(',') {
                let y: f64 = x.trim().parse().map_err(|_| at(&format!("`{x}` is not a number")))?;
                row.push(y);
            }
            rows.push(row);
        }
        let n = rows.len();
        if rows.iter().any(|r| r.len() != n) {
            return Err(at("the values are not a square table"));
        }
        v.push(Table { cell: f[0].into(), corner: f[1].into(), pin: f[2].into(), state: f[3].into(), arc, v: rows });
    }
    Ok(v)
}

/// The part of a cell's tables at one or every corner that STA may use: per data pin the largest
/// data slew index and for the clock the largest clock slew index such that every entry of every
/// table (every arc and corner, the worst over states) up to them passed. Returns (clock index,
/// [(pin, data index)]), the choice that keeps the most entries (the larger clock range on a tie);
/// None when even the smallest slews have an entry with no passing offset.
pub fn usable(tabs: &[&Table], pins: &[String]) -> Option<(usize, Vec<(String, usize)>)> {
    let n = tabs.iter().map(|t| t.v.len()).max()?;
    let ok = |pin: &str, i: usize, j: usize| tabs.iter().filter(|t| t.pin == pin && t.state == "*").all(|t| (0..=i).all(|a| (0..=j).all(|b| t.v[a][b].is_finite())));
    let mut best: Option<(usize, usize, Vec<(String, usize)>)> = None;
    for j in (0..n).rev() {
        let mut per = Vec::new();
        for p in pins {
            match (0..n).rev().find(|&i| ok(p, i, j)) {
                Some(i) => per.push((p.clone(), i)),
                None => break,
            }
        }
        if per.len() != pins.len() {
            continue;
        }
        let kept: usize = per.iter().map(|(_, i)| (i + 1) * (j + 1)).sum();
        if best.as_ref().map_or(true, |b| kept > b.0) {
            best = Some((kept, j, per));
        }
    }
    best.map(|(_, j, per)| (j, per))
}

/// A cell's usable setup/hold tables over every corner of `tabs` ([`usable`]): Ok(None) when the
/// file has no table of the cell, Err(why) when even the smallest transitions have an entry with no
/// passing offset (the pins and arcs named).
pub fn cell_usable(tabs: &[Table], cell: &str) -> Result<Option<(usize, Vec<(String, usize)>)>> {
    let mine: Vec<&Table> = tabs.iter().filter(|t| t.cell == cell && t.state == "*").collect();
    if mine.is_empty() {
        return Ok(None);
    }
    let mut pins: Vec<String> = Vec::new();
    for t in &mine {
        if !pins.contains(&t.pin) {
            pins.push(t.pin.clone());
        }
    }
    usable(&mine, &pins).map(Some).ok_or_else(|| {
        let bad: Vec<String> = mine.iter().filter(|t| !t.v[0][0].is_finite()).map(|t| format!("{} {} at {}", t.pin, ARCS[t.arc].name, t.corner)).collect();
        format!("no passing offset at the smallest transitions for {}", bad.join(", "))
    })
}

/// The tables of `cell` at `corner` cut to the usable part `u` (see [`cell_usable`]), in ns, per
/// data pin in the order of the file: [setup rise, setup fall, hold rise, hold fall].
pub fn cut(tabs: &[Table], cell: &str, corner: &str, u: &(usize, Vec<(String, usize)>)) -> Result<Vec<(String, [Vec<Vec<f64>>; 4])>> {
    let mut v = Vec::new();
    for (pin, imax) in &u.1 {
        let mut four: [Vec<Vec<f64>>; 4] = Default::default();
        for (a, slot) in four.iter_mut().enumerate() {
            let t = tabs
                .iter()
                .find(|t| t.cell == cell && t.corner == corner && &t.pin == pin && t.state == "*" && t.arc == a)
                .ok_or_else(|| format!("{cell} {corner}: no {} table of pin {pin}", ARCS[a].name))?;
            *slot = t.v[..=*imax].iter().map(|r| r[..=u.0].iter().map(|x| x * 1e-3).collect()).collect();
        }
        v.push((pin.clone(), four));
    }
    Ok(v)
}

/// Datasheet lines of a cell's Liberty setup/hold tables: per corner the largest setup and hold
/// entries (pin, edge and the transitions where they lie), and the transitions STA may use
/// ([`cell_usable`]); empty when the file has no table of the cell.
pub fn datasheet_lines(tabs: &[Table], cell: &str, in_liberty: bool) -> String {
    let x: Vec<f64> = crate::liberty::slews();
    let mut s = String::new();
    let u = match cell_usable(tabs, cell) {
        Ok(None) => return s,
        Ok(Some(u)) => Some(u),
        Err(why) => {
            let _ = writeln!(s, "\nSetup/hold tables: none usable ({why}).");
            None
        }
    };
    let mut corners: Vec<&str> = Vec::new();
    for t in tabs.iter().filter(|t| t.cell == cell) {
        if !corners.contains(&t.corner.as_str()) {
            corners.push(&t.corner);
        }
    }
    let n = x.len();
    if let Some(u) = &u {
        let lim: Vec<String> = u.1.iter().map(|(p, i)| format!("{p} {} ns", x[*i])).collect();
        let cut = u.0 + 1 < n || u.1.iter().any(|(_, i)| i + 1 < n);
        let _ = writeln!(
            s,
            "\nSetup/hold tables{} (data x clock pin transition {} .. {} ns, ideal ramps, worst over the states of the other inputs): \
{} CK {} ns, {}{}.",
            if in_liberty { " in the Liberty" } else { " (the Liberty files leave the cell out)" },
            x[0],
            x[n - 1],
            if in_liberty { "max_transition" } else { "usable up to" },
            x[u.0],
            lim.join(", "),
            if cut { format!(" (**shortened**: at a larger transition some entry has no passing offset up to {} ns)", sh::hi_ext() * 1e9) } else { String::new() }
        );
        for c in &corners {
            let mut line = Vec::new();
            for setup in [true, false] {
                let mut best: Option<(f64, String)> = None;
                for t in tabs.iter().filter(|t| t.cell == cell && &t.corner == c && t.state == "*" && ARCS[t.arc].setup == setup) {
                    let Some((_, imax)) = u.1.iter().find(|(p, _)| *p == t.pin) else { continue };
                    for i in 0..=*imax {
                        for j in 0..=u.0 {
                            let v = t.v[i][j];
                            if v.is_finite() && best.as_ref().map_or(true, |b| v > b.0) {
                                best = Some((v, format!("{} {} at data {} / CK {} ns", t.pin, if ARCS[t.arc].edge == 1 { "rise" } else { "fall" }, x[i], x[j])));
                            }
                        }
                    }
                }
                if let Some((v, at)) = best {
                    line.push(format!("{} up to {v:.1} ps ({at})", if setup { "setup" } else { "hold" }));
                }
            }
            let _ = writeln!(s, "{} {c}: {}.", if in_liberty { "Liberty" } else { "Tables" }, line.join(", "));
        }
    }
    s
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tab(pin: &str, arc: usize, v: Vec<Vec<f64>>) -> Table {
        Table { cell: "c".into(), corner: "tt".into(), pin: pin.into(), state: "*".into(), arc, v }
    }

    #[test]
    fn ramps_cross_50_percent_at_the_event() {
        // a 0.6 ns Liberty slew (20-80 %) is a 1 ns ramp centred on the event
        let p = pin_points(0, &[(2e-9, 1)], 0.6e-9, 1.2);
        assert_eq!(p.len(), 3);
        assert!((p[1].0 - 1.5e-9).abs() < 1e-18 && (p[2].0 - 2.5e-9).abs() < 1e-18, "{p:?}");
        assert_eq!((p[1].1, p[2].1), (0.0, 1.2));
    }

    #[test]
    fn study_points_refused_out_of_order_or_range() {
        // nothing is written or simulated for a bad list: the check comes before the output folder
        let p = Path::new("/nonexistent-evalflop-study");
        let top = *slews().last().unwrap();
        for x in [vec![], vec![0.4e-9, 0.1e-9], vec![0.1e-9, 0.1e-9], vec![-0.1e-9], vec![top * 1.01]] {
            let e = run_at(p, p, &[], &[], x.clone(), 1, 0.0, 0.0).unwrap_err();
            assert!(e.contains("transition points"), "{x:?}: {e}");
        }
    }

    #[test]
    fn the_largest_ramp_fits_the_bench() {
        // the first ramp starts after time 0, consecutive clock ramps do not overlap, and the early
        // D change (50 %) lies midway between e1 and the inactive edge at e1 + T/2
        let r = ramp_of(*slews().last().unwrap());
        assert!(first_edge() - r / 2.0 > 0.0);
        assert!(period() / 2.0 > r);
        assert!((e2() - d_early() - first_edge() - period() / 4.0).abs() < 1e-15);
    }

    #[test]
    fn stages_cover_every_point_once() {
        let st = SeedPlan::stages(3);
        let mut all: Vec<(usize, usize)> = st.concat();
        all.sort();
        all.dedup();
        assert_eq!(all.len(), 9);
        assert_eq!(st.iter().map(|s| s.len()).sum::<usize>(), 9);
        assert_eq!(st[0], vec![(0, 0)]);
        assert_eq!(st[1], vec![(0, 1), (1, 0), (1, 1)]);
    }

    #[test]
    fn bilinear_guess_is_exact_on_a_bilinear_surface() {
        let x = [0.0186e-9, 0.174e-9, 0.6408e-9];
        let f = |i: usize, j: usize| 40e-12 + 0.3 * x[i] - 0.1 * x[j] + 1e8 * x[i] * x[j];
        let mut k = HashMap::new();
        for (i, j) in [(0, 0), (1, 0), (0, 1), (1, 1)] {
            k.insert((i, j), f(i, j));
        }
        for p in [(2, 0), (0, 2), (2, 2), (2, 1)] {
            let (g, d) = SeedPlan::guess(&k, &x, p).unwrap();
            assert!((g - f(p.0, p.1)).abs() < 1e-15, "{p:?}");
            assert!(d > 0.0);
        }
        // only (0, 0) known: its value, one or two steps away
        let mut k = HashMap::new();
        k.insert((0, 0), 5e-12);
        assert_eq!(SeedPlan::guess(&k, &x, (1, 1)), Some((5e-12, 2.0)));
        assert_eq!(SeedPlan::guess(&HashMap::new(), &x, (1, 1)), None);
    }

    #[test]
    fn worst_over_states_and_unknown_entries() {
        let a = tab("D", 0, vec![vec![1.0, 2.0], vec![3.0, f64::NAN]]);
        let b = tab("D", 0, vec![vec![0.5, 4.0], vec![2.0, 1.0]]);
        let w = worst(&[&a, &b], 2);
        assert_eq!((w[0][0], w[0][1], w[1][0]), (1.0, 4.0, 3.0));
        assert!(w[1][1].is_nan());
    }

    #[test]
    fn usable_part_of_a_table() {
        let nan = f64::NAN;
        let full = vec![vec![1.0; 3]; 3];
        // everything passes: the whole table
        let t = tab("D", 0, full.clone());
        assert_eq!(usable(&[&t], &["D".into()]), Some((2, vec![("D".into(), 2)])));
        // the largest clock slew fails in every row: the clock range stops one point short
        let mut v = full.clone();
        for r in v.iter_mut() {
            r[2] = nan;
        }
        let t = tab("D", 1, v);
        assert_eq!(usable(&[&t], &["D".into()]), Some((1, vec![("D".into(), 2)])));
        // only the (largest, largest) corner fails: 3 x 2 or 2 x 3 keep 6 entries, the clock
        // range is kept
        let mut v = full.clone();
        v[2][2] = nan;
        let t = tab("D", 2, v);
        assert_eq!(usable(&[&t], &["D".into()]), Some((2, vec![("D".into(), 1)])));
        // the smallest slews fail: nothing usable
        let mut v = full;
        v[0][0] = nan;
        let t = tab("D", 3, v);
        assert_eq!(usable(&[&t], &["D".into()]), None);
    }

    #[test]
    fn tsv_round_trip_and_errors() {
        let dir = std::env::temp_dir().join(format!("evf-constraint-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let p = dir.join("c.tsv");
        let t = vec![Table { cell: "evf_tspc_1".into(), corner: "tt".into(), pin: "D".into(), state: "-".into(), arc: 1, v: vec![vec![1.5, f64::NAN], vec![-2.0, 3.0]] }];
        write_tsv(&p, &t).unwrap();
        let r = read_tsv(&p).unwrap();
        assert_eq!(r[0].v[0][0], 1.5);
        assert!(r[0].v[0][1].is_nan());
        assert_eq!((r[0].arc, r[0].state.as_str()), (1, "-"));
        std::fs::write(&p, format!("{TSV_HEADER}\nc\ttt\tD\t-\tsetup up\t1,2;3,4\n")).unwrap();
        let e = read_tsv(&p).unwrap_err();
        assert!(e.contains("c.tsv:2") && e.contains("unknown arc"), "{e}");
        std::fs::write(&p, format!("{TSV_HEADER}\nc\ttt\tD\t-\tsetup rise\t1,2;3\n")).unwrap();
        assert!(read_tsv(&p).unwrap_err().contains("square"));
        std::fs::remove_dir_all(&dir).unwrap();
    }
}
