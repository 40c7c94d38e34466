//! charz-char: characterisation on extracted netlists (issue 6).
//! Usage: charz-char run [--pex DIR] [--out DIR] [--tsv FILE] [--times FILE] [--corners tt,ss] [--jobs N]
//!                       [--full-prbs] [--energy-only] CELL...
//!          --full-prbs: the full 127-bit PRBS7 energy deck instead of the de Bruijn deck (to compare them);
//!          --energy-only: no toggle or setup/hold search
//!        charz-char table --tsv FILE --layout build/reports/cells-layout.tsv --pex-tsv build/reports/pex.tsv
//!                         [--sweep reports/sweep.md] --comparison reports/comparison.md --datasheet reports/datasheet.md
//!        charz-char pairs   (names of the flop + kit gate bench cells, see charz::table::pair_cells)
//!        charz-char check --tsv FILE --comparison reports/comparison.md CELL...   (clock-to-Q at tt within 10 %)
use charz::measure::{self, Options};
use charz::Corner;
use std::path::PathBuf;

fn die(m: String) -> ! {
    eprintln!("charz-char: {m}");
    std::process::exit(2)
}

fn main() {
    let mut args = std::env::args().skip(1);
    let mode = args.next().unwrap_or_else(|| die("mode run|table|check".into()));
    let mut o = Options::default();
    let mut tsv = PathBuf::from("build/reports/char.tsv");
    let mut corners = Corner::characterised();
    let mut layout = PathBuf::from("build/reports/cells-layout.tsv");
    let mut pex_tsv = PathBuf::from("build/reports/pex.tsv");
    let mut comparison = PathBuf::from("reports/comparison.md");
    let mut datasheet = PathBuf::from("reports/datasheet.md");
    let mut sweep = PathBuf::from("reports/sweep.md");
    let mut full_prbs = false;
    let mut times = PathBuf::new();
    let mut cells = Vec::new();
    while let Some(a) = args.next() {
        let mut val = || args.next().unwrap_or_else(|| die(format!("{a} needs a value")));
        match a.as_str() {
            "--pex" => o.pex_dir = val().into(),
            "--out" => o.out_dir = val().into(),
            "--tsv" => tsv = val().into(),
            "--layout" => layout = val().into(),
            "--pex-tsv" => pex_tsv = val().into(),
            "--comparison" => comparison = val().into(),
            "--datasheet" => datasheet = val().into(),
            "--sweep" => sweep = val().into(),
            "--full-prbs" => full_prbs = true,
            "--energy-only" => o.energy_only = true,
            "--times" => times = val().into(),
            "--corners" => corners = val().split(',').map(|c| Corner::by_name(c).unwrap_or_else(|e| die(e))).collect(),
            "--jobs" => o.jobs = val().parse().unwrap_or_else(|_| die("bad --jobs".into())),
            _ if a.starts_with("--") => die(format!("unknown option {a}")),
            _ => cells.push(a),
        }
    }
    // Kit check before anything is read or written; pairs (cell names) and check (our TSV against
    // our markdown) read nothing of the kit.
    if !matches!(mode.as_str(), "pairs" | "check") {
        charz::kit::check().unwrap_or_else(|e| die(e));
    }
    match mode.as_str() {
        "run" => {
            let t0 = std::time::Instant::now();
            let rs = measure::run_opts(&cells, &corners, &o, full_prbs).unwrap_or_else(|e| die(e));
            measure::write_tsv(&tsv, &rs).unwrap_or_else(|e| die(e));
            if !times.as_os_str().is_empty() {
                measure::write_times(&times, &rs).unwrap_or_else(|e| die(e));
            }
            let n: usize = rs.iter().map(|r| r.runs).sum();
            let cpu: f64 = rs.iter().map(|r| r.cpu_s).sum();
            println!(
                "charz-char: {} cells x {} corners, {n} ngspice runs, {cpu:.0} CPU s, wall {:.1} s (jobs {})",
                cells.len(),
                corners.len(),
                t0.elapsed().as_secs_f64(),
                o.jobs
            );
        }
        "pairs" => println!("{}", charz::table::pair_cells().join(" ")),
        "table" => {
            charz::table::write_reports(&tsv, &layout, &pex_tsv, &sweep, &comparison, &datasheet).unwrap_or_else(|e| die(e));
        }
        "check" => {
            let ok = charz::table::check(&cells, &tsv, &comparison).unwrap_or_else(|e| die(e));
            std::process::exit(if ok { 0 } else { 1 });
        }
        _ => die(format!("unknown mode {mode}")),
    }
}
