//! The kit check of the charz programs (issue 15): a wrong $PDK or a missing kit stops each of them
//! with a message naming the cause, before any output is written; the installed kit passes.

mod kitrun;

use kitrun::{real_root, refused, run, scratch, stderr};
use std::path::Path;

const CELL: &str = "sg13g2_dfrbpq_1";

/// Each charz program in a mode that reads the kit, all outputs pointed into `d`.
fn kit_runs(d: &Path) -> Vec<(&'static str, Vec<String>)> {
    let p = |n: &str| d.join(n).display().to_string();
    let v = |a: &[&str]| a.iter().map(|s| s.to_string()).collect::<Vec<_>>();
    vec![
        (env!("CARGO_BIN_EXE_charz-char"), v(&["run", "--pex", &p("pex"), "--out", &p("out"), "--tsv", &p("char.tsv"), "--corners", "tt", CELL])),
        (env!("CARGO_BIN_EXE_charz-lib"), v(&["run", "--pex", &p("pex"), "--out", &p("out"), "--data", &p("lib.tsv"), "--corners", "tt", CELL])),
        (env!("CARGO_BIN_EXE_charz-postlayout"), v(&["--pex", &p("pex"), "--out", &p("out"), "--report", &p("pl.tsv"), "--corners", "tt", CELL])),
        (env!("CARGO_BIN_EXE_charz-sweep"), v(&["run", "--pex", &p("pex"), "--kit-pex", &p("pex"), "--out", &p("out"), "--tsv", &p("sweep.tsv"), CELL])),
    ]
}

#[test]
fn wrong_pdk_stops_every_charz_program_before_output() {
    let d = scratch("charz-nokit");
    for (exe, args) in kit_runs(&d) {
        let o = run(exe, &args, Some("nokit"), &real_root(), &d);
        refused(&o, &["PDK=nokit: evalflop supports only the kit ihp-sg13g2"], &d);
    }
    std::fs::remove_dir_all(d).ok();
}

#[test]
fn missing_pdk_root_stops_every_charz_program_naming_the_path() {
    let d = scratch("charz-noroot");
    for (exe, args) in kit_runs(&d) {
        let o = run(exe, &args, Some("ihp-sg13g2"), Path::new("/nonexistent"), &d);
        refused(&o, &["/nonexistent/ihp-sg13g2: no such directory"], &d);
    }
    std::fs::remove_dir_all(d).ok();
}

/// With the installed kit the check lets charz-char table through to its own input: the error is
/// then about the absent characterisation TSV, not the kit.
#[test]
fn installed_kit_passes_the_check() {
    let d = scratch("charz-ok");
    let tsv = d.join("absent.tsv").display().to_string();
    for pdk in [Some("ihp-sg13g2"), None] {
        let o = run(env!("CARGO_BIN_EXE_charz-char"), &["table", "--tsv", &tsv], pdk, &real_root(), &d);
        let e = stderr(&o);
        assert!(e.contains(&format!("charz-char: {tsv}: ")) && !e.contains("PDK"), "PDK={pdk:?}:\n{e}");
    }
    std::fs::remove_dir_all(d).ok();
}

/// Every kit file charz reads is in the installed kit (PDK given, not read from the environment).
#[test]
fn installed_kit_has_every_file_charz_reads() {
    let root = real_root();
    let kit = tech::check_kit(Some("ihp-sg13g2".as_ref()), &root, &charz::kit::NEEDS).unwrap_or_else(|e| panic!("{e} (export PDK_ROOT=/opt/pdk)"));
    assert_eq!(kit, root.join("ihp-sg13g2"));
}

/// A mode that reads nothing of the kit (the bench cell names) needs no kit check.
#[test]
fn kit_free_mode_runs_with_any_pdk() {
    let d = scratch("charz-pairs");
    let o = run(env!("CARGO_BIN_EXE_charz-char"), &["pairs"], Some("nokit"), Path::new("/nonexistent"), &d);
    assert!(o.status.success(), "{}", stderr(&o));
    assert!(String::from_utf8_lossy(&o.stdout).contains("kp_xor_sg13g2_dfrbpq_1"));
    std::fs::remove_dir_all(d).ok();
}
