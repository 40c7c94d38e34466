//! charz-lib: Liberty views, the Liberty arc check, the STA netlist and the retention runs.
//! Usage: charz-lib run [--pex DIR] [--out DIR] [--data FILE] [--corners tt,ss] [--jobs N] CELL...
//!        charz-lib write [--data FILE] [--char-tsv FILE] [--constraints FILE] [--divider-figures FILE] [--layout FILE]
//!                        [--corners tt,ss] --libdir DIR
//!        charz-lib check [--pex DIR] [--out DIR] [--jobs N] --lib FILE [--lib FILE...] CELL...
//!        charz-lib halve --lib FILE --cell CELL --to FILE
//!        charz-lib verilog --to FILE CELL...
//!        charz-lib bench [--pex DIR] [--out DIR] --cell CELL --to FILE
//!        charz-lib retention [--pex DIR] [--out DIR] [--data FILE] [--jobs N] CELL...
//!        charz-lib constraints [--pex DIR] [--out DIR] [--data FILE] [--corners tt,ss] [--points N | --slews NS,NS..] [--jobs N] CELL...
//!                              (setup/hold tables over data and clock slew, crates/charz/src/constraint.rs)
use charz::liberty::{self, CellInfo};
use charz::Corner;
use std::collections::BTreeMap;
use std::path::PathBuf;

fn die(m: String) -> ! {
    eprintln!("charz-lib: {m}");
    std::process::exit(2)
}

fn main() {
    let mut args = std::env::args().skip(1);
    let mode = args.next().unwrap_or_else(|| die("mode run|write|check|halve|verilog|retention".into()));
    let mut pex = PathBuf::from("build/pex");
    let mut out = PathBuf::from("build/liberty");
    let mut data = PathBuf::from("build/reports/lib.tsv");
    let mut char_tsv = PathBuf::from("build/reports/char.tsv");
    let mut cons_tsv = PathBuf::from("views/lib/constraint.tsv");
    let mut div_tsv = PathBuf::from("views/lib/divider.tsv");
    let mut layout = PathBuf::from("build/reports/cells-layout.tsv");
    let mut libdir = PathBuf::from("views/lib");
    let mut libs: Vec<PathBuf> = Vec::new();
    let mut to = PathBuf::new();
    let mut hcell = String::new();
    let mut corners = Corner::characterised();
    let mut jobs = 0usize;
    let mut points = charz::constraint::slews().len();
    let mut at_slews: Option<Vec<f64>> = None;
    let mut cells = Vec::new();
    while let Some(a) = args.next() {
        let mut val = || args.next().unwrap_or_else(|| die(format!("{a} needs a value")));
        match a.as_str() {
            "--pex" => pex = val().into(),
            "--out" => out = val().into(),
            "--data" => data = val().into(),
            "--char-tsv" => char_tsv = val().into(),
            "--constraints" => cons_tsv = val().into(),
            "--divider-figures" => div_tsv = val().into(),
            "--layout" => layout = val().into(),
            "--libdir" => libdir = val().into(),
            "--lib" => libs.push(val().into()),
            "--to" => to = val().into(),
            "--cell" => hcell = val(),
            "--corners" => corners = val().split(',').map(|c| Corner::by_name(c).unwrap_or_else(|e| die(e))).collect(),
            "--jobs" => jobs = val().parse().unwrap_or_else(|_| die("bad --jobs".into())),
            "--points" => points = val().parse().unwrap_or_else(|_| die("bad --points".into())),
            "--slews" => {
                at_slews = Some(val().split(',').map(|v| v.trim().parse::<f64>().map(|ns| ns * 1e-9).unwrap_or_else(|_| die(format!("--slews: bad number {v}")))).collect())
            }
            _ if a.starts_with("--") => die(format!("unknown option {a}")),
            _ => cells.push(a),
        }
    }
    // Kit check before anything is read or written; write (our TSVs to Liberty), halve (a Liberty
    // file) and verilog (a netlist of our cells) read nothing of the kit.
    if !matches!(mode.as_str(), "write" | "halve" | "verilog") {
        charz::kit::check().unwrap_or_else(|e| die(e));
    }
    match mode.as_str() {
        "run" => {
            let t0 = std::time::Instant::now();
            let (v, n, sim, cpu) = liberty::run(&pex, &out, &cells, &corners, jobs).unwrap_or_else(|e| die(e));
            liberty::write_data(&data, &v).unwrap_or_else(|e| die(e));
            println!(
                "charz-lib run: {} cells x {} corners, {n} ngspice runs, {sim:.1} s simulated, {cpu:.0} CPU s, wall {:.1} s (jobs {jobs})",
                cells.len(),
                corners.len(),
                t0.elapsed().as_secs_f64()
            );
        }
        "write" => {
            let v = liberty::read_data(&data).unwrap_or_else(|e| die(e));
            let mut ch = charz::measure::read_tsv(&char_tsv).unwrap_or_else(|e| die(e));
            let cons = charz::constraint::read_tsv(&cons_tsv).unwrap_or_else(|e| die(e));
            // a constraint with no passing offset at the smallest transitions is a problem of its corner
            charz::measure::apply_tables(&mut ch, &cons);
            // the dividers' figures (minimum pulse widths), read when a divider is in the data
            let div_cache = std::cell::OnceCell::new();
            let div_figs = || div_cache.get_or_init(|| charz::divider::read_tsv(&div_tsv).unwrap_or_else(|e| die(e))).as_slice();
            let mpw_of = |figs: &[charz::divider::Figure], cell: &str, corner: &str| -> [f64; 2] {
                let one = |name: &str| {
                    let f = figs.iter().filter(|f| f.cell == cell && f.corner == corner && f.figure == name).collect::<Vec<_>>();
                    match f.as_slice() {
                        [f] => f.value * 1e9,
                        _ => die(format!("{}: {} rows of {cell} {corner} {name}, want 1", div_tsv.display(), f.len())),
                    }
                };
                [one("mpw_high"), one("mpw_low")]
            };
            let lay = std::fs::read_to_string(&layout).unwrap_or_else(|e| die(format!("{}: {e}", layout.display())));
            let synth = charz::dont_use::rows().unwrap_or_else(|e| die(e));
            std::fs::create_dir_all(&libdir).unwrap_or_else(|e| die(e.to_string()));
            // per cell, once for all corner files: area, withdrawal, and whether it is left out (every
            // characterised corner decides: the corner files hold the same cells)
            let mut cells = Vec::new();
            for l in lay.lines().skip(1) {
                let f: Vec<&str> = l.split('\t').collect();
                if f.len() < 4 {
                    continue;
                }
                let dont_use = charz::dont_use::reason(f[0]);
                let per_corner: Vec<(String, Option<String>, Vec<String>)> = ch
                    .iter()
                    .filter(|r| r.cell == f[0])
                    .map(|r| {
                        let (nf, un) = liberty::problems(r);
                        (r.corner.clone(), nf, un)
                    })
                    .collect();
                let omit = liberty::omission(f[0], dont_use.is_some(), &per_corner).unwrap_or_else(|e| die(e));
                // the part of the setup/hold tables STA may use (a cell left out needs none)
                let usable = match (charz::constraint::cell_usable(&cons, f[0]), &omit) {
                    (Ok(u), _) => u,
                    (Err(_), Some(_)) => None,
                    (Err(why), None) => die(format!("{}: {}: {why}", cons_tsv.display(), f[0])),
                };
                cells.push((f[0], f[3].parse().unwrap_or(f64::NAN), dont_use, omit, usable));
            }
            for c in &corners {
                let mut info = BTreeMap::new();
                for (cell, area, dont_use, omit, usable) in &cells {
                    let sh = match (usable, omit) {
                        (Some(u), None) => charz::constraint::cut(&cons, cell, &c.name, u).unwrap_or_else(|e| die(format!("{}: {e}", cons_tsv.display()))),
                        _ => Vec::new(),
                    };
                    let mpw = if charz::divlib::is_divider(cell) { Some(mpw_of(&div_figs(), cell, &c.name)) } else { None };
                    info.insert(cell.to_string(), CellInfo { area: *area, sh, dont_use: dont_use.clone(), omit: omit.clone(), mpw });
                }
                let text = liberty::write_liberty(c, &v, &info, synth).unwrap_or_else(|e| die(e));
                let p = libdir.join(format!("{}.lib", liberty::lib_name(c).unwrap_or_else(|e| die(e))));
                std::fs::write(&p, text).unwrap_or_else(|e| die(e.to_string()));
                println!("wrote {}", p.display());
            }
        }
        "check" => {
            let ok = charz::libcheck::check(&pex, &out, &cells, &libs, jobs).unwrap_or_else(|e| die(e));
            std::process::exit(if ok { 0 } else { 1 });
        }
        "halve" => {
            let lib = std::fs::read_to_string(&libs[0]).unwrap_or_else(|e| die(e.to_string()));
            let h = liberty::halve_table(&lib, &hcell, "cell_rise").unwrap_or_else(|e| die(e));
            std::fs::write(&to, h).unwrap_or_else(|e| die(e.to_string()));
        }
        "bench" => {
            let t = charz::libcheck::bench(&pex, &out, &hcell).unwrap_or_else(|e| die(e));
            std::fs::write(&to, &t).unwrap_or_else(|e| die(e.to_string()));
            print!("{t}");
        }
        "verilog" => {
            std::fs::write(&to, charz::libcheck::verilog(&cells)).unwrap_or_else(|e| die(e.to_string()));
        }
        "retention" => {
            let t0 = std::time::Instant::now();
            let (n, cpu) = charz::retention::run(&pex, &out, &data, &cells, jobs).unwrap_or_else(|e| die(e));
            println!("charz-lib retention: {} cells, {n} ngspice runs, {cpu:.0} CPU s, wall {:.1} s (jobs {jobs})", cells.len(), t0.elapsed().as_secs_f64());
        }
        "constraints" => {
            let t0 = std::time::Instant::now();
            let o = charz::measure::Options::default();
            let (tabs, inf) = match &at_slews {
                Some(x) => charz::constraint::run_at(&pex, &out, &cells, &corners, x.clone(), jobs, o.c_wire, o.tstep),
                None => charz::constraint::run(&pex, &out, &cells, &corners, points, jobs, o.c_wire, o.tstep),
            }
            .unwrap_or_else(|e| die(e));
            for n in &inf.notes {
                eprintln!("charz-lib constraints: {n}");
            }
            charz::constraint::write_tsv(&data, &tabs).unwrap_or_else(|e| die(e));
            println!(
                "charz-lib constraints: {} cells x {} corners, {} ngspice runs, {:.0} CPU s, wall {:.1} s (jobs {jobs}); wrote {}",
                cells.len(),
                corners.len(),
                inf.runs,
                inf.cpu,
                t0.elapsed().as_secs_f64(),
                data.display()
            );
        }
        _ => die(format!("unknown mode {mode}")),
    }
}
