//! Runs every hand-made case in tests/cases/etspc/ (rules r1–r5, re, parsing) and tests/cases/rules/
//! (what block netlists need: kit mux/tie cells, derived and inverted clocks, input buffers, CTS dummy
//! loads, each with a case showing a real violation is still found) and compares with the
//! expectations written in its header comments. The top is the subcircuit named as the file, when
//! there is one (hierarchical cases hold several uninstantiated cells), else the only top:
//!   * expect: PASS|FAIL|STATIC          verdict
//!   * expect-violation: RULE BLOCK...   one line per finding; the set must match exactly
//!   * expect-class: NAME=CLASS ...      classes of named blocks ('_' stands for a space: ph=PH_n-Dp)
//!   * expect-exceptions: N              number of chains accepted under re
//!   * expect-error: TEXT                the one-line error the netlist must give
use std::collections::BTreeSet;
use std::path::PathBuf;

fn cases_dir() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/etspc")
}

fn rules_dir() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/rules")
}

fn check_case(path: &PathBuf) -> Result<(), String> {
    let text = std::fs::read_to_string(path).map_err(|e| e.to_string())?;
    let expect = |key: &str| -> Vec<String> {
        text.lines().filter_map(|l| l.strip_prefix(&format!("* {key}:")).map(|v| v.trim().to_string())).collect()
    };
    let stem = path.file_stem().unwrap().to_string_lossy().to_string();
    let named = text.lines().any(|l| l.split_whitespace().take(2).collect::<Vec<_>>() == [".SUBCKT", stem.as_str()]);
    let res = etspc::check_file(path, if named { Some(stem.as_str()) } else { None }, None);
    if let Some(want) = expect("expect-error").first() {
        let e = match res {
            Err(e) => e,
            Ok(r) => return Err(format!("expected error '{want}', got verdict {}", r.verdict.as_str())),
        };
        if e.contains('\n') || !e.ends_with(want.as_str()) && !e.contains(want.as_str()) {
            return Err(format!("error '{e}' does not match '{want}' or is not one line"));
        }
        return Ok(());
    }
    let r = res?;
    let verdict = expect("expect").first().cloned().ok_or("case has no '* expect:' line")?;
    if r.verdict.as_str() != verdict {
        return Err(format!("verdict {} != {verdict}\n{}", r.verdict.as_str(), r.text()));
    }
    let want: BTreeSet<String> = expect("expect-violation").into_iter().collect();
    let got: BTreeSet<String> = r.violations.iter().map(|v| format!("{} {}", v.rule, v.blocks.join(" "))).collect();
    if want != got {
        return Err(format!("violations {got:?} != expected {want:?}\n{}", r.text()));
    }
    for line in expect("expect-class") {
        for pair in line.split_whitespace() {
            let (name, class) = pair.split_once('=').ok_or(format!("bad expect-class {pair}"))?;
            let b = r.blocks.iter().find(|b| b.name == name).ok_or(format!("no block {name}\n{}", r.text()))?;
            if b.class.replace(' ', "_") != class {
                return Err(format!("block {name} is {} not {class}\n{}", b.class, r.text()));
            }
        }
    }
    if let Some(n) = expect("expect-exceptions").first() {
        let n: usize = n.parse().map_err(|_| format!("bad expect-exceptions {n}"))?;
        if r.exceptions.len() != n {
            return Err(format!("{} exceptions applied, expected {n}\n{}", r.exceptions.len(), r.text()));
        }
    }
    Ok(())
}

fn cdl_files(dir: &PathBuf) -> Vec<PathBuf> {
    let mut files: Vec<PathBuf> = std::fs::read_dir(dir).unwrap().filter_map(|e| e.ok().map(|e| e.path())).filter(|p| p.extension().is_some_and(|x| x == "cdl")).collect();
    files.sort();
    files
}

#[test]
fn every_case_has_its_expected_verdict() {
    let mut files = cdl_files(&cases_dir());
    assert!(files.len() >= 15, "cases missing in {}", cases_dir().display());
    let block_cases = cdl_files(&rules_dir());
    assert!(block_cases.len() >= 11, "cases missing in {}", rules_dir().display());
    files.extend(block_cases);
    let mut failed = vec![];
    for f in &files {
        if let Err(e) = check_case(f) {
            failed.push(format!("{}: {e}", f.display()));
        }
    }
    assert!(failed.is_empty(), "{} of {} cases failed:\n{}", failed.len(), files.len(), failed.join("\n"));
}

#[test]
fn r3a_and_r5_cases_flag_exactly_those_rules() {
    let r = etspc::check_file(&cases_dir().join("r3a_fail.cdl"), None, None).unwrap();
    let rules: Vec<&str> = r.violations.iter().map(|v| v.rule.as_str()).collect();
    assert_eq!(rules, ["r3a"]);
    assert_eq!(r.violations[0].inversions, Some(0));
    let r = etspc::check_file(&cases_dir().join("r5_fail.cdl"), None, None).unwrap();
    let rules: Vec<&str> = r.violations.iter().map(|v| v.rule.as_str()).collect();
    assert_eq!(rules, ["r5"]);
}

#[test]
fn r3b_to_r3e_cases_flag_exactly_their_rule() {
    // Each failing case breaks one parity rule between a Dp block and its neighbour; the Dp block
    // must be typed (not left unclassifiable) and only that rule reported, with the count found.
    for (case, rule, blocks, inv) in [
        ("r3b_fail.cdl", "r3b", ["ph1", "ph2"], 0),
        ("r3c_fail.cdl", "r3c", ["ph", "pl"], 1),
        ("r3d_fail.cdl", "r3d", ["y1", "ph"], 1),
        ("r3d_p_fail.cdl", "r3d", ["z1", "pl"], 1),
        ("r3e_fail.cdl", "r3e", ["y1", "pl"], 0),
    ] {
        let r = etspc::check_file(&cases_dir().join(case), None, None).unwrap();
        let got: Vec<(String, Vec<String>, Option<u32>)> = r.violations.iter().map(|v| (v.rule.clone(), v.blocks.clone(), v.inversions)).collect();
        assert_eq!(got, [(rule.to_string(), blocks.map(String::from).to_vec(), Some(inv))], "{case}\n{}", r.text());
        let ok = case.replace("_fail", "_ok");
        let r = etspc::check_file(&cases_dir().join(&ok), None, None).unwrap();
        assert_eq!(r.verdict, etspc::Verdict::Pass, "{ok}\n{}", r.text());
    }
}

#[test]
fn cli_exit_status_and_formats() {
    let d = cases_dir();
    let s = |f: &str| d.join(f).display().to_string();
    assert_eq!(etspc::cli_main(&["rules".into(), s("tspc_ok.cdl")]), 0);
    assert_eq!(etspc::cli_main(&[s("r3a_fail.cdl"), "--format".into(), "tsv".into()]), 1);
    assert_eq!(etspc::cli_main(&[s("r3a_fail.cdl"), "--format".into(), "json".into()]), 1);
    assert_eq!(etspc::cli_main(&[s("bad_device.cdl")]), 2);
    assert_eq!(etspc::cli_main(&[s("tspc_ok.cdl"), "--clock".into(), "NOPE".into()]), 2);
    assert_eq!(etspc::cli_main(&[s("tspc_series.cdl"), "--top".into(), "tspc".into()]), 0);
    assert_eq!(etspc::cli_main(&[]), 2);
    let r = etspc::check_file(&d.join("r3a_fail.cdl"), None, None).unwrap();
    let j = r.json();
    assert!(j.starts_with('{') && j.contains("\"rule\":\"r3a\""));
    assert!(r.tsv_row().contains("r3a:y1>y2"));
}

#[test]
fn block_netlist_extensions_still_find_real_violations() {
    // Each extension for block netlists has a case where a real violation sits behind it.
    let d = rules_dir();
    let run = |case: &str| etspc::check_file(&d.join(format!("{case}.cdl")), Some(case), None).unwrap();
    let r = run("derived_clock_r3a_fail");
    let got: Vec<(String, Vec<String>, Option<u32>)> = r.violations.iter().map(|v| (v.rule.clone(), v.blocks.clone(), v.inversions)).collect();
    assert_eq!(got, [("r3a".to_string(), vec!["X1/y1".to_string(), "X1/y2".to_string()], Some(0))], "{}", r.text());
    let r = run("inverted_clock_r4_fail");
    assert_eq!(r.violations.iter().map(|v| v.rule.as_str()).collect::<Vec<_>>(), ["r4"], "{}", r.text());
    for case in ["mux_free_select_fail", "tie_not_constant_fail", "data_load_fail", "unrelated_clocks_fail", "instance_dck_swap_fail"] {
        let r = run(case);
        assert_eq!(r.verdict, etspc::Verdict::Fail, "{case}\n{}", r.text());
        assert!(r.violations.iter().all(|v| v.rule == "unclassified"), "{case}\n{}", r.text());
    }
    for case in ["kit_mux_tie_ok", "derived_clock_ok", "inverted_clock_ok", "clock_load_ok", "input_buffer_ok"] {
        assert_eq!(run(case).verdict, etspc::Verdict::Pass, "{case}");
    }
    let r = run("mixed_local_ckb_fail");
    assert!(r.violations.iter().any(|v| v.rule == "unclassified" && v.blocks == ["y"]), "{}", r.text());
    // r1 still fires on a pc-input reached past a static block.
    let r = etspc::check_file(&cases_dir().join("r1_fail.cdl"), None, None).unwrap();
    assert_eq!(r.violations.iter().map(|v| (v.rule.as_str(), v.blocks.join(" "))).collect::<Vec<_>>(), [("r1", "ph".to_string())]);
}
