//! charz-char: characterisation on extracted netlists (issue 6).
//! Usage: charz-char run [--pex DIR] [--out DIR] [--tsv FILE] [--corners tt,ss] [--jobs N] CELL...
//!        charz-char table --tsv FILE --layout build/reports/cells-layout.tsv --pex-tsv build/reports/pex.tsv
//!                         --comparison reports/comparison.md --datasheet reports/datasheet.md
//!        charz-char pairs   (names of the flop + kit gate bench cells, see charz::table::pair_cells)
//!        charz-char check [--pex DIR] [--out DIR] --comparison reports/comparison.md [--jobs N] CELL...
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
    let mut corners = vec![Corner::typ(), Corner::slow()];
    let mut layout = PathBuf::from("build/reports/cells-layout.tsv");
    let mut pex_tsv = PathBuf::from("build/reports/pex.tsv");
    let mut comparison = PathBuf::from("reports/comparison.md");
    let mut datasheet = PathBuf::from("reports/datasheet.md");
    let mut wall = String::new();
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
            "--wall" => wall = val(),
            "--corners" => corners = val().split(',').map(|c| Corner::by_name(c).unwrap_or_else(|e| die(e))).collect(),
            "--jobs" => o.jobs = val().parse().unwrap_or_else(|_| die("bad --jobs".into())),
            _ if a.starts_with("--") => die(format!("unknown option {a}")),
            _ => cells.push(a),
        }
    }
    match mode.as_str() {
        "run" => {
            let t0 = std::time::Instant::now();
            let rs = measure::run(&cells, &corners, &o).unwrap_or_else(|e| die(e));
            measure::write_tsv(&tsv, &rs).unwrap_or_else(|e| die(e));
            let n: usize = rs.iter().map(|r| r.runs).sum();
            println!("charz-char: {} cells x {} corners, {n} ngspice runs, wall {:.1} s", cells.len(), corners.len(), t0.elapsed().as_secs_f64());
        }
        "pairs" => println!("{}", charz::table::pair_cells().join(" ")),
        "table" => {
            charz::table::write_reports(&tsv, &layout, &pex_tsv, &comparison, &datasheet, &wall).unwrap_or_else(|e| die(e));
        }
        "check" => {
            let ok = charz::table::check(&cells, &o, &comparison).unwrap_or_else(|e| die(e));
            std::process::exit(if ok { 0 } else { 1 });
        }
        _ => die(format!("unknown mode {mode}")),
    }
}
