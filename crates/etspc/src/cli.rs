//! `evalflop rules FILE... [--top NAME] [--clock NET] [--format text|tsv|json]`.
use crate::report::{Report, Verdict};
use std::path::Path;

const USAGE: &str = "usage: evalflop rules FILE... [--top NAME] [--clock NET] [--format text|tsv|json]";

/// Entry point for the `rules` subcommand. `args` are the words after the program name; a leading
/// `rules` is skipped so the CLI can pass either form. Exit status: 0 every netlist passes (or is
/// static), 1 some rule violation, 2 usage or netlist error.
pub fn cli_main(args: &[String]) -> i32 {
    let mut it = args.iter().peekable();
    if it.peek().map(|s| s.as_str()) == Some("rules") {
        it.next();
    }
    let (mut files, mut top, mut clock, mut format) = (vec![], None, None, "text".to_string());
    while let Some(a) = it.next() {
        let mut val = |flag: &str| -> Option<String> {
            let v = it.next().cloned();
            if v.is_none() {
                eprintln!("evalflop rules: {flag} needs a value\n{USAGE}");
            }
            v
        };
        match a.as_str() {
            "--top" => match val("--top") { Some(v) => top = Some(v), None => return 2 },
            "--clock" => match val("--clock") { Some(v) => clock = Some(v), None => return 2 },
            "--format" => match val("--format") { Some(v) => format = v, None => return 2 },
            "-h" | "--help" => { println!("{USAGE}"); return 0; }
            s if s.starts_with("--") => { eprintln!("evalflop rules: unknown option {s}\n{USAGE}"); return 2; }
            s => files.push(s.to_string()),
        }
    }
    if files.is_empty() || !["text", "tsv", "json"].contains(&format.as_str()) {
        eprintln!("{USAGE}");
        return 2;
    }
    let mut status = 0;
    let mut reports: Vec<Report> = vec![];
    for f in &files {
        match crate::check_file(Path::new(f), top.as_deref(), clock.as_deref()) {
            Ok(r) => {
                if r.verdict == Verdict::Fail && status == 0 {
                    status = 1;
                }
                if format == "text" {
                    print!("{}", r.text());
                }
                reports.push(r);
            }
            Err(e) => {
                eprintln!("{e}");
                status = 2;
            }
        }
    }
    match format.as_str() {
        "tsv" => {
            println!("{}", Report::TSV_HEADER);
            for r in &reports {
                println!("{}", r.tsv_row());
            }
        }
        "json" => {
            let items: Vec<String> = reports.iter().map(|r| r.json()).collect();
            println!("[{}]", items.join(",\n"));
        }
        _ => {}
    }
    status
}
