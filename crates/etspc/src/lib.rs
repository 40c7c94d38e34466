//! evalflop etspc: static checker of the E-TSPC composition rules (Navarro & Van Noije, §2–3).
//!
//! Pipeline: flatten the netlist -> channel-connected blocks -> classify each block from its
//! switch-level behaviour in both clock phases -> n/p data chains (Definition 1) -> rules
//! r1–r5 with the series-TSPC exception -> report.

mod analysis;
mod blocks;
mod chains;
mod circuit;
mod classify;
mod cli;
mod fights;
mod report;
mod rules;
mod switch;

pub use cli::cli_main;
pub use fights::{Dev, Fight};
pub use report::{BlockRow, Finding, Report, Verdict};

use std::path::Path;

/// Check the subcircuit `top` (default: the one no other instantiates) of a parsed netlist.
pub fn check_netlist(nl: &netlist::Netlist, file: &str, top: Option<&str>, clock: Option<&str>) -> Result<Report, String> {
    let an = analyse(nl, file, top, clock)?;
    report::build(&an, file).map_err(|e| format!("{file}: {e}"))
}

/// The ratio fights (N-MOS-like and ratioed static blocks, each conducting condition) of the
/// subcircuit `top` of a netlist file: what the dominance check forces and measures.
pub fn fights_file(path: &Path, top: Option<&str>, clock: Option<&str>) -> Result<Vec<Fight>, String> {
    let nl = netlist::parse_file(path).map_err(|e| e.to_string())?;
    let an = analyse(&nl, &path.display().to_string(), top, clock)?;
    Ok(fights::fights(&an))
}

fn analyse(nl: &netlist::Netlist, file: &str, top: Option<&str>, clock: Option<&str>) -> Result<analysis::Analysis, String> {
    let top_name = match top {
        Some(t) => nl.get(t).ok_or_else(|| format!("{file}: no subckt named {t}"))?.name.clone(),
        None => {
            let tops = nl.tops();
            match tops.len() {
                0 => return Err(format!("{file}: no subcircuit found")),
                1 => tops[0].name.clone(),
                _ => {
                    let names: Vec<&str> = tops.iter().map(|s| s.name.as_str()).collect();
                    return Err(format!("{file}: several top subcircuits ({}), choose one with --top", names.join(" ")));
                }
            }
        }
    };
    let flat = nl.flatten(&top_name).map_err(|e| e.to_string())?;
    if flat.mos.is_empty() {
        return Err(format!("{file}: subckt {top_name} has no transistors"));
    }
    let circuit = circuit::Circuit::new(&flat, clock).map_err(|e| format!("{file}: {e}"))?;
    Ok(analysis::Analysis::new(circuit))
}

pub fn check_file(path: &Path, top: Option<&str>, clock: Option<&str>) -> Result<Report, String> {
    let nl = netlist::parse_file(path).map_err(|e| e.to_string())?;
    check_netlist(&nl, &path.display().to_string(), top, clock)
}
