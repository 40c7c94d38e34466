//! The dual-modulus divider's benches on its extracted netlist: the function check against the
//! Verilog model, the highest input frequency in each modulus beside the same divider built from kit
//! cells, the energy per input cycle and the output duty cycle, the minimum CK pulse widths, the lowest
//! input frequency that keeps state, and the MC setup/hold tables.
//!
//! The cell (`evf_tspcdiv45_1`, pins CK MC Q VDD VSS; cdl/evf_tspcdiv45_1.cdl): three rising-edge TSPC
//! flops with the states Q1, Q2, Q3 and Q1 <= !(Q2 | Q3), Q2 <= Q1, Q3 <= Q2 & MC, Q = Q2: MC = 0 divides
//! CK by 4 (Q high 2 input periods of 4), MC = 1 by 5 (2 of 5); MC is sampled on the rising CK edge.
//! Every constant below is of the specification ([bench.divider]; the retention search also reads
//! [bench.retention], as crate::retention does for the flops).
//!
//! **Function** ([`check`], `charz-divider check`): at each characterised corner, one ngspice transient
//! of the Magic extraction (every device pre_layout=0, renamed `<cell>_pex`):
//! - CK and MC are ideal PWL ramps (`ramp_ps`) into one kit `driver` each (kit schematic netlist), whose
//!   outputs drive the pins; Q drives one kit `load` plus `c_wire_ff`;
//! - `period_ps` input clock, rising edge k at (k + 1) periods, k = 0 .. cycles - 1, cycles = the sum of
//!   `mc_segments`; MC starts at `mc_first` and toggles after each segment (the level for edge k is
//!   applied a quarter period after edge k - 1, as D in crate::postlayout); the schedule puts an MC
//!   change at every state of each cycle, from every state the cell can be in after the warm-up
//!   ([`coverage`], checked by the unit tests);
//! - Q is sampled a tenth of a period before every edge (cycles + 1 samples); the first `warmup_cycles`
//!   samples are not compared (the operating point leaves the dynamic nodes anywhere);
//! - the Verilog model (Icarus) is run on the same MC bits and clock: it has no reset, so the bench runs
//!   one copy of it for every value of its registers, each set by the bench half a period after edge
//!   `warmup_cycles - 1` (the model's state registers, read from its source); the cell passes when one
//!   copy gives every compared sample (beyond 10 % / 90 % of the supply on the side the model gives),
//!   when every output period (between two rises of the sampled Q) is 4 input periods under MC = 0 and
//!   5 under MC = 1, Q high for 2 of them, except the period in progress at an MC change (a change takes
//!   effect within `mc_latency_periods` output periods: the periods that start after it have the new
//!   length from the `mc_latency_periods`-th on), and when Q's extremes lie beyond 10 % / 90 %.
//!
//! **Highest input frequency** ([`measure`], `charz-divider measure`): per divider, characterised corner
//! and modulus (MC tied through the driver) one deck per round: `fmax_warmup_cycles` + `fmax_cycles`
//! rising edges (ramp min(`ramp_ps`, period / 5)), fixed step `fmax_step_ps`; pass = the right count at
//! full swing ([`count_pass`]): over the counted input periods Q rises (half the supply) exactly
//! cycles / modulus times, every modulus input periods, is high for 2 of them, and goes beyond 10 % and
//! 90 % of the supply in every output period. Bisection on the geometric
//! grid of 2^`fmax_rounds` steps over [`fmax_lo_ghz`, `fmax_hi_ghz`]: the result is the highest passing
//! grid frequency below the first failing one, as the toggle search of crate::measure. The kit-cell
//! divider: three `flow.kit_flop` (RESET_B tied high), `kit_nor` for !(Q2 | Q3) and `kit_and` for
//! Q2 & MC, each the Magic extraction of the kit GDS with the same script (its own cell parasitics;
//! the connections between the cells ideal), in the same bench.
//!
//! **Lowest input frequency that keeps state** (retention corner `retention_corner` of flow.retention):
//! ideal CK and MC sources, Q on [bench.retention] `c_q_ff`, input period [bench.retention] `period_ps`;
//! cases (copies of one deck per hold): each modulus x the clock stopped in its active (high) or
//! inactive (low) phase x stopped after each of the modulus' states (after `retention_warmup_cycles` +
//! modulus + j edges, j = 0 .. modulus - 1); `retention_after_cycles` edges follow the stop; kept = every
//! sample after the warm-up, the one at the end of the stop included, beyond 10 % / 90 % and the
//! divider's pattern unbroken across the stop. The search of crate::retention (holds of
//! [bench.retention] `first_hold_ns` x 4^k, then six steps inside the bracket); lowest input frequency =
//! 1 / (2 x the longest hold kept).
//!
//! **Energy per input cycle and output duty cycle** (in [`measure`]): per divider, characterised corner and
//! modulus (MC tied through the driver), at the block input period (bench.divider.block_input_period_ps)
//! and at the highest input frequency found at that corner in that modulus (its grid frequency; the run
//! joins the batch after the search ends): the frequency deck's circuit with the cell on a supply of its
//! own and the CK driver on one beside an unloaded twin on the same input ([`energy_deck`]); energy = the
//! cell's supply energy + the CK pin's (driver less twin) over `energy_periods` output periods after
//! `energy_warmup_cycles` input periods ([`energy_window`]: a whole number of output periods, so the
//! stored charge returns), over those input periods; figures only where the same run counts right
//! ([`count_pass`] over those periods). The duty cycle: in the run at the block input period, Q above half
//! the supply over the output period ([`duty_of`]). As for the flops' energy, the MC driver (static here)
//! and Q's load supply are not counted.
//!
//! **Minimum pulse width of CK** (in [`measure`], our cells): CK on the pin as the Liberty's benches drive
//! it, an ideal ramp of the Liberty's smallest transition (cut to the pulse width where that is shorter),
//! the pulse under test high or low and the other phase `mpw_other_ps`; one copy per modulus with MC tied
//! on the pin ([`mpw_deck`]); pass = both copies count right at full swing over `mpw_cycles` input
//! periods after `fmax_warmup_cycles` ([`count_pass`], as the frequency search judges it); bisection over
//! the widths [`mpw_width`] (fixed grid step, one deck per round); the figure is the narrowest passing grid
//! width above the widest failing one, in seconds as every time of the figures TSV (the Liberty's
//! `min_pulse_width_high` / `_low` on CK, read from views/lib/divider.tsv).
//!
//! **MC setup and hold** ([`constraints`], `charz-divider constraints`): tables over MC pin transition
//! (rows, the constrained pin) x CK pin transition (columns, the related pin) at the constraint slews
//! (crate::constraint::slews), the arcs setup rise / fall and hold rise / fall named by MC's edge at the
//! check, as the flops' (crate::setuphold::ARCS); the bench and search of the flops' tables
//! (crate::constraint: [bench.constraint] timing, CK and MC ideal linear ramps on the pins, Q on
//! `measure::load()` plus the characterisation's wire, the search of crate::setuphold with its push-out
//! limit, resolution and result), on these decisions:
//! - the edge checked: MC is sampled by ff3 at every rising edge (Q3 <= Q2 & MC), but the count depends on
//!   it at one edge per output period only: the edge leaving the state Q1 Q2 = 0 1 (Q falls there). Before
//!   it Q1 <= !(Q2 | Q3) is 0 whatever Q3 holds, so ff3's sample at the edge before (Q2 = 1 too) never
//!   changes the count, and at the others Q2 = 0 makes the sample 0. At the checked edge the captured Q3
//!   decides the next output period: Q3 = 0 gives Q1 = 1 one edge later and Q rises two edges after the
//!   checked one (4 input periods), Q3 = 1 delays that by one (5). The divider has no reset, so its phase
//!   after the DC start is found per CK transition and MC level by a run with MC held ([`phase_deck`],
//!   [`checked_edge`]: the first fall of Q at or after edge `cons_first_edge`, every level from the edge
//!   before it on the divider's pattern); the copies of each deck start from the same DC state with MC at
//!   the same level, so they take the same path up to MC's change, and the references in every first round
//!   are required to give the captured value's count (else the point has no figure);
//! - the copies: setup rise (fall): MC 0 (1) from the start, rising (falling) `s` before the checked edge;
//!   hold rise (fall): MC held at 0 (1), the captured level, rising (falling) `h` after it; the references:
//!   setup, MC at the new level from [bench.constraint] d_early before the edge (after the edge before it,
//!   one period earlier); hold, MC held ([`cons_events`]); the searched offsets stay within a quarter
//!   period of the edge, where no other edge samples MC with effect;
//! - pass ([`cons_trial`]): the captured value decides the count: Q, read [bench.constraint] observe after
//!   the edges checked - 1 .. checked + 3, beyond 10 % / 90 %, is high before the checked edge, low after
//!   it and after the next, and rises at the second edge after it with 0 captured, at the third with 1
//!   ([`cons_expected`]); and the clock-to-Q of that rise (CK pin to Q at half the supply) is at most
//!   limit.setup_hold_pushout x the reference's. Q is the only output, and the edge the captured value
//!   times is that rise: a late or marginal sample that leaves Q3 resolving slowly delays Q1 and so that
//!   rise, which the push-out criterion catches as for a flop's clock-to-Q; a wrong sample changes the
//!   period's length, which the levels catch. (With the bench's 4 ns period a marginal Q3 settles well
//!   within the period, so in practice the levels decide and the search closes on the steep side's
//!   finer bracket.) Pin offset = the source offset (ideal ramps cross half the supply at the event).
//!
//! The rows go to the constraint TSV (crate::constraint::TSV_HEADER) with pin MC and state "-" (MC is the
//! only data input) and, equal to it, "*" (the worst over states, which crate::constraint::cut and
//! cell_usable read), so the Liberty writer takes MC's tables as a flop's data pin's.
use crate::ngspice;
use crate::postlayout::{Edge, Timing};
use crate::retention::{self, Search};
use crate::constraint::Table;
use crate::setuphold::{self as sh, ARCS};
use crate::{kit, spice, threshold, Corner, Result};
use std::collections::HashMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use tech::spec;

/// The divider's pins, as the bench connects them.
pub const PINS: [&str; 5] = ["CK", "MC", "Q", "VDD", "VSS"];
/// The modulus under MC = 0 and MC = 1 (the cell's function, cdl/evf_tspcdiv45_1.cdl).
pub const MODULUS: [usize; 2] = [4, 5];
/// Input periods Q is high in every output period.
pub const HIGH: usize = 2;
/// Most state bits of a Verilog model the bench enumerates (2^n copies).
pub const MAX_STATE_BITS: u32 = 6;

fn key(k: &str) -> String {
    format!("bench.divider.{k}")
}
fn ps(k: &str) -> f64 {
    spec::ps(&key(k))
}
fn int(k: &str) -> usize {
    let v = spec::int(&key(k));
    usize::try_from(v).unwrap_or_else(|_| panic!("{}: bench.divider.{k} = {v} is not a count", spec::FILE))
}
/// The kit cell in front of CK and MC, and the one on Q.
pub fn driver() -> &'static str {
    spec::text(&key("driver"))
}
pub fn load() -> &'static str {
    spec::text(&key("load"))
}
/// MC of each input edge of the function check: `mc_first` for the first segment, toggled after each.
pub fn mc_bits() -> Vec<u8> {
    let first = spec::int(&key("mc_first"));
    assert!(first == 0 || first == 1, "{}: bench.divider.mc_first must be 0 or 1", spec::FILE);
    let mut v = Vec::new();
    let mut b = first as u8;
    for seg in spec::nums(&key("mc_segments")) {
        for _ in 0..seg as usize {
            v.push(b);
        }
        b ^= 1;
    }
    v
}
pub fn warmup() -> usize {
    int("warmup_cycles")
}
pub fn latency() -> usize {
    int("mc_latency_periods")
}

// ------------------------------------------------------------------------------------ the function

/// The cell's state machine (Q1, Q2, Q3) -> next state under MC; the output is Q2.
pub fn next(s: [u8; 3], mc: u8) -> [u8; 3] {
    [1 - (s[1] | s[2]), s[0], s[1] & mc]
}

/// The states of each cycle: MC = 0 (divide by 4) and MC = 1 (divide by 5), from (0, 0, 0).
pub fn cycle(mc: u8) -> Vec<[u8; 3]> {
    let mut v = vec![[0u8; 3]];
    loop {
        let n = next(*v.last().unwrap(), mc);
        if v.contains(&n) {
            return v;
        }
        v.push(n);
    }
}

/// The states the cell can be in after `w` edges under MC = `mc` from any state.
pub fn reachable(w: usize, mc: u8) -> Vec<[u8; 3]> {
    let mut s: Vec<[u8; 3]> = (0..8u8).map(|i| [i >> 2 & 1, i >> 1 & 1, i & 1]).collect();
    for _ in 0..w {
        let mut n: Vec<[u8; 3]> = s.iter().map(|x| next(*x, mc)).collect();
        n.sort();
        n.dedup();
        s = n;
    }
    s
}

/// For a start state at sample `w` (before edge `w`) and the MC bits of every edge: the states in
/// which MC changes, (state before the edge that first samples the new level, new level).
pub fn changes_seen(start: [u8; 3], mc: &[u8], w: usize) -> Vec<([u8; 3], u8)> {
    let mut s = start;
    let mut v = Vec::new();
    for k in w..mc.len() {
        if k > w && mc[k] != mc[k - 1] {
            v.push((s, mc[k]));
        }
        s = next(s, mc[k]);
    }
    v
}

/// Whether the MC schedule changes MC in every state of the cycle it leaves (MC = 0 -> 1 in each of
/// the 4 states, 1 -> 0 in each of the 5), from every state the cell can be in at the end of the
/// warm-up. Returns the start states for which some state is missed.
pub fn coverage(mc: &[u8], w: usize) -> Vec<[u8; 3]> {
    let first = mc.first().copied().unwrap_or(0);
    let mut bad = Vec::new();
    for st in reachable(w, first) {
        let seen = changes_seen(st, mc, w);
        let ok = [0u8, 1].iter().all(|&old| cycle(old).iter().all(|c| seen.iter().any(|(s, n)| s == c && *n != old)));
        if !ok {
            bad.push(st);
        }
    }
    bad
}

/// Output periods of a sampled Q sequence: (first sample of the period, i.e. the first high one,
/// length in input periods, high samples), for every period between two rises.
pub fn periods(bits: &[u8], from: usize) -> Vec<(usize, usize, usize)> {
    let rises: Vec<usize> = (from + 1..bits.len()).filter(|&k| bits[k - 1] == 0 && bits[k] == 1).collect();
    rises
        .windows(2)
        .map(|w| (w[0], w[1] - w[0], (w[0]..w[1]).filter(|&k| bits[k] == 1).count()))
        .collect()
}

/// The period check on the sampled Q bits (samples `from` ..; sample k is taken before edge k and shows
/// the state after edge k - 1): every period is 4 under MC = 0 and 5 under MC = 1 with Q high 2 input
/// periods, except a period in progress at an MC change and the first `latency - 1` periods starting
/// after it. Returns (periods of 4, periods of 5, periods exempt at a change, the errors).
pub fn period_check(bits: &[u8], mc: &[u8], from: usize, latency: usize) -> (usize, usize, usize, Vec<String>) {
    let changes: Vec<usize> = (1..mc.len()).filter(|&k| mc[k] != mc[k - 1]).collect();
    let (mut n4, mut n5, mut nx) = (0, 0, 0);
    let mut err = Vec::new();
    for (a, len, high) in periods(bits, from) {
        // the period starts at the edge a - 1 (Q rose there) and ends at edge a + len - 1
        let (start, end) = (a - 1, a + len - 1);
        if high != HIGH {
            err.push(format!("period from sample {a}: Q high {high} input periods, not {HIGH}"));
        }
        let in_progress = changes.iter().any(|&c| c > start && c < end);
        let since = changes.iter().rev().find(|&&c| c <= start).copied();
        let level = mc[start.min(mc.len() - 1)];
        let started_after = match since {
            Some(c) => periods(bits, from).iter().filter(|(b, _, _)| *b - 1 >= c && *b < a).count(),
            None => usize::MAX,
        };
        let exempt = in_progress || (since.is_some() && started_after + 1 < latency);
        if exempt {
            nx += 1;
            if len != MODULUS[0] && len != MODULUS[1] {
                err.push(format!("period from sample {a}: {len} input periods at an MC change (neither {} nor {})", MODULUS[0], MODULUS[1]));
            }
            continue;
        }
        let want = MODULUS[level as usize];
        if len != want {
            err.push(format!("period from sample {a}: {len} input periods with MC = {level}, want {want}"));
        } else if level == 0 {
            n4 += 1;
        } else {
            n5 += 1;
        }
    }
    (n4, n5, nx, err)
}

/// Whether `bits` is the divider's pattern of modulus `m` (2 high, m - 2 low, repeating) in some phase;
/// the phase: the position in the pattern of bits[0] (0 = the first high sample).
pub fn pattern_phase(bits: &[u8], m: usize) -> Option<usize> {
    (0..m).find(|&p| bits.iter().enumerate().all(|(i, &b)| b == u8::from((i + p) % m < HIGH)))
}

/// A sampled level: 0 below 10 %, 1 above 90 % of the supply, None between.
fn level(v: f64, vdd: f64) -> Option<u8> {
    if v <= threshold::low() * vdd {
        Some(0)
    } else if v >= threshold::high() * vdd {
        Some(1)
    } else {
        None
    }
}

// ---------------------------------------------------------------------------------- the DUTs

/// A divider as the decks instantiate it: `<cell>_pex` with the ports in `ports`, defined by `text`.
#[derive(Clone, Debug)]
pub struct Dut {
    pub cell: String,
    pub ports: Vec<String>,
    pub text: String,
}

/// The bench name of the divider built from kit cells (see [`kit_divider`]).
pub fn kit_name() -> String {
    format!("kitdiv_{}", spec::text("flow.kit_flop"))
}

/// The divider built from kit cells in report prose.
pub fn kit_label() -> String {
    format!("3 x {} + {} + {}", spec::text("flow.kit_flop"), spec::text(&key("kit_nor")), spec::text(&key("kit_and")))
}

/// The label of a bench divider in the reports.
pub fn label(cell: &str) -> String {
    if cell == kit_name() {
        kit_label()
    } else {
        cell.to_string()
    }
}

fn read(p: &Path) -> Result<String> {
    std::fs::read_to_string(p).map_err(|e| format!("{}: {e}", p.display()))
}

/// Our divider: `<pex>/<cell>.spice`, every device pre_layout=0, renamed `<cell>_pex`; its ports must be
/// the divider's ([`PINS`], any order).
pub fn load_dut(pex: &Path, cell: &str) -> Result<Dut> {
    let p = pex.join(format!("{cell}.spice"));
    let text = read(&p)?;
    let ports: Vec<String> = spice::subckt_ports(&text, cell).map_err(|e| format!("{}: {e}", p.display()))?;
    let mut got: Vec<String> = ports.iter().map(|x| x.to_ascii_uppercase()).collect();
    got.sort();
    let mut want: Vec<String> = PINS.iter().map(|x| x.to_string()).collect();
    want.sort();
    if got != want {
        return Err(format!("{}: ports {} of {cell}, the divider bench takes {}", p.display(), ports.join(" "), PINS.join(" ")));
    }
    let text = spice::rename_subckt(&spice::set_pre_layout(&text, 0), cell, &format!("{cell}_pex"));
    Ok(Dut { cell: cell.into(), ports: ports.iter().map(|x| x.to_ascii_uppercase()).collect(), text })
}

/// The kit cell `cell` extracted in `dir`, renamed `<cell>_pex`, with its ports.
fn kit_cell(dir: &Path, cell: &str) -> Result<(String, Vec<String>)> {
    let p = dir.join(format!("{cell}.spice"));
    let text = read(&p)?;
    let ports = spice::subckt_ports(&text, cell).map_err(|e| format!("{}: {e}", p.display()))?;
    Ok((spice::rename_subckt(&spice::set_pre_layout(&text, 0), cell, &format!("{cell}_pex")), ports.iter().map(|x| x.to_ascii_uppercase()).collect()))
}

/// An instance line of `<cell>_pex` with its ports connected by name.
fn inst(name: &str, cell: &str, ports: &[String], conn: &[(&str, &str)]) -> Result<String> {
    let mut v = Vec::new();
    for p in ports {
        let n = conn.iter().find(|(k, _)| k.eq_ignore_ascii_case(p)).map(|(_, n)| *n).ok_or(format!("{cell}: port {p} not connected by the kit-cell divider"))?;
        v.push(n);
    }
    Ok(format!("{name} {} {cell}_pex", v.join(" ")))
}

/// The divider built from kit cells: three `flow.kit_flop` (extracted in `pex`, RESET_B tied to VDD),
/// `kit_nor` and `kit_and` (extracted in `kit_pex`), connected as the cell's function, ports CK MC Q VDD VSS.
pub fn kit_divider(pex: &Path, kit_pex: &Path) -> Result<Dut> {
    let flop = spec::text("flow.kit_flop");
    let (nor, and) = (spec::text(&key("kit_nor")), spec::text(&key("kit_and")));
    let (ft, fp) = kit_cell(pex, flop)?;
    let (nt, np) = kit_cell(kit_pex, nor)?;
    let (at, ap) = kit_cell(kit_pex, and)?;
    let name = kit_name();
    let mut s = String::new();
    let _ = writeln!(s, "* {name}: {} (each the Magic extraction of the kit GDS, pre_layout=0)", kit_label());
    s.push_str(&ft);
    s.push_str(&nt);
    s.push_str(&at);
    let _ = writeln!(s, "\n.subckt {name}_pex CK MC Q VDD VSS");
    // q1 = ff1, Q = ff2 (Q2), q3 = ff3; d1 = !(Q2 | Q3), d3 = Q2 & MC
    for (i, d, q) in [("1", "d1", "q1"), ("2", "q1", "Q"), ("3", "d3", "q3")] {
        let _ = writeln!(s, "{}", inst(&format!("Xff{i}"), flop, &fp, &[("D", d), ("CLK", "CK"), ("Q", q), ("RESET_B", "VDD"), ("VDD", "VDD"), ("VSS", "VSS")])?);
    }
    let _ = writeln!(s, "{}", inst("Xnor", nor, &np, &[("A", "Q"), ("B", "q3"), ("Y", "d1"), ("VDD", "VDD"), ("VSS", "VSS")])?);
    let _ = writeln!(s, "{}", inst("Xand", and, &ap, &[("A", "Q"), ("B", "MC"), ("X", "d3"), ("VDD", "VDD"), ("VSS", "VSS")])?);
    let _ = writeln!(s, ".ends");
    Ok(Dut { cell: name, ports: PINS.iter().map(|p| p.to_string()).collect(), text: s })
}

fn dut_line(d: &Dut, name: &str, ck: &str, mc: &str, q: &str) -> String {
    dut_line_on(d, name, ck, mc, q, "vdd")
}

/// The instance line with the cell's VDD on node `vdd` (a supply of its own, whose current is measured).
fn dut_line_on(d: &Dut, name: &str, ck: &str, mc: &str, q: &str, vdd: &str) -> String {
    let nodes: Vec<&str> = d
        .ports
        .iter()
        .map(|p| match p.as_str() {
            "CK" => ck,
            "MC" => mc,
            "Q" => q,
            "VDD" => vdd,
            _ => "vss",
        })
        .collect();
    format!("{name} {} {}_pex", nodes.join(" "), d.cell)
}

fn header(s: &mut String, what: &str, cell: &str, c: &Corner) {
    let _ = writeln!(s, "* evalflop divider bench ({what}): {cell}, {} ({}, {} V, {} C), extracted netlist pre_layout=0", c.name, c.mos_lib, c.vdd, c.temp_c);
    let _ = writeln!(s, "* generated by charz::divider");
    let _ = writeln!(s, ".lib cornerMOSlv.lib {}", c.mos_lib);
    let _ = writeln!(s, ".include {}", kit::stdcell_spice().display());
    let _ = writeln!(s, ".include dut.spice");
    let _ = writeln!(s, ".temp {}", c.temp_c);
    let _ = writeln!(s, "Vvdd vdd 0 {}\nVvss vss 0 0", c.vdd);
}

/// Ideal clock points (the inverse of the pin: a driver inverter follows when `inverted`): rising edge
/// k of the pin at `edges[k]`, falling `highs[k]` later.
fn clock_points(edges: &[f64], highs: &[f64], ramp: f64, vdd: f64, inverted: bool) -> Vec<(f64, f64)> {
    let (lo, hi) = if inverted { (1u8, 0u8) } else { (0u8, 1u8) };
    let mut ev = Vec::new();
    for (e, h) in edges.iter().zip(highs) {
        ev.push((*e, hi));
        ev.push((*e + *h, lo));
    }
    ngspice::digital_points(lo, &ev, ramp, vdd)
}

// ---------------------------------------------------------------------------- the function check

/// Options of [`check`] (the bench of the specification).
#[derive(Clone, Debug)]
pub struct CheckOptions {
    pub pex_dir: PathBuf,
    pub out_dir: PathBuf,
    /// The Verilog source holding the cell's model (module = cell name).
    pub verilog: PathBuf,
    pub jobs: usize,
}

/// Result of the function check of one cell at one corner.
#[derive(Clone, Debug)]
pub struct Outcome {
    pub cell: String,
    pub corner: String,
    pub compared: usize,
    /// Mismatches of the best copy of the model; copies (register values) with none.
    pub mismatches: usize,
    pub matching: usize,
    pub copies: usize,
    pub n4: usize,
    pub n5: usize,
    pub n_change: usize,
    pub period_errors: usize,
    pub q_min: f64,
    pub q_max: f64,
    pub swing_ok: bool,
    pub pass: bool,
    pub report: PathBuf,
    pub note: String,
}

/// The state registers of module `cell` in Verilog source `src`: (name, width), in declaration order.
pub fn model_registers(src: &str, cell: &str) -> Result<Vec<(String, u32)>> {
    // comments out
    let mut t = String::new();
    let mut it = src.chars().peekable();
    while let Some(c) = it.next() {
        if c == '/' && it.peek() == Some(&'/') {
            for d in it.by_ref() {
                if d == '\n' {
                    t.push('\n');
                    break;
                }
            }
        } else if c == '/' && it.peek() == Some(&'*') {
            it.next();
            let mut prev = ' ';
            for d in it.by_ref() {
                if prev == '*' && d == '/' {
                    break;
                }
                prev = d;
            }
            t.push(' ');
        } else {
            t.push(c);
        }
    }
    // tokens: identifiers/numbers, and single punctuation characters
    let mut toks: Vec<String> = Vec::new();
    let mut cur = String::new();
    for c in t.chars() {
        if c.is_alphanumeric() || c == '_' || c == '$' || c == '\'' {
            cur.push(c);
        } else {
            if !cur.is_empty() {
                toks.push(std::mem::take(&mut cur));
            }
            if !c.is_whitespace() {
                toks.push(c.to_string());
            }
        }
    }
    if !cur.is_empty() {
        toks.push(cur);
    }
    let start = toks.windows(2).position(|w| w[0] == "module" && w[1] == cell).ok_or(format!("no module {cell}"))?;
    let end = toks[start..].iter().position(|x| x == "endmodule").ok_or(format!("module {cell}: no endmodule"))? + start;
    let m = &toks[start..end];
    const KEYWORDS: [&str; 6] = ["input", "output", "inout", "reg", "wire", "logic"];
    let mut regs = Vec::new();
    let mut i = 0;
    while i < m.len() {
        if m[i] != "reg" {
            i += 1;
            continue;
        }
        i += 1;
        if m.get(i).map(String::as_str) == Some("signed") {
            i += 1;
        }
        let mut width = 1u32;
        if m.get(i).map(String::as_str) == Some("[") {
            let close = m[i..].iter().position(|x| x == "]").ok_or(format!("module {cell}: reg range without ]"))? + i;
            let r: Vec<&str> = m[i + 1..close].iter().map(String::as_str).collect();
            let (a, b) = match r.as_slice() {
                [a, ":", b] => (a.parse::<i64>(), b.parse::<i64>()),
                _ => return Err(format!("module {cell}: reg range [{}] is not [number:number]", r.join(""))),
            };
            let (Ok(a), Ok(b)) = (a, b) else { return Err(format!("module {cell}: reg range [{}] is not [number:number]", r.join(""))) };
            width = (a - b).unsigned_abs() as u32 + 1;
            i = close + 1;
        }
        loop {
            let Some(name) = m.get(i) else { break };
            if !name.chars().next().is_some_and(|c| c.is_alphabetic() || c == '_') {
                return Err(format!("module {cell}: reg declaration at {name:?} not understood"));
            }
            regs.push((name.clone(), width));
            i += 1;
            // an initial value: skip to the next comma, semicolon or closing parenthesis at depth 0
            if m.get(i).map(String::as_str) == Some("=") {
                let mut depth = 0i32;
                while let Some(x) = m.get(i) {
                    match x.as_str() {
                        "(" | "{" | "[" => depth += 1,
                        ")" | "}" | "]" if depth > 0 => depth -= 1,
                        "," | ";" | ")" if depth == 0 => break,
                        _ => {}
                    }
                    i += 1;
                }
            }
            match m.get(i).map(String::as_str) {
                Some(",") if !m.get(i + 1).is_some_and(|x| KEYWORDS.contains(&x.as_str())) => i += 1,
                _ => break,
            }
        }
    }
    if regs.is_empty() {
        return Err(format!("module {cell}: no reg (the bench sets the model's state registers)"));
    }
    let bits: u32 = regs.iter().map(|r| r.1).sum();
    if bits > MAX_STATE_BITS {
        return Err(format!("module {cell}: {bits} register bits, the bench enumerates at most {MAX_STATE_BITS}"));
    }
    Ok(regs)
}

/// The Verilog bench: one copy of the model per value of its registers (copy i: the registers in
/// declaration order take the bits of i, the first register the most significant), set at `t_init`;
/// the MC bits from `mc_file`; samples "k bits" (copy 0 the rightmost bit) into `expected`.
pub fn verilog_bench(cell: &str, regs: &[(String, u32)], t: &Timing, t_init: f64, mc_file: &Path, expected: &Path) -> String {
    let ps = |s: f64| (s * 1e12).round() as i64;
    let bits: u32 = regs.iter().map(|r| r.1).sum();
    let copies = 1usize << bits;
    let mut inst = String::new();
    let mut init = String::new();
    for i in 0..copies {
        let _ = writeln!(inst, "  {cell} d{i} (.CK(CK), .MC(MC), .Q(Q[{i}]));");
        let mut shift = bits;
        for (name, w) in regs {
            shift -= w;
            let v = (i >> shift) & ((1usize << w) - 1);
            let _ = writeln!(init, "    d{i}.{name} = {w}'d{v};");
        }
    }
    format!(
        r#"// generated by charz::divider::verilog_bench for {cell}: do not edit
`timescale 1ps/1ps
module tb;
  localparam integer N = {n};
  localparam integer T = {tp};          // input clock period, ps
  localparam integer T0 = {t0};         // first rising edge, ps
  localparam integer TD = {td};         // MC changes TD after a rising edge
  localparam integer TS = {ts};         // samples TS before a rising edge
  localparam integer TI = {ti};         // the copies' registers set
  reg mem [0:N-1];
  reg CK, MC;
  wire [{qmax}:0] Q;
  integer k, f;
{inst}  initial begin
    $readmemb("{mc}", mem);
    f = $fopen("{exp}", "w");
    CK = 1'b0;
    MC = mem[0];
  end
  initial begin
    for (k = 0; k < N; k = k + 1) begin
      #(T0 + k*T - $time) CK = 1'b1;
      #(T/2) CK = 1'b0;
    end
  end
  initial begin : mcdrive
    integer j;
    for (j = 1; j < N; j = j + 1) begin
      #(T0 + (j-1)*T + TD - $time) MC = mem[j];
    end
  end
  initial begin : setstate
    #(TI);
{init}  end
  initial begin : samp
    integer i;
    for (i = 0; i <= N; i = i + 1) begin
      #(T0 + i*T - TS - $time);
      $fwrite(f, "%0d %b\n", i, Q);
    end
    $fclose(f);
    $finish;
  end
endmodule
"#,
        n = t.cycles,
        tp = ps(t.period),
        t0 = ps(t.first_edge),
        td = ps(t.d_delay),
        ts = ps(t.sample_before),
        ti = ps(t_init),
        qmax = copies - 1,
        mc = mc_file.display(),
        exp = expected.display(),
    )
}

/// Runs the bench in Icarus; per sample the expected Q of every copy ('0', '1', 'x', 'z').
fn run_verilog(src: &Path, bench: &Path, expected: &Path, dir: &Path, samples: usize, copies: usize) -> Result<Vec<Vec<char>>> {
    let exe = dir.join("tb.vvp");
    let out = std::process::Command::new("iverilog").arg("-g2012").arg("-o").arg(&exe).arg(bench).arg(src).output().map_err(|e| format!("iverilog: {e}"))?;
    let log = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    let _ = std::fs::write(dir.join("iverilog.log"), &log);
    if !out.status.success() {
        return Err(format!("iverilog failed: {log}"));
    }
    let _ = std::fs::remove_file(expected);
    let out = std::process::Command::new("vvp").arg("-n").arg(&exe).current_dir(dir).output().map_err(|e| format!("vvp: {e}"))?;
    let _ = std::fs::write(dir.join("vvp.log"), [out.stdout, out.stderr].concat());
    let t = read(expected)?;
    let mut v = Vec::new();
    for (i, l) in t.lines().enumerate() {
        let w: Vec<&str> = l.split_whitespace().collect();
        if w.len() != 2 || w[0] != i.to_string() || w[1].len() != copies {
            return Err(format!("{}:{}: bad line {l:?} (want \"{i} <{copies} bits>\")", expected.display(), i + 1));
        }
        // copy 0 is the rightmost bit
        v.push(w[1].chars().rev().map(|c| c.to_ascii_lowercase()).collect());
    }
    if v.len() != samples {
        return Err(format!("{}: {} samples, want {samples}", expected.display(), v.len()));
    }
    Ok(v)
}

/// The function check's timing: the specification's period, cycles = the MC schedule's length.
pub fn check_timing() -> Timing {
    Timing::new(ps("period_ps"), mc_bits().len(), Edge::Rise)
}

/// The ngspice deck of the function check.
pub fn check_deck(d: &Dut, c: &Corner, t: &Timing, mc: &[u8]) -> String {
    let vdd = c.vdd;
    let ramp = ps("ramp_ps");
    let mut s = String::new();
    header(&mut s, "function against the Verilog model", &d.cell, c);
    let edges: Vec<f64> = (0..t.cycles).map(|k| t.edge_time(k)).collect();
    let ck = clock_points(&edges, &vec![t.period / 2.0; t.cycles], ramp, vdd, true);
    let _ = writeln!(s, "* input clock: period {:.0} ps, {} rising edges; MC from the schedule of [bench.divider]", t.period * 1e12, t.cycles);
    let _ = writeln!(s, "* MC at the edges: {}", mc.iter().map(|b| b.to_string()).collect::<String>());
    let _ = writeln!(s, "Vck ck_n 0 {}", ngspice::pwl(&ck));
    let _ = writeln!(s, "Xdrv_ck ck ck_n vdd vss {}", driver());
    let ev: Vec<(f64, u8)> = (1..t.cycles).map(|j| (t.edge_time(j - 1) + t.d_delay, 1 - mc[j])).collect();
    let mp = ngspice::digital_points(1 - mc[0], &ev, ramp, vdd);
    let _ = writeln!(s, "Vmc mc_n 0 {}", ngspice::pwl(&mp));
    let _ = writeln!(s, "Xdrv_mc mc mc_n vdd vss {}", driver());
    let _ = writeln!(s, "{}", dut_line(d, "Xdut", "ck", "mc", "q"));
    let _ = writeln!(s, "Xld ld q vdd vss {}\nCw q 0 {:e}", load(), spec::ff(&key("c_wire_ff")));
    let _ = writeln!(s, ".option method={}", spec::text(&key("method")));
    let _ = writeln!(s, ".tran {:e} {:e} 0 {:e}", ps("step_ps"), t.stop(), ps("max_step_ps"));
    for k in 0..=t.cycles {
        let _ = writeln!(s, ".meas tran q_s{k} FIND v(q) AT={:e}", t.sample_time(k));
    }
    let from = t.sample_time(warmup());
    let _ = writeln!(s, ".meas tran q_min MIN v(q) FROM={from:e} TO={:e}", t.stop());
    let _ = writeln!(s, ".meas tran q_max MAX v(q) FROM={from:e} TO={:e}", t.stop());
    let _ = writeln!(s, ".end");
    s
}

struct Prepared {
    cell: String,
    corner: Corner,
    dir: PathBuf,
    expected: Vec<Vec<char>>,
}

fn failed(cell: &str, corner: &str, dir: &Path, e: &str) -> Outcome {
    let _ = std::fs::create_dir_all(dir);
    let report = dir.join(format!("{corner}.error.txt"));
    let _ = std::fs::write(&report, format!("{cell} {corner}: {e}\n"));
    Outcome {
        cell: cell.into(),
        corner: corner.into(),
        compared: 0,
        mismatches: 0,
        matching: 0,
        copies: 0,
        n4: 0,
        n5: 0,
        n_change: 0,
        period_errors: 0,
        q_min: f64::NAN,
        q_max: f64::NAN,
        swing_ok: false,
        pass: false,
        report,
        note: e.replace(['\n', '\t'], " "),
    }
}

fn prepare(cell: &str, corners: &[Corner], o: &CheckOptions, cdir: &Path, mc: &[u8], t: &Timing) -> Result<Vec<Prepared>> {
    let d = load_dut(&o.pex_dir, cell)?;
    std::fs::create_dir_all(cdir).map_err(|e| format!("{}: {e}", cdir.display()))?;
    let src = std::fs::canonicalize(&o.verilog).map_err(|e| format!("{}: {e} (Verilog model of {cell})", o.verilog.display()))?;
    let regs = model_registers(&read(&src)?, cell).map_err(|e| format!("{}: {e}", src.display()))?;
    let mc_file = cdir.join("mc.txt");
    crate::stim::write(&mc_file, mc, &format!("MC at the rising edges of the divider function check ({} edges)", mc.len()))?;
    let expected_path = cdir.join("expected.txt");
    let tb = cdir.join("tb.v");
    let w = warmup();
    let t_init = t.edge_time(w - 1) + t.period / 2.0;
    std::fs::write(&tb, verilog_bench(cell, &regs, t, t_init, &mc_file, &expected_path)).map_err(|e| format!("{}: {e}", tb.display()))?;
    let copies = 1usize << regs.iter().map(|r| r.1).sum::<u32>();
    let expected = run_verilog(&src, &tb, &expected_path, cdir, t.cycles + 1, copies)?;
    let mut v = Vec::new();
    for c in corners {
        let dir = cdir.join(&c.name);
        ngspice::prepare_dir(&dir)?;
        std::fs::write(dir.join("dut.spice"), &d.text).map_err(|e| format!("{}: {e}", dir.display()))?;
        std::fs::write(dir.join("deck.sp"), check_deck(&d, c, t, mc)).map_err(|e| format!("{}: {e}", dir.display()))?;
        v.push(Prepared { cell: cell.into(), corner: c.clone(), dir, expected: expected.clone() });
    }
    Ok(v)
}

/// The function check of `cells` at `corners` (one deck each, run in parallel).
pub fn check(cells: &[String], corners: &[Corner], o: &CheckOptions) -> Result<Vec<Outcome>> {
    std::fs::create_dir_all(&o.out_dir).map_err(|e| format!("{}: {e}", o.out_dir.display()))?;
    let out = std::fs::canonicalize(&o.out_dir).map_err(|e| e.to_string())?;
    let mc = mc_bits();
    let t = check_timing();
    if warmup() == 0 || warmup() >= t.cycles {
        return Err(format!("{}: bench.divider.warmup_cycles must be 1 .. {}", spec::FILE, t.cycles - 1));
    }
    let mut prepared = Vec::new();
    let mut outs = Vec::new();
    for cell in cells {
        let cdir = out.join(cell);
        match prepare(cell, corners, o, &cdir, &mc, &t) {
            Ok(mut v) => prepared.append(&mut v),
            Err(e) => {
                for c in corners {
                    outs.push(failed(cell, &c.name, &cdir, &e));
                }
            }
        }
    }
    let jobs: Vec<ngspice::Job> = prepared.iter().map(|p| ngspice::Job { dir: p.dir.clone(), deck: "deck.sp".into() }).collect();
    let runs = ngspice::run_parallel(&jobs, o.jobs);
    for (p, r) in prepared.iter().zip(runs) {
        outs.push(match r {
            Ok(r) => compare(p, &r, &mc, &t),
            Err(e) => failed(&p.cell, &p.corner.name, &p.dir, &e),
        });
    }
    let key = |x: &Outcome| (cells.iter().position(|c| *c == x.cell).unwrap_or(0), corners.iter().position(|c| c.name == x.corner).unwrap_or(0));
    outs.sort_by_key(key);
    Ok(outs)
}

fn compare(p: &Prepared, r: &ngspice::RunOut, mc: &[u8], t: &Timing) -> Outcome {
    let vdd = p.corner.vdd;
    let m = ngspice::parse_meas(&r.log);
    let w = warmup();
    let n = t.cycles + 1;
    let volts: Vec<Option<f64>> = (0..n).map(|k| m.get(&format!("q_s{k}")).copied()).collect();
    let lv: Vec<Option<u8>> = volts.iter().map(|v| v.and_then(|v| level(v, vdd))).collect();
    let copies = p.expected.first().map_or(0, |x| x.len());
    // mismatches of each copy over the compared samples
    let mis: Vec<usize> = (0..copies)
        .map(|i| (w..n).filter(|&k| lv[k].map(|b| if b == 1 { '1' } else { '0' }) != Some(p.expected[k][i])).count())
        .collect();
    let (best, &mism) = mis.iter().enumerate().min_by_key(|(i, m)| (**m, *i)).unwrap_or((0, &usize::MAX));
    let matching = mis.iter().filter(|&&x| x == 0).count();
    let bits: Vec<u8> = lv.iter().map(|b| b.unwrap_or(2)).collect();
    let (n4, n5, nx, perr) = if lv[w..].iter().all(|b| b.is_some()) {
        period_check(&bits, mc, w, latency())
    } else {
        (0, 0, 0, vec!["a sample between 10 % and 90 % of the supply".to_string()])
    };
    let get = |k: &str| m.get(k).copied().unwrap_or(f64::NAN);
    let (q_min, q_max) = (get("q_min"), get("q_max"));
    let swing_ok = q_min <= threshold::low() * vdd && q_max >= threshold::high() * vdd;
    let mut note = String::new();
    if !r.ok {
        note.push_str("ngspice failed; ");
    }
    if m.is_empty() {
        note.push_str("no measurements; ");
    }
    if copies == 0 {
        note.push_str("no Verilog samples; ");
    }
    if matching == 0 {
        note.push_str(&format!("no copy of the model gives every sample (best: {mism} mismatches); "));
    }
    if !perr.is_empty() {
        note.push_str(&format!("{} period errors, first: {}; ", perr.len(), perr[0]));
    }
    if !swing_ok {
        note.push_str("Q does not swing beyond 10 %/90 %; ");
    }
    let pass = r.ok && copies > 0 && matching > 0 && perr.is_empty() && swing_ok && n4 > 0 && n5 > 0;
    if n4 == 0 || n5 == 0 {
        note.push_str("a modulus never seen; ");
    }
    // the report: every sample, with the best copy's expectation
    let report = p.dir.join("report.txt");
    let mut rep = String::new();
    let _ = writeln!(rep, "{} {}: Q sampled {:.0} ps before each rising CK edge; E = Verilog model, copy {best} (its registers set after edge {}); V = sampled volts", p.cell, p.corner.name, t.sample_before * 1e12, w - 1);
    let _ = writeln!(rep, "k\tt_ns\tMC\tE_q\tV_q\tresult");
    for k in 0..n {
        let e = p.expected.get(k).and_then(|x| x.get(best)).copied().unwrap_or('-');
        let res = if k < w {
            "warm-up"
        } else if lv[k].map(|b| if b == 1 { '1' } else { '0' }) == Some(e) {
            "ok"
        } else {
            "MISMATCH"
        };
        let _ = writeln!(
            rep,
            "{k}\t{:.3}\t{}\t{e}\t{}\t{res}",
            t.sample_time(k) * 1e9,
            mc.get(k).map_or("-".to_string(), |b| b.to_string()),
            volts[k].map_or("-".to_string(), |v| format!("{v:.3}"))
        );
    }
    for e in &perr {
        let _ = writeln!(rep, "period: {e}");
    }
    let _ = writeln!(
        rep,
        "\ncompared {} samples; {matching} of {copies} model copies give every one (best: {mism} mismatches); periods of {}: {n4}, of {}: {n5}, at an MC change: {nx}; {} period errors; q min/max {q_min:.3}/{q_max:.3} V; ngspice {:.2} s; {}",
        n - w,
        MODULUS[0],
        MODULUS[1],
        perr.len(),
        r.seconds,
        if pass { "PASS" } else { "FAIL" }
    );
    let _ = std::fs::write(&report, rep);
    Outcome {
        cell: p.cell.clone(),
        corner: p.corner.name.clone(),
        compared: n - w,
        mismatches: mism,
        matching,
        copies,
        n4,
        n5,
        n_change: nx,
        period_errors: perr.len(),
        q_min,
        q_max,
        swing_ok,
        pass,
        report,
        note: note.trim_end_matches([';', ' ']).to_string(),
    }
}

/// build/reports/divider-check.tsv.
pub fn write_check_tsv(path: &Path, outs: &[Outcome]) -> Result<()> {
    let mut s = String::from("cell\tcorner\tcompared\tmismatches\tmatching_copies\tcopies\tperiods_4\tperiods_5\tperiods_at_change\tperiod_errors\tq_min_V\tq_max_V\tswing\tresult\treport\tnote\n");
    for o in outs {
        let _ = writeln!(
            s,
            "{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{:.3}\t{:.3}\t{}\t{}\t{}\t{}",
            o.cell,
            o.corner,
            o.compared,
            o.mismatches,
            o.matching,
            o.copies,
            o.n4,
            o.n5,
            o.n_change,
            o.period_errors,
            o.q_min,
            o.q_max,
            if o.swing_ok { "ok" } else { "fail" },
            if o.pass { "pass" } else { "fail" },
            o.report.display(),
            o.note
        );
    }
    if let Some(d) = path.parent() {
        std::fs::create_dir_all(d).map_err(|e| format!("{}: {e}", d.display()))?;
    }
    std::fs::write(path, s).map_err(|e| format!("{}: {e}", path.display()))
}

// ------------------------------------------------------------------- highest input frequency

/// The grid of the search: f_k = lo (hi / lo)^(k / 2^rounds), k = 0 ..= 2^rounds.
pub fn grid() -> (f64, f64, usize) {
    (spec::num(&key("fmax_lo_ghz")) * 1e9, spec::num(&key("fmax_hi_ghz")) * 1e9, int("fmax_rounds"))
}
fn grid_freq(k: usize) -> f64 {
    let (lo, hi, r) = grid();
    lo * (hi / lo).powf(k as f64 / (1usize << r) as f64)
}

/// The deck of one input frequency and modulus (MC tied through the driver): `fmax_warmup_cycles` +
/// `fmax_cycles` rising edges, the run to one period after the last; Q's rising and falling crossings of
/// half the supply, and its extremes in every input period after the warm-up.
pub fn fmax_deck(d: &Dut, c: &Corner, f: f64, modulus: usize) -> String {
    let vdd = c.vdd;
    let t = 1.0 / f;
    let (w, n) = (int("fmax_warmup_cycles"), int("fmax_warmup_cycles") + int("fmax_cycles"));
    let ramp = ps("ramp_ps").min(t / 5.0);
    let mut s = String::new();
    header(&mut s, &format!("highest input frequency, divide by {modulus}"), &d.cell, c);
    let mc = MODULUS.iter().position(|&m| m == modulus).expect("a modulus of the divider") as u8;
    let edges: Vec<f64> = (0..=n).map(|k| t * (k + 1) as f64).collect();
    let ck = clock_points(&edges[..n], &vec![t / 2.0; n], ramp, vdd, true);
    let _ = writeln!(s, "* input clock {:.4} GHz, {n} rising edges; MC = {mc}", f * 1e-9);
    let _ = writeln!(s, "Vck ck_n 0 {}", ngspice::pwl(&ck));
    let _ = writeln!(s, "Xdrv_ck ck ck_n vdd vss {}", driver());
    let _ = writeln!(s, "Vmc mc_n 0 {}", if mc == 1 { 0.0 } else { vdd });
    let _ = writeln!(s, "Xdrv_mc mc mc_n vdd vss {}", driver());
    let _ = writeln!(s, "{}", dut_line(d, "Xdut", "ck", "mc", "q"));
    let _ = writeln!(s, "Xld ld q vdd vss {}\nCw q 0 {:e}", load(), spec::ff(&key("c_wire_ff")));
    let step = ps("fmax_step_ps");
    // fixed step control: print step = maximum step
    let _ = writeln!(s, ".tran {step:e} {:e} 0 {step:e}", edges[n]);
    q_meas(&mut s, "", "q", vdd, &edges, w, n);
    let _ = writeln!(s, ".end");
    s
}

/// The crossings of each direction a frequency deck measures: more than the smaller modulus gives in
/// `n` edges.
fn crossings(n: usize) -> usize {
    n / MODULUS[0] + 2
}

/// What a frequency deck measured: the times of Q's rising and falling crossings of half the supply
/// (in order) and Q's extremes in the input periods after the warm-up ((period index, min, max)).
#[derive(Clone, Debug, Default)]
pub struct Run {
    pub rises: Vec<f64>,
    pub falls: Vec<f64>,
    pub extremes: Vec<(usize, f64, f64)>,
}

impl Run {
    fn from_meas(m: &HashMap<String, f64>, n: usize) -> Run {
        Run::read(m, "", int("fmax_warmup_cycles"), n)
    }
    /// The measurements of [`q_meas`] with prefix `p` (edges `w` .. `n` for the extremes).
    fn read(m: &HashMap<String, f64>, p: &str, w: usize, n: usize) -> Run {
        let seq = |x: &str| (1..=crossings(n)).map_while(|i| m.get(&format!("{p}{x}{i}")).copied()).collect();
        let extremes = (w..n)
            .map(|k| (k, m.get(&format!("{p}mn{k}")).copied().unwrap_or(f64::NAN), m.get(&format!("{p}mx{k}")).copied().unwrap_or(f64::NAN)))
            .collect();
        Run { rises: seq("r"), falls: seq("f"), extremes }
    }
}

/// The measurements a count needs, as the frequency deck writes them, on node `q` with names prefixed
/// `p`: Q's crossings of half the supply, its extremes in input periods `w` .. `n` (rising edge k at
/// `edges[k]`).
fn q_meas(s: &mut String, p: &str, q: &str, vdd: f64, edges: &[f64], w: usize, n: usize) {
    let h = vdd * threshold::delay();
    for i in 1..=crossings(n) {
        let _ = writeln!(s, ".meas tran {p}r{i} WHEN v({q})={h} RISE={i}");
        let _ = writeln!(s, ".meas tran {p}f{i} WHEN v({q})={h} FALL={i}");
    }
    for k in w..n {
        let _ = writeln!(s, ".meas tran {p}mn{k} MIN v({q}) FROM={:e} TO={:e}", edges[k], edges[k + 1]);
        let _ = writeln!(s, ".meas tran {p}mx{k} MAX v({q}) FROM={:e} TO={:e}", edges[k], edges[k + 1]);
    }
}

/// The right count at full swing: over the `cycles` input periods after the warm-up (rising edge k at
/// (k + 1) `t`), Q rises exactly cycles / modulus times, every modulus input periods (to within half a
/// period), stays above half the supply 2 input periods each time, and goes beyond 10 % and 90 % of
/// the supply in every output period (between two rises). Returns why not.
pub fn count_pass(r: &Run, t: f64, warmup: usize, cycles: usize, modulus: usize, vdd: f64) -> std::result::Result<(), String> {
    if cycles % modulus != 0 {
        return Err(format!("{cycles} counted input periods are not a multiple of {modulus}"));
    }
    let (a, b) = (t * (warmup + 1) as f64, t * (warmup + 1 + cycles) as f64);
    let rises: Vec<f64> = r.rises.iter().copied().filter(|&x| x >= a && x < b).collect();
    if rises.len() != cycles / modulus {
        return Err(format!("{} output periods in {cycles} input periods, want {}", rises.len(), cycles / modulus));
    }
    for w in rises.windows(2) {
        let p = (w[1] - w[0]) / t;
        if (p - modulus as f64).abs() >= 0.5 {
            return Err(format!("an output period of {p:.2} input periods"));
        }
        // extremes of the input periods from the one holding the rise to the one before the next rise
        let (ka, kb) = ((w[0] / t).floor() as usize - 1, (w[1] / t).floor() as usize - 1);
        let ex: Vec<&(usize, f64, f64)> = r.extremes.iter().filter(|e| e.0 >= ka && e.0 < kb).collect();
        let lo = ex.iter().map(|e| e.1).fold(f64::INFINITY, f64::min);
        let hi = ex.iter().map(|e| e.2).fold(f64::NEG_INFINITY, f64::max);
        if ex.is_empty() || !(lo <= threshold::low() * vdd && hi >= threshold::high() * vdd) {
            return Err(format!("Q between {lo:.3} and {hi:.3} V in the output period from {:.3} ns", w[0] * 1e9));
        }
    }
    for &x in &rises {
        if let Some(f) = r.falls.iter().find(|&&f| f > x) {
            let h = (f - x) / t;
            if (h - HIGH as f64).abs() >= 0.5 {
                return Err(format!("Q high {h:.2} input periods from {:.3} ns", x * 1e9));
            }
        }
    }
    Ok(())
}

/// Pass of a frequency deck ([`count_pass`]).
pub fn fmax_pass(m: &HashMap<String, f64>, vdd: f64, f: f64, modulus: usize) -> bool {
    let (w, c) = (int("fmax_warmup_cycles"), int("fmax_cycles"));
    count_pass(&Run::from_meas(m, w + c), 1.0 / f, w, c, modulus, vdd).is_ok()
}

// ------------------------------------------------------------ energy per input cycle, duty cycle

/// The input period of the block the divider clocks (bench.divider.block_input_period_ps).
pub fn block_period() -> f64 {
    ps("block_input_period_ps")
}

/// Warm-up and last edge of an energy run in `modulus`: (energy_warmup_cycles, + modulus x energy_periods).
pub fn energy_span(modulus: usize) -> (usize, usize) {
    let w = int("energy_warmup_cycles");
    (w, w + modulus * int("energy_periods"))
}

/// The energy window of a run at input period `t` ([`energy_span`]): from a quarter period before edge `w`
/// (edge k at (k + 1) t) over the `n - w` input periods, a whole number of output periods.
pub fn energy_window(t: f64, w: usize, n: usize) -> (f64, f64) {
    let a = t * (w + 1) as f64 - t / 4.0;
    (a, a + t * (n - w) as f64)
}

/// The energy deck of one input frequency and modulus: the frequency deck's circuit (CK through the
/// driver, MC tied through one, Q on the load and the wire) with the cell on a supply of its own and the
/// CK driver on one beside an unloaded twin driven by the same input; the charge of each supply over
/// [`energy_window`], and Q's crossings and extremes (the count, the duty cycle).
pub fn energy_deck(d: &Dut, c: &Corner, f: f64, modulus: usize) -> String {
    let vdd = c.vdd;
    let t = 1.0 / f;
    let (w, n) = energy_span(modulus);
    let ramp = ps("ramp_ps").min(t / 5.0);
    let mut s = String::new();
    header(&mut s, &format!("energy per input cycle, divide by {modulus}"), &d.cell, c);
    let mc = MODULUS.iter().position(|&m| m == modulus).expect("a modulus of the divider") as u8;
    let edges: Vec<f64> = (0..=n).map(|k| t * (k + 1) as f64).collect();
    let ck = clock_points(&edges[..n], &vec![t / 2.0; n], ramp, vdd, true);
    let _ = writeln!(s, "* input clock {:.4} GHz, {n} rising edges; MC = {mc}", f * 1e-9);
    let _ = writeln!(s, "Vck ck_n 0 {}", ngspice::pwl(&ck));
    let _ = writeln!(s, "Vckdrv vckdrv 0 {vdd}\nXdrv_ck ck ck_n vckdrv vss {}", driver());
    let _ = writeln!(s, "Vckref vckref 0 {vdd}\nXref_ck ckref ck_n vckref vss {}", driver());
    let _ = writeln!(s, "Vmc mc_n 0 {}", if mc == 1 { 0.0 } else { vdd });
    let _ = writeln!(s, "Xdrv_mc mc mc_n vdd vss {}", driver());
    let _ = writeln!(s, "Vdut vdut 0 {vdd}");
    let _ = writeln!(s, "{}", dut_line_on(d, "Xdut", "ck", "mc", "q", "vdut"));
    let _ = writeln!(s, "Xld ld q vdd vss {}\nCw q 0 {:e}", load(), spec::ff(&key("c_wire_ff")));
    let step = ps("fmax_step_ps");
    let _ = writeln!(s, ".tran {step:e} {:e} 0 {step:e}", edges[n]);
    let (a, b) = energy_window(t, w, n);
    for src in ["vdut", "vckdrv", "vckref"] {
        let _ = writeln!(s, ".meas tran e_{src} INTEG i({src}) FROM={a:e} TO={b:e}");
    }
    q_meas(&mut s, "", "q", vdd, &edges, w, n);
    let _ = writeln!(s, ".end");
    s
}

/// The output duty cycle over a window: for every two consecutive rises of Q in [`a`, `b`), the time from
/// the first to the next fall over the time to the second, summed over the periods; NaN without two rises
/// or with a period whose fall does not come before the next rise.
pub fn duty_of(r: &Run, a: f64, b: f64) -> f64 {
    let rises: Vec<f64> = r.rises.iter().copied().filter(|&x| x >= a && x < b).collect();
    let (mut high, mut per) = (0.0, 0.0);
    for w in rises.windows(2) {
        match r.falls.iter().find(|&&f| f > w[0]) {
            Some(&f) if f < w[1] => {
                high += f - w[0];
                per += w[1] - w[0];
            }
            _ => return f64::NAN,
        }
    }
    if per > 0.0 {
        high / per
    } else {
        f64::NAN
    }
}

/// What an energy run gives: the energy per input period (J: the cell's supply and the CK pin's, over the
/// window's input periods) and the output duty cycle, or why not (the count failed, a charge not measured).
pub fn energy_result(m: &HashMap<String, f64>, vdd: f64, f: f64, modulus: usize) -> std::result::Result<(f64, f64), String> {
    let t = 1.0 / f;
    let (w, n) = energy_span(modulus);
    let r = Run::read(m, "", w, n);
    count_pass(&r, t, w, n - w, modulus, vdd).map_err(|e| format!("does not divide by {modulus} at {:.2} GHz ({e})", f * 1e-9))?;
    let q = |k: &str| m.get(&format!("e_{k}")).copied().ok_or(format!("no e_{k} measured"));
    // ngspice: the current into a source's + node; the energy it delivers is -VDD x its integral
    let e = -vdd * (q("vdut")? + q("vckdrv")? - q("vckref")?);
    let (a, b) = energy_window(t, w, n);
    Ok((e / (n - w) as f64, duty_of(&r, a, b)))
}

// -------------------------------------------------------------------------- minimum pulse width

/// The pulse widths of the minimum pulse width search, widest first: w_k = mpw_lo + (2^rounds - k) x
/// mpw_step, k = 0 .. 2^rounds (so that the grid bisection's passing end is the lower index, as the
/// frequency search's).
pub fn mpw_width(k: usize) -> f64 {
    let r = int("mpw_rounds");
    ps("mpw_lo_ps") + ((1usize << r) - k) as f64 * ps("mpw_step_ps")
}

/// The CK pulse of the minimum pulse width bench: (rising edge times, high times, period) for a pulse of
/// `width` in the high (`high`) or low phase, the other phase mpw_other_ps; fmax_warmup_cycles +
/// mpw_cycles rising edges, edge k at (k + 1) x the period.
pub fn mpw_clock(high: bool, width: f64) -> (Vec<f64>, Vec<f64>, f64) {
    let other = ps("mpw_other_ps");
    let t = width + other;
    let n = int("fmax_warmup_cycles") + int("mpw_cycles");
    let edges: Vec<f64> = (0..=n).map(|k| t * (k + 1) as f64).collect();
    let highs = vec![if high { width } else { other }; n];
    (edges, highs, t)
}

/// The minimum pulse width deck: CK an ideal ramp on the pin (the Liberty's smallest transition, its
/// rail-to-rail time cut to the pulse width where that is shorter, so the pulse still reaches the rail and
/// is `width` wide at half the supply), one cell per modulus with MC tied on the pin, Q on the load and the
/// wire; each copy's crossings and extremes (prefix m0_, m1_).
pub fn mpw_deck(d: &Dut, c: &Corner, high: bool, width: f64) -> String {
    let vdd = c.vdd;
    let (edges, highs, t) = mpw_clock(high, width);
    let n = highs.len();
    let w = int("fmax_warmup_cycles");
    let ramp = crate::constraint::ramp_of(crate::constraint::slews()[0]).min(width);
    let mut s = String::new();
    header(&mut s, &format!("minimum pulse width, CK {} {:.0} ps", if high { "high" } else { "low" }, width * 1e12), &d.cell, c);
    let ck = clock_points(&edges[..n], &highs, ramp, vdd, false);
    let _ = writeln!(s, "* CK on the pin: period {:.1} ps, {} phase {:.1} ps, {n} rising edges", t * 1e12, if high { "high" } else { "low" }, width * 1e12);
    let _ = writeln!(s, "Vck ck 0 {}", ngspice::pwl(&ck));
    for (i, _) in MODULUS.iter().enumerate() {
        let _ = writeln!(s, "Vmc{i} mc{i} 0 {}", if i == 1 { vdd } else { 0.0 });
        let _ = writeln!(s, "{}", dut_line(d, &format!("Xdut{i}"), "ck", &format!("mc{i}"), &format!("q{i}")));
        let _ = writeln!(s, "Xld{i} ld{i} q{i} vdd vss {}\nCw{i} q{i} 0 {:e}", load(), spec::ff(&key("c_wire_ff")));
    }
    let step = ps("mpw_tran_step_ps");
    let _ = writeln!(s, ".tran {step:e} {:e} 0 {step:e}", edges[n]);
    for (i, _) in MODULUS.iter().enumerate() {
        q_meas(&mut s, &format!("m{i}_"), &format!("q{i}"), vdd, &edges, w, n);
    }
    let _ = writeln!(s, ".end");
    s
}

/// Pass of a minimum pulse width deck: both copies count right at full swing ([`count_pass`]).
pub fn mpw_pass(m: &HashMap<String, f64>, vdd: f64, high: bool, width: f64) -> bool {
    let (w, c) = (int("fmax_warmup_cycles"), int("mpw_cycles"));
    let (_, _, t) = mpw_clock(high, width);
    MODULUS.iter().enumerate().all(|(i, &md)| count_pass(&Run::read(m, &format!("m{i}_"), w, w + c), t, w, c, md, vdd).is_ok())
}

/// Bisection of the grid index bracket (ends unverified until a frequency there passes / fails).
#[derive(Clone, Debug)]
struct Bisect {
    klo: usize,
    khi: usize,
    lo_seen: bool,
    hi_seen: bool,
}
impl Bisect {
    fn new() -> Bisect {
        Bisect::with_rounds(grid().2)
    }
    /// Over the indices 0 ..= 2^rounds (the passing side the lower).
    fn with_rounds(rounds: usize) -> Bisect {
        Bisect { klo: 0, khi: 1 << rounds, lo_seen: false, hi_seen: false }
    }
    fn next(&self) -> Option<usize> {
        (self.khi - self.klo > 1).then_some((self.klo + self.khi) / 2)
    }
    fn update(&mut self, k: usize, pass: bool) {
        if pass {
            self.klo = k;
            self.lo_seen = true;
        } else {
            self.khi = k;
            self.hi_seen = true;
        }
    }
}

/// One figure of divider.tsv.
#[derive(Clone, Debug, PartialEq)]
pub struct Figure {
    pub cell: String,
    pub corner: String,
    /// "fmax4", "fmax5" (Hz), "retention" (s), "energy_block_m4", "energy_block_m5", "energy_fmax_m4",
    /// "energy_fmax_m5" (J per input cycle), "duty_m4", "duty_m5" (a fraction), "mpw_high", "mpw_low" (s)
    pub figure: String,
    /// fmax: the highest passing grid frequency; retention: the longest hold kept; energy, duty: the
    /// figure (NaN where the run did not divide, the note says why); mpw: the narrowest passing grid width
    pub value: f64,
    /// fmax: the lowest failing grid frequency above it; retention: the first hold lost; energy, duty: the
    /// input frequency of the run (Hz); mpw: the widest failing grid width below it
    pub bound: f64,
    pub note: String,
}

pub const TSV_HEADER: &str = "cell\tcorner\tfigure\tvalue\tbound\tnote";

pub fn write_tsv(p: &Path, figs: &[Figure]) -> Result<()> {
    let mut s = format!("{TSV_HEADER}\n");
    for f in figs {
        let _ = writeln!(s, "{}\t{}\t{}\t{:.4e}\t{:.4e}\t{}", f.cell, f.corner, f.figure, f.value, f.bound, f.note);
    }
    // the whole file under a temporary name, then renamed: a failed run leaves no half-written figures
    let tmp = p.with_extension("tsv.tmp");
    std::fs::write(&tmp, s).map_err(|e| format!("{}: {e}", tmp.display()))?;
    std::fs::rename(&tmp, p).map_err(|e| format!("{}: {e}", p.display()))
}

pub fn read_tsv(p: &Path) -> Result<Vec<Figure>> {
    let t = read(p)?;
    let mut lines = t.lines();
    if lines.next() != Some(TSV_HEADER) {
        return Err(format!("{}:1: header is not \"{}\"", p.display(), TSV_HEADER.replace('\t', " ")));
    }
    let mut v = Vec::new();
    for (i, l) in lines.enumerate() {
        let f: Vec<&str> = l.split('\t').collect();
        if f.len() != 6 {
            return Err(format!("{}:{}: {} fields, want 6", p.display(), i + 2, f.len()));
        }
        let x = |s: &str| -> Result<f64> { s.parse::<f64>().map_err(|_| format!("{}:{}: {s:?} is not a number", p.display(), i + 2)) };
        v.push(Figure { cell: f[0].into(), corner: f[1].into(), figure: f[2].into(), value: x(f[3])?, bound: x(f[4])?, note: f[5].into() });
    }
    Ok(v)
}

/// Options of [`measure`].
#[derive(Clone, Debug)]
pub struct MeasureOptions {
    pub pex_dir: PathBuf,
    /// The kit gates' extractions (`kit_nor`, `kit_and`).
    pub kit_pex: PathBuf,
    pub out_dir: PathBuf,
    pub jobs: usize,
}

/// The corner of the retention search (bench.divider.retention_corner of flow.retention), labelled as
/// crate::retention labels it ("ss125").
pub fn retention_corner() -> Result<Corner> {
    let want = spec::text(&key("retention_corner"));
    if !spec::texts("flow.retention").contains(&want) {
        return Err(format!("{}: bench.divider.retention_corner {want} is not a corner of flow.retention", spec::FILE));
    }
    let c = Corner::by_name(want)?;
    Ok(Corner { name: retention::label(&c), ..c })
}

/// Retention cases: (modulus, clock stopped in its active phase, j: stopped after warm-up + modulus + j edges).
pub fn retention_cases() -> Vec<(usize, bool, usize)> {
    let mut v = Vec::new();
    for m in MODULUS {
        for active in [false, true] {
            for j in 0..m {
                v.push((m, active, j));
            }
        }
    }
    v
}

/// Edges of a retention case: (rising edge times, high times, stop index s, edges): the clock stops after
/// edge s - 1 for `h`.
fn ret_edges(m: usize, active: bool, j: usize, h: f64) -> (Vec<f64>, Vec<f64>, usize) {
    let t = retention::period();
    let s = int("retention_warmup_cycles") + m + j;
    let n = s + int("retention_after_cycles");
    let edges: Vec<f64> = (0..n).map(|k| t * (k + 1) as f64 + if k >= s { h } else { 0.0 }).collect();
    let highs: Vec<f64> = (0..n).map(|k| t / 2.0 + if active && k + 1 == s { h } else { 0.0 }).collect();
    (edges, highs, s)
}

/// The retention deck of one hold: every case a copy.
pub fn retention_deck(d: &Dut, c: &Corner, h: f64) -> String {
    let vdd = c.vdd;
    let t = retention::period();
    let mut s = String::new();
    header(&mut s, &format!("retention, clock stopped {h:e} s"), &d.cell, c);
    for (mi, m) in MODULUS.iter().enumerate() {
        let _ = writeln!(s, "Vmc{m} mc{m} 0 {}", if mi == 1 { vdd } else { 0.0 });
    }
    let mut stop: f64 = 0.0;
    let mut meas = String::new();
    for (ci, &(m, active, j)) in retention_cases().iter().enumerate() {
        let (edges, highs, st) = ret_edges(m, active, j, h);
        let nm = format!("c{ci}");
        let ck = clock_points(&edges, &highs, retention::ramp(), vdd, false);
        let _ = writeln!(s, "* case {ci}: divide by {m}, clock stopped in its {} phase after edge {}", if active { "active" } else { "inactive" }, st - 1);
        let _ = writeln!(s, "Vck_{nm} ck_{nm} 0 {}", ngspice::pwl(&ck));
        let _ = writeln!(s, "{}\nCq_{nm} q_{nm} 0 {:e}", dut_line(d, &format!("X{nm}"), &format!("ck_{nm}"), &format!("mc{m}"), &format!("q_{nm}")), retention::c_q());
        for (k, e) in edges.iter().enumerate().skip(int("retention_warmup_cycles")) {
            let _ = writeln!(meas, ".meas tran {nm}_s{k} FIND v(q_{nm}) AT={:e}", e - t / 10.0);
        }
        stop = stop.max(*edges.last().unwrap());
    }
    let _ = writeln!(s, ".tran {:e} {stop:e} 0 {:e}\n{meas}.end", ps("retention_step_ps"), retention::tmax());
    s
}

/// Per case: kept at this hold? (every sample after the warm-up logic-valid and the modulus' pattern).
fn ret_kept(m: &HashMap<String, f64>, vdd: f64) -> Vec<bool> {
    retention_cases()
        .iter()
        .enumerate()
        .map(|(ci, &(md, active, j))| {
            let (edges, _, _) = ret_edges(md, active, j, 0.0);
            let bits: Option<Vec<u8>> =
                (int("retention_warmup_cycles")..edges.len()).map(|k| m.get(&format!("c{ci}_s{k}")).and_then(|v| level(*v, vdd))).collect();
            bits.is_some_and(|b| pattern_phase(&b, md).is_some())
        })
        .collect()
}

fn case_name(ci: usize) -> String {
    let (m, active, j) = retention_cases()[ci];
    let (_, _, s) = ret_edges(m, active, j, 0.0);
    format!("divide by {m}, clock stopped in its {} phase after edge {}", if active { "active" } else { "inactive" }, s - 1)
}

/// The highest input frequency of each divider (ours in `cells` and the kit-cell divider) in each
/// modulus at each characterised corner, the energy per input cycle of each there in each modulus at the
/// block input period and at that highest input frequency (with the output duty cycle at the block input
/// period), and of ours the minimum CK pulse widths at each characterised corner and the retention at the
/// retention corner. Returns the figures, ngspice runs and CPU seconds. The searches advance together, one
/// deck each per batch of parallel runs; an energy run at the highest input frequency joins the batch
/// after its search ends.
pub fn measure(cells: &[String], o: &MeasureOptions) -> Result<(Vec<Figure>, usize, f64)> {
    std::fs::create_dir_all(&o.out_dir).map_err(|e| format!("{}: {e}", o.out_dir.display()))?;
    let out = std::fs::canonicalize(&o.out_dir).map_err(|e| e.to_string())?;
    let mut duts = Vec::new();
    for c in cells {
        duts.push(load_dut(&o.pex_dir, c)?);
    }
    let ours = duts.len();
    duts.push(kit_divider(&o.pex_dir, &o.kit_pex)?);
    // fmax searches: (dut, corner, modulus, dir, bisection)
    struct F {
        di: usize,
        c: Corner,
        m: usize,
        dir: PathBuf,
        b: Bisect,
    }
    // energy runs: (dut, corner, modulus, at the block input period (else at the fmax search fi's
    // figure), dir, result)
    struct E {
        di: usize,
        c: Corner,
        m: usize,
        fi: Option<usize>,
        dir: PathBuf,
        f: f64,
        res: Option<std::result::Result<(f64, f64), String>>,
    }
    // minimum pulse width searches (ours): (dut, corner, high phase, dir, bisection over mpw_width)
    struct P {
        di: usize,
        c: Corner,
        high: bool,
        dir: PathBuf,
        b: Bisect,
    }
    let mut fs = Vec::new();
    let mut es = Vec::new();
    let mut ps_ = Vec::new();
    for (di, d) in duts.iter().enumerate() {
        for c in Corner::characterised() {
            let dir = out.join(&d.cell).join(&c.name);
            std::fs::create_dir_all(&dir).map_err(|e| format!("{}: {e}", dir.display()))?;
            std::fs::write(dir.join("dut.spice"), &d.text).map_err(|e| format!("{}: {e}", dir.display()))?;
            for m in MODULUS {
                es.push(E { di, c: c.clone(), m, fi: None, dir: dir.clone(), f: 1.0 / block_period(), res: None });
                es.push(E { di, c: c.clone(), m, fi: Some(fs.len()), dir: dir.clone(), f: f64::NAN, res: None });
                fs.push(F { di, c: c.clone(), m, dir: dir.clone(), b: Bisect::new() });
            }
            if di < ours {
                for high in [true, false] {
                    ps_.push(P { di, c: c.clone(), high, dir: dir.clone(), b: Bisect::with_rounds(int("mpw_rounds")) });
                }
            }
        }
    }
    // retention searches (ours)
    let rc = retention_corner()?;
    let holds1: Vec<f64> = (0..retention::N1).map(|k| retention::h0() * retention::STEP1.powi(k as i32)).collect();
    let mut rs: Vec<(usize, PathBuf, Search)> = Vec::new();
    for di in 0..ours {
        let dir = out.join(&duts[di].cell).join(&rc.name);
        std::fs::create_dir_all(&dir).map_err(|e| format!("{}: {e}", dir.display()))?;
        std::fs::write(dir.join("dut.spice"), &duts[di].text).map_err(|e| format!("{}: {e}", dir.display()))?;
        rs.push((di, dir, Search::R1(0)));
    }
    let (mut runs, mut cpu) = (0usize, 0.0f64);
    let mut fk = vec![0.0f64; fs.len()];
    let mut round = 0;
    loop {
        let mut jobs = Vec::new();
        let mut fwho = Vec::new();
        for (i, f) in fs.iter().enumerate() {
            let Some(k) = f.b.next() else { continue };
            let deck = fmax_deck(&duts[f.di], &f.c, grid_freq(k), f.m);
            jobs.push(ngspice::own_folder(&f.dir, &format!("fmax{}_r{round}.sp", f.m), &deck, &["dut.spice"])?);
            fwho.push((i, k));
        }
        let mut rwho = Vec::new();
        for (i, (di, dir, st)) in rs.iter().enumerate() {
            let (name, h) = match st {
                Search::R1(k) => (format!("ret_r1_h{k}.sp"), holds1[*k]),
                Search::R2 { h2, j, .. } => (format!("ret_r2_h{j}.sp"), h2[*j]),
                Search::Done(..) => continue,
            };
            jobs.push(ngspice::own_folder(dir, &name, &retention_deck(&duts[*di], &rc, h), &["dut.spice"])?);
            rwho.push(i);
        }
        // energy runs whose frequency is known (the block input rate; an fmax search that has ended)
        let mut ewho = Vec::new();
        for (i, e) in es.iter_mut().enumerate() {
            if e.res.is_some() {
                continue;
            }
            let name = match e.fi {
                None => format!("energy_block_m{}.sp", e.m),
                Some(fi) => {
                    if fs[fi].b.next().is_some() {
                        continue;
                    }
                    if !fs[fi].b.lo_seen {
                        e.res = Some(Err("no highest input frequency found".into()));
                        continue;
                    }
                    e.f = grid_freq(fs[fi].b.klo);
                    format!("energy_fmax_m{}.sp", e.m)
                }
            };
            jobs.push(ngspice::own_folder(&e.dir, &name, &energy_deck(&duts[e.di], &e.c, e.f, e.m), &["dut.spice"])?);
            ewho.push(i);
        }
        let mut pwho = Vec::new();
        for (i, p) in ps_.iter().enumerate() {
            let Some(k) = p.b.next() else { continue };
            let deck = mpw_deck(&duts[p.di], &p.c, p.high, mpw_width(k));
            jobs.push(ngspice::own_folder(&p.dir, &format!("mpw_{}_r{round}.sp", if p.high { "high" } else { "low" }), &deck, &["dut.spice"])?);
            pwho.push((i, k));
        }
        if jobs.is_empty() {
            break;
        }
        let res = ngspice::run_parallel(&jobs, o.jobs);
        runs += jobs.len();
        let mut res = res.into_iter();
        let mut meas = |r: Option<Result<ngspice::RunOut>>| -> HashMap<String, f64> {
            match r {
                Some(Ok(r)) => {
                    if r.cpu.is_finite() {
                        cpu += r.cpu;
                    }
                    if r.ok {
                        ngspice::parse_meas(&r.log)
                    } else {
                        HashMap::new()
                    }
                }
                _ => HashMap::new(),
            }
        };
        for (i, k) in fwho {
            fk[i] = grid_freq(k);
            let m = meas(res.next());
            let pass = fmax_pass(&m, fs[i].c.vdd, fk[i], fs[i].m);
            fs[i].b.update(k, pass);
        }
        for i in rwho {
            let m = meas(res.next());
            let kept = ret_kept(&m, rc.vdd);
            rs[i].2 = retention::step(&rs[i].2, &kept, &holds1);
        }
        for i in ewho {
            let m = meas(res.next());
            es[i].res = Some(energy_result(&m, es[i].c.vdd, es[i].f, es[i].m));
        }
        for (i, k) in pwho {
            let m = meas(res.next());
            let pass = mpw_pass(&m, ps_[i].c.vdd, ps_[i].high, mpw_width(k));
            ps_[i].b.update(k, pass);
        }
        round += 1;
    }
    let mut figs = Vec::new();
    for f in &fs {
        let mut note = Vec::new();
        if !f.b.lo_seen {
            note.push(format!("no pass found above {:.2} GHz", grid_freq(0) * 1e-9));
        }
        if !f.b.hi_seen {
            note.push("no fail found (lower bound)".to_string());
        }
        figs.push(Figure {
            cell: duts[f.di].cell.clone(),
            corner: f.c.name.clone(),
            figure: format!("fmax{}", f.m),
            value: if f.b.lo_seen { grid_freq(f.b.klo) } else { f64::NAN },
            bound: if f.b.hi_seen { grid_freq(f.b.khi) } else { f64::NAN },
            note: note.join("; "),
        });
    }
    for (di, _, st) in &rs {
        let Search::Done(hold, fail, ci) = st else { unreachable!("every search ends") };
        figs.push(Figure { cell: duts[*di].cell.clone(), corner: rc.name.clone(), figure: "retention".into(), value: *hold, bound: *fail, note: case_name(*ci) });
    }
    // energy (J per input cycle; bound: the input frequency of the run, Hz) and duty cycle (a fraction; at
    // the block input period), per divider and corner in the order of the runs
    for e in &es {
        let what = if e.fi.is_none() { "block" } else { "fmax" };
        let (v, duty, note) = match e.res.as_ref().expect("every energy run ends") {
            Ok((en, du)) => (*en, *du, String::new()),
            Err(why) => (f64::NAN, f64::NAN, why.replace(['\t', '\n'], " ")),
        };
        let (cell, corner) = (duts[e.di].cell.clone(), e.c.name.clone());
        figs.push(Figure { cell: cell.clone(), corner: corner.clone(), figure: format!("energy_{what}_m{}", e.m), value: v, bound: e.f, note: note.clone() });
        if e.fi.is_none() {
            figs.push(Figure { cell, corner, figure: format!("duty_m{}", e.m), value: duty, bound: e.f, note });
        }
    }
    // minimum pulse widths (s): the narrowest passing grid width above the widest failing one
    for p in &ps_ {
        let mut note = Vec::new();
        if !p.b.lo_seen {
            note.push(format!("no pass found up to {:.0} ps", mpw_width(0) * 1e12));
        }
        if !p.b.hi_seen {
            note.push(format!("no fail found down to {:.0} ps (an upper bound)", mpw_width(1 << int("mpw_rounds")) * 1e12));
        }
        figs.push(Figure {
            cell: duts[p.di].cell.clone(),
            corner: p.c.name.clone(),
            figure: if p.high { "mpw_high" } else { "mpw_low" }.into(),
            value: if p.b.lo_seen { mpw_width(p.b.klo) } else { f64::NAN },
            bound: if p.b.hi_seen { mpw_width(p.b.khi) } else { f64::NAN },
            note: note.join("; "),
        });
    }
    Ok((figs, runs, cpu))
}

// ---------------------------------------------------------------------- MC setup and hold tables

/// Rising CK edge k (half the supply on the pin) of the setup/hold bench: [bench.constraint] first edge
/// + k periods.
pub fn cons_edge(k: usize) -> f64 {
    crate::constraint::first_edge() + k as f64 * crate::constraint::period()
}

/// The edge at which ff3's sample of MC decides the count, from Q's levels after each edge of a run with
/// MC held in `modulus` (`bits[k]`: Q read [bench.constraint] observe after edge k, None between 10 % and
/// 90 %): the first edge k >= `first` at which Q falls (high after edge k - 1, low after edge k: the state
/// Q1 Q2 = 0 1 before it, where Q1 <= !(Q2 | Q3) is 0 whatever ff3 holds and the captured Q3 = MC alone
/// decides whether the next period has 4 or 5 input periods), with every level from edge `first` - 1 on
/// the divider's pattern of that modulus, and three more edges after it in the run.
pub fn checked_edge(bits: &[Option<u8>], modulus: usize, first: usize) -> std::result::Result<usize, String> {
    let from = first.max(1) - 1;
    let lv: Option<Vec<u8>> = bits.get(from..).map(|b| b.iter().copied().collect()).unwrap_or(None);
    let Some(lv) = lv else { return Err(format!("Q between 10 % and 90 % after some edge from edge {from} on")) };
    if pattern_phase(&lv, modulus).is_none() {
        return Err(format!("Q after edges {from} .. {} is not the divide-by-{modulus} pattern: {lv:?}", bits.len().saturating_sub(1)));
    }
    (first.max(1)..bits.len().saturating_sub(3))
        .find(|&k| bits[k - 1] == Some(1) && bits[k] == Some(0))
        .ok_or(format!("no fall of Q from edge {first} with three edges after it in {} edges", bits.len()))
}

/// Q's levels expected after the edges checked edge - 1 .. checked edge + 3 for a captured MC: high before,
/// low after it and after the next; with 0 captured the next period is 4 input periods (Q rises at the
/// second edge after it), with 1, 5 (at the third).
pub fn cons_expected(captured: u8) -> [u8; 5] {
    [1, 0, 0, 1 - captured, 1]
}

/// The edge of the Q rise that ends the checked period, counted from the checked edge.
pub fn cons_rise_after(captured: u8) -> usize {
    2 + captured as usize
}

/// The run that finds the checked edge of each CK transition (slew index j) and MC level m0: one copy of
/// the cell each (`p{j}_{m0}`), CK an ideal ramp on the pin, MC held on the pin, Q on the bench's load;
/// Q read after each of cons_phase_edges edges.
pub fn phase_deck(d: &Dut, c: &Corner, c_wire: f64, tstep: f64) -> String {
    let vdd = c.vdd;
    let n = int("cons_phase_edges");
    let x = crate::constraint::slews();
    let t = crate::constraint::period();
    let mut s = String::new();
    header(&mut s, "MC setup/hold: the checked edge with MC held", &d.cell, c);
    let ev: Vec<(f64, u8)> = (0..n).flat_map(|k| [(cons_edge(k), 1u8), (cons_edge(k) + t / 2.0, 0u8)]).collect();
    for (j, &sck) in x.iter().enumerate() {
        let _ = writeln!(s, "Vck{j} ck{j} 0 {}", ngspice::pwl(&crate::constraint::pin_points(0, &ev, sck, vdd)));
    }
    for m0 in 0..2 {
        let _ = writeln!(s, "Vmc{m0} mc{m0} 0 {}", if m0 == 1 { vdd } else { 0.0 });
    }
    let obs = crate::constraint::observe();
    let mut meas = String::new();
    for j in 0..x.len() {
        for m0 in 0..2 {
            let id = format!("p{j}_{m0}");
            let _ = writeln!(s, "{}", dut_line(d, &format!("X{id}"), &format!("ck{j}"), &format!("mc{m0}"), &format!("q{id}")));
            let _ = writeln!(s, "Xl{id} l{id} q{id} vdd vss {}\nCw{id} q{id} 0 {c_wire:e}", crate::measure::load());
            for k in 0..n {
                let _ = writeln!(meas, ".meas tran {id}_s{k} FIND v(q{id}) AT={:e}", cons_edge(k) + obs);
            }
        }
    }
    let _ = writeln!(s, ".tran {tstep:e} {:e} 0 {tstep:e}\n{meas}.end", cons_edge(n - 1) + obs + tstep);
    s
}

/// The MC level before the change of arc `a` (its complement after: the arc's edge).
pub fn cons_m0(a: usize) -> u8 {
    1 - ARCS[a].edge
}

/// The MC events of a copy of arc `a` around the checked edge at `e`: a trial at offset `o` (setup: MC
/// changes `o` before the edge; hold: `o` after it), or with `o` None the reference (setup: the change
/// [bench.constraint] d_early before the edge; hold: none, MC held at the captured level).
pub fn cons_events(a: usize, e: f64, o: Option<f64>) -> Vec<(f64, u8)> {
    let arc = ARCS[a];
    match (arc.setup, o) {
        (true, Some(o)) => vec![(e - o, arc.edge)],
        (false, Some(o)) => vec![(e + o, arc.edge)],
        (true, None) => vec![(e - crate::constraint::d_early(), arc.edge)],
        (false, None) => Vec::new(),
    }
}

/// One copy of a setup/hold deck: its id, arc and offset (None: the arc's reference).
pub type ConsCopy = (String, usize, Option<f64>);

/// The deck of one table point (`sd` MC slew, `sck` CK slew): CK an ideal ramp on the pin, every copy
/// its own MC ramp on the pin ([`cons_events`]) around the checked edge of its MC level (`estar[m0]`),
/// Q on the bench's load; per copy Q read after the edges checked - 1 .. checked + 3 (`<id>_s0` ..
/// `<id>_s4`) and the clock-to-Q of the rise that ends the checked period (`tcq_<id>`).
#[allow(clippy::too_many_arguments)]
pub fn cons_deck(d: &Dut, c: &Corner, sd: f64, sck: f64, estar: [usize; 2], copies: &[ConsCopy], c_wire: f64, tstep: f64) -> String {
    let vdd = c.vdd;
    let t = crate::constraint::period();
    let n = estar[0].max(estar[1]) + 4;
    let mut s = String::new();
    let _ = writeln!(
        s,
        "* evalflop divider MC setup/hold table point: {}, {} ({}, {} V, {} C), MC slew {:.4} ns, CK slew {:.4} ns, extracted netlist pre_layout=0",
        d.cell, c.name, c.mos_lib, vdd, c.temp_c, sd * 1e9, sck * 1e9
    );
    let _ = writeln!(s, "* checked edges: {} (MC held 0 before the change), {} (MC held 1)", estar[0], estar[1]);
    let _ = writeln!(s, ".lib cornerMOSlv.lib {}\n.include {}\n.include dut.spice\n.temp {}", c.mos_lib, kit::stdcell_spice().display(), c.temp_c);
    let _ = writeln!(s, "Vvdd vdd 0 {vdd}\nVvss vss 0 0");
    let ev: Vec<(f64, u8)> = (0..n).flat_map(|k| [(cons_edge(k), 1u8), (cons_edge(k) + t / 2.0, 0u8)]).collect();
    let _ = writeln!(s, "Vck ck 0 {}", ngspice::pwl(&crate::constraint::pin_points(0, &ev, sck, vdd)));
    let h = vdd * threshold::delay();
    let obs = crate::constraint::observe();
    let mut meas = String::new();
    for (id, a, o) in copies {
        let m0 = cons_m0(*a);
        let k = estar[m0 as usize];
        let evs = cons_events(*a, cons_edge(k), *o);
        let _ = writeln!(s, "Vmc{id} mc{id} 0 {}", ngspice::pwl(&crate::constraint::pin_points(m0, &evs, sd, vdd)));
        let _ = writeln!(s, "{}", dut_line(d, &format!("X{id}"), "ck", &format!("mc{id}"), &format!("q{id}")));
        let _ = writeln!(s, "Xl{id} l{id} q{id} vdd vss {}\nCw{id} q{id} 0 {c_wire:e}", crate::measure::load());
        for i in 0..5 {
            let _ = writeln!(meas, ".meas tran {id}_s{i} FIND v(q{id}) AT={:e}", cons_edge(k + i - 1) + obs);
        }
        let er = cons_edge(k + cons_rise_after(ARCS[*a].captured()));
        let td = er - t / 4.0;
        let _ = writeln!(meas, ".meas tran tcq_{id} TRIG v(ck) VAL={h} RISE=1 TD={td:e} TARG v(q{id}) VAL={h} RISE=1 TD={td:e}");
    }
    let _ = writeln!(s, ".tran {tstep:e} {:e} 0 {tstep:e}\n{meas}.end", cons_edge(n - 1) + obs + tstep);
    s
}

/// Q's levels of a copy (`<id>_s0` .. `<id>_s4`) match the captured value's ([`cons_expected`])?
pub fn cons_q_ok(m: &HashMap<String, f64>, id: &str, captured: u8, vdd: f64) -> bool {
    cons_expected(captured).iter().enumerate().all(|(i, &b)| m.get(&format!("{id}_s{i}")).and_then(|v| level(*v, vdd)) == Some(b))
}

/// A trial of arc `a` at source offset `o` (copy `id`), against the reference clock-to-Q `r`: pass = Q's
/// levels right and the clock-to-Q at most limit.setup_hold_pushout x `r`; pin offset = `o` (ideal ramps on
/// the pins cross half the supply at the event).
pub fn cons_trial(m: &HashMap<String, f64>, id: &str, a: usize, o: f64, r: f64, vdd: f64) -> sh::Trial {
    let q_ok = cons_q_ok(m, id, ARCS[a].captured(), vdd);
    let tcq = m.get(&format!("tcq_{id}")).copied().unwrap_or(f64::NAN);
    let pass = q_ok && tcq.is_finite() && r.is_finite() && tcq <= sh::push() * r;
    sh::Trial { pass, tcq, q_ok, pin: o }
}

/// Options of [`constraints`].
#[derive(Clone, Debug)]
pub struct ConsOptions {
    pub pex_dir: PathBuf,
    pub out_dir: PathBuf,
    pub jobs: usize,
}

/// One table point's searches in the round loop: its deck folder, the checked edges, the references'
/// clock-to-Q of each arc, each arc's search (None: not searched here) and why the point has no figure.
struct ConsPoint {
    dut: Dut,
    corner: Corner,
    slews: (f64, f64),
    estar: [usize; 2],
    dir: PathBuf,
    tref: [f64; 4],
    search: [Option<sh::Search>; 4],
    err: Option<String>,
}

/// Rounds of the points' searches until each is done (at most setuphold::MAX_ROUNDS): per point and round
/// one deck `<prefix><round>` with the next trials of its arcs, the references in the first round; all
/// decks of a round run in parallel. A deck ngspice does not finish, or a reference whose Q is not the
/// captured value's, ends the point with no figure (a note).
fn cons_rounds(items: &mut [ConsPoint], prefix: &str, jobs: usize, c_wire: f64, tstep: f64, runs: &mut usize, cpu: &mut f64) -> Result<()> {
    for round in 0..sh::MAX_ROUNDS {
        let mut who = Vec::new();
        let mut decks = Vec::new();
        for (k, it) in items.iter_mut().enumerate() {
            if it.err.is_some() {
                continue;
            }
            let mut copies: Vec<ConsCopy> = Vec::new();
            if round == 0 {
                for a in 0..4 {
                    if it.search[a].is_some() {
                        copies.push((format!("ref{a}"), a, None));
                    }
                }
            }
            let mut trials = Vec::new();
            for a in 0..4 {
                if let Some(s) = it.search[a].as_mut() {
                    for o in s.next_batch() {
                        copies.push((format!("t{}", trials.len()), a, Some(o)));
                        trials.push((a, o));
                    }
                }
            }
            if trials.is_empty() {
                continue;
            }
            let text = cons_deck(&it.dut, &it.corner, it.slews.0, it.slews.1, it.estar, &copies, c_wire, tstep);
            decks.push(ngspice::own_folder(&it.dir, &format!("{prefix}{round}.sp"), &text, &["dut.spice"])?);
            who.push((k, trials));
        }
        if decks.is_empty() {
            break;
        }
        let res = ngspice::run_parallel(&decks, jobs);
        *runs += decks.len();
        for ((k, trials), r) in who.into_iter().zip(res) {
            let it = &mut items[k];
            let m = match r {
                Ok(r) => {
                    if r.cpu.is_finite() {
                        *cpu += r.cpu;
                    }
                    if !r.ok {
                        it.err = Some(format!("{}: ngspice did not finish round {round}", it.dir.display()));
                        continue;
                    }
                    ngspice::parse_meas(&r.log)
                }
                Err(e) => {
                    it.err = Some(e);
                    continue;
                }
            };
            if round == 0 {
                for a in 0..4 {
                    if it.search[a].is_none() {
                        continue;
                    }
                    let id = format!("ref{a}");
                    let r = m.get(&format!("tcq_{id}")).copied().unwrap_or(f64::NAN);
                    if !cons_q_ok(&m, &id, ARCS[a].captured(), it.corner.vdd) || !r.is_finite() {
                        it.err = Some(format!("{}: the reference of {} does not count as its captured value", it.dir.display(), ARCS[a].name));
                    }
                    it.tref[a] = r;
                    if let Some(s) = it.search[a].as_mut() {
                        s.lim = sh::push() * r;
                    }
                }
                if it.err.is_some() {
                    continue;
                }
            }
            for (i, (a, o)) in trials.into_iter().enumerate() {
                let t = cons_trial(&m, &format!("t{i}"), a, o, it.tref[a], it.corner.vdd);
                if let Some(s) = it.search[a].as_mut() {
                    s.update(o, t);
                }
            }
        }
    }
    Ok(())
}

/// The MC setup/hold tables of the divider `cells` at `corners` (in order: a corner named "ss" after "tt"
/// starts each search from the typical corner's figure x setuphold::SLOW_RATIO, as the flops' tables):
/// per corner and cell the phase run ([`phase_deck`], [`checked_edge`]), then every point of the 3 x 3
/// table (MC x CK transition) searched in rounds, and below the default bracket where a search passed at
/// its lowest offset. Returns the tables (pin MC, state "-" and its worst over states "*", equal: MC is
/// the cell's only data input), ngspice runs, CPU seconds and notes.
pub fn constraints(cells: &[String], corners: &[Corner], o: &ConsOptions) -> Result<(Vec<Table>, usize, f64, Vec<String>)> {
    std::fs::create_dir_all(&o.out_dir).map_err(|e| format!("{}: {e}", o.out_dir.display()))?;
    let out = std::fs::canonicalize(&o.out_dir).map_err(|e| e.to_string())?;
    let mo = crate::measure::Options::default();
    let (c_wire, tstep) = (mo.c_wire, mo.tstep);
    let x = crate::constraint::slews();
    let n = x.len();
    let (mut runs, mut cpu, mut notes) = (0usize, 0.0f64, Vec::new());
    let mut duts = Vec::new();
    for c in cells {
        duts.push(load_dut(&o.pex_dir, c)?);
    }
    // the searches of every corner, kept for the slow corner's seeds: (cell, corner, i, j) -> point
    let mut done: Vec<(usize, usize, (usize, usize), ConsPoint)> = Vec::new();
    let mut below: HashMap<(usize, usize, (usize, usize), usize), f64> = HashMap::new();
    for (ci, c) in corners.iter().enumerate() {
        let twin = corners.iter().position(|k| k.name == "tt").filter(|&t| t < ci && c.name == "ss");
        // the phase runs of this corner
        let mut phase_jobs = Vec::new();
        for d in &duts {
            let dir = out.join(&d.cell).join(&c.name);
            std::fs::create_dir_all(&dir).map_err(|e| format!("{}: {e}", dir.display()))?;
            std::fs::write(dir.join("dut.spice"), &d.text).map_err(|e| format!("{}: {e}", dir.display()))?;
            phase_jobs.push(ngspice::own_folder(&dir, "phase.sp", &phase_deck(d, c, c_wire, tstep), &["dut.spice"])?);
        }
        let pres = ngspice::run_parallel(&phase_jobs, o.jobs);
        runs += phase_jobs.len();
        let mut pts: Vec<(usize, (usize, usize), ConsPoint)> = Vec::new();
        for (di, (d, r)) in duts.iter().zip(pres).enumerate() {
            let dir = out.join(&d.cell).join(&c.name);
            let m = match r {
                Ok(r) => {
                    if r.cpu.is_finite() {
                        cpu += r.cpu;
                    }
                    if r.ok {
                        ngspice::parse_meas(&r.log)
                    } else {
                        HashMap::new()
                    }
                }
                Err(e) => {
                    notes.push(e);
                    HashMap::new()
                }
            };
            let ne = int("cons_phase_edges");
            let mut estar = vec![[0usize; 2]; n];
            let mut perr: Vec<Option<String>> = vec![None; n];
            for j in 0..n {
                for m0 in 0..2 {
                    let bits: Vec<Option<u8>> = (0..ne).map(|k| m.get(&format!("p{j}_{m0}_s{k}")).and_then(|v| level(*v, c.vdd))).collect();
                    match checked_edge(&bits, MODULUS[m0], int("cons_first_edge")) {
                        Ok(k) => estar[j][m0] = k,
                        Err(e) => perr[j] = Some(format!("{} {} CK {} ns, MC = {m0}: {e}", d.cell, c.name, x[j] * 1e9)),
                    }
                }
            }
            for i in 0..n {
                for j in 0..n {
                    let pdir = dir.join(format!("p{i}{j}"));
                    std::fs::create_dir_all(&pdir).map_err(|e| format!("{}: {e}", pdir.display()))?;
                    std::fs::write(pdir.join("dut.spice"), &d.text).map_err(|e| format!("{}: {e}", pdir.display()))?;
                    let search: [Option<sh::Search>; 4] = std::array::from_fn(|a| {
                        let seed = twin.and_then(|t| done.iter().find(|(dd, cc, p, _)| *dd == di && *cc == t && *p == (i, j))).and_then(|(_, _, _, q)| {
                            q.search[a].as_ref().map(|s| s.result_offset(q.tref[a])).filter(|v| v.is_finite())
                        });
                        Some(match seed {
                            Some(off) => sh::Search::seeded(sh::SLOW_RATIO * off, sh::SEED_HALF),
                            None => sh::Search::default(),
                        })
                    });
                    pts.push((di, (i, j), ConsPoint { dut: d.clone(), corner: c.clone(), slews: (x[i], x[j]), estar: estar[j], dir: pdir, tref: [f64::NAN; 4], search, err: perr[j].clone() }));
                }
            }
        }
        let mut items: Vec<ConsPoint> = pts.iter_mut().map(|p| std::mem::replace(&mut p.2, placeholder())).collect();
        cons_rounds(&mut items, "r", o.jobs, c_wire, tstep, &mut runs, &mut cpu)?;
        for (p, it) in pts.iter_mut().zip(items) {
            p.2 = it;
        }
        // searches that passed at the lowest offset of the default bracket search again below it
        let mut probes = Vec::new();
        let mut owners = Vec::new();
        for (k, (_, _, p)) in pts.iter().enumerate() {
            if p.err.is_some() {
                continue;
            }
            let arcs: Vec<usize> = (0..4).filter(|&a| p.search[a].as_ref().is_some_and(|s| s.at_lowest())).collect();
            if arcs.is_empty() {
                continue;
            }
            let search: [Option<sh::Search>; 4] = std::array::from_fn(|a| arcs.contains(&a).then(|| sh::Search::below(-sh::hi_ext(), sh::LO + sh::FINE)));
            probes.push(ConsPoint { dut: p.dut.clone(), corner: c.clone(), slews: p.slews, estar: p.estar, dir: p.dir.clone(), tref: [f64::NAN; 4], search, err: None });
            owners.push(k);
        }
        cons_rounds(&mut probes, "b", o.jobs, c_wire, tstep, &mut runs, &mut cpu)?;
        for (pr, k) in probes.iter().zip(&owners) {
            let (di, p, _) = &pts[*k];
            for a in 0..4 {
                if let Some(s) = &pr.search[a] {
                    let v = if pr.err.is_some() { f64::NAN } else { figure_of(s, pr.tref[a]) };
                    below.insert((*di, ci, *p, a), v);
                }
            }
            if let Some(e) = &pr.err {
                notes.push(e.clone());
            }
        }
        for (di, p, it) in pts {
            if let Some(e) = &it.err {
                notes.push(e.clone());
            }
            done.push((di, ci, p, it));
        }
    }
    // the tables: per cell and corner, arc by arc, [MC slew][CK slew]
    let mut tabs = Vec::new();
    for (ci, c) in corners.iter().enumerate() {
        for (di, d) in duts.iter().enumerate() {
            let four: [Vec<Vec<f64>>; 4] = std::array::from_fn(|a| {
                let mut v = vec![vec![f64::NAN; n]; n];
                for (dd, cc, p, it) in &done {
                    if *dd != di || *cc != ci || it.err.is_some() {
                        continue;
                    }
                    v[p.0][p.1] = match below.get(&(di, ci, *p, a)) {
                        Some(y) => *y,
                        None => it.search[a].as_ref().map_or(f64::NAN, |s| figure_of(s, it.tref[a])),
                    };
                }
                v
            });
            tabs.extend(mc_tables(&d.cell, &c.name, &four));
        }
    }
    Ok((tabs, runs, cpu, notes))
}

/// The constraint TSV's rows of one divider cell and corner from its four MC tables (ps, [MC slew][CK
/// slew], in the order of setuphold::ARCS): state "-" (MC is the only data input) and, equal, "*" (the
/// worst over states, which crate::constraint::cell_usable and cut read, as for a flop's data pin).
pub fn mc_tables(cell: &str, corner: &str, four: &[Vec<Vec<f64>>; 4]) -> Vec<Table> {
    let mut v = Vec::new();
    for state in ["-", "*"] {
        for (a, t) in four.iter().enumerate() {
            v.push(Table { cell: cell.into(), corner: corner.into(), pin: "MC".into(), state: state.into(), arc: a, v: t.clone() });
        }
    }
    v
}

/// An empty point (a slot while the round loop holds the point).
fn placeholder() -> ConsPoint {
    ConsPoint {
        dut: Dut { cell: String::new(), ports: Vec::new(), text: String::new() },
        corner: Corner::typ(),
        slews: (0.0, 0.0),
        estar: [0; 2],
        dir: PathBuf::new(),
        tref: [f64::NAN; 4],
        search: Default::default(),
        err: None,
    }
}

/// The figure (ps) of a finished search: pin to pin at the push-out limit (setuphold::Search::result);
/// NaN if it did not finish or nothing passed.
fn figure_of(s: &sh::Search, tref: f64) -> f64 {
    if !s.clone().next_batch().is_empty() {
        return f64::NAN;
    }
    s.result(tref).0 * 1e12
}

// ------------------------------------------------------------------------------------ the reports

fn ghz(v: f64) -> String {
    if v.is_finite() {
        format!("{:.2}", v * 1e-9)
    } else {
        "-".into()
    }
}

fn get<'a>(figs: &'a [Figure], cell: &str, corner: &str, figure: &str) -> Option<&'a Figure> {
    figs.iter().find(|f| f.cell == cell && f.corner == corner && f.figure == figure)
}

/// The divider's highest input frequency at a corner: the lower of its two moduli's (it must divide in both).
pub fn fmax_both(figs: &[Figure], cell: &str, corner: &str) -> f64 {
    let v: Vec<f64> = MODULUS.iter().map(|m| get(figs, cell, corner, &format!("fmax{m}")).map_or(f64::NAN, |f| f.value)).collect();
    if v.iter().all(|x| x.is_finite()) {
        v.iter().cloned().fold(f64::INFINITY, f64::min)
    } else {
        f64::NAN
    }
}

/// Our divider's highest input frequency at tt over the kit-cell divider's (the lower modulus figure of each).
pub fn ratio_tt(figs: &[Figure], cell: &str) -> f64 {
    fmax_both(figs, cell, "tt") / fmax_both(figs, &kit_name(), "tt")
}

/// The target of that ratio (bench.divider.target_ratio).
pub fn target_ratio() -> f64 {
    spec::num(&key("target_ratio"))
}

fn value_fmax(f: Option<&Figure>) -> String {
    match f {
        None => "-".into(),
        Some(f) if !f.bound.is_finite() && f.value.is_finite() => format!("≥ {}", ghz(f.value)),
        Some(f) => ghz(f.value),
    }
}

/// The lowest input frequency that keeps state, as crate::retention::describe writes it.
fn ret_text(f: Option<&Figure>) -> String {
    let Some(f) = f else { return "-".into() };
    let mut m = HashMap::new();
    let fmin = if f.value.is_finite() { 1.0 / (2.0 * f.value) } else { f64::NAN };
    m.insert((f.cell.clone(), f.corner.clone()), (f.value, f.bound, fmin, f.note.clone()));
    retention::describe(&m, &f.cell, &f.corner)
}

/// The bench paragraph of the comparison's divider section.
fn bench_text() -> String {
    let n = |k: &str| spec::num(&key(k));
    let t = check_timing();
    let segs = spec::nums(&key("mc_segments"));
    let (lo, hi, r) = grid();
    let steps = 1usize << r;
    let pct = ((hi / lo).powf(1.0 / steps as f64) - 1.0) * 100.0;
    let (low, high) = (spec::num("threshold.low_pct"), spec::num("threshold.high_pct"));
    let rc = retention_corner().map(|c| c.describe()).unwrap_or_else(|e| e);
    format!(
        "Bench: DUT = the Magic extraction (C-only parasitics) of the cell layout, every device `pre_layout=0`, as for every \
cell here; CK and MC are ideal {ramp} ps ramps into one kit `{drv}` each (kit schematic netlist), Q drives one kit `{ld}` plus \
{cw} fF. The divider built from kit cells (`{kit}`) is the anchor, in the same bench: the kit flops `{flop}` (RESET_B tied high) \
and the gates `{nor}` (!(Q2 | Q3)) and `{and}` (Q2 & MC) are each the Magic extraction of the kit GDS by the same script \
(their own cell parasitics; the connections between the cells ideal), where our cell carries the wiring between its three \
flops too.\n\n\
- **Function** (`make divider-check`, in `make test`): {cycles} rising edges at {ghz:.0} GHz, MC changed {nchg} times (segments of \
{smin:.0} to {smax:.0} input periods) so that it changes in every state of each cycle from every state the cell can be in after the \
warm-up; Q sampled a tenth of a period before each edge and compared, after {w} warm-up samples, with the Verilog model in \
Icarus (one copy of the model for every value of its registers, which the bench sets after the warm-up: the cell has no \
reset); pass = one copy gives every sample beyond {low} %/{high} % of the supply, every output period is 4 input periods \
with MC = 0 and 5 with MC = 1 (Q high for 2), but the one in progress when MC changes (a change takes effect within \
{lat} output period), and Q swings beyond {low} %/{high} %. Damaged copies of the layout (MC cut off its gates; MC's port text \
moved onto an inner node) must fail it.\n\
- **Highest input frequency** per modulus (MC tied): {fw} warm-up and {fc} counted input periods; pass = the right count at \
full swing: Q rises through half the supply exactly {fc} / modulus times, every modulus input periods, stays high 2 of them, \
and goes beyond {low} %/{high} % of the supply in every output period; \
bisection on the geometric grid of {steps} steps over [{glo}, {ghi}] GHz ({pct:.1} % apart), one deck per round, fixed step \
{fstep} ps; the highest passing grid frequency below the first failing one is given (a figure marked ≥ passed at the top \
of the grid). The divider's figure is the lower of its two moduli's.\n\
- **Lowest input frequency that keeps state** at {rc}: as for the flops (above), ideal CK and MC sources, Q on {cq} fF, input \
period {rp} ns; the clock stopped in its active or inactive phase after each state of each cycle ({ncases} cases); kept = Q at the \
end of the stop and after it, {ra} edges, still the divider's pattern, unbroken; lowest input frequency = 1 / (2 x the longest \
stop survived); holds as the flops' search.\n\
- **Energy per input cycle** per modulus (MC tied): the highest input frequency's bench with the cell on a supply of its own \
and the CK driver beside an unloaded twin on the same input; the cell's supply energy and the CK pin's (the driver's less \
the twin's) over {ep} output periods after {ew} warm-up input periods, over those input periods; at the input rate of the \
block the divider clocks ({bghz:.2} GHz, bench.divider.block_input_period_ps) and at the highest input frequency found at that \
corner in that modulus (its grid frequency, above); a run that does not count right (as above, over those periods) gives \
none. **Output duty cycle**: in the run at {bghz:.2} GHz, the time Q is above half the supply over the output period.\n\
- **Minimum pulse width** of CK, high and low (our cell): CK on the pin, an ideal ramp of the Liberty's smallest transition \
({s0} ns, {s20}-{s80} %; its rail-to-rail time cut to the pulse width where that is shorter), the other phase {mo} ps long; one \
copy in each modulus, MC tied on the pin; pass = both count right at full swing (as above) over {mc} input periods after \
{fw}; bisection over the widths {mlo} + k x {mst} ps, k = 0 .. {msteps}, one deck per round, fixed step {mts} ps; the \
narrowest passing width above the widest failing one is given (the Liberty's `min_pulse_width_high` / `_low` on CK, \
views/lib/divider.tsv).\n\
- **MC setup / hold** against the rising CK edge that samples MC: tables over MC x CK pin transition ({slews} ns) from \
`charz-divider constraints` (`make constraints`, views/lib/constraint.tsv, pin MC; not repeated by `make test`); this table \
and the datasheet give the entries at the smallest transitions. CK and MC ideal linear ramps on the pins, Q on one kit \
`{lcell}` plus {ccw} fF, clock period {cp} ns from a DC start with CK low and MC at its level before the check. The edge checked \
is the one at which ff3's sample of MC decides the count: Q falls there (state Q1 Q2 = 0 1), and the next output period has 4 \
input periods if it took 0, 5 if it took 1; MC's value at the other edges does not change the count. It is the first such \
edge at or after edge {cfe}, found for each CK transition and MC level by a run with MC held. Named by MC's edge at the \
check, as the flops': setup rise (fall): MC rises (falls) `s` before that edge; hold rise (fall): MC holds 0 (1) and rises \
(falls) `h` after it. Pass = Q (read {obs} ns after each edge, beyond {low} %/{high} %) is high before the edge, low after it \
and after the next one, and rises again at the second edge after it when the captured value is 0, at the third when it is \
1, with a clock-to-Q at that rise at most {push:.2} x that of a reference copy (MC at the captured value from {de} ns before \
the edge, or held there). The search, its resolution and the figure (pin to pin at {dl} %) are the flops' (above).\n\
- Figures from `charz-divider measure` (`make table`); `make test` measures them again (stage `regen-divider`) and \
compares this file byte for byte: a fixed sequence of decks, the same on any number of cores.\n",
        ep = n("energy_periods"),
        ew = n("energy_warmup_cycles"),
        bghz = 1e-9 / block_period(),
        s0 = crate::liberty::slews()[0],
        s20 = spec::num("threshold.slew_lower_pct"),
        s80 = spec::num("threshold.slew_upper_pct"),
        mo = n("mpw_other_ps"),
        mc = n("mpw_cycles"),
        mlo = n("mpw_lo_ps"),
        mst = n("mpw_step_ps"),
        msteps = 1usize << int("mpw_rounds"),
        mts = n("mpw_tran_step_ps"),
        slews = crate::liberty::slews().iter().map(|x| x.to_string()).collect::<Vec<_>>().join(", "),
        lcell = crate::measure::load(),
        ccw = spec::num("bench.char.c_wire_ff"),
        cp = crate::constraint::period() * 1e9,
        cfe = int("cons_first_edge"),
        obs = crate::constraint::observe() * 1e9,
        push = crate::setuphold::push(),
        de = crate::constraint::d_early() * 1e9,
        dl = spec::num("threshold.delay_pct"),
        ramp = n("ramp_ps"),
        drv = driver(),
        ld = load(),
        cw = n("c_wire_ff"),
        kit = kit_label(),
        flop = spec::text("flow.kit_flop"),
        nor = spec::text(&key("kit_nor")),
        and = spec::text(&key("kit_and")),
        cycles = t.cycles,
        ghz = 1e-9 / t.period,
        nchg = segs.len() - 1,
        smin = segs.iter().cloned().fold(f64::INFINITY, f64::min),
        smax = segs.iter().cloned().fold(0.0, f64::max),
        w = warmup(),
        lat = latency(),
        fw = n("fmax_warmup_cycles"),
        fc = n("fmax_cycles"),
        glo = spec::num(&key("fmax_lo_ghz")),
        ghi = spec::num(&key("fmax_hi_ghz")),
        fstep = n("fmax_step_ps"),
        cq = spec::num("bench.retention.c_q_ff"),
        rp = spec::num("bench.retention.period_ps") / 1e3,
        ra = n("retention_after_cycles"),
        ncases = retention_cases().len(),
    )
}

/// The comparison's divider section; `cons`: the setup/hold tables (crate::constraint; the cell's pin MC).
pub fn comparison_section(figs: &[Figure], cons: &[Table], cells: &[String], area: &dyn Fn(&str) -> f64, transistors: &dyn Fn(&str) -> String) -> String {
    let mut s = String::from("## Dual-modulus divider (divide by 4/5): the cell against the same divider from kit cells\n\n");
    s.push_str(&bench_text());
    let cs = Corner::characterised();
    let heads: Vec<String> = cs.iter().flat_map(|c| MODULUS.iter().map(move |m| format!("/{m} {} GHz", c.name))).collect();
    let _ = writeln!(s, "\n| divider | area um2 | transistors | {} | lowest input clock that keeps state |", heads.join(" | "));
    let _ = writeln!(s, "|---|---:|---:|{}---|", "---:|".repeat(heads.len()));
    let mut rows: Vec<String> = cells.to_vec();
    rows.push(kit_name());
    let rc = retention_corner().map(|c| c.name).unwrap_or_default();
    for c in &rows {
        let vals: Vec<String> = cs.iter().flat_map(|k| MODULUS.iter().map(|m| value_fmax(get(figs, c, &k.name, &format!("fmax{m}")))).collect::<Vec<_>>()).collect();
        let ret = if c == &kit_name() { "static".to_string() } else { ret_text(get(figs, c, &rc, "retention")) };
        let _ = writeln!(s, "| {} | {} | {} | {} | {ret} |", label(c), f2(area(c)), transistors(c), vals.join(" | "));
    }
    let target = target_ratio();
    for c in cells {
        let r = ratio_tt(figs, c);
        let _ = writeln!(
            s,
            "\n**`{c}` at tt: {} GHz, {:.2}x the kit-cell divider's {} GHz** (the lower of the two moduli's figures; target {target:.1}x: {}).",
            ghz(fmax_both(figs, c, "tt")),
            r,
            ghz(fmax_both(figs, &kit_name(), "tt")),
            if r >= target { "met" } else if r.is_finite() { "not met, reports/open.tsv" } else { "not measured" }
        );
    }
    // energy per input cycle and duty cycle of both dividers
    let bghz = 1e-9 / block_period();
    let heads: Vec<String> = cs
        .iter()
        .flat_map(|c| {
            let k = c.name.clone();
            MODULUS.iter().map(move |m| format!("/{m} {k} at {bghz:.2} GHz")).chain(MODULUS.iter().map(move |m| format!("/{m} {} at its highest", c.name)))
        })
        .collect();
    let _ = writeln!(s, "\nEnergy per input cycle (fJ; the cell's supply and its CK pin), MC tied, at the block input rate and at the divider's own highest input frequency in that modulus (above):\n");
    let _ = writeln!(s, "| divider | {} |", heads.join(" | "));
    let _ = writeln!(s, "|---|{}", "---:|".repeat(heads.len()));
    let mut fails = Vec::new();
    for c in &rows {
        let mut vals = Vec::new();
        for k in &cs {
            for what in ["block", "fmax"] {
                for m in MODULUS {
                    let f = get(figs, c, &k.name, &format!("energy_{what}_m{m}"));
                    vals.push(fj(f));
                    if let Some(f) = f.filter(|f| !f.value.is_finite() && !f.note.is_empty()) {
                        fails.push(format!("{} at {}: {}", label(c), k.name, f.note));
                    }
                }
            }
        }
        let _ = writeln!(s, "| {} | {} |", label(c), vals.join(" | "));
    }
    if !fails.is_empty() {
        let _ = writeln!(s, "\n\"fails\": no figure, the run did not count right: {}.", fails.join("; "));
    }
    for c in cells {
        let (ours, kit) = (get(figs, c, "tt", "energy_block_m4"), get(figs, &kit_name(), "tt", "energy_block_m4"));
        if let (Some(a), Some(b)) = (ours, kit) {
            let _ = writeln!(
                s,
                "\n**`{c}` at tt and {bghz:.2} GHz (divide by 4): {} fJ per input cycle, {:.0} % of the kit-cell divider's {} fJ.**",
                fj(Some(a)),
                100.0 * a.value / b.value,
                fj(Some(b))
            );
        }
    }
    let heads: Vec<String> = cs.iter().flat_map(|c| MODULUS.iter().map(move |m| format!("/{m} {}", c.name))).collect();
    let _ = writeln!(s, "\nOutput duty cycle at {bghz:.2} GHz (%; Q high 2 of 4 / 2 of 5 input periods in the function; \"fails\" as above):\n");
    let _ = writeln!(s, "| divider | {} |", heads.join(" | "));
    let _ = writeln!(s, "|---|{}", "---:|".repeat(heads.len()));
    for c in &rows {
        let vals: Vec<String> = cs.iter().flat_map(|k| MODULUS.iter().map(|m| pct(get(figs, c, &k.name, &format!("duty_m{m}")))).collect::<Vec<_>>()).collect();
        let _ = writeln!(s, "| {} | {} |", label(c), vals.join(" | "));
    }
    // our cells' pulse widths and MC setup/hold
    let names: Vec<String> = cs.iter().map(|c| c.name.clone()).collect();
    let s0 = crate::liberty::slews()[0];
    for c in cells {
        let _ = writeln!(s, "\n`{c}`: CK pulse widths and MC setup / hold (the tables' entries at the smallest transitions, {s0} ns on MC and CK):\n");
        let _ = writeln!(s, "| figure | {} |\n|---|{}", names.join(" | "), "---:|".repeat(names.len()));
        // (the energy and duty cycle rows are in the tables above)
        for (fig, row) in char_rows(figs, cons, c, &names).into_iter().skip(3) {
            let _ = writeln!(s, "| {fig} | {} |", row.join(" | "));
        }
    }
    s.push('\n');
    s
}

fn f2(v: f64) -> String {
    if v.is_finite() {
        format!("{v:.2}")
    } else {
        "-".into()
    }
}

/// An energy figure in fJ ("fails" where the run did not count right, "-" where there is none).
fn fj(f: Option<&Figure>) -> String {
    match f {
        Some(f) if f.value.is_finite() => format!("{:.1}", f.value * 1e15),
        Some(f) if !f.note.is_empty() => "fails".into(),
        _ => "-".into(),
    }
}

/// A duty cycle in % ("fails" where the run did not count right, "-" where there is none).
fn pct(f: Option<&Figure>) -> String {
    match f {
        Some(f) if f.value.is_finite() => format!("{:.1}", f.value * 100.0),
        Some(f) if !f.note.is_empty() => "fails".into(),
        _ => "-".into(),
    }
}

/// A pulse width in ps.
fn width_ps(f: Option<&Figure>) -> String {
    match f {
        Some(f) if f.value.is_finite() => format!("{:.0}", f.value * 1e12),
        _ => "-".into(),
    }
}

/// The entry at the smallest transitions (ps) of `cell`'s MC table of arc `a` at `corner` (the worst over
/// states, "*"); NaN without one.
pub fn mc_entry(cons: &[Table], cell: &str, corner: &str, a: usize) -> f64 {
    cons.iter()
        .find(|t| t.cell == cell && t.corner == corner && t.pin == "MC" && t.state == "*" && t.arc == a)
        .and_then(|t| t.v.first().and_then(|r| r.first()).copied())
        .unwrap_or(f64::NAN)
}

fn f1(v: f64) -> String {
    if v.is_finite() {
        format!("{v:.1}")
    } else {
        "-".into()
    }
}

/// The characterisation rows of a divider cell shown per corner: energy, duty cycle, pulse widths, MC
/// setup/hold at the smallest transitions (setup and hold rows named as the flops' in the datasheet:
/// "setup MC rise / MC fall ...", which the open list's check reads rise and fall apart).
fn char_rows(figs: &[Figure], cons: &[Table], cell: &str, corners: &[String]) -> Vec<(String, Vec<String>)> {
    let bghz = 1e-9 / block_period();
    let s0 = crate::liberty::slews()[0];
    let pair = |a: String, b: String| format!("{a} / {b}");
    let per = |f: &dyn Fn(&str) -> String| -> Vec<String> { corners.iter().map(|k| f(k)).collect() };
    vec![
        (
            format!("energy per input cycle at the block input rate {bghz:.2} GHz, divide by 4 / 5 (fJ)"),
            per(&|k| pair(fj(get(figs, cell, k, "energy_block_m4")), fj(get(figs, cell, k, "energy_block_m5")))),
        ),
        (
            "energy per input cycle at the highest input frequency, divide by 4 / 5 (fJ)".to_string(),
            per(&|k| pair(fj(get(figs, cell, k, "energy_fmax_m4")), fj(get(figs, cell, k, "energy_fmax_m5")))),
        ),
        (format!("output duty cycle at {bghz:.2} GHz, divide by 4 / 5 (%)"), per(&|k| pair(pct(get(figs, cell, k, "duty_m4")), pct(get(figs, cell, k, "duty_m5"))))),
        ("minimum pulse width CK high / low (ps)".to_string(), per(&|k| pair(width_ps(get(figs, cell, k, "mpw_high")), width_ps(get(figs, cell, k, "mpw_low"))))),
        (
            format!("setup MC rise / MC fall before the rising CK edge that samples it, {s0} ns transitions (ps)"),
            per(&|k| pair(f1(mc_entry(cons, cell, k, 0)), f1(mc_entry(cons, cell, k, 1)))),
        ),
        (format!("hold MC rise / MC fall after that edge, {s0} ns (ps)"), per(&|k| pair(f1(mc_entry(cons, cell, k, 2)), f1(mc_entry(cons, cell, k, 3))))),
    ]
}

/// The datasheet's section of a divider cell; `cons`: the setup/hold tables (its pin MC); `in_liberty`:
/// the Liberty files hold the cell.
pub fn datasheet_section(figs: &[Figure], cons: &[Table], cell: &str, area: f64, transistors: &str, in_liberty: bool) -> String {
    // the characterised corners, then the scope's others (the fast corner of the next release): their
    // columns hold "-" until they are characterised, each a row of reports/open.tsv
    let mut names: Vec<String> = Corner::characterised().iter().map(|c| c.name.clone()).collect();
    if let Some(a) = spec::value("scope.corners").ok().and_then(|v| v.as_array()) {
        for n in a.iter().filter_map(|t| t.get("name").and_then(|x| x.as_str())) {
            if !names.iter().any(|k| k == n) {
                names.push(n.to_string());
            }
        }
    }
    let mut d = format!("## {cell}\n\n");
    let _ = writeln!(
        d,
        "Area {} um2, {transistors} transistors. Dual-modulus divider (pins CK MC Q): MC = 0 divides CK by 4 (Q high 2 input \
periods of 4), MC = 1 by 5 (2 of 5); MC is sampled on the rising CK edge and a change takes effect in the output period after \
it. Dynamic: keep the clock running. Bench, and the run that makes these figures (`charz-divider measure`, measured again \
by every `make test`; the MC setup/hold tables: `charz-divider constraints`): reports/comparison.md (dual-modulus divider).\n",
        f2(area)
    );
    let _ = writeln!(d, "| figure | {} |\n|---|{}", names.join(" | "), "---:|".repeat(names.len()));
    for m in MODULUS {
        let v: Vec<String> = names.iter().map(|k| value_fmax(get(figs, cell, k, &format!("fmax{m}")))).collect();
        let _ = writeln!(d, "| highest input frequency, divide by {m} (GHz) | {} |", v.join(" | "));
    }
    let v: Vec<String> = names
        .iter()
        .map(|k| MODULUS.iter().map(|m| value_fmax(get(figs, &kit_name(), k, &format!("fmax{m}")))).collect::<Vec<_>>().join(" / "))
        .collect();
    let _ = writeln!(d, "| the same divider from kit cells ({}), divide by 4 / 5 (GHz) | {} |", kit_label(), v.join(" | "));
    let v: Vec<String> = names.iter().map(|k| f2(fmax_both(figs, cell, k) / fmax_both(figs, &kit_name(), k))).collect();
    let _ = writeln!(d, "| highest input frequency against the kit-cell divider (lower modulus figure of each) | {} |", v.join(" | "));
    // each "-" here is a row of reports/open.tsv
    for (fig, row) in char_rows(figs, cons, cell, &names) {
        let _ = writeln!(d, "| {fig} | {} |", row.join(" | "));
    }
    let r = ratio_tt(figs, cell);
    let target = target_ratio();
    let _ = writeln!(
        d,
        "\nHighest input frequency at tt against the kit-cell divider: **{}x** (target {target:.1}x: {}).",
        f2(r),
        if r >= target { "met" } else if r.is_finite() { "not met" } else { "not measured" }
    );
    let (rk, margin) = (rate_corner(), rate_margin());
    let rr = fmax_both(figs, cell, rk) * block_period();
    let _ = writeln!(
        d,
        "\nHighest input frequency at {rk} (lower modulus) over the block input rate {:.2} GHz: **{}x** (limit.divider_rate_margin {margin}x: {}; gate divider-rate).",
        1e-9 / block_period(),
        f2(rr),
        if rr >= margin { "met" } else if rr.is_finite() { "not met" } else { "not measured" }
    );
    let _ = write!(d, "{}", crate::constraint::datasheet_lines(cons, cell, in_liberty));
    if names.iter().any(|k| (0..2).any(|a| mc_entry(cons, cell, k, a) < 0.0)) {
        let _ = writeln!(
            d,
            "The cell takes MC behind its clock buffer: a negative setup is a change of MC that long after the CK pin's edge \
that is still taken; setup and hold of one MC edge together are the window in which MC must hold still."
        );
    }
    let rc = retention_corner();
    let (rn, rshort) = rc.as_ref().map(|c| (c.name.clone(), c.short())).unwrap_or_default();
    let _ = writeln!(d, "\nLowest clock rate that keeps state: **{}** at {rshort}.\n", ret_text(get(figs, cell, &rn, "retention")));
    d
}

/// The corner of the gate divider-rate (bench.divider.rate_corner).
pub fn rate_corner() -> &'static str {
    spec::text(&key("rate_corner"))
}

/// limit.divider_rate_margin.
pub fn rate_margin() -> f64 {
    spec::num("limit.divider_rate_margin")
}

#[cfg(test)]
mod tests {
    use super::*;

    /// The specification's schedule changes MC in every state of each cycle, from every state the cell
    /// can be in after the warm-up, and in the cell's function a change takes effect within the stated
    /// number of output periods.
    #[test]
    fn the_schedule_covers_every_state_and_the_latency_holds() {
        let mc = mc_bits();
        let w = warmup();
        assert!(coverage(&mc, w).is_empty(), "start states missing a change state: {:?}", coverage(&mc, w));
        assert_eq!(cycle(0).len(), MODULUS[0]);
        assert_eq!(cycle(1).len(), MODULUS[1]);
        for st in reachable(w, mc[0]) {
            // the model's samples from this state: sample k shows Q2 after edge k - 1
            let mut s = st;
            let mut bits = vec![2u8; w];
            for k in w..=mc.len() {
                bits.push(s[1]);
                if k < mc.len() {
                    s = next(s, mc[k]);
                }
            }
            let (n4, n5, nx, err) = period_check(&bits, &mc, w, latency());
            assert!(err.is_empty(), "{st:?}: {err:?}");
            assert!(n4 > 0 && n5 > 0 && nx > 0);
        }
    }

    #[test]
    fn a_divider_that_ignores_mc_fails_the_period_check() {
        let mc = mc_bits();
        let w = warmup();
        for stuck in [0u8, 1] {
            let mut s = [0u8, 0, 0];
            let mut bits = vec![2u8; w];
            for _ in 0..w {
                s = next(s, stuck);
            }
            for k in w..=mc.len() {
                bits.push(s[1]);
                if k < mc.len() {
                    s = next(s, stuck);
                }
            }
            let (_, _, _, err) = period_check(&bits, &mc, w, latency());
            assert!(!err.is_empty(), "MC stuck at {stuck} passed");
        }
    }

    #[test]
    fn patterns() {
        assert_eq!(pattern_phase(&[1, 1, 0, 0, 1, 1, 0, 0], 4), Some(0));
        assert_eq!(pattern_phase(&[0, 1, 1, 0, 0, 0, 1, 1, 0, 0], 5), Some(4));
        assert_eq!(pattern_phase(&[1, 1, 0, 0, 1, 1, 0, 0], 5), None);
        assert_eq!(pattern_phase(&[1, 1, 1, 0, 1, 1, 1, 0], 4), None);
        // a phase jump (a state lost during a stop) breaks the pattern
        assert_eq!(pattern_phase(&[1, 1, 0, 0, 0, 1, 1, 0, 0, 1, 1, 0, 0], 5), None);
    }

    /// A divider's output as crossings and per-period extremes: rises every `m` periods from `r0`, falls
    /// `hi` periods later, extremes `lo_v` / `hi_v`.
    fn run(t: f64, m: f64, hi: f64, r0: f64, n: usize, w: usize, lo_v: f64, hi_v: f64) -> Run {
        let rises: Vec<f64> = (0..).map(|i| t * (r0 + m * i as f64)).take_while(|&x| x < t * (n + 1) as f64).collect();
        let falls = rises.iter().map(|x| x + hi * t).collect();
        Run { rises, falls, extremes: (w..n).map(|k| (k, lo_v, hi_v)).collect() }
    }

    #[test]
    fn the_count_at_full_swing() {
        let t = 1e-9;
        let (w, c) = (8, 40);
        // a good divide by 5 and by 4 (Q rises 0.3 periods after an edge)
        assert_eq!(count_pass(&run(t, 5.0, 2.0, 1.3, w + c, w, 0.0, 1.2), t, w, c, 5, 1.2), Ok(()));
        assert_eq!(count_pass(&run(t, 4.0, 2.0, 2.3, w + c, w, 0.0, 1.2), t, w, c, 4, 1.2), Ok(()));
        // the wrong modulus, a divide by 8, the wrong duty, no full swing
        assert!(count_pass(&run(t, 4.0, 2.0, 2.3, w + c, w, 0.0, 1.2), t, w, c, 5, 1.2).unwrap_err().contains("output periods"));
        assert!(count_pass(&run(t, 8.0, 4.0, 2.3, w + c, w, 0.0, 1.2), t, w, c, 4, 1.2).is_err());
        assert!(count_pass(&run(t, 5.0, 3.0, 1.3, w + c, w, 0.0, 1.2), t, w, c, 5, 1.2).unwrap_err().contains("high 3.00"));
        assert!(count_pass(&run(t, 5.0, 2.0, 1.3, w + c, w, 0.2, 1.2), t, w, c, 5, 1.2).unwrap_err().contains("Q between"));
        assert!(count_pass(&run(t, 5.0, 2.0, 1.3, w + c, w, 0.0, 1.0), t, w, c, 5, 1.2).unwrap_err().contains("Q between"));
        // no output at all
        assert!(count_pass(&Run::default(), t, w, c, 5, 1.2).is_err());
        // alternating 4 and 6: the right count, the wrong periods
        let mut r = run(t, 10.0, 2.0, 1.3, w + c, w, 0.0, 1.2);
        let extra: Vec<f64> = r.rises.iter().map(|x| x + 4.0 * t).collect();
        r.rises.extend(extra);
        r.rises.sort_by(|a, b| a.partial_cmp(b).unwrap());
        r.falls = r.rises.iter().map(|x| x + 2.0 * t).collect();
        assert!(count_pass(&r, t, w, c, 5, 1.2).unwrap_err().contains("an output period of"));
    }

    #[test]
    fn model_registers_are_read_from_the_source() {
        let v = "// x\nmodule evf_d (CK, MC, Q);\n  input CK, MC;\n  output Q;\n  reg q1, q2 /* two */, q3;\n  always @(posedge CK) begin q1 <= ~(q2 | q3); q2 <= q1; q3 <= q2 & MC; end\n  assign Q = q2;\nendmodule\nmodule other; reg z; endmodule\n";
        let r = model_registers(v, "evf_d").unwrap();
        assert_eq!(r, vec![("q1".into(), 1), ("q2".into(), 1), ("q3".into(), 1)]);
        let v2 = "module evf_d (input CK, input MC, output reg Q);\n reg [2:0] s = 3'b000; reg t;\nendmodule";
        assert_eq!(model_registers(v2, "evf_d").unwrap(), vec![("Q".into(), 1), ("s".into(), 3), ("t".into(), 1)]);
        assert!(model_registers("module evf_d (CK); wire a; endmodule", "evf_d").unwrap_err().contains("no reg"));
        assert!(model_registers("module evf_d; reg [7:0] s; endmodule", "evf_d").unwrap_err().contains("at most"));
        assert!(model_registers("module evf_d; reg [W-1:0] s; endmodule", "evf_d").unwrap_err().contains("not [number:number]"));
        assert!(model_registers("module other; reg a; endmodule", "evf_d").unwrap_err().contains("no module evf_d"));
    }

    #[test]
    fn duty_cycle_over_whole_periods() {
        // rises every 4 ns from 1 ns, high 2 ns: 50 %; a fall missing before the next rise: none
        let r = Run { rises: vec![1e-9, 5e-9, 9e-9, 13e-9], falls: vec![3e-9, 7e-9, 11e-9, 15e-9], extremes: Vec::new() };
        assert!((duty_of(&r, 0.0, 20e-9) - 0.5).abs() < 1e-12);
        // only the rises inside the window count: two of them, one period
        let r2 = Run { rises: vec![1e-9, 5e-9, 9e-9], falls: vec![2.5e-9, 6.6e-9, 10e-9], extremes: Vec::new() };
        assert!((duty_of(&r2, 4e-9, 20e-9) - 1.6 / 4.0).abs() < 1e-12);
        let bad = Run { rises: vec![1e-9, 5e-9], falls: vec![6e-9], extremes: Vec::new() };
        assert!(duty_of(&bad, 0.0, 10e-9).is_nan());
        assert!(duty_of(&Run::default(), 0.0, 10e-9).is_nan());
    }

    #[test]
    fn energy_runs_cover_whole_output_periods() {
        for m in MODULUS {
            let (w, n) = energy_span(m);
            assert!(w > 0 && (n - w) % m == 0 && n - w >= m, "{m}: {w} {n}");
            let t = block_period();
            let (a, b) = energy_window(t, w, n);
            // inside the run (the deck stops one period after the last edge) and after the warm-up's last edge
            assert!(a > t * w as f64 && b < t * (n + 1) as f64, "{a:e} {b:e}");
            assert!(((b - a) / t - (n - w) as f64).abs() < 1e-9);
        }
    }

    #[test]
    fn energy_from_the_supplies_and_the_count() {
        let vdd = 1.2;
        let f = 2e9;
        let t = 1.0 / f;
        for m in MODULUS {
            let (w, n) = energy_span(m);
            // a good count: Q rises 0.3 periods after every m-th edge, high 2 periods, full swing
            let mut meas = HashMap::new();
            let rises: Vec<f64> = (0..).map(|i| t * (1.3 + (m * i) as f64)).take_while(|&x| x < t * (n + 1) as f64).collect();
            for (i, x) in rises.iter().enumerate() {
                meas.insert(format!("r{}", i + 1), *x);
                meas.insert(format!("f{}", i + 1), x + 2.0 * t);
            }
            for k in w..n {
                meas.insert(format!("mn{k}"), 0.0);
                meas.insert(format!("mx{k}"), vdd);
            }
            meas.insert("e_vdut".into(), -1.0e-12);
            meas.insert("e_vckdrv".into(), -0.3e-12);
            meas.insert("e_vckref".into(), -0.1e-12);
            let (e, d) = energy_result(&meas, vdd, f, m).unwrap();
            assert!((e - 1.2 * 1.2e-12 / (n - w) as f64).abs() < 1e-20, "{e:e}");
            assert!((d - 2.0 / m as f64).abs() < 1e-9, "{d}");
            // a charge missing: no figure; the count wrong (the other modulus): no figure, named
            let mut m2 = meas.clone();
            m2.remove("e_vckref");
            assert!(energy_result(&m2, vdd, f, m).unwrap_err().contains("e_vckref"));
            let other = if m == 4 { 5 } else { 4 };
            assert!(energy_result(&meas, vdd, f, other).unwrap_err().contains("does not divide"));
        }
    }

    #[test]
    fn pulse_width_grid_and_clock() {
        let r = int("mpw_rounds");
        // widest first, one step apart, the narrowest mpw_lo_ps
        assert!((mpw_width(1 << r) - ps("mpw_lo_ps")).abs() < 1e-18);
        assert!((mpw_width(0) - mpw_width(1) - ps("mpw_step_ps")).abs() < 1e-18);
        for high in [true, false] {
            let w = mpw_width(7);
            let (edges, highs, t) = mpw_clock(high, w);
            assert_eq!(edges.len(), highs.len() + 1);
            assert!((t - w - ps("mpw_other_ps")).abs() < 1e-18);
            // the pulse under test is the high phase or the low one (period less the high phase)
            let pulse = if high { highs[0] } else { t - highs[0] };
            assert!((pulse - w).abs() < 1e-18);
        }
    }

    #[test]
    fn a_pulse_width_passes_only_when_both_moduli_count() {
        // the measurements of a good count in copy i (modulus MODULUS[i]) on the bench's clock
        let vdd = 1.2;
        let (high, width) = (true, mpw_width(40));
        let (_, _, t) = mpw_clock(high, width);
        let (w, c) = (int("fmax_warmup_cycles"), int("mpw_cycles"));
        let good = |m: &mut HashMap<String, f64>, i: usize| {
            let md = MODULUS[i];
            let rises: Vec<f64> = (0..).map(|k| t * (1.3 + (md * k) as f64)).take_while(|&x| x < t * (w + c + 1) as f64).collect();
            for (k, x) in rises.iter().enumerate() {
                m.insert(format!("m{i}_r{}", k + 1), *x);
                m.insert(format!("m{i}_f{}", k + 1), x + 2.0 * t);
            }
            for k in w..w + c {
                m.insert(format!("m{i}_mn{k}"), 0.0);
                m.insert(format!("m{i}_mx{k}"), vdd);
            }
        };
        let mut m = HashMap::new();
        good(&mut m, 0);
        good(&mut m, 1);
        assert!(mpw_pass(&m, vdd, high, width));
        // either copy short of full swing (the other good): no pass, in both orders
        for i in 0..2 {
            let mut b = m.clone();
            for k in w..w + c {
                b.insert(format!("m{i}_mx{k}"), 0.8 * vdd);
            }
            assert!(!mpw_pass(&b, vdd, high, width), "copy {i}");
        }
    }

    #[test]
    fn the_checked_edge_is_where_mc_decides_the_count() {
        // the model: the state before the edge at which Q falls is (0, 1, x), where MC alone decides the
        // next period (4 if 0, 5 if 1)
        for mc in [0u8, 1] {
            for st in cycle(mc) {
                if st[0] == 0 && st[1] == 1 {
                    let mut per = Vec::new();
                    for taken in [0u8, 1] {
                        // s: the state after edge e* + k - 1; Q rises at edge e* + k
                        let mut s = next(st, taken);
                        let mut k = 1;
                        while !(s[1] == 0 && next(s, 0)[1] == 1) {
                            s = next(s, 0);
                            k += 1;
                        }
                        per.push(k);
                    }
                    assert_eq!(per, vec![cons_rise_after(0), cons_rise_after(1)], "{st:?}");
                    let e0 = cons_expected(0);
                    let e1 = cons_expected(1);
                    assert_eq!((e0[3], e1[3]), (1, 0));
                }
            }
        }
        // levels after each edge, divide by 4 falling after edges 2, 6, 10; by 5 after edges 4, 9
        let b4: Vec<Option<u8>> = [0, 1, 0, 0, 1, 1, 0, 0, 1, 1, 0, 0].iter().map(|&b| Some(b)).collect();
        assert_eq!(checked_edge(&b4, 4, 3), Ok(6));
        assert_eq!(checked_edge(&b4, 4, 2), Ok(2));
        let b5: Vec<Option<u8>> = [1, 0, 0, 1, 1, 0, 0, 0, 1, 1, 0, 0].iter().map(|&b| Some(b)).collect();
        assert_eq!(checked_edge(&b5, 5, 3), Ok(5));
        // the wrong modulus, a level between 10 % and 90 %, no fall with three edges after it
        assert!(checked_edge(&b4, 5, 3).unwrap_err().contains("pattern"));
        let mut bx = b4.clone();
        bx[7] = None;
        assert!(checked_edge(&bx, 4, 3).is_err());
        assert!(checked_edge(&b4[..9], 4, 3).unwrap_err().contains("no fall"));
    }

    #[test]
    fn mc_events_of_each_arc() {
        let e = 10e-9;
        for (a, arc) in ARCS.iter().enumerate() {
            // MC starts at the complement of the arc's edge
            assert_eq!(cons_m0(a), 1 - arc.edge);
            let ev = cons_events(a, e, Some(30e-12));
            assert_eq!(ev.len(), 1);
            assert_eq!(ev[0].1, arc.edge);
            if arc.setup {
                assert!((ev[0].0 - (e - 30e-12)).abs() < 1e-18);
                // the reference changes d_early before the edge and captures the new level
                let r = cons_events(a, e, None);
                assert_eq!(r, vec![(e - crate::constraint::d_early(), arc.edge)]);
                assert_eq!(arc.captured(), arc.edge);
            } else {
                assert!((ev[0].0 - (e + 30e-12)).abs() < 1e-18);
                // the reference holds MC at the captured level, the level before the change
                assert!(cons_events(a, e, None).is_empty());
                assert_eq!(arc.captured(), cons_m0(a));
            }
        }
        // the reference's change lies after the edge before the checked one
        assert!(crate::constraint::d_early() < crate::constraint::period());
    }

    #[test]
    fn a_trial_passes_on_the_right_count_within_the_pushout() {
        let vdd = 1.2;
        let levels = |id: &str, b: [u8; 5]| -> HashMap<String, f64> { (0..5).map(|i| (format!("{id}_s{i}"), if b[i] == 1 { 1.15 } else { 0.02 })).collect() };
        for cap in [0u8, 1] {
            let a = ARCS.iter().position(|x| x.setup && x.captured() == cap).unwrap();
            let mut m = levels("t0", cons_expected(cap));
            let r = 100e-12;
            m.insert("tcq_t0".into(), r * sh::push());
            let t = cons_trial(&m, "t0", a, 42e-12, r, vdd);
            assert!(t.pass && t.q_ok && t.pin == 42e-12);
            // just past the push-out limit: fails, with Q right
            m.insert("tcq_t0".into(), r * sh::push() * 1.0001);
            let t = cons_trial(&m, "t0", a, 42e-12, r, vdd);
            assert!(!t.pass && t.q_ok);
            // the other captured value's levels: Q wrong
            let mut w = levels("t0", cons_expected(1 - cap));
            w.insert("tcq_t0".into(), r);
            assert!(!cons_trial(&w, "t0", a, 42e-12, r, vdd).q_ok);
            // a level between 10 % and 90 %: Q wrong
            let mut mid = levels("t0", cons_expected(cap));
            mid.insert("t0_s3".into(), 0.6);
            mid.insert("tcq_t0".into(), r);
            assert!(!cons_trial(&mid, "t0", a, 42e-12, r, vdd).pass);
        }
    }

    #[test]
    fn mc_entries_and_the_lower_modulus() {
        let t = |state: &str, arc: usize, v: f64| Table { cell: "d".into(), corner: "tt".into(), pin: "MC".into(), state: state.into(), arc, v: vec![vec![v, 9.0], vec![9.0, 9.0]] };
        let cons = vec![t("-", 0, 1.0), t("*", 0, 2.0), t("*", 3, -4.5)];
        assert_eq!(mc_entry(&cons, "d", "tt", 0), 2.0);
        assert_eq!(mc_entry(&cons, "d", "tt", 3), -4.5);
        assert!(mc_entry(&cons, "d", "ss", 0).is_nan() && mc_entry(&cons, "d", "tt", 1).is_nan());
        // the divider's figure is the lower of its moduli's, whichever is lower
        let fig = |f: &str, v: f64| Figure { cell: "d".into(), corner: "ss".into(), figure: f.into(), value: v, bound: f64::NAN, note: String::new() };
        for (a, b) in [(2.5e9, 2.4e9), (2.4e9, 2.5e9)] {
            let figs = vec![fig("fmax4", a), fig("fmax5", b)];
            assert_eq!(fmax_both(&figs, "d", "ss"), 2.4e9);
        }
        assert!(fmax_both(&[fig("fmax4", 2.5e9)], "d", "ss").is_nan());
    }

    #[test]
    fn mc_tables_read_as_a_data_pins() {
        // the rows as constraints() writes them go through the constraint TSV and come back usable, cut to
        // MC's four tables in ns, as the Liberty writer reads a flop's data pin
        let x = crate::constraint::slews().len();
        let four: [Vec<Vec<f64>>; 4] = std::array::from_fn(|a| (0..x).map(|i| (0..x).map(|j| (a * 100 + i * 10 + j) as f64 - 97.5).collect()).collect());
        let mut tabs = mc_tables("evf_d", "tt", &four);
        tabs.extend(mc_tables("evf_d", "ss", &four));
        let dir = std::env::temp_dir().join(format!("evf-divider-mc-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let p = dir.join("constraint.tsv");
        crate::constraint::write_tsv(&p, &tabs).unwrap();
        let back = crate::constraint::read_tsv(&p).unwrap();
        assert_eq!(back.len(), 16);
        let u = crate::constraint::cell_usable(&back, "evf_d").unwrap().unwrap();
        assert_eq!(u, (x - 1, vec![("MC".to_string(), x - 1)]));
        let cut = crate::constraint::cut(&back, "evf_d", "ss", &u).unwrap();
        assert_eq!(cut.len(), 1);
        assert_eq!(cut[0].0, "MC");
        for a in 0..4 {
            assert!((cut[0].1[a][1][2] - ((a * 100 + 12) as f64 - 97.5) * 1e-3).abs() < 1e-12);
        }
        // the reports' entries at the smallest transitions
        assert_eq!(mc_entry(&back, "evf_d", "tt", 2), 102.5);
        // an entry with no passing offset at the smallest transitions: not usable (the writer stops on it)
        let mut bad = four.clone();
        bad[1][0][0] = f64::NAN;
        assert!(crate::constraint::cell_usable(&mc_tables("evf_d", "tt", &bad), "evf_d").is_err());
        let _ = std::fs::remove_dir_all(&dir);
    }

    #[test]
    fn the_figures_round_trip() {
        let dir = std::env::temp_dir().join(format!("evf-divider-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let p = dir.join("divider.tsv");
        let figs = vec![
            Figure { cell: "a".into(), corner: "tt".into(), figure: "fmax4".into(), value: 5.0e9, bound: 5.3e9, note: String::new() },
            Figure { cell: "a".into(), corner: "ss125".into(), figure: "retention".into(), value: 1.5e-6, bound: f64::NAN, note: "x".into() },
        ];
        write_tsv(&p, &figs).unwrap();
        let back = read_tsv(&p).unwrap();
        assert_eq!(back[0], figs[0]);
        assert!(back[1].bound.is_nan() && back[1].note == "x");
        std::fs::write(&p, "cell\tcorner\n").unwrap();
        assert!(read_tsv(&p).unwrap_err().contains(":1: header"));
        std::fs::write(&p, format!("{TSV_HEADER}\na\ttt\tfmax4\tfast\t1\t\n")).unwrap();
        assert!(read_tsv(&p).unwrap_err().contains(":2: \"fast\" is not a number"));
        let _ = std::fs::remove_dir_all(&dir);
    }
}
