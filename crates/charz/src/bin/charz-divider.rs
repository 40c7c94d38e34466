//! charz-divider: the dual-modulus divider's benches on extracted netlists (crates/charz/src/divider.rs).
//! Usage: charz-divider check [--pex DIR] [--out DIR] [--report FILE] [--verilog FILE] [--corners tt,ss]
//!                            [--jobs N] CELL...
//!          the function check against the Verilog model (one line per cell and corner; the report TSV)
//!        charz-divider measure [--pex DIR] [--kit-pex DIR] [--out DIR] [--data FILE] [--jobs N] CELL...
//!          the highest input frequency of each cell and of the kit-cell divider in each modulus at the
//!          characterised corners, the energy per input cycle (at the block input rate and at that
//!          frequency) and the output duty cycle of each, and of the cells the minimum CK pulse widths and
//!          the lowest input frequency that keeps state (the figures TSV)
//!        charz-divider constraints [--pex DIR] [--out DIR] [--data FILE] [--corners tt,ss] [--jobs N] CELL...
//!          the MC setup/hold tables over MC x CK pin transition (rows of the constraint TSV, pin MC)
use charz::divider::{self, CheckOptions, ConsOptions, MeasureOptions};
use charz::Corner;
use std::path::PathBuf;

fn die(m: String) -> ! {
    eprintln!("charz-divider: {m}");
    std::process::exit(2)
}

fn main() {
    let mut args = std::env::args().skip(1);
    let mode = args.next().unwrap_or_else(|| die("mode check|measure|constraints".into()));
    let mut pex = PathBuf::from("build/pex");
    let mut kit_pex = PathBuf::from("build/divider/kitpex");
    let mut out = PathBuf::from("build/divider");
    let mut report = PathBuf::from("build/reports/divider-check.tsv");
    let mut data: Option<PathBuf> = None;
    let mut verilog = PathBuf::from("verilog/evalflop.v");
    let mut corners = Corner::characterised();
    let mut jobs = 0usize;
    let mut cells = Vec::new();
    while let Some(a) = args.next() {
        let mut val = || args.next().unwrap_or_else(|| die(format!("{a} needs a value")));
        match a.as_str() {
            "--pex" => pex = val().into(),
            "--kit-pex" => kit_pex = val().into(),
            "--out" => out = val().into(),
            "--report" => report = val().into(),
            "--data" => data = Some(val().into()),
            "--verilog" => verilog = val().into(),
            "--corners" => corners = val().split(',').map(|c| Corner::by_name(c).unwrap_or_else(|e| die(e))).collect(),
            "--jobs" => jobs = val().parse().unwrap_or_else(|_| die("bad --jobs".into())),
            _ if a.starts_with("--") => die(format!("unknown option {a}")),
            _ => cells.push(a),
        }
    }
    if cells.is_empty() {
        die("no cells".into());
    }
    charz::kit::check().unwrap_or_else(|e| die(e));
    match mode.as_str() {
        "check" => {
            let o = CheckOptions { pex_dir: pex, out_dir: out, verilog, jobs };
            let outs = divider::check(&cells, &corners, &o).unwrap_or_else(|e| die(e));
            divider::write_check_tsv(&report, &outs).unwrap_or_else(|e| die(e));
            for o in &outs {
                println!(
                    "{}\t{}\t{}\tcompared {} mismatches {} (model copies giving every sample: {} of {}) periods of 4: {}, of 5: {}, at a change: {}, period errors {} q {:.3}..{:.3} V {}",
                    if o.pass { "pass" } else { "FAIL" },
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
                    o.note
                );
            }
        }
        "measure" => {
            let t0 = std::time::Instant::now();
            let o = MeasureOptions { pex_dir: pex, kit_pex, out_dir: out, jobs };
            let (figs, runs, cpu) = divider::measure(&cells, &o).unwrap_or_else(|e| die(e));
            divider::write_tsv(data.as_deref().unwrap_or(std::path::Path::new("build/reports/divider.tsv")), &figs).unwrap_or_else(|e| die(e));
            for f in &figs {
                println!("{}\t{}\t{}\t{:.4e}\t{:.4e}\t{}", divider::label(&f.cell), f.corner, f.figure, f.value, f.bound, f.note);
            }
            println!("charz-divider: {} cells + the kit-cell divider, {runs} ngspice runs, {cpu:.0} CPU s, wall {:.1} s (jobs {jobs})", cells.len(), t0.elapsed().as_secs_f64());
        }
        "constraints" => {
            let t0 = std::time::Instant::now();
            let o = ConsOptions { pex_dir: pex, out_dir: out, jobs };
            let (tabs, runs, cpu, notes) = divider::constraints(&cells, &corners, &o).unwrap_or_else(|e| die(e));
            for n in &notes {
                eprintln!("charz-divider constraints: {n}");
            }
            let data = data.unwrap_or_else(|| PathBuf::from("build/reports/divider-constraint.tsv"));
            charz::constraint::write_tsv(&data, &tabs).unwrap_or_else(|e| die(e));
            for t in tabs.iter().filter(|t| t.state == "*") {
                let v: Vec<String> = t.v.iter().map(|r| r.iter().map(|x| format!("{x:.1}")).collect::<Vec<_>>().join(",")).collect();
                println!("{}\t{}\t{}\t{}\t{}", t.cell, t.corner, t.pin, charz::setuphold::ARCS[t.arc].name, v.join(";"));
            }
            println!(
                "charz-divider constraints: {} cells x {} corners, {runs} ngspice runs, {cpu:.0} CPU s, wall {:.1} s (jobs {jobs}); wrote {}",
                cells.len(),
                corners.len(),
                t0.elapsed().as_secs_f64(),
                data.display()
            );
            if !notes.is_empty() {
                std::process::exit(1);
            }
        }
        _ => die(format!("unknown mode {mode}")),
    }
}
