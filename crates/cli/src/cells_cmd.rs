//! `evalflop cells`: layout of every cell from its hand-written CDL, with GDS, LEF and a size table.
use std::path::{Path, PathBuf};
use views::{Direction, PinSpec, PinUse};

struct Opts {
    cdl_dir: PathBuf,
    out: PathBuf,
    template: PathBuf,
    only: Vec<String>,
}

fn opts(args: &[String]) -> Result<Opts, String> {
    let mut o = Opts { cdl_dir: "cdl".into(), out: "build".into(), template: "tech/sg13g2_row.toml".into(), only: vec![] };
    let mut it = args.iter();
    while let Some(a) = it.next() {
        let mut val = || it.next().cloned().ok_or(format!("{a} needs a value"));
        match a.as_str() {
            "--cdl-dir" => o.cdl_dir = val()?.into(),
            "--out" => o.out = val()?.into(),
            "--template" => o.template = val()?.into(),
            s if s.starts_with("--") => return Err(format!("unknown option {s}")),
            s => o.only.push(s.to_string()),
        }
    }
    Ok(o)
}

/// Pin directions from the CDL's `*.PININFO A:I Y:O VDD:B` comment (the netlist reader drops comments).
fn pininfo(path: &Path) -> Vec<(String, char)> {
    let text = std::fs::read_to_string(path).unwrap_or_default();
    text.lines()
        .filter_map(|l| l.trim().strip_prefix("*.PININFO"))
        .flat_map(|l| l.split_whitespace().map(|t| t.to_string()).collect::<Vec<_>>())
        .filter_map(|t| t.split_once(':').map(|(n, d)| (n.to_string(), d.chars().next().unwrap_or('B'))))
        .collect()
}

fn pin_specs(sub: &netlist::Subckt, info: &[(String, char)]) -> Vec<PinSpec> {
    sub.ports
        .iter()
        .map(|p| {
            let dir = info.iter().find(|(n, _)| n == p).map(|x| x.1).unwrap_or('B');
            let up = p.to_ascii_uppercase();
            let (d, u) = match (up.as_str(), dir) {
                ("VDD", _) => (Direction::Inout, PinUse::Power),
                ("VSS", _) => (Direction::Inout, PinUse::Ground),
                ("CK" | "CLK" | "CKN", _) => (Direction::Input, PinUse::Clock),
                (_, 'O') => (Direction::Output, PinUse::Signal),
                (_, 'I') => (Direction::Input, PinUse::Signal),
                _ => (Direction::Inout, PinUse::Signal),
            };
            PinSpec::new(p, d, u)
        })
        .collect()
}

struct Built {
    name: String,
    lef: Result<views::LefMacro, String>,
    row: String,
}

fn build_one(tech: &tech::Tech, cdl: &Path, out: &Path) -> Result<Built, String> {
    let nl = netlist::parse_file(cdl).map_err(|e| e.to_string())?;
    let sub = nl.top().ok_or(format!("{}: no subcircuit", cdl.display()))?;
    let g = cells::generate(tech, sub)?;
    let mut lib = geom::Library::new("evalflop");
    lib.cells.push(g.cell.clone());
    let gds = out.join("gds").join(format!("{}.gds", sub.name));
    gds::write_file(&lib, &gds).map_err(|e| format!("{}: {e}", gds.display()))?;
    let nets: String = g
        .routes
        .iter()
        .map(|(n, l, r)| format!("{n}\t{l}\t{}\t{}\t{}\t{}\n", r.x0, r.y0, r.x1, r.y1))
        .collect();
    let nets_path = out.join("nets").join(format!("{}.tsv", sub.name));
    std::fs::write(&nets_path, format!("net\tlayer\tx0\ty0\tx1\ty1\n{nets}")).map_err(|e| format!("{}: {e}", nets_path.display()))?;
    let specs = pin_specs(sub, &pininfo(cdl));
    let lef = views::lef_from_cell(&g.cell, &tech.row.site_name, &specs).map_err(|e| e.join("; "));
    let area = g.width_nm as f64 * tech.row.height as f64 * 1e-6;
    let row = format!("{}\t{}\t{:.2}\t{:.2}\t{}", sub.name, g.width_sites, g.width_nm as f64 / 1000.0, area, g.transistors);
    Ok(Built { name: sub.name.clone(), lef, row })
}

pub fn run(args: &[String]) -> i32 {
    let o = match opts(args) {
        Ok(o) => o,
        Err(e) => {
            eprintln!("evalflop cells: {e}");
            return 2;
        }
    };
    // Tech::load checks the kit ($PDK, $PDK_ROOT) first; nothing is written before it.
    let tech = match tech::Tech::load(&o.template) {
        Ok(t) => t,
        Err(e) => {
            eprintln!("evalflop cells: {e}");
            return 2;
        }
    };
    let mut cdls: Vec<PathBuf> = std::fs::read_dir(&o.cdl_dir)
        .map(|d| d.filter_map(|e| e.ok().map(|e| e.path())).collect())
        .unwrap_or_default();
    cdls.retain(|p| p.extension().is_some_and(|e| e == "cdl"));
    if !o.only.is_empty() {
        cdls.retain(|p| o.only.iter().any(|c| p.file_stem().is_some_and(|s| s == c.as_str())));
    }
    cdls.sort();
    for d in ["gds", "lef", "reports", "nets"] {
        let _ = std::fs::create_dir_all(o.out.join(d));
    }
    // Cells are independent: generate them on all cores.
    let results: Vec<(PathBuf, Result<Built, String>)> = std::thread::scope(|s| {
        let hs: Vec<_> = cdls.iter().map(|p| (p.clone(), s.spawn(|| build_one(&tech, p, &o.out)))).collect();
        hs.into_iter().map(|(p, h)| (p, h.join().unwrap_or_else(|_| Err("generator panicked".into())))).collect()
    });
    let mut fail = 0;
    let mut rows = vec!["cell\twidth_sites\twidth_um\tarea_um2\ttransistors".to_string()];
    let mut macros = Vec::new();
    for (p, r) in results {
        match r {
            Ok(b) => {
                println!("{}", b.row);
                rows.push(b.row);
                match b.lef {
                    Ok(m) => macros.push(m),
                    Err(e) => {
                        eprintln!("{}: LEF: {e}", b.name);
                        fail += 1;
                    }
                }
            }
            Err(e) => {
                eprintln!("{}: {e}", p.display());
                fail += 1;
            }
        }
    }
    let _ = std::fs::write(o.out.join("reports/cells-layout.tsv"), rows.join("\n") + "\n");
    if o.only.is_empty() {
        let _ = std::fs::write(o.out.join("lef/evalflop.lef"), views::write_lef(&macros));
    }
    (fail > 0) as i32
}
