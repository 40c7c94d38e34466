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
    let pins = clock_pins(nl, &top_name, clock);
    let circuit = circuit::Circuit::new(&flat, clock, &pins).map_err(|e| format!("{file}: {e}"))?;
    Ok(analysis::Analysis::new(circuit))
}

pub fn check_file(path: &Path, top: Option<&str>, clock: Option<&str>) -> Result<Report, String> {
    let nl = netlist::parse_file(path).map_err(|e| e.to_string())?;
    check_netlist(&nl, &path.display().to_string(), top, clock)
}

/// Flop clock inputs in a hierarchical netlist: for every instance (at any depth) of a subcircuit
/// with a pin named CK or CLK (or the clock named with --clock), the instance path prefix as the
/// flattened device names carry it and the flat net on that pin. Only the devices of that instance
/// read the net as a clock; elsewhere the same net may be data (a counter bit that also clocks).
/// Net names follow `Netlist::flatten` (ports take the caller's name, internal nets get the prefix).
fn clock_pins(nl: &netlist::Netlist, top: &str, clock: Option<&str>) -> Vec<(String, String)> {
    fn is_clock_name(p: &str, clock: Option<&str>) -> bool {
        p.eq_ignore_ascii_case("CK") || p.eq_ignore_ascii_case("CLK") || clock.is_some_and(|c| p.eq_ignore_ascii_case(c))
    }
    fn walk(nl: &netlist::Netlist, s: &netlist::Subckt, prefix: &str, map: &std::collections::HashMap<String, String>, clock: Option<&str>, out: &mut Vec<(String, String)>, depth: usize) {
        if depth > 64 {
            return;
        }
        let net = |n: &str| -> String {
            if let Some(m) = map.get(n) {
                m.clone()
            } else if n == "0" || n.ends_with('!') || prefix.is_empty() {
                n.to_string()
            } else {
                format!("{prefix}{n}")
            }
        };
        for i in &s.insts {
            let Some(callee) = nl.get(&i.subckt) else { continue };
            if callee.ports.len() != i.conns.len() {
                continue;
            }
            let ipre = format!("{prefix}{}/", i.name);
            let sub: std::collections::HashMap<String, String> = callee.ports.iter().zip(&i.conns).map(|(p, c)| (p.clone(), net(c))).collect();
            for (p, c) in callee.ports.iter().zip(&i.conns) {
                if is_clock_name(p, clock) {
                    out.push((ipre.clone(), net(c)));
                }
            }
            walk(nl, callee, &ipre, &sub, clock, out, depth + 1);
        }
    }
    let mut out = vec![];
    if let Some(t) = nl.get(top) {
        let map = t.ports.iter().map(|p| (p.clone(), p.clone())).collect();
        walk(nl, t, "", &map, clock, &mut out, 0);
    }
    out
}
