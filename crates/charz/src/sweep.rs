//! Sizing sweep and comparison at equal clock-to-Q (issue 6).
//!
//! 1. `variants`: every flop topology's hand-written CDL is scaled by a set of factors: every
//!    device width W of the cell times the same factor (ratioed blocks keep their ratios), rounded
//!    to the 0.005 um grid, and not below 0.30 um where the original is at least 0.30 um (not below
//!    the original where it is narrower). Variant `<cell>_x<100*f>` (e.g. `evf_tspc_1_x140`), written
//!    under build/sweep/cdl; the layout generator turns wide devices into fingers.
//! 2. Layout (`evalflop cells`) and Magic extraction happen in mk/sweep.mk.
//! 3. `run`: the PRBS7 energy + clock-to-Q deck of crate::measure (same bench, same load, same
//!    stimulus) at tt for every variant and for the kit anchor flop(s), decks in parallel.
//! 4. `report`: per topology the energy-delay points; the lower (Pareto) envelope of the functional
//!    points; energy interpolated linearly on it at a common target clock-to-Q; winner = the lowest
//!    interpolated energy. reports/sweep.md and an SVG plot (turned into PNG by mk/sweep.mk).
use crate::measure::{self, CellResult, Options};
use crate::ngspice::{self, Job};
use crate::{Corner, Result};
use std::fmt::Write as _;
use std::path::Path;

pub const DEFAULT_FACTORS: [f64; 7] = [0.5, 0.6, 0.7, 0.85, 1.0, 1.4, 2.0];

/// Width floor (nm) for devices whose original width is at least this.
pub const W_FLOOR_NM: i64 = 300;
pub const GRID_NM: i64 = 5;

fn wr(p: &Path, t: &str) -> Result<()> {
    if let Some(d) = p.parent() {
        std::fs::create_dir_all(d).map_err(|e| format!("{}: {e}", d.display()))?;
    }
    std::fs::write(p, t).map_err(|e| format!("{}: {e}", p.display()))
}

pub fn variant_name(cell: &str, f: f64) -> String {
    format!("{cell}_x{:03}", (f * 100.0).round() as i64)
}

/// Parses a width token value ("0.84u", "840n", "0.84e-6") into nm.
fn parse_w_nm(v: &str) -> Option<i64> {
    let v = v.to_ascii_lowercase();
    let (num, mul) = if let Some(x) = v.strip_suffix('u') {
        (x.to_string(), 1000.0)
    } else if let Some(x) = v.strip_suffix('n') {
        (x.to_string(), 1.0)
    } else {
        (v.clone(), 1e9)
    };
    num.parse::<f64>().ok().map(|x| (x * mul).round() as i64)
}

/// Scaled width (nm) on the grid with the floor rule.
pub fn scale_w(w_nm: i64, f: f64) -> i64 {
    let mut w = ((w_nm as f64 * f / GRID_NM as f64).round() as i64) * GRID_NM;
    let floor = if w_nm >= W_FLOOR_NM { W_FLOOR_NM } else { w_nm };
    if w < floor {
        w = floor;
    }
    w
}

/// Scales every MOSFET width of the subcircuit `cell` in `text` by `f`; returns the variant CDL
/// and the number of devices held at the width floor.
pub fn scale_cdl(text: &str, cell: &str, f: f64) -> Result<(String, usize)> {
    let name = variant_name(cell, f);
    let mut out = String::new();
    let mut clamped = 0;
    let mut found = false;
    let _ = writeln!(out, "* {name}: {cell} with every device width x{f} (evalflop sweep, generated; 0.005 um grid, floor 0.30 um)");
    for l in text.lines() {
        let t = l.trim_start();
        let up = t.to_ascii_uppercase();
        if up.starts_with(".SUBCKT") {
            let mut tok: Vec<&str> = t.split_whitespace().collect();
            if tok.len() < 2 || tok[1] != cell {
                return Err(format!("{cell}: unexpected subcircuit line {t}"));
            }
            found = true;
            tok[1] = &name;
            out.push_str(&tok.join(" "));
        } else if up.starts_with('M') {
            let mut tok: Vec<String> = t.split_whitespace().map(|s| s.to_string()).collect();
            let mut seen = false;
            for tk in tok.iter_mut() {
                if let Some(v) = tk.strip_prefix("w=").or_else(|| tk.strip_prefix("W=")) {
                    let w = parse_w_nm(v).ok_or(format!("{cell}: bad width {tk}"))?;
                    let n = scale_w(w, f);
                    if ((w as f64 * f / GRID_NM as f64).round() as i64) * GRID_NM < n {
                        clamped += 1;
                    }
                    *tk = format!("w={}u", fmt_um(n));
                    seen = true;
                }
            }
            if !seen {
                return Err(format!("{cell}: device without w= : {t}"));
            }
            out.push_str(&tok.join(" "));
        } else {
            out.push_str(l);
        }
        out.push('\n');
    }
    if !found {
        return Err(format!("{cell}: no .SUBCKT"));
    }
    Ok((out, clamped))
}

fn fnum(x: f64, d: usize) -> String {
    if x.is_finite() { format!("{x:.d$}") } else { "-".into() }
}

fn fmt_um(nm: i64) -> String {
    let s = format!("{:.3}", nm as f64 / 1000.0);
    let s = s.trim_end_matches('0').trim_end_matches('.');
    s.to_string()
}

/// Writes `<out>/<variant>.cdl` for every cell and factor; returns (variant, clamped devices).
pub fn write_variants(cdl_dir: &Path, out: &Path, cells: &[String], factors: &[f64]) -> Result<Vec<(String, usize)>> {
    let mut v = Vec::new();
    for c in cells {
        let p = cdl_dir.join(format!("{c}.cdl"));
        let text = std::fs::read_to_string(&p).map_err(|e| format!("{}: {e}", p.display()))?;
        for &f in factors {
            let (t, k) = scale_cdl(&text, c, f)?;
            let name = variant_name(c, f);
            wr(&out.join(format!("{name}.cdl")), &t)?;
            v.push((name, k));
        }
    }
    Ok(v)
}

/// One measured point.
#[derive(Clone, Debug)]
pub struct Point {
    pub topo: String,
    pub factor: f64,
    pub cell: String,
    pub area: f64,
    pub clamped: usize,
    pub r: CellResult,
}

impl Point {
    pub fn tcq(&self) -> f64 {
        0.5 * (self.r.tcq_r + self.r.tcq_f)
    }
    pub fn functional(&self) -> bool {
        self.r.mismatches == 0 && self.tcq().is_finite() && self.r.e_prbs.is_finite()
    }
}

/// Splits "evf_tspc_1_x140" into ("evf_tspc_1", 1.4); kit cells give (cell, NaN).
pub fn split_variant(cell: &str) -> (String, f64) {
    if let Some((base, x)) = cell.rsplit_once("_x") {
        if let Ok(n) = x.parse::<f64>() {
            return (base.to_string(), n / 100.0);
        }
    }
    (cell.to_string(), f64::NAN)
}

/// Runs the PRBS7 energy + clock-to-Q deck at tt for every cell (netlists `<pex_dir>/<cell>.spice`,
/// kit anchors from `kit_pex_dir`), all decks in parallel, one ngspice per job slot.
pub fn run(cells: &[String], kit: &[String], pex_dir: &Path, kit_pex_dir: &Path, out: &Path, jobs: usize) -> Result<Vec<CellResult>> {
    std::fs::create_dir_all(out).map_err(|e| e.to_string())?;
    let out = std::fs::canonicalize(out).map_err(|e| e.to_string())?;
    let c = Corner::typ();
    let o = Options { jobs, ..Default::default() };
    let mut res = Vec::new();
    let mut js = Vec::new();
    let mut idx = Vec::new();
    for (cell, dir) in cells.iter().map(|x| (x, pex_dir)).chain(kit.iter().map(|x| (x, kit_pex_dir))) {
        let mut r = CellResult { cell: cell.clone(), corner: c.name.clone(), ..Default::default() };
        for x in [&mut r.e_prbs, &mut r.e_0, &mut r.e_100, &mut r.e_dut, &mut r.e_dpin, &mut r.e_ckpin, &mut r.tcq_r, &mut r.tcq_f, &mut r.ck_slew, &mut r.f_toggle] {
            *x = f64::NAN;
        }
        r.sh = [f64::NAN; 4];
        r.mismatches = usize::MAX;
        match measure::load_dut(dir, cell) {
            Err(e) => {
                r.note = if dir.join(format!("{cell}.spice")).exists() { e } else { "no extracted netlist (layout or extraction failed: see build/sweep/layout.log)".into() }
            }
            Ok(d) => {
                let rd = out.join(cell);
                ngspice::prepare_dir(&rd)?;
                wr(&rd.join("dut.spice"), &d.text)?;
                wr(&rd.join("energy.sp"), &measure::energy_deck(&d, &c, &o))?;
                js.push(Job { dir: rd, deck: "energy.sp".into() });
                idx.push(res.len());
            }
        }
        res.push(r);
    }
    let runs = ngspice::run_parallel(&js, jobs);
    for (k, run) in runs.into_iter().enumerate() {
        let r = &mut res[idx[k]];
        match run {
            Ok(x) => {
                r.sim_s = x.seconds;
                r.runs = 1;
                if !x.ok {
                    r.note.push_str("ngspice failed; ");
                }
                let m = ngspice::parse_meas(&x.log);
                measure::energy_results(r, &m, &c, &o);
            }
            Err(e) => r.note.push_str(&format!("{e}; ")),
        }
        r.note = r.note.trim_end_matches([';', ' ']).to_string();
    }
    Ok(res)
}

/// Lower envelope of the functional points: sorted by clock-to-Q, each point kept only if its
/// energy is below every faster point's (a slower point that costs more is never the best choice).
pub fn envelope(pts: &[&Point]) -> Vec<(f64, f64)> {
    let mut v: Vec<(f64, f64)> = pts.iter().filter(|p| p.functional()).map(|p| (p.tcq(), p.r.e_prbs)).collect();
    v.sort_by(|a, b| a.0.partial_cmp(&b.0).unwrap());
    let mut env: Vec<(f64, f64)> = Vec::new();
    for p in v {
        if env.last().map_or(true, |l| p.1 < l.1) {
            env.push(p);
        }
    }
    env
}

#[derive(Clone, Debug, PartialEq)]
pub enum AtTarget {
    /// Interpolated energy (fJ) between two envelope points (or exactly at one).
    Interp(f64),
    /// Fastest functional point is slower than the target.
    TooSlow(f64),
    /// Every point is faster than the target: energy at the target is at most the slowest point's
    /// (downsizing further would lower it); the sweep does not reach down to the target.
    AllFaster(f64),
    NoPoint,
}

pub fn at_target(env: &[(f64, f64)], t: f64) -> AtTarget {
    if env.is_empty() {
        return AtTarget::NoPoint;
    }
    if env[0].0 > t {
        return AtTarget::TooSlow(env[0].0);
    }
    let last = env[env.len() - 1];
    if last.0 < t {
        return AtTarget::AllFaster(last.1);
    }
    for w in env.windows(2) {
        let (a, b) = (w[0], w[1]);
        if a.0 <= t && t <= b.0 {
            let u = if b.0 > a.0 { (t - a.0) / (b.0 - a.0) } else { 0.0 };
            return AtTarget::Interp(a.1 + u * (b.1 - a.1));
        }
    }
    AtTarget::Interp(env[0].1)
}

/// Reads `cell\t...\tarea_um2` from an `evalflop cells` table.
pub fn read_areas(p: &Path) -> std::collections::HashMap<String, f64> {
    let mut m = std::collections::HashMap::new();
    if let Ok(t) = std::fs::read_to_string(p) {
        for l in t.lines().skip(1) {
            let f: Vec<&str> = l.split('\t').collect();
            if f.len() >= 4 {
                if let Ok(a) = f[3].parse() {
                    m.insert(f[0].to_string(), a);
                }
            }
        }
    }
    m
}

pub struct Report {
    pub md: String,
    pub svg: String,
}

/// Builds reports/sweep.md and the SVG plot. `kit_anchor` = the kit flop whose clock-to-Q is the
/// target. `wall` = a line on run times (not part of the deterministic text if empty).
pub fn report(rs: &[CellResult], areas: &std::collections::HashMap<String, f64>, clamped: &std::collections::HashMap<String, usize>, kit_anchor: &str, wall: &str) -> Result<Report> {
    let mut pts = Vec::new();
    let mut kit = Vec::new();
    for r in rs {
        let (topo, f) = split_variant(&r.cell);
        let p = Point { topo, factor: f, cell: r.cell.clone(), area: *areas.get(&r.cell).unwrap_or(&f64::NAN), clamped: *clamped.get(&r.cell).unwrap_or(&0), r: r.clone() };
        if f.is_nan() {
            kit.push(p);
        } else {
            pts.push(p);
        }
    }
    let mut topos: Vec<String> = pts.iter().map(|p| p.topo.clone()).collect();
    topos.sort();
    topos.dedup();
    let anchor = kit.iter().find(|p| p.cell == kit_anchor).ok_or(format!("kit anchor {kit_anchor} not measured"))?;
    if !anchor.functional() {
        return Err(format!("kit anchor {kit_anchor} not functional / not measured: {}", anchor.r.note));
    }
    let target = anchor.tcq();
    let mut s = String::new();
    let _ = writeln!(s, "# Sizing sweep: energy per bit at equal clock-to-Q (generated by `make sweep`; do not edit)\n");
    let c = Corner::typ();
    let dl = tech::spec::num("threshold.delay_pct");
    let _ = writeln!(s, "Corner **{}** (`{}`, {:.2} V, {} C), **extracted** netlists (Magic, C-only), the energy bench of `make table` (reports/comparison.md): same drivers, same load (one kit `{}` + {} fF on Q), {} GHz, PRBS7 energy per bit from the 16 four-bit data histories of a de Bruijn run, energy = cell supply + D/CK pin energy; clock-to-Q = mean of rise and fall (CK pin {dl} % to Q {dl} %).\n",
        c.name, c.mos_lib, c.vdd, c.temp_c, measure::load(), tech::spec::num("bench.char.c_wire_ff"), measure::clock_ghz());
    let _ = writeln!(s, "**Sizing**: every device width of a topology's hand-written CDL times the same factor (so ratioed blocks keep their ratios), on the 0.005 um grid, never below 0.30 um where the original is at least 0.30 um (devices held at that floor are counted in the table: they break the uniform scaling slightly); L = 0.13 um unchanged; each variant is laid out by the evalflop generator (wide devices become fingers) and extracted with the same Magic script. Only functional points (no wrong Q sample in the energy run) count.\n");
    let _ = writeln!(s, "**Target clock-to-Q = {target:.1} ps**: the mean clock-to-Q of the kit's `{kit_anchor}` measured in the same bench at the same time (its extraction from the kit GDS). Reason: the library is to replace the kit flop, so a topology is compared at the speed the kit flop gives; the choice does not depend on which topologies happen to be in the sweep.\n");
    let _ = writeln!(s, "**Interpolation**: per topology, the functional points sorted by clock-to-Q; a point is dropped if a faster point has lower energy (the lower energy-delay envelope); energy linearly interpolated on the envelope at the target. A topology whose fastest point is slower than the target *cannot reach* it. A topology whose every point is faster than the target is given the energy of its slowest envelope point as an **upper bound** (≤): the sweep did not reach down to the target, and smaller devices would save energy.\n");
    // points table
    let _ = writeln!(s, "## Sweep points (tt, extracted)\n");
    let _ = writeln!(s, "| topology | factor | variant | area um2 | devices at floor | E/bit PRBS7 fJ | clk-Q rise ps | clk-Q fall ps | clk-Q mean ps | on envelope | function |");
    let _ = writeln!(s, "|---|---:|---|---:|---:|---:|---:|---:|---:|---|---|");
    let mut envs = Vec::new();
    for t in &topos {
        let mut tp: Vec<&Point> = pts.iter().filter(|p| &p.topo == t).collect();
        tp.sort_by(|a, b| a.factor.partial_cmp(&b.factor).unwrap());
        let env = envelope(&tp);
        for p in &tp {
            let on = p.functional() && env.iter().any(|e| e.0 == p.tcq() && e.1 == p.r.e_prbs);
            let func = if p.functional() { "ok".to_string() } else if p.r.mismatches == usize::MAX { format!("not measured: {}", p.r.note) } else { format!("NOT FUNCTIONAL ({} wrong)", p.r.mismatches) };
            let _ = writeln!(s, "| {} | {:.2} | `{}` | {} | {} | {} | {} | {} | {} | {} | {} |", t, p.factor, p.cell, fnum(p.area, 2), p.clamped, fnum(p.r.e_prbs, 1), fnum(p.r.tcq_r, 1), fnum(p.r.tcq_f, 1), fnum(p.tcq(), 1), if on { "yes" } else { "" }, func);
        }
        envs.push((t.clone(), env));
    }
    for k in &kit {
        let _ = writeln!(s, "| kit | - | `{}` | {} | - | {:.1} | {:.1} | {:.1} | {:.1} | - | {} |", k.cell, fnum(k.area, 2), k.r.e_prbs, k.r.tcq_r, k.r.tcq_f, k.tcq(), if k.functional() { "ok" } else { "NOT FUNCTIONAL" });
    }
    equal_delay(&mut s, &envs, target, anchor, kit_anchor, "Primary target");
    // Check target: the slowest fastest point among the topologies that reach the primary target,
    // so that as many topologies as possible are interpolated rather than bounded.
    let t2 = envs.iter().filter_map(|(_, e)| e.first().map(|p| p.0)).filter(|&f| f <= target).fold(f64::NAN, f64::max);
    if t2.is_finite() && t2 < target {
        let _ = writeln!(s, "\n**Check target = {t2:.1} ps**: the fastest point of the slowest topology among those that reach the primary target (every such topology reaches it; fewer are bounded). It checks that the winner does not depend on the target choice.");
        equal_delay(&mut s, &envs, t2, anchor, kit_anchor, "Check target");
    }
    let _ = writeln!(s, "Plot: `build/sweep/energy_vs_tcq.png` (energy per bit vs clock-to-Q, one curve per topology, the target as a vertical line, the kit flop as a cross).");
    if !wall.is_empty() {
        let _ = writeln!(s, "\n{wall}");
    }
    let svg = plot_svg(&pts, &kit, &envs, target);
    Ok(Report { md: s, svg })
}

fn equal_delay(s: &mut String, envs: &[(String, Vec<(f64, f64)>)], target: f64, anchor: &Point, kit_anchor: &str, title: &str) {
    // equal-delay result
    let _ = writeln!(s, "\n## {title}: energy per bit at clock-to-Q = {target:.1} ps (tt, extracted)\n");
    let _ = writeln!(s, "| topology | E/bit at target fJ | fastest functional clk-Q ps | slowest envelope clk-Q ps | status |");
    let _ = writeln!(s, "|---|---:|---:|---:|---|");
    let mut ranked: Vec<(f64, String)> = Vec::new();
    let mut bounds: Vec<(f64, String)> = Vec::new();
    let mut cannot = Vec::new();
    for (t, env) in envs {
        let fast = env.first().map_or(f64::NAN, |e| e.0);
        let slow = env.last().map_or(f64::NAN, |e| e.0);
        let (e, st) = match at_target(env, target) {
            AtTarget::Interp(e) => {
                ranked.push((e, t.clone()));
                (format!("{e:.1}"), "interpolated".to_string())
            }
            AtTarget::AllFaster(e) => {
                bounds.push((e, t.clone()));
                (format!("≤ {e:.1}"), "every point faster than the target: upper bound".to_string())
            }
            AtTarget::TooSlow(f) => {
                cannot.push(t.clone());
                ("-".into(), format!("cannot reach the target (fastest {f:.1} ps)"))
            }
            AtTarget::NoPoint => {
                cannot.push(t.clone());
                ("-".into(), "no functional point".into())
            }
        };
        let _ = writeln!(s, "| {t} | {e} | {fast:.1} | {slow:.1} | {st} |");
    }
    let _ = writeln!(s, "| kit `{kit_anchor}` | {:.1} at {:.1} ps | {:.1} | - | the anchor |", anchor.r.e_prbs, anchor.tcq(), anchor.tcq());
    ranked.sort_by(|a, b| a.0.partial_cmp(&b.0).unwrap());
    bounds.sort_by(|a, b| a.0.partial_cmp(&b.0).unwrap());
    let _ = writeln!(s);
    // Winner: the lowest figure, an interpolated energy or an upper bound (a bound's true value is
    // lower still, so a bound below every interpolated energy wins outright). What stays open: other
    // upper bounds above the winner (their true value could be lower).
    let mut all: Vec<(f64, String, bool)> = ranked.iter().map(|(e, t)| (*e, t.clone(), false)).chain(bounds.iter().map(|(e, t)| (*e, t.clone(), true))).collect();
    all.sort_by(|a, b| a.0.partial_cmp(&b.0).unwrap());
    match all.first() {
        Some((e, t, bound)) => {
            let how = if *bound { format!("≤ {e:.1} fJ/bit (upper bound: every swept size of it is faster than the target; its slowest point is already below every other topology's figure at the target)") } else { format!("{e:.1} fJ/bit, interpolated at the target") };
            let _ = writeln!(s, "**{title} winner at equal clock-to-Q ({target:.1} ps, tt, extracted): `{t}`** — {how}; kit `{kit_anchor}` in the same bench: {:.1} fJ/bit (the winner needs {:.0} % of it).\n", anchor.r.e_prbs, e / anchor.r.e_prbs * 100.0);
            let open: Vec<String> = all.iter().skip(1).filter(|x| x.2).map(|x| format!("`{}` (≤ {:.1})", x.1, x.0)).collect();
            if !open.is_empty() {
                let _ = writeln!(s, "Not fully resolved: the upper bounds {} lie above the winner's figure (their true energy at the target is at most the bound, possibly lower); a sweep reaching down to the target would settle them (the gap to the winner is the margin).\n", open.join(", "));
            }
        }
        None => {
            let _ = writeln!(s, "**No winner**: no topology reaches the target.\n");
        }
    }
    if !ranked.is_empty() {
        let _ = writeln!(s, "Interpolated at the target, lowest first: {}\n", ranked.iter().map(|(e, t)| format!("`{t}` {e:.1}")).collect::<Vec<_>>().join(", "));
    }
    if !bounds.is_empty() {
        let _ = writeln!(s, "Upper bounds (every sweep point faster than the target): {}\n", bounds.iter().map(|(e, t)| format!("`{t}` ≤ {e:.1}")).collect::<Vec<_>>().join(", "));
    }
    if !cannot.is_empty() {
        let _ = writeln!(s, "Cannot reach {target:.1} ps at any swept size: {}\n", cannot.iter().map(|t| format!("`{t}`")).collect::<Vec<_>>().join(", "));
    }
}

/// A straight stroke drawn as a filled polygon (ImageMagick's built-in SVG renderer, used to make
/// the PNG, ignores stroke colours and paths; fills it renders correctly).
fn seg(x1: f64, y1: f64, x2: f64, y2: f64, wd: f64, c: &str) -> String {
    let (dx, dy) = (x2 - x1, y2 - y1);
    let l = (dx * dx + dy * dy).sqrt().max(1e-9);
    let (nx, ny) = (-dy / l * wd / 2.0, dx / l * wd / 2.0);
    format!("<polygon points=\"{:.1},{:.1} {:.1},{:.1} {:.1},{:.1} {:.1},{:.1}\" fill=\"{c}\"/>", x1 + nx, y1 + ny, x2 + nx, y2 + ny, x2 - nx, y2 - ny, x1 - nx, y1 - ny)
}

/// Room above the highest point of the plot (a fraction of it).
const Y_HEADROOM: f64 = 0.08;

const COLORS: [&str; 8] = ["#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#9467bd", "#8c564b", "#e377c2", "#17becf"];

fn plot_svg(pts: &[Point], kit: &[Point], envs: &[(String, Vec<(f64, f64)>)], target: f64) -> String {
    let (w, h) = (900.0, 600.0);
    let (l, r, t, b) = (80.0, 230.0, 40.0, 60.0);
    let all: Vec<(f64, f64)> = pts.iter().chain(kit.iter()).filter(|p| p.functional()).map(|p| (p.tcq(), p.r.e_prbs)).collect();
    let xmax = all.iter().map(|p| p.0).fold(target, f64::max) * 1.05;
    let xmin = all.iter().map(|p| p.0).fold(target, f64::min) * 0.95;
    let ymax = all.iter().map(|p| p.1).fold(0.0, f64::max) * (1.0 + Y_HEADROOM);
    let (x0, x1) = (((xmin / 20.0).floor() * 20.0), ((xmax / 20.0).ceil() * 20.0));
    let (y0, y1) = (0.0, (ymax / 10.0).ceil() * 10.0);
    let px = |x: f64| l + (x - x0) / (x1 - x0) * (w - l - r);
    let py = |y: f64| h - b - (y - y0) / (y1 - y0) * (h - t - b);
    let mut s = String::new();
    let _ = writeln!(s, "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{w}\" height=\"{h}\" viewBox=\"0 0 {w} {h}\" font-family=\"DejaVu Sans\" font-size=\"13\">");
    let _ = writeln!(s, "<rect width=\"{w}\" height=\"{h}\" fill=\"white\"/>");
    let _ = writeln!(s, "<text x=\"{}\" y=\"24\" text-anchor=\"middle\" font-size=\"16\">Energy per bit vs clock-to-Q, tt, extracted (sizing sweep)</text>", (l + w - r) / 2.0);
    // grid and ticks
    let mut x = x0;
    let xstep = if x1 - x0 > 300.0 { 50.0 } else { 20.0 };
    while x <= x1 + 1e-9 {
        let _ = writeln!(s, "{}<text x=\"{:.1}\" y=\"{}\" text-anchor=\"middle\">{x:.0}</text>", seg(px(x), t, px(x), h - b, 1.0, "#d8d8d8"), px(x), h - b + 18.0);
        x += xstep;
    }
    let ystep = if y1 > 100.0 { 20.0 } else { 10.0 };
    let mut y = y0;
    while y <= y1 + 1e-9 {
        let _ = writeln!(s, "{}<text x=\"{}\" y=\"{:.1}\" text-anchor=\"end\">{y:.0}</text>", seg(l, py(y), w - r, py(y), 1.0, "#d8d8d8"), l - 6.0, py(y) + 4.0);
        y += ystep;
    }
    for (a, bb, c, d) in [(l, t, w - r, t), (l, h - b, w - r, h - b), (l, t, l, h - b), (w - r, t, w - r, h - b)] {
        let _ = writeln!(s, "{}", seg(a, bb, c, d, 1.2, "black"));
    }
    let _ = writeln!(s, "<text x=\"{}\" y=\"{}\" text-anchor=\"middle\">clock-to-Q, mean of rise and fall (ps)</text>", (l + w - r) / 2.0, h - 15.0);
    let _ = writeln!(s, "<text transform=\"translate(22,{}) rotate(-90)\" text-anchor=\"middle\">energy per bit, PRBS7, {} GHz (fJ)</text>", (t + h - b) / 2.0, measure::clock_ghz());
    // target
    let mut yy = t;
    while yy < h - b {
        let _ = writeln!(s, "{}", seg(px(target), yy, px(target), (yy + 6.0).min(h - b), 1.5, "black"));
        yy += 10.0;
    }
    let _ = writeln!(s, "<text x=\"{:.1}\" y=\"{}\" font-size=\"11\">target {target:.1} ps</text>", px(target) + 4.0, t + 14.0);
    for (i, (topo, env)) in envs.iter().enumerate() {
        let c = COLORS[i % COLORS.len()];
        if env.len() > 1 {
            for w2 in env.windows(2) {
                let _ = writeln!(s, "{}", seg(px(w2[0].0), py(w2[0].1), px(w2[1].0), py(w2[1].1), 2.0, c));
            }
        }
        for p in pts.iter().filter(|p| &p.topo == topo) {
            if p.functional() {
                let _ = writeln!(s, "<circle cx=\"{:.1}\" cy=\"{:.1}\" r=\"4\" fill=\"{c}\"/><text x=\"{:.1}\" y=\"{:.1}\" font-size=\"9\" fill=\"{c}\">x{}</text>", px(p.tcq()), py(p.r.e_prbs), px(p.tcq()) + 5.0, py(p.r.e_prbs) - 5.0, p.factor);
            }
        }
        let ly = t + 20.0 + i as f64 * 22.0;
        let _ = writeln!(s, "{}<circle cx=\"{}\" cy=\"{ly}\" r=\"4\" fill=\"{c}\"/><text x=\"{}\" y=\"{}\">{topo}</text>", seg(w - r + 15.0, ly, w - r + 45.0, ly, 2.0, c), w - r + 30.0, w - r + 52.0, ly + 4.0);
    }
    let n = envs.len();
    for (j, k) in kit.iter().filter(|k| k.functional()).enumerate() {
        let (cx, cy) = (px(k.tcq()), py(k.r.e_prbs));
        let _ = writeln!(s, "{}{}", seg(cx - 6.0, cy - 6.0, cx + 6.0, cy + 6.0, 2.5, "black"), seg(cx - 6.0, cy + 6.0, cx + 6.0, cy - 6.0, 2.5, "black"));
        let ly = t + 20.0 + (n + j) as f64 * 22.0;
        let _ = writeln!(s, "{}{}<text x=\"{}\" y=\"{}\">{} (kit)</text>", seg(w - r + 24.0, ly - 6.0, w - r + 36.0, ly + 6.0, 2.5, "black"), seg(w - r + 24.0, ly + 6.0, w - r + 36.0, ly - 6.0, 2.5, "black"), w - r + 52.0, ly + 4.0, k.cell);
    }
    s.push_str("</svg>\n");
    s
}

/// The equal-delay result of reports/sweep.md merged into the comparison table written by
/// crate::table: a section "Winner at equal clock-to-Q" (target, winner lines, pointer to the
/// sweep) before the as-drawn winner, which is relabelled "best as drawn". Without a sweep file the
/// table is returned unchanged.
pub fn merge_into_comparison(table: &str, sweep_md: &str) -> String {
    let keep = |l: &str| {
        l.starts_with("**Target")
            || l.starts_with("**Primary target winner")
            || l.starts_with("**Check target")
            || l.starts_with("Not fully resolved")
            || l.starts_with("Cannot reach")
            || l.starts_with("Interpolated at the target")
            || l.starts_with("Upper bounds (")
    };
    let lines: Vec<&str> = sweep_md.lines().filter(|l| keep(l)).collect();
    if lines.is_empty() {
        return table.to_string();
    }
    let mut sec = String::from("## Winner at equal clock-to-Q (sizing sweep, tt, extracted)\n\n");
    sec.push_str("Each drive-1 topology swept in device width (x0.5 .. x2.0, every width of the cell scaled alike), laid out, extracted and measured in the PRBS7 bench below; energy interpolated on each topology's energy-delay envelope at the target. Points, method and plot: `reports/sweep.md` (generated by `make sweep`), `build/sweep/energy_vs_tcq.png`.\n\n");
    for l in lines {
        sec.push_str(l);
        sec.push_str("\n\n");
    }
    let old_head = "## Winner (tt, extracted)\n\n";
    let mut t = if table.contains(old_head) {
        table.replacen(old_head, &format!("{sec}## Best as drawn, without resizing (tt, extracted)\n\n"), 1)
    } else {
        format!("{table}\n{sec}")
    };
    t = t.replacen("Sizing has **not** been swept yet, so energy at exactly equal clock-to-Q is not available. The comparison made here:", "The cells as drawn (drive 1 and 2, no resizing):", 1);
    t = t.replacen(" **Left to do:** the equal-delay sweep (size each topology, extract each point, interpolate energy at the target).", "", 1);
    t = t.replacen("**Winner: `", "**Best as drawn: `", 1);
    t
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn scaling_grid_and_floor() {
        assert_eq!(scale_w(840, 1.4), 1175);
        assert_eq!(scale_w(420, 0.7), 300); // 294 -> floor
        assert_eq!(scale_w(300, 0.7), 300);
        assert_eq!(scale_w(200, 0.7), 200); // narrower originals keep their width as floor
        assert_eq!(scale_w(740, 2.0), 1480);
        let cdl = ".SUBCKT evf_x_1 D CK Q VDD VSS\nMN0 Q D VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1\n.ENDS\n";
        let (t, k) = scale_cdl(cdl, "evf_x_1", 0.7).unwrap();
        assert!(t.contains(".SUBCKT evf_x_1_x070 D CK Q VDD VSS"));
        assert!(t.contains("w=0.3u l=0.13u"));
        assert_eq!(k, 1);
        assert_eq!(split_variant("evf_etspcf_1_x140"), ("evf_etspcf_1".to_string(), 1.4));
    }

    #[test]
    fn envelope_and_target() {
        let env = vec![(100.0, 40.0), (120.0, 30.0), (150.0, 20.0)];
        assert_eq!(at_target(&env, 135.0), AtTarget::Interp(25.0));
        assert_eq!(at_target(&env, 90.0), AtTarget::TooSlow(100.0));
        assert_eq!(at_target(&env, 160.0), AtTarget::AllFaster(20.0));
    }
}
