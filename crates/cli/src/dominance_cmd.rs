//! `evalflop dominance CELL... [--pex-dir D] [--netlist FILE --label NAME] [--cdl-dir D]
//!  [--out DIR] [--tsv FILE] [--jobs N]` and `evalflop dominance --md TSV`.
//!
//! Dominance check of every N-MOS-like / ratioed block (E-TSPC Table 1, issue 7): the rule
//! checker (crate etspc) finds the blocks and their conducting conditions on the extracted
//! netlist; charz::dominance forces each condition in ngspice (DC operating point) at the reference
//! corners of spec/evalflop.toml (flow.dominance_reference: tt, shown) and its required ones
//! (flow.dominance_required: ss/sf/fs at the slow supply, hot and cold), and compares the output
//! level with the threshold of what it drives. Exit 0 when every required row passes, 1 otherwise, 2 on error.
use charz::dominance::{self, DomBlock, DomCell, DomCorner, DomRow, Thresh};
use std::path::{Path, PathBuf};
use std::time::Instant;

const USAGE: &str = "usage: evalflop dominance CELL... [--pex-dir build/pex] [--netlist FILE --label NAME] [--cdl-dir cdl] [--out build/dominance] [--tsv FILE] [--jobs N]\n       evalflop dominance --md TSV   (markdown section for the datasheet on stdout)";

fn um(nm: i64) -> f64 {
    nm as f64 / 1000.0
}

/// Device names as the netlist gives them: a merged device lists all its parallel fingers.
fn fingers(d: &etspc::Dev, flat: &[netlist::Mos]) -> String {
    let key = |g: &str, a: &str, b: &str| (g.to_string(), a.min(b).to_string(), a.max(b).to_string());
    let want = key(&d.g, &d.d, &d.s);
    let names: Vec<&str> = flat.iter().filter(|m| m.is_pmos() == d.pmos && key(&m.g, &m.d, &m.s) == want).map(|m| m.name.as_str()).collect();
    if names.is_empty() { d.name.clone() } else { names.join("+") }
}

fn devs_text(ds: &[etspc::Dev], flat: &[netlist::Mos]) -> String {
    ds.iter().map(|d| format!("{} {:.2}u", fingers(d, flat), um(d.w_nm))).collect::<Vec<_>>().join(" + ")
}

/// CDL net name of an extracted fight: the CDL fight of the same block type, phase and level.
fn cdl_name(f: &etspc::Fight, cdl: &[etspc::Fight]) -> Option<String> {
    let same: Vec<&etspc::Fight> = cdl.iter().filter(|g| g.label == f.label && g.phase == f.phase && g.high == f.high && g.winners.len() == f.winners.len() && g.losers.len() == f.losers.len()).collect();
    let mut outs: Vec<&str> = same.iter().map(|g| g.out.as_str()).collect();
    outs.dedup();
    if outs.len() == 1 { Some(outs[0].to_string()) } else { None }
}

fn to_block(f: &etspc::Fight, cdl: &[etspc::Fight], flat: &[netlist::Mos]) -> Result<DomBlock, String> {
    let widest = |pm: bool| f.driven.iter().filter(|d| d.pmos == pm).max_by_key(|d| d.w_nm);
    let thresh = if f.drives_static {
        let (n, p) = (widest(false).unwrap(), widest(true).unwrap());
        Thresh::Inv { wn: um(n.w_nm), ln: um(n.l_nm), wp: um(p.w_nm), lp: um(p.l_nm) }
    } else if !f.high {
        let n = widest(false).ok_or(format!("{}: low output drives no NMOS", f.out))?;
        Thresh::Vtn { w: um(n.w_nm), l: um(n.l_nm) }
    } else {
        let p = widest(true).ok_or(format!("{}: high output drives no PMOS", f.out))?;
        Thresh::Vtp { w: um(p.w_nm), l: um(p.l_nm) }
    };
    let name = match cdl_name(f, cdl) {
        Some(n) if n != f.out => format!("{n} ({})", f.out),
        _ => f.out.clone(),
    };
    let cond: Vec<String> = f.inputs.iter().map(|(n, v)| format!("{}={}", cdl_in_name(n, f, cdl), *v as u8)).collect();
    Ok(DomBlock {
        name,
        out: f.out.clone(),
        condition: format!("{} [{}]", f.condition.replace(&f.phase_ref, &phase_name(f, cdl)), cond.join(" ")),
        forced: f.inputs.clone(),
        ports: f.clock_pin.iter().cloned().collect(),
        high: f.high,
        thresh,
        ratio: format!("{} / {} = {:.2}", devs_text(&f.winners, flat), devs_text(&f.losers, flat), f.wl_win / f.wl_lose),
    })
}

/// The phase reference in CDL names (a local ckb is a_xxx# after extraction).
fn phase_name(f: &etspc::Fight, cdl: &[etspc::Fight]) -> String {
    cdl.first().map(|g| g.phase_ref.clone()).filter(|_| f.phase_ref != "CK").unwrap_or(f.phase_ref.clone())
}

/// CDL name of an input net: same position among the matching CDL fight's inputs is not stable,
/// so match by role: the net driving the same winner/loser device type.
fn cdl_in_name(n: &str, f: &etspc::Fight, cdl: &[etspc::Fight]) -> String {
    if !n.contains('#') {
        return n.to_string();
    }
    let role = |x: &etspc::Fight, net: &str| -> Option<(bool, bool)> {
        x.winners.iter().map(|d| (true, d)).chain(x.losers.iter().map(|d| (false, d))).find(|(_, d)| d.g == net).map(|(w, d)| (w, d.pmos))
    };
    let r = role(f, n);
    if r.is_none() {
        return n.to_string();
    }
    // Only a unique CDL net of the same role, not already named among the inputs, is a safe name.
    let mut cand: Vec<String> = vec![];
    for g in cdl.iter().filter(|g| g.label == f.label && g.phase == f.phase && g.high == f.high) {
        for (m, _) in &g.inputs {
            if role(g, m) == r && !cand.contains(m) {
                cand.push(m.clone());
            }
        }
    }
    if cand.len() == 1 && !f.inputs.iter().any(|(x, _)| x == &cand[0]) {
        return cand.remove(0);
    }
    n.to_string()
}

/// "a", "a and b", "a, b and c".
fn and_list(v: &[String]) -> String {
    match v.split_last() {
        None => String::new(),
        Some((last, [])) => last.clone(),
        Some((last, rest)) => format!("{} and {last}", rest.join(", ")),
    }
}

/// The distinct values in their first order.
fn distinct(v: impl IntoIterator<Item = String>) -> Vec<String> {
    let mut out: Vec<String> = Vec::new();
    for x in v {
        if !out.contains(&x) {
            out.push(x);
        }
    }
    out
}

/// A temperature in the markdown: "125 °C", "−40 °C" (with the minus sign).
fn deg(t: f64) -> String {
    if t < 0.0 { format!("\u{2212}{} °C", -t) } else { format!("{t} °C") }
}

fn md(tsv: &Path) -> Result<String, String> {
    let text = std::fs::read_to_string(tsv).map_err(|e| format!("{}: {e}", tsv.display()))?;
    // the corners as the specification gives them (flow.dominance_reference, dominance_required)
    let corners = DomCorner::all();
    let req: Vec<&DomCorner> = corners.iter().filter(|c| c.required).collect();
    let refs: Vec<&DomCorner> = corners.iter().filter(|c| !c.required).collect();
    let first_req = req.first().ok_or(format!("no required dominance corner in {}", tech::spec::FILE))?;
    let first_ref = refs.first().ok_or(format!("no dominance reference corner in {}", tech::spec::FILE))?;
    let req_procs = and_list(&distinct(req.iter().map(|c| c.name.clone())));
    let req_vdds = and_list(&distinct(req.iter().map(|c| format!("{:.2} V", c.vdd))));
    let req_temps = and_list(&distinct(req.iter().map(|c| deg(c.temp_c))));
    let ref_text = and_list(&refs.iter().map(|c| format!("{} {:.2} V {}", c.name, c.vdd, deg(c.temp_c))).collect::<Vec<_>>());
    let shown = if refs.len() == 1 { "is shown" } else { "are shown" };
    let mut s = String::from("## Dominance of ratioed and N-MOS-like blocks (E-TSPC Table 1)\n\n");
    s.push_str(&format!(
        "Generated by `make dominance-check` (`evalflop dominance`) from `build/reports/dominance.tsv`. Each block of the\n\
         rule checker's classification that is N-MOS-like or ratioed is put, on the cell's extracted netlist (Magic, pre_layout=0),\n\
         into the Table 1 condition in which both its networks conduct (DC operating point, inputs and clock forced).\n\
         The output level is compared with the threshold of what it drives: Vtn (100 nA·W/L) of the NMOS it must keep off,\n\
         VDD−|Vtp| of the PMOS it must keep off, or the switching point of the static inverter it drives. Required:\n\
         margin ≥ {:.0} mV at {req_procs} ({req_vdds}, {req_temps}); {ref_text} {shown} for reference.\n\n",
        dominance::margin_mv()
    ));
    // the damaged copy's finding: the skewed corner that catches it, and the slow one that does not
    let (sf, ss) = (tech::spec::corner("sf")?, tech::spec::corner("ss")?);
    let damaged_text = format!(
        "\n### Damaged copy (must be caught)\n\nThe ratioed TSPC flop with its slave pull-down narrowed (layout regenerated and extracted): the check\nmust fail it at a required corner while it still passes at {r}. The worst corner is the skewed {sf} (slow NMOS,\nfast PMOS) at {sft}, where the NMOS-dominant block is weakest; {ssm} slows both networks alike and\nkeeps nearly the {r} margin, so {ssp} alone would not catch this copy: the skewed corners are required.\n\n",
        r = first_ref.name,
        sf = sf.process(),
        sft = deg(sf.temp_c),
        ssm = ss.model,
        ssp = ss.process()
    );
    let req_label = first_req.label();
    let head = format!(
        "| cell | block | Table 1 condition | W ratio (dominant / other) | threshold | worst required corner | level V | threshold V | margin mV | {} {} C margin mV | {} margin mV | result |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n",
        first_req.name, first_req.temp_c, first_ref.name
    );
    let rows: Vec<Vec<String>> = text.lines().skip(1).map(|l| l.split('\t').map(|x| x.replace('|', "\\|")).collect()).filter(|f: &Vec<String>| f.len() >= 11).collect();
    let num = |x: &str| x.parse::<f64>().unwrap_or(f64::NEG_INFINITY);
    let passed = |x: &str| x.starts_with("pass");
    for damaged in [false, true] {
        if damaged {
            s.push_str(&damaged_text);
        }
        s.push_str(&head);
        let sel: Vec<&Vec<String>> = rows.iter().filter(|r| r[10].contains("damaged") == damaged).collect();
        let mut keys: Vec<(String, String)> = vec![];
        for r in &sel {
            let k = (r[0].clone(), r[1].clone());
            if !keys.contains(&k) {
                keys.push(k);
            }
        }
        for (c, b) in keys {
            let mine: Vec<&&Vec<String>> = sel.iter().filter(|r| r[0] == c && r[1] == b).collect();
            if b == "-" {
                s.push_str(&format!("| {c} | — | {} | | | | | | | | | {} |\n", mine[0][2], mine[0][10]));
                continue;
            }
            let req: Vec<&&&Vec<String>> = mine.iter().filter(|r| r[4] == "yes").collect();
            let worst = req.iter().min_by(|x, y| num(&x[8]).total_cmp(&num(&y[8])));
            let pick = |corner: &str, col: usize| mine.iter().find(|r| r[3] == corner).map(|r| r[col].clone()).unwrap_or("-".into());
            let tt = mine.iter().find(|r| r[4] == "ref").map(|r| r[8].clone()).unwrap_or("-".into());
            let all = if req.iter().all(|r| passed(&r[10])) { "pass" } else { "fail" };
            if let Some(w) = worst {
                s.push_str(&format!("| {c} | {b} | {} | {} | {} | {} | {} | {} | {} | {} | {tt} | {all} |\n", w[2], w[9], w[7], w[3], w[5], w[6], w[8], pick(&req_label, 8)));
            }
        }
    }
    s.push_str("\nAll corners of every block are in `build/reports/dominance.tsv`.\n");
    Ok(s)
}

pub fn run(args: &[String]) -> i32 {
    let (mut cells, mut pex, mut netlist, mut label, mut cdl_dir, mut out, mut tsv, mut jobs, mut mdf) =
        (vec![], PathBuf::from("build/pex"), None::<PathBuf>, None::<String>, PathBuf::from("cdl"), PathBuf::from("build/dominance"), None::<PathBuf>, 0usize, None::<PathBuf>);
    let mut it = args.iter();
    while let Some(a) = it.next() {
        let mut val = || it.next().cloned().ok_or(format!("{a} needs a value"));
        let r: Result<(), String> = (|| {
            match a.as_str() {
                "--pex-dir" => pex = val()?.into(),
                "--netlist" => netlist = Some(val()?.into()),
                "--label" => label = Some(val()?),
                "--cdl-dir" => cdl_dir = val()?.into(),
                "--out" => out = val()?.into(),
                "--tsv" => tsv = Some(val()?.into()),
                "--md" => mdf = Some(val()?.into()),
                "--jobs" => jobs = val()?.parse().map_err(|e| format!("--jobs: {e}"))?,
                s if s.starts_with("--") => return Err(format!("unknown option {s}")),
                s => cells.push(s.to_string()),
            }
            Ok(())
        })();
        if let Err(e) = r {
            eprintln!("evalflop dominance: {e}\n{USAGE}");
            return 2;
        }
    }
    if let Some(t) = mdf {
        return match md(&t) {
            Ok(s) => { print!("{s}"); 0 }
            Err(e) => { eprintln!("evalflop dominance: {e}"); 2 }
        };
    }
    if cells.is_empty() || (netlist.is_some() && cells.len() != 1) {
        eprintln!("{USAGE}");
        return 2;
    }
    // The decks load the kit's models: check the kit before anything is written (--md above reads
    // only our TSV).
    if let Err(e) = charz::kit::check() {
        eprintln!("evalflop dominance: {e}");
        return 2;
    }
    let corners = DomCorner::all();
    let mut all: Vec<DomRow> = vec![];
    let mut status = 0;
    let t0 = Instant::now();
    let mut todo: Vec<DomCell> = vec![];
    for cell in &cells {
        let nl = netlist.clone().unwrap_or_else(|| pex.join(format!("{cell}.spice")));
        let lab = label.clone().unwrap_or(cell.clone());
        let fights = match etspc::fights_file(&nl, Some(cell), None) {
            Ok(f) => f,
            Err(e) => { eprintln!("evalflop dominance: {e}"); status = 2; continue; }
        };
        let cdl = etspc::fights_file(&cdl_dir.join(format!("{cell}.cdl")), Some(cell), None).unwrap_or_default();
        let flat: Vec<netlist::Mos> = netlist::parse_file(&nl).ok().and_then(|n| n.flatten(cell).ok()).map(|s| s.mos).unwrap_or_default();
        let blocks: Result<Vec<DomBlock>, String> = fights.iter().map(|f| to_block(f, &cdl, &flat)).collect();
        let blocks = match blocks {
            Ok(b) => b,
            Err(e) => { eprintln!("evalflop dominance: {cell}: {e}"); status = 2; continue; }
        };
        if blocks.is_empty() {
            println!("{lab}: no N-MOS-like or ratioed block ({})", nl.display());
            all.push(DomRow { cell: lab.clone(), block: "-".into(), condition: "no N-MOS-like or ratioed block".into(), corner: "-".into(), required: false, level: None, thresh: None, thresh_kind: "-".into(), margin_mv: None, ratio: "-".into(), pass: true, seconds: 0.0 });
            continue;
        }
        todo.push(DomCell { label: lab, netlist: nl, cell: cell.clone(), blocks });
    }
    let ndecks: usize = todo.iter().map(|c| c.blocks.len() * corners.len()).sum();
    let results = dominance::run_all(&todo, &corners, &out, jobs);
    for (dc, res) in todo.iter().zip(results) {
        match res {
            Ok(rows) => {
                let sim: f64 = rows.iter().map(|r| r.seconds).sum();
                println!("{}: {} block condition(s) x {} corners, {:.2} s ngspice (sum over decks) on {}", dc.label, dc.blocks.len(), corners.len(), sim, dc.netlist.display());
                for r in &rows {
                    let m = r.margin_mv.map_or("-".to_string(), |v| format!("{v:.0}"));
                    println!("  {:<26} {:<16} level {:>6} thr {:>6} margin {:>5} mV  {}{}", r.block, r.corner, r.level.map_or("-".into(), |v| format!("{v:.3}")), r.thresh.map_or("-".into(), |v| format!("{v:.3}")), m, if r.pass { "pass" } else { "FAIL" }, if r.required { "" } else { " (reference)" });
                    if r.required && !r.pass && status == 0 {
                        status = 1;
                    }
                }
                all.extend(rows);
            }
            Err(e) => { eprintln!("evalflop dominance: {}: {e}", dc.label); status = 2; }
        }
    }
    println!("dominance: {} cell(s), {ndecks} ngspice decks, {:.2} s wall", cells.len(), t0.elapsed().as_secs_f64());
    all.sort_by(|a, b| a.cell.cmp(&b.cell));
    if let Some(t) = tsv {
        let mut s = format!("{}\n", dominance::TSV_HEADER);
        for r in &all {
            s.push_str(&r.tsv());
            s.push('\n');
        }
        if let Err(e) = std::fs::write(&t, s) {
            eprintln!("evalflop dominance: {}: {e}", t.display());
            return 2;
        }
    }
    status
}
