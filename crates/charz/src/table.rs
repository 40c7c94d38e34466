//! reports/comparison.md and reports/datasheet.md from the characterisation results
//! (build/reports/char.tsv written by `charz-char run`), and the re-simulation check `char-check`.
use crate::measure::{self, CellResult};
use crate::{Corner, Result};
use std::collections::HashMap;
use std::fmt::Write as _;
use std::path::Path;
use tech::spec;

/// The kit flop whose clock-to-Q at the typical corner sets the comparison target (flow.kit_flop of
/// the specification).
pub fn reference() -> &'static str {
    spec::text("flow.kit_flop")
}

/// The names of the characterised corners (flow.characterised), in the order of the tables.
fn corner_names() -> Vec<String> {
    Corner::characterised().into_iter().map(|c| c.name).collect()
}

/// Merged-logic flops: evf_<topology>{xor,mux,nand}_<drive>. They are measured as D
/// flops (logic inputs tied, see measure::merged_ties) and shown in the tables, but the winner and
/// the ranking stay over the plain topologies.
pub fn is_merged(cell: &str) -> bool {
    let base = cell.rsplit_once('_').map(|x| x.0).unwrap_or(cell);
    cell.starts_with("evf_") && (base.ends_with("xor") || base.ends_with("mux") || base.ends_with("nand"))
}

fn read(p: &Path) -> Result<String> {
    std::fs::read_to_string(p).map_err(|e| format!("{}: {e}", p.display()))
}

/// cell -> (area um^2, transistors) from build/reports/cells-layout.tsv.
fn layout(p: &Path) -> Result<HashMap<String, (f64, String)>> {
    let mut m = HashMap::new();
    for l in read(p)?.lines().skip(1) {
        let f: Vec<&str> = l.split('\t').collect();
        if f.len() >= 5 {
            m.insert(f[0].to_string(), (f[3].parse().unwrap_or(f64::NAN), f[4].to_string()));
        }
    }
    Ok(m)
}

/// cell -> MOSFETs of the extracted netlist, from build/reports/pex.tsv.
fn pex_mos(p: &Path) -> HashMap<String, String> {
    let mut m = HashMap::new();
    if let Ok(t) = read(p) {
        for l in t.lines().skip(1) {
            let f: Vec<&str> = l.split('\t').collect();
            if f.len() >= 2 {
                m.insert(f[0].to_string(), f[1].to_string());
            }
        }
    }
    m
}

/// Area of a kit cell from the kit LEF SIZE (um^2).
pub fn kit_area(cell: &str) -> Result<f64> {
    let lef = crate::kit::kit().join("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef");
    let t = read(&lef)?;
    let mut inside = false;
    for l in t.lines() {
        let w: Vec<&str> = l.split_whitespace().collect();
        if w.len() >= 2 && w[0] == "MACRO" {
            inside = w[1] == cell;
        } else if inside && w.len() >= 4 && w[0] == "SIZE" && w[2] == "BY" {
            return Ok(w[1].parse::<f64>().unwrap_or(f64::NAN) * w[3].parse::<f64>().unwrap_or(f64::NAN));
        }
    }
    Err(format!("{}: no SIZE for {cell}", lef.display()))
}

fn f1(v: f64) -> String {
    if v.is_finite() {
        format!("{v:.1}")
    } else {
        "-".into()
    }
}
fn f2(v: f64) -> String {
    if v.is_finite() {
        format!("{v:.2}")
    } else {
        "-".into()
    }
}

/// Topologies that have merged-logic flops and the merges.
pub const MERGED_TOPOS: [&str; 3] = ["tspc", "c2mos", "etspc"];
pub const MERGES: [(&str, &str); 3] = [("xor", "sg13g2_xor2_1"), ("mux", "sg13g2_mux2_1"), ("nand", "sg13g2_nand2_1")];

/// Flop + kit gate bench cells of `make table` (drive 1): per merge, the kit flop and each
/// topology's own unmerged flop.
pub fn pair_cells() -> Vec<String> {
    let mut v = Vec::new();
    for (k, _) in MERGES {
        v.push(format!("kp_{k}_{}", reference()));
        for t in MERGED_TOPOS {
            v.push(format!("kp_{k}_evf_{t}_1"));
        }
    }
    v.push(measure::ckinv_pair(spec::text("flow.block_flop")));
    v
}

/// The falling-edge cells of the comparison: evf_etspcf_<drive>.
fn is_falling_cell(cell: &str) -> bool {
    cell.starts_with("evf_etspcf_")
}

/// The falling-edge register synthesis should be left: the cheaper (PRBS7 energy per bit, tt) of the
/// falling-edge cell at drive 1 and the winner behind a kit clock inverter, among those with no wrong Q
/// sample. Returns (chosen, its energy, the other, its energy); None while either is unmeasured.
pub fn falling_choice(rs: &[CellResult], pairs: &[CellResult]) -> Option<(String, f64, String, f64)> {
    let tt = |v: &[CellResult], c: &str| v.iter().find(|r| r.cell == c && r.corner == "tt").cloned();
    let cell = tt(rs, &rs.iter().map(|r| r.cell.clone()).filter(|c| is_falling_cell(c) && c.ends_with("_1")).min()?)?;
    let pair = tt(pairs, &measure::ckinv_pair(spec::text("flow.block_flop")))?;
    let ok = |r: &CellResult| r.mismatches == 0 && r.e_prbs.is_finite();
    let (a, b) = match (ok(&cell), ok(&pair)) {
        (true, true) if cell.e_prbs < pair.e_prbs => (cell, pair),
        (true, true) | (false, true) => (pair, cell),
        (true, false) => (cell, pair),
        (false, false) => return None,
    };
    Some((measure::label(&a.cell), a.e_prbs, measure::label(&b.cell), b.e_prbs))
}

fn falling_section(rs: &[CellResult], pairs: &[CellResult], area: &dyn Fn(&str) -> f64) -> String {
    let mut s = String::new();
    let flop = spec::text("flow.block_flop");
    let kp = measure::ckinv_pair(flop);
    let _ = writeln!(s, "## Falling-edge registers: the falling-edge cell vs the winner behind a kit clock inverter (tt)\n");
    let _ = writeln!(
        s,
        "Same bench (tt), both measured as falling-edge registers (D changes T/4 after the falling edge). `{}` = a kit \
`{}` (kit schematic netlist, on the DUT supply, so its energy is counted) on the clock pin of the winner `{flop}`: what \
synthesis builds from a falling-edge register when no falling-edge cell is offered to it (Yosys's dfflibmap puts an \
inverter on the clock). One inverter per flop here; where synthesis shares one inverter among several flops, each \
flop's share is smaller. Area = flop + kit inverter. The cheaper correct choice (the lower PRBS7 energy per bit of \
those with no wrong Q sample) is the one views/lib/dont_use.tsv leaves to synthesis (checked by the gate, \
`synth-choice`).\n",
        measure::label(&kp),
        measure::load()
    );
    let _ = writeln!(s, "| register | area um2 | E/bit PRBS7 fJ | clk-Q mean ps | setup r/f ps | hold r/f ps | toggle GHz | Q errors |\n|---|---:|---:|---:|---:|---:|---:|---:|");
    let mut rows: Vec<(String, &CellResult, f64)> = rs.iter().filter(|r| r.corner == "tt" && is_falling_cell(&r.cell)).map(|r| (r.cell.clone(), r, area(&r.cell))).collect();
    if let Some(r) = pairs.iter().find(|r| r.cell == kp && r.corner == "tt") {
        rows.push((measure::label(&kp), r, area(flop) + area(measure::load())));
    }
    for (c, r, ar) in rows {
        let _ = writeln!(
            s,
            "| {c} | {} | {} | {} | {} / {} | {} / {} | {} | {} |",
            f2(ar),
            f1(r.e_prbs),
            f1(tcq(r)),
            f1(r.sh[0]),
            f1(r.sh[1]),
            f1(r.sh[2]),
            f1(r.sh[3]),
            f2(r.f_toggle),
            if r.mismatches == usize::MAX { "-".to_string() } else { r.mismatches.to_string() }
        );
    }
    match falling_choice(rs, pairs) {
        Some((a, ea, b, eb)) => {
            let _ = writeln!(s, "\n**Cheaper correct falling-edge register at tt: {a}**, {} fJ/bit against {} fJ/bit for {b}.\n", f1(ea), f1(eb));
        }
        None => {
            let _ = writeln!(s, "\n**No falling-edge register measured correct at tt.**\n");
        }
    }
    s
}

fn setup_max(r: &CellResult) -> f64 {
    r.sh[0].max(r.sh[1])
}

fn pairs_section(rs: &[CellResult], pairs: &[CellResult], area: &dyn Fn(&str) -> f64) -> String {
    let mut s = String::new();
    let _ = writeln!(s, "## Merged-logic flops vs flop + separate kit gate (tt, drive 1)\n");
    let _ = writeln!(
        s,
        "Same bench as above (tt only). `gate + flop` = the kit gate (kit schematic netlist, on the DUT supply so its \
energy is counted) driving D of the flop (extracted, as everywhere here); it is driven and tied exactly like the merged \
cell (XOR: B = 0, NAND: B = 1, mux: S = 0, D1 = 0), so it is measured as a D flop with the gate in front. The gate's \
delay is not in clock-to-Q but in setup, so the timing cost is given as **setup + clock-to-Q** = max(setup rise, fall) \
+ mean clock-to-Q (data-to-Q through the flop). Area = flop area + kit gate area (kit LEF). Saving = (gate + own flop) \
minus merged cell (positive = the merge saves).\n"
    );
    let _ = writeln!(s, "| merge | cell | area um2 | E/bit PRBS7 fJ | clk-Q mean ps | setup max ps | setup + clk-Q ps | toggle GHz | Q errors |");
    let _ = writeln!(s, "|---|---|---:|---:|---:|---:|---:|---:|---:|");
    let find = |v: &[CellResult], c: &str| v.iter().find(|r| r.cell == c && r.corner == "tt").cloned();
    let mut sav = String::new();
    for (k, gate) in MERGES {
        let mut rows: Vec<(String, CellResult, f64)> = Vec::new();
        let kp = format!("kp_{k}_{}", reference());
        if let Some(r) = find(pairs, &kp) {
            rows.push((measure::label(&kp), r, area(gate) + area(reference())));
        }
        for t in MERGED_TOPOS {
            let m = format!("evf_{t}{k}_1");
            let p = format!("kp_{k}_evf_{t}_1");
            let rm = find(rs, &m);
            let rp = find(pairs, &p);
            if let Some(r) = &rm {
                rows.push((m.clone(), r.clone(), area(&m)));
            }
            if let Some(r) = &rp {
                rows.push((measure::label(&p), r.clone(), area(gate) + area(&format!("evf_{t}_1"))));
            }
            if let (Some(a), Some(b)) = (rm, rp) {
                let ea = a.e_prbs;
                let eb = b.e_prbs;
                let da = setup_max(&a) + tcq(&a);
                let db = setup_max(&b) + tcq(&b);
                let (aa, ab) = (area(&m), area(gate) + area(&format!("evf_{t}_1")));
                let _ = writeln!(
                    sav,
                    "| {k} | `{m}` vs `{gate}` + `evf_{t}_1` | {} fJ ({} %) | {} ps | {} ps | {} um2 ({} %) |{}",
                    f1(eb - ea),
                    f1(100.0 * (eb - ea) / eb),
                    f1(tcq(&b) - tcq(&a)),
                    f1(db - da),
                    f2(ab - aa),
                    f1(100.0 * (ab - aa) / ab),
                    if a.mismatches != 0 || b.mismatches != 0 { " (a function error: not comparable)" } else { "" }
                );
            }
        }
        for (c, r, ar) in rows {
            let _ = writeln!(
                s,
                "| {k} | {c} | {} | {} | {} | {} | {} | {} | {} |",
                f2(ar),
                f1(r.e_prbs),
                f1(tcq(&r)),
                f1(setup_max(&r)),
                f1(setup_max(&r) + tcq(&r)),
                f2(r.f_toggle),
                if r.mismatches == usize::MAX { "-".to_string() } else { r.mismatches.to_string() }
            );
        }
    }
    let _ = writeln!(s, "\nSaving of each merged cell against its own unmerged flop + the kit gate (tt):\n");
    let _ = writeln!(s, "| merge | compared | energy/bit saved | clk-Q saved | setup + clk-Q saved | area saved |\n|---|---|---:|---:|---:|---:|");
    s.push_str(&sav);
    let _ = writeln!(s);
    s
}

fn withdrawn(cell: &str) -> Option<String> {
    crate::dont_use::reason(cell)
}

fn tcq(r: &CellResult) -> f64 {
    0.5 * (r.tcq_r + r.tcq_f)
}

/// The bench paragraphs of reports/comparison.md: the constants of the specification ([bench.char],
/// [bench.constraint], [threshold], limit.setup_hold_pushout) and the search's own.
fn bench_text() -> String {
    use crate::setuphold as sh;
    let n = |k: &str| spec::num(k);
    let o = measure::Options::default();
    let (ramp, step, cw) = (n("bench.char.ramp_ps"), n("bench.char.step_ps"), n("bench.char.c_wire_ff"));
    let ghz = measure::clock_ghz();
    let (drv, load) = (measure::driver(), measure::load());
    let (lo, hi, dl, s20, s80) = (n("threshold.low_pct"), n("threshold.high_pct"), n("threshold.delay_pct"), n("threshold.slew_lower_pct"), n("threshold.slew_upper_pct"));
    let (t20, t80) = (n("bench.char.toggle_low_pct"), n("bench.char.toggle_high_pct"));
    let (tog_edges, tog_check) = (measure::TOG_EDGES, measure::TOG_CHECK);
    let tog_n = 1usize << o.tog_rounds;
    let (tog_lo, tog_hi) = (n("bench.char.toggle_lo_ghz"), n("bench.char.toggle_hi_ghz"));
    let tog_step = ((tog_hi / tog_lo).powf(1.0 / tog_n as f64) - 1.0) * 100.0;
    let ns = |k: &str| n(k) / 1e3;
    let (e1, sh_t, d_early, obs) = (ns("bench.constraint.first_edge_ps"), ns("bench.constraint.period_ps"), ns("bench.constraint.d_early_ps"), ns("bench.constraint.observe_ps"));
    let hi_ext = sh::hi_ext() * 1e9;
    let s0 = crate::liberty::slews()[0];
    let push = sh::push();
    let pushout = (push - 1.0) * 100.0;
    let (close_w, seed_ratio, seed_half) = (sh::CLOSE_W * 1e12, sh::SLOW_RATIO, sh::SEED_HALF * 1e12);
    format!("Bench (both corners): DUT = Magic extraction (C-only parasitics) of the cell layout, every device \
`pre_layout=0` (flow/magic/README.md); kit flops extracted from the kit GDS with the same script. D and CK are ideal \
{ramp} ps ramps into one kit `{drv}` each (kit schematic netlist); clock {ghz} GHz at both corners; D changes T/4 \
after each active edge (falling edge for `evf_etspcf_*`). Q (and QN) each drive one kit `{load}` plus {cw} fF \
wire; RESET_B tied high. Fixed step control (`.tran {step}p stop 0 {step}p`: maximum step = print step = {step} ps), fixed \
stimulus, every search a fixed sequence of decks: deterministic, so `make test` regenerates this file and the \
datasheet and compares them byte for byte (check `table-regen`).\n\n\
- **Energy/bit** = (DUT supply energy + energy of the D and CK driver inverters minus that of identical unloaded \
reference inverters on the same inputs) per clock period: the cell's own supply energy plus the energy the drivers \
spend because of the D and CK pin loads (the drivers' own internal energy is excluded). Measured per clock period \
(from T/8 after an active edge to T/8 after the next; the period holds the D change to the next bit and the edge that \
takes it) on a de Bruijn data sequence (0000100110101111, repeated; 3 warm-up periods), whose 16 measured periods see \
every 4-bit data history (the bits taken two edges before, one edge before, at the period's start and at its end) \
once. **PRBS7** (x^7+x^6+1, 127 bits cyclic, activity 0.5) per bit = (8 x the sum of the 16 history energies - the \
0000 energy) / 127: one PRBS7 period holds every 4-bit history 8 times but 0000 7 times. **0 %** = mean of the 0000 \
and 1111 periods (D held low / high), **100 %** = mean of 0101 and 1010 (D alternating). This assumes a period's \
energy depends on the last four bits only; `charz-char run --full-prbs` runs the full 127-bit PRBS7 instead (one \
cyclic run, every period measured) and agreed to within 0.1 fJ/bit for every cell and corner when this was \
introduced (notes/char-speed.md), at a sixth of the simulated time.\n\
- **Function**: in the same run Q is sampled T/10 before each active edge of the 16 measured periods and must equal \
the bit taken at the previous edge, beyond {lo} %/{hi} % VDD (every 4-bit history once); a cell with any wrong sample is \
marked NOT FUNCTIONAL and left out of the winner and the ranking (its numbers are shown for the record only).\n\
- **Clock-to-Q**: CK pin {dl} % (active edge) to Q {dl} %, first Q rise and first Q fall in the measured periods; CK pin \
slew ({s20}-{s80} %) from the kit inverter is given; mean = (rise + fall)/2.\n\
- **Toggle rate**: divide-by-2, Q -> kit `{load}` -> D ({cw} fF on Q), clock through a kit inverter; one deck per \
frequency, {tog_edges} active edges, pass = Q at the last {tog_check} active-edge times alternates beyond {t20} %/{t80} % VDD; bisection on \
the geometric grid of {tog_n} steps over [{tog_lo}, {tog_hi}] GHz ({tog_step:.1} % apart), one deck per round; the slow corner starts from \
0.45-0.8 x the typical corner's rate (left if the figure lies outside); the highest passing grid frequency below the \
first failing one is given.\n\
- **Setup / hold** (data input rise and fall): the entries at the smallest transitions ({s0} ns on D and CK) of \
the Liberty's setup/hold tables (`make constraints`, views/lib/constraint.tsv; the datasheet gives the largest entries \
and any shortened table); the kit flops and the flop + kit gate benches measured the same way. Separate bench: D and CK \
ideal linear ramps on the pins at each table transition ({s20}-{s80} %), first active edge {e1} ns after a DC start \
(it takes the old value), the measured edge {sh_t} ns later. Named as the Liberty names constraints, \
by the edge of D at the check: setup rise (fall): D rises (falls) `s` before the edge; hold rise (fall): D goes to 0 \
(1) {d_early} ns before the edge (a quarter period after the first), which takes it, and rises (falls) `h` after it. Pass = Q \
reaches the new value (beyond {lo} %/{hi} % VDD, {obs} ns after the edge) **and** clock-to-Q is at most {push:.2} x the clock-to-Q \
with D changed {d_early} ns before the edge and held ({pushout:.0} % push-out criterion). Search: a bracket of the offset, \
[-400, 800] ps at first (on up to {hi_ext} ns if nothing passes; down to -{hi_ext} ns, references measured again, if \
everything passes down to -400 ps), narrowed round by round (the arcs of a cell as copies of one \
deck per round) until it is 4.7 ps (1.2 ps where the failing end took the wrong value): bisection until a trial shows \
push-out, then regula-falsi steps on the logarithm of the push-out, a bracket of up to {close_w:.0} ps closed at once by two \
trials under 4.7 ps apart around the estimate; then the offsets from the result up to the first pass with clock-to-Q \
1 % under the limit are tried at 4.7 ps steps and a failure there moves the figure above it (push-out that crosses the \
limit more than once, evf_etspcmux_1); the other table points start with two trials {seed_half:.0} ps (or more, the further the guess \
reaches) either side of a guess from the points already found (the bilinear form through the four points of the two \
smallest transitions), the slow corner either side of {seed_ratio:.2} x the typical corner's offset (left in steps growing \
4x if the figure lies outside). Given: CK pin {dl} % minus D pin {dl} % (setup), D pin {dl} % minus CK pin \
{dl} % (hold) at the {pushout:.0} % push-out point, interpolated between the two trials that close the final bracket when the \
failing one failed by push-out alone, else the passing trial's (a bound within 1.2 ps); negative = the window \
extends beyond the edge. `make test` does not repeat these searches; it checks every table at its corner transitions \
against an independent transient (`make sta-tran-check`).\n\
- **Merged-logic flops** (`evf_*xor_*`, `evf_*mux_*`, `evf_*nand_*`) are measured in this same bench as plain \
D flops: the bench's D stimulus drives one data input and the others are tied so that the logic passes it: XOR: data on \
A, B = 0 (Q = A); NAND: data on A, B = 1 (Q = !A; the function check expects the complement, clock-to-Q rise/fall are \
Q rise/fall, setup/hold rise/fall are of the A pin; the divide-by-2 feeds Q straight back to A, with the kit inverter \
left on Q as load); mux: data on D0, S = 0, D1 = 0 (Q = D0). The setup/hold in these tables are of that input in that \
state; setup/hold **per data input** (datasheet, Liberty) are measured the same way for every input in every state of \
the other inputs that passes it to Q (XOR: A with B = 0 and 1, B with A = 0 and 1; NAND: A with B = 1, B with A = 1; \
mux: D0 with S = 0 and D1 = 0 and 1, D1 with S = 1 and D0 = 0 and 1, S with D0/D1 = 0/1 and 1/0), the worst \
(largest) of an input's states given (the datasheet names the state). They are listed but not in the winner or the ranking, which stay over the plain topologies.\n")
}

/// Writes the comparison table and the datasheet.
/// `sweep`: reports/sweep.md (its equal-delay section goes into the comparison); the pairs,
/// retention and Liberty figures are read beside `tsv` (char-pairs.tsv, retention.tsv, lib.tsv), and
/// so are the setup/hold tables (constraint.tsv: the figures at the smallest transitions go into the
/// tables of both reports, the largest entries into the datasheet).
pub fn write_reports(tsv: &Path, layout_tsv: &Path, pex_tsv: &Path, sweep: &Path, comparison: &Path, datasheet: &Path) -> Result<()> {
    let mut rs = measure::read_tsv(tsv)?;
    let synth = crate::dont_use::rows()?;
    let cons = crate::constraint::read_tsv(&tsv.with_file_name("constraint.tsv"))?;
    measure::apply_tables(&mut rs, &cons);
    let lay = layout(layout_tsv)?;
    let mos = pex_mos(pex_tsv);
    let mut cells: Vec<String> = Vec::new();
    for r in &rs {
        if !cells.contains(&r.cell) {
            cells.push(r.cell.clone());
        }
    }
    let area = |c: &str| -> f64 {
        if crate::kit::is_kit_cell(c) {
            kit_area(c).unwrap_or(f64::NAN)
        } else {
            lay.get(c).map(|x| x.0).unwrap_or(f64::NAN)
        }
    };
    let tr = |c: &str| -> String {
        lay.get(c).map(|x| x.1.clone()).or_else(|| mos.get(c).cloned()).unwrap_or("-".into())
    };
    let get = |c: &str, k: &str| rs.iter().find(|r| r.cell == c && r.corner == k);
    let kit_ref = reference();
    let corners = Corner::characterised();
    let names = corner_names();
    let stated: Vec<String> = corners.iter().map(|c| format!("**{}** = `{}`, {:.2} V, {} C", c.name, c.mos_lib, c.vdd, c.temp_c)).collect();
    let mut s = String::new();
    let _ = writeln!(s, "# evalflop comparison table (generated by `make table`; do not edit)\n");
    let _ = writeln!(s, "All figures from **extracted netlists** (Magic, C-only). Corners: {}.\n", stated.join("; "));
    let _ = writeln!(s, "{}", bench_text());
    // winner
    let refr = get(kit_ref, "tt");
    let target = refr.map(tcq).unwrap_or(f64::NAN);
    let _ = writeln!(s, "## Winner (tt, extracted)\n");
    let mut elig: Vec<&CellResult> = rs
        .iter()
        .filter(|r| r.corner == "tt" && !is_merged(&r.cell) && r.mismatches == 0 && withdrawn(&r.cell).is_none() && r.e_prbs.is_finite() && tcq(r).is_finite() && tcq(r) <= target && r.f_toggle.is_finite())
        .collect();
    elig.sort_by(|a, b| a.e_prbs.partial_cmp(&b.e_prbs).unwrap());
    let _ = writeln!(
        s,
        "Sizing has **not** been swept yet, so energy at exactly equal clock-to-Q is not available. The comparison made \
here: target clock-to-Q = the mean clock-to-Q of the kit's `{kit_ref}` in this bench at tt ({} ps); every cell that is functional in the PRBS run and whose \
measured mean clock-to-Q is at or below the target is eligible, and among those the lowest PRBS7 energy per bit wins \
(a faster cell could be downsized to the target and would then use less energy, so its figure is an upper bound at \
equal delay). Energy x clock-to-Q is listed beside it. **Left to do:** the equal-delay sweep (size each topology, \
extract each point, interpolate energy at the target).\n",
        f1(target)
    );
    match elig.first() {
        Some(w) => {
            let _ = writeln!(
                s,
                "**Winner: `{}`** — {} fJ/bit at {} ps mean clock-to-Q (target {} ps); `{kit_ref}`: {} fJ/bit.\n",
                w.cell,
                f1(w.e_prbs),
                f1(tcq(w)),
                f1(target),
                refr.map(|r| f1(r.e_prbs)).unwrap_or("-".into())
            );
            let _ = writeln!(s, "Eligible cells by energy/bit (tt): {}\n", elig.iter().map(|r| format!("`{}` {}", r.cell, f1(r.e_prbs))).collect::<Vec<_>>().join(", "));
        }
        None => {
            let _ = writeln!(s, "No cell meets the target.\n");
        }
    }
    let mut ranking: Vec<&CellResult> = rs.iter().filter(|r| r.corner == "tt" && !is_merged(&r.cell) && r.mismatches == 0 && withdrawn(&r.cell).is_none() && (r.e_prbs * tcq(r)).is_finite()).collect();
    ranking.sort_by(|a, b| (a.e_prbs * tcq(a)).partial_cmp(&(b.e_prbs * tcq(b))).unwrap());
    let _ = writeln!(s, "By energy x clock-to-Q (tt, fJ*ns): {}\n", ranking.iter().map(|r| format!("`{}` {}", r.cell, f1(r.e_prbs * tcq(r) * 1e-3))).collect::<Vec<_>>().join(", "));
    for c in &corners {
        let k = c.name.as_str();
        let _ = writeln!(s, "## Corner {k} ({}), extracted netlists\n", c.describe());
        let _ = writeln!(s, "| cell | area um2 | transistors | E/bit PRBS7 fJ | E 0 % fJ | E 100 % fJ | clk-Q rise ps | clk-Q fall ps | clk-Q mean ps | E x clk-Q fJ*ns | setup r/f ps | hold r/f ps | toggle GHz | Q errors | note |");
        let _ = writeln!(s, "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|");
        for c in &cells {
            let Some(r) = get(c, k) else { continue };
            let _ = writeln!(
                s,
                "| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} / {} | {} / {} | {} | {} | {} |",
                c,
                f2(area(c)),
                tr(c),
                f1(r.e_prbs),
                f1(r.e_0),
                f1(r.e_100),
                f1(r.tcq_r),
                f1(r.tcq_f),
                f1(tcq(r)),
                f1(r.e_prbs * tcq(r) * 1e-3),
                f1(r.sh[0]),
                f1(r.sh[1]),
                f1(r.sh[2]),
                f1(r.sh[3]),
                f2(r.f_toggle),
                if r.mismatches == usize::MAX { "-".to_string() } else { r.mismatches.to_string() },
                r.note
            );
        }
        let _ = writeln!(s);
    }
    // merged-logic flops against flop + separate kit gate (build/reports/char-pairs.tsv, `make table`)
    if let Ok(mut pairs) = measure::read_tsv(&tsv.with_file_name("char-pairs.tsv")) {
        measure::apply_tables(&mut pairs, &cons);
        let _ = write!(s, "{}", pairs_section(&rs, &pairs, &area));
        let _ = write!(s, "{}", falling_section(&rs, &pairs, &area));
    }
    let ret = crate::retention::read(&tsv.with_file_name("retention.tsv"));
    let _ = writeln!(s, "{}", crate::retention::comparison_section(&ret, &cells));
    // the dual-modulus divider (crate::divider, divider.tsv beside the characterisation figures)
    let div = divider_figures(&tsv.with_file_name("divider.tsv"))?;
    let div_cells = div.as_ref().map(|f| divider_cells(f)).unwrap_or_default();
    let div_area = |c: &str| -> f64 {
        if c == crate::divider::kit_name() {
            divider_kit_cells().iter().map(|k| kit_area(k).unwrap_or(f64::NAN)).sum()
        } else {
            area(c)
        }
    };
    let div_tr = |c: &str| -> String {
        if c == crate::divider::kit_name() {
            divider_kit_cells().iter().map(|k| kit_transistors(k)).sum::<Result<usize>>().map_or("-".into(), |n| n.to_string())
        } else {
            tr(c)
        }
    };
    if let Some(f) = &div {
        let _ = write!(s, "{}", crate::divider::comparison_section(f, &cons, &div_cells, &div_area, &div_tr));
    }
    let _ = writeln!(s, "Not yet in this table: kit flops from their schematic netlists. Liberty views: views/lib (`make liberty`).\n");
    let _ = writeln!(s, "<!-- char-check data: cell corner tcq_r_ps tcq_f_ps");
    for r in &rs {
        if r.tcq_r.is_finite() && r.tcq_f.is_finite() {
            let _ = writeln!(s, "{} {} {:.1} {:.1}", r.cell, r.corner, r.tcq_r, r.tcq_f);
        }
    }
    let _ = writeln!(s, "-->");
    // equal-delay result of the sizing sweep (crate::sweep, `make sweep`), when present
    if let Ok(sw) = std::fs::read_to_string(sweep) {
        s = crate::sweep::merge_into_comparison(&s, &sw);
    }
    std::fs::write(comparison, &s).map_err(|e| format!("{}: {e}", comparison.display()))?;

    // datasheet
    let mut d = String::new();
    let _ = writeln!(d, "# evalflop datasheet (generated by `make table`; do not edit)\n");
    let stated: Vec<String> = corners.iter().map(|c| format!("{} = {}", c.name, c.short())).collect();
    let _ = writeln!(d, "Extracted netlists; {}. Bench and methods: see reports/comparison.md. \
Lowest clock rate (retention): see reports/comparison.md for the bench. Pin capacitances, clock-pin energy and leakage \
are the Liberty figures (views/lib, ideal sources on the pins).\n", stated.join(", "));
    let _ = writeln!(d, "## Use in synthesis\n");
    let _ = writeln!(
        d,
        "A block takes the library with one line in its ORFS `config.mk`, `include <evalflop>/views/evalflop.mk` (README). \
Synthesis and the resizer pick only the cells no row below names: the winner's family (`{}` and its other drives; \
the Liberty's `cell_footprint` is the family, so the resizer swaps the drives). The rows ({}, the table the include \
and the Liberty headers read) name the cells they leave alone: `withdrawn` cells are not offered at all (`dont_use` \
in the Liberty); `instantiate` cells are offered by name only.\n",
        spec::text("flow.block_flop"),
        crate::dont_use::LIST
    );
    let _ = writeln!(d, "| cells | use | reason |\n|---|---|---|");
    for r in synth {
        let _ = writeln!(d, "| `{}` | {} | {} |", r.glob, r.kind.name(), r.reason);
    }
    let _ = writeln!(d);
    let libd = crate::liberty::read_data(&tsv.with_file_name("lib.tsv")).unwrap_or_default();
    for c in &cells {
        let _ = writeln!(d, "## {c}\n");
        let _ = writeln!(d, "Area {} um2, {} transistors{}.\n", f2(area(c)), tr(c), if crate::kit::is_kit_cell(c) { " (kit cell, area from kit LEF)" } else { "" });
        let mut left_out = false;
        if let Some(why) = withdrawn(c) {
            // the Liberty writer leaves a withdrawn cell out of the files if it does not work at some
            // corner (crate::liberty::omission)
            let out: Vec<&str> = names
                .iter()
                .map(String::as_str)
                .filter(|k| get(c, k).is_some_and(|r| {
                    let (nf, un) = crate::liberty::problems(r);
                    nf.is_some() || !un.is_empty()
                }))
                .collect();
            left_out = !out.is_empty();
            let lib = if out.is_empty() { "dont_use in the Liberty".to_string() } else { format!("not in the Liberty files: it does not work at {}", out.join(" and ")) };
            let _ = writeln!(d, "**Withdrawn from use** ({lib}; left out of allcells, the winner and the ranking): {why}.\n");
        } else if let Some((_, why)) = crate::dont_use::not_for_synthesis(c) {
            let _ = writeln!(d, "**Offered for instantiation only** (in DONT_USE_CELLS of views/evalflop.mk, not `dont_use` in the Liberty): {why}.\n");
        }
        let _ = writeln!(d, "| figure | {} |\n|---|{}", names.join(" | "), "---:|".repeat(names.len()));
        let row = |name: &str, f: &dyn Fn(&CellResult) -> String| -> String {
            let v: Vec<String> = names.iter().map(|k| get(c, k).map(f).unwrap_or("-".into())).collect();
            format!("| {name} | {} |", v.join(" | "))
        };
        let _ = writeln!(d, "{}", row(&format!("energy/bit PRBS7 @ {} GHz (fJ)", measure::clock_ghz()), &|r| f1(r.e_prbs)));
        let _ = writeln!(d, "{}", row("  of which cell supply / D pin / CK pin (fJ)", &|r| format!("{} / {} / {}", f1(r.e_dut), f2(r.e_dpin), f1(r.e_ckpin))));
        let _ = writeln!(d, "{}", row("energy/bit 0 % / 100 % activity (fJ)", &|r| format!("{} / {}", f1(r.e_0), f1(r.e_100))));
        let _ = writeln!(d, "{}", row("clock-to-Q rise / fall (ps)", &|r| format!("{} / {}", f1(r.tcq_r), f1(r.tcq_f))));
        let _ = writeln!(d, "{}", row("CK pin slew 20-80 % (ps)", &|r| f1(r.ck_slew)));
        // setup/hold per data input (merged-logic flops: worst over the states of the other inputs)
        let pins: Vec<String> = names.iter().find_map(|k| get(c, k)).map(|r| r.sh_pins.iter().map(|x| x.0.clone()).collect()).unwrap_or_default();
        // (named as the Liberty names them, by the data edge at the check: hold rise = D rises after
        // the clock edge)
        // (the tables' entries at the smallest transitions, crate::measure::apply_tables)
        let s0 = crate::liberty::slews()[0];
        if pins.len() <= 1 {
            let _ = writeln!(d, "{}", row(&format!("setup D rise / D fall, {s0} ns transitions (ps)"), &|r| format!("{} / {}", f1(r.sh[0]), f1(r.sh[1]))));
            let _ = writeln!(d, "{}", row(&format!("hold D rise / D fall after the edge, {s0} ns (ps)"), &|r| format!("{} / {}", f1(r.sh[2]), f1(r.sh[3]))));
        } else {
            for p in &pins {
                let v = |r: &CellResult| r.sh_pins.iter().find(|x| &x.0 == p).map(|x| x.1).unwrap_or([f64::NAN; 4]);
                let _ = writeln!(d, "{}", row(&format!("setup {p} rise / {p} fall, {s0} ns transitions (ps)"), &|r| format!("{} / {}", f1(v(r)[0]), f1(v(r)[1]))));
                let _ = writeln!(d, "{}", row(&format!("hold {p} rise / {p} fall after the edge, {s0} ns (ps)"), &|r| format!("{} / {}", f1(v(r)[2]), f1(v(r)[3]))));
                let _ = writeln!(d, "{}", row("  worst state of the other inputs: setup r / f, hold r / f", &|r| worst_states(r, p)));
            }
        }
        let _ = writeln!(d, "{}", row("max toggle rate (GHz)", &|r| f2(r.f_toggle)));
        let _ = writeln!(d, "{}", row(&format!("energy run: wrong Q samples of {}", measure::N_WIN), &|r| if r.mismatches == usize::MAX { "-".into() } else { r.mismatches.to_string() }));
        let _ = write!(d, "{}", crate::retention::datasheet_lines(&ret, &libd, c));
        let _ = write!(d, "{}", crate::constraint::datasheet_lines(&cons, c, !left_out));
        let notes: Vec<String> = names.iter().filter_map(|k| get(c, k).filter(|r| !r.note.is_empty()).map(|r| format!("{k}: {}", r.note))).collect();
        if !notes.is_empty() {
            let _ = writeln!(d, "\nNotes: {}", notes.join("; "));
        }
        let _ = writeln!(d);
    }
    if let Some(f) = &div {
        for c in &div_cells {
            let _ = write!(d, "{}", crate::divider::datasheet_section(f, &cons, c, div_area(c), &div_tr(c), libd.iter().any(|r| &r.cell == c)));
        }
    }
    std::fs::write(datasheet, &d).map_err(|e| format!("{}: {e}", datasheet.display()))
}

/// The divider's figures (crate::divider::measure), where the file exists.
fn divider_figures(p: &Path) -> Result<Option<Vec<crate::divider::Figure>>> {
    if p.exists() {
        crate::divider::read_tsv(p).map(Some)
    } else {
        Ok(None)
    }
}

/// The divider cells of the figures (the kit-cell divider aside), in their order.
fn divider_cells(f: &[crate::divider::Figure]) -> Vec<String> {
    let mut v: Vec<String> = Vec::new();
    for x in f {
        if x.cell != crate::divider::kit_name() && !v.contains(&x.cell) {
            v.push(x.cell.clone());
        }
    }
    v
}

/// The kit cells of the kit-cell divider (three flops, the two gates).
fn divider_kit_cells() -> Vec<&'static str> {
    let flop = spec::text("flow.kit_flop");
    vec![flop, flop, flop, spec::text("bench.divider.kit_nor"), spec::text("bench.divider.kit_and")]
}

/// Transistors of a kit cell in the kit's schematic netlist.
pub fn kit_transistors(cell: &str) -> Result<usize> {
    let p = crate::kit::stdcell_spice();
    let t = read(&p)?;
    let mut inside = false;
    let mut n = 0;
    let mut found = false;
    for l in crate::spice::logical_lines(&t) {
        let w: Vec<&str> = l.split_whitespace().collect();
        if w.first().is_some_and(|x| x.eq_ignore_ascii_case(".subckt")) {
            inside = w.get(1) == Some(&cell);
            found |= inside;
        } else if w.first().is_some_and(|x| x.eq_ignore_ascii_case(".ends")) {
            inside = false;
        } else if inside && w.iter().any(|x| x.starts_with("sg13_")) {
            n += 1;
        }
    }
    if found {
        Ok(n)
    } else {
        Err(format!("{}: no .subckt {cell}", p.display()))
    }
}

/// The state of the other data inputs that gives each of `pin`'s four figures (setup rise / fall,
/// hold rise / fall: the largest), e.g. "D1=1 / D1=1 / D1=0 / D1=1"; "(one state: B=1)" when only one
/// state passes the pin to Q; "-" where a state's figure was not resolved.
pub fn worst_states(r: &CellResult, pin: &str) -> String {
    let st: Vec<&(String, String, [f64; 4])> = r.sh_states.iter().filter(|x| x.0 == pin).collect();
    match st.len() {
        0 => "-".into(),
        1 => format!("(one state: {})", st[0].1),
        _ => (0..4)
            .map(|a| {
                if st.iter().any(|x| x.2[a].is_nan()) {
                    return "-".to_string();
                }
                let w = st.iter().fold(st[0], |m, x| if x.2[a] > m.2[a] { x } else { m });
                w.1.clone()
            })
            .collect::<Vec<_>>()
            .join(" / "),
    }
}

/// Committed clock-to-Q values (cell, corner) -> (rise, fall) from the comparison table.
pub fn committed_tcq(comparison: &Path) -> Result<HashMap<(String, String), (f64, f64)>> {
    let t = read(comparison)?;
    let mut m = HashMap::new();
    let mut on = false;
    for l in t.lines() {
        if l.starts_with("<!-- char-check data") {
            on = true;
            continue;
        }
        if l.starts_with("-->") {
            break;
        }
        if on {
            let w: Vec<&str> = l.split_whitespace().collect();
            if w.len() == 4 {
                m.insert((w[0].to_string(), w[1].to_string()), (w[2].parse().unwrap_or(f64::NAN), w[3].parse().unwrap_or(f64::NAN)));
            }
        }
    }
    Ok(m)
}

/// The clock-to-Q (tt) of every cell in a characterisation TSV (the table-regen run) against the
/// committed table (within 10 %). Prints one line per cell "cell pass|fail ...".
pub fn check(cells: &[String], tsv: &Path, comparison: &Path) -> Result<bool> {
    let want = committed_tcq(comparison)?;
    let rs = measure::read_tsv(tsv)?;
    // limit.char_tolerance of the specification
    let tol = spec::num("limit.char_tolerance");
    let mut all = true;
    for cell in cells {
        let got = rs.iter().find(|r| &r.cell == cell && r.corner == "tt").map(|r| (r.tcq_r, r.tcq_f));
        let line = match (want.get(&(cell.clone(), "tt".to_string())), got) {
            (Some(&(wr, wf)), Some((gr, gf))) if gr.is_finite() && gf.is_finite() => {
                let ok = (gr - wr).abs() <= tol * wr && (gf - wf).abs() <= tol * wf;
                all &= ok;
                format!("{cell} {} rise {gr:.1} ps (table {wr:.1}), fall {gf:.1} ps (table {wf:.1})", if ok { "pass" } else { "fail" })
            }
            (None, _) => {
                all = false;
                format!("{cell} fail no committed clock-to-Q in {}", comparison.display())
            }
            _ => {
                all = false;
                format!("{cell} fail clock-to-Q not measured in {}", tsv.display())
            }
        };
        println!("{line}");
    }
    Ok(all)
}
