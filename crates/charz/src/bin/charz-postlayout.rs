//! charz-postlayout: the post-layout functional check (`make postlayout`).
//! Usage: charz-postlayout [--pex DIR] [--out DIR] [--report FILE] [--verilog FILE]
//!        [--corners tt,ss] [--period-ps 2000] [--cycles 80] [--seed 0xACE1] [--jobs N]
//!        [--pre-layout 0|1] CELL...
use charz::postlayout::{self, Options};
use charz::Corner;

fn main() {
    let mut opt = Options::default();
    let mut report = std::path::PathBuf::from("build/reports/postlayout.tsv");
    let mut corners = Corner::characterised();
    let mut cells = Vec::new();
    let mut args = std::env::args().skip(1);
    let die = |m: String| -> ! {
        eprintln!("charz-postlayout: {m}");
        std::process::exit(2)
    };
    while let Some(a) = args.next() {
        let mut val = || args.next().unwrap_or_else(|| die(format!("{a} needs a value")));
        match a.as_str() {
            "--pex" => opt.pex_dir = val().into(),
            "--out" => opt.out_dir = val().into(),
            "--report" => report = val().into(),
            "--verilog" => opt.evf_verilog = val().into(),
            "--corners" => corners = val().split(',').map(|c| Corner::by_name(c).unwrap_or_else(|e| die(e))).collect(),
            "--period-ps" => opt.period = val().parse::<f64>().unwrap_or_else(|e| die(e.to_string())) * 1e-12,
            "--cycles" => opt.cycles = val().parse().unwrap_or_else(|e: std::num::ParseIntError| die(e.to_string())),
            "--seed" => {
                let v = val();
                opt.seed = u16::from_str_radix(v.trim_start_matches("0x"), if v.starts_with("0x") { 16 } else { 10 })
                    .unwrap_or_else(|e| die(e.to_string()))
            }
            "--jobs" => opt.jobs = val().parse().unwrap_or_else(|e: std::num::ParseIntError| die(e.to_string())),
            "--pre-layout" => opt.pre_layout = val().parse().unwrap_or_else(|e: std::num::ParseIntError| die(e.to_string())),
            _ if a.starts_with("--") => die(format!("unknown option {a}")),
            _ => cells.push(a),
        }
    }
    if cells.is_empty() {
        die("no cells".into());
    }
    // Kit check before anything is read or written (every run reads the kit's models and Verilog).
    charz::kit::check().unwrap_or_else(|e| die(e));
    let outs = postlayout::run(&cells, &corners, &opt).unwrap_or_else(|e| die(e));
    postlayout::write_tsv(&report, &outs).unwrap_or_else(|e| die(e));
    for o in &outs {
        println!(
            "{}\t{}\t{}\tcycles {} skipped {} mismatches {} q {:.3}..{:.3} V sim {:.1} s {}",
            if o.pass { "pass" } else { "FAIL" },
            o.cell,
            o.corner,
            o.cycles,
            o.skipped,
            o.mismatches,
            o.q_min,
            o.q_max,
            o.sim_s,
            o.note
        );
    }
}
