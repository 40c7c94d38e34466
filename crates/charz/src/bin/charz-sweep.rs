//! charz-sweep: sizing sweep and comparison at equal clock-to-Q (issue 6), see charz::sweep.
//! Usage: charz-sweep variants [--cdl-dir cdl] --out DIR [--factors 0.7,1,1.4,2,2.8] CELL...
//!          writes DIR/<cell>_x<100f>.cdl and DIR/clamped.tsv; prints the variant names
//!        charz-sweep run --pex DIR [--kit-pex build/pex] --out DIR --tsv FILE [--jobs N] [--kit CELL]... VARIANT...
//!        charz-sweep report --tsv FILE --areas build/sweep/reports/cells-layout.tsv --clamped DIR/clamped.tsv
//!          [--anchor KIT_FLOP (default: flow.kit_flop of spec/evalflop.toml)] --md reports/sweep.md --svg build/sweep/energy_vs_tcq.svg
use charz::sweep;
use std::collections::HashMap;
use std::path::PathBuf;

fn die(m: String) -> ! {
    eprintln!("charz-sweep: {m}");
    std::process::exit(2)
}

fn main() {
    let mut args = std::env::args().skip(1);
    let mode = args.next().unwrap_or_else(|| die("mode variants|run|report".into()));
    let mut cdl_dir = PathBuf::from("cdl");
    let mut out = PathBuf::from("build/sweep");
    let mut factors = sweep::DEFAULT_FACTORS.to_vec();
    let mut pex = PathBuf::from("build/sweep/pex");
    let mut kit_pex = PathBuf::from("build/pex");
    let mut tsv = PathBuf::from("build/sweep/sweep.tsv");
    let mut areas = PathBuf::from("build/sweep/reports/cells-layout.tsv");
    let mut clamped = PathBuf::from("build/sweep/cdl/clamped.tsv");
    let mut md = PathBuf::from("reports/sweep.md");
    let mut svg = PathBuf::from("build/sweep/energy_vs_tcq.svg");
    let mut anchor = tech::spec::text("flow.kit_flop").to_string();
    let mut jobs = 0usize;
    let mut kit = Vec::new();
    let mut cells = Vec::new();
    while let Some(a) = args.next() {
        let mut val = || args.next().unwrap_or_else(|| die(format!("{a} needs a value")));
        match a.as_str() {
            "--cdl-dir" => cdl_dir = val().into(),
            "--out" => out = val().into(),
            "--factors" => factors = val().split(',').map(|x| x.parse().unwrap_or_else(|_| die(format!("bad factor {x}")))).collect(),
            "--pex" => pex = val().into(),
            "--kit-pex" => kit_pex = val().into(),
            "--tsv" => tsv = val().into(),
            "--areas" => areas = val().into(),
            "--clamped" => clamped = val().into(),
            "--md" => md = val().into(),
            "--svg" => svg = val().into(),
            "--anchor" => anchor = val(),
            "--kit" => kit.push(val()),
            "--jobs" => jobs = val().parse().unwrap_or_else(|_| die("bad --jobs".into())),
            _ if a.starts_with("--") => die(format!("unknown option {a}")),
            _ => cells.push(a),
        }
    }
    let write = |p: &PathBuf, t: &str| {
        if let Some(d) = p.parent() {
            let _ = std::fs::create_dir_all(d);
        }
        std::fs::write(p, t).unwrap_or_else(|e| die(format!("{}: {e}", p.display())));
    };
    // Kit check before anything is read or written; variants (our CDL scaled) and report (our TSVs)
    // read nothing of the kit.
    if !matches!(mode.as_str(), "variants" | "report") {
        charz::kit::check().unwrap_or_else(|e| die(e));
    }
    match mode.as_str() {
        "variants" => {
            let v = sweep::write_variants(&cdl_dir, &out, &cells, &factors).unwrap_or_else(|e| die(e));
            let mut t = String::from("variant\tdevices_at_floor\n");
            for (n, k) in &v {
                t.push_str(&format!("{n}\t{k}\n"));
                println!("{n}");
            }
            write(&out.join("clamped.tsv"), &t);
        }
        "run" => {
            let t0 = std::time::Instant::now();
            let rs = sweep::run(&cells, &kit, &pex, &kit_pex, &out, jobs).unwrap_or_else(|e| die(e));
            charz::measure::write_tsv(&tsv, &rs).unwrap_or_else(|e| die(e));
            let cpu: f64 = rs.iter().map(|r| r.sim_s).sum();
            println!("charz-sweep: {} decks, wall {:.1} s, ngspice sum {:.1} s", rs.len(), t0.elapsed().as_secs_f64(), cpu);
        }
        "report" => {
            let rs = charz::measure::read_tsv(&tsv).unwrap_or_else(|e| die(e));
            let ar = sweep::read_areas(&areas);
            let mut cl = HashMap::new();
            if let Ok(t) = std::fs::read_to_string(&clamped) {
                for l in t.lines().skip(1) {
                    if let Some((n, k)) = l.split_once('\t') {
                        cl.insert(n.to_string(), k.parse().unwrap_or(0));
                    }
                }
            }
            let r = sweep::report(&rs, &ar, &cl, &anchor, "").unwrap_or_else(|e| die(e));
            write(&md, &r.md);
            write(&svg, &r.svg);
            println!("wrote {} {}", md.display(), svg.display());
        }
        _ => die(format!("unknown mode {mode}")),
    }
}
