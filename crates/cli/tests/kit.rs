//! The kit check of `evalflop` (issue 15): a wrong $PDK or a missing kit stops `cells` and
//! `dominance` with a message naming the cause, before any output is written; with the installed
//! kit `cells` still builds a cell.

#[path = "../../charz/tests/kitrun/mod.rs"]
mod kitrun;

use kitrun::{real_root, refused, run, scratch, stderr};
use std::path::{Path, PathBuf};

const EXE: &str = env!("CARGO_BIN_EXE_evalflop");

fn repo() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

/// `evalflop cells` for evf_inv_1 and `evalflop dominance` for evf_tspc_1, outputs into `d`.
fn kit_runs(d: &Path) -> Vec<Vec<String>> {
    let r = repo();
    let s = |p: PathBuf| p.display().to_string();
    vec![
        vec!["cells".into(), "--cdl-dir".into(), s(r.join("cdl")), "--template".into(), s(r.join("tech/sg13g2_row.toml")), "--out".into(), s(d.join("build")), "evf_inv_1".into()],
        vec!["dominance".into(), "--netlist".into(), s(r.join("cdl/evf_tspc_1.cdl")), "--label".into(), "evf_tspc_1".into(), "--cdl-dir".into(), s(r.join("cdl")), "--out".into(), s(d.join("dom")), "--tsv".into(), s(d.join("dom.tsv")), "evf_tspc_1".into()],
    ]
}

#[test]
fn wrong_pdk_stops_evalflop_before_output() {
    let d = scratch("cli-nokit");
    for args in kit_runs(&d) {
        let o = run(EXE, &args, Some("nokit"), &real_root(), &d);
        refused(&o, &["PDK=nokit: evalflop supports only the kit ihp-sg13g2 (set PDK=ihp-sg13g2 or unset it)"], &d);
    }
    std::fs::remove_dir_all(d).ok();
}

#[test]
fn missing_pdk_root_stops_evalflop_naming_the_path() {
    let d = scratch("cli-noroot");
    for args in kit_runs(&d) {
        let o = run(EXE, &args, Some("ihp-sg13g2"), Path::new("/nonexistent"), &d);
        refused(&o, &["/nonexistent/ihp-sg13g2: no such directory", "PDK_ROOT=/nonexistent"], &d);
    }
    std::fs::remove_dir_all(d).ok();
}

/// With PDK=ihp-sg13g2 (and with PDK unset) and the installed kit, `cells` builds evf_inv_1.
#[test]
fn installed_kit_builds_a_cell() {
    for (k, pdk) in [Some("ihp-sg13g2"), None].into_iter().enumerate() {
        let d = scratch(&format!("cli-ok{k}"));
        let o = run(EXE, &kit_runs(&d)[0], pdk, &real_root(), &d);
        assert!(o.status.success(), "PDK={pdk:?}: {}", stderr(&o));
        assert!(d.join("build/gds/evf_inv_1.gds").is_file());
        let t = std::fs::read_to_string(d.join("build/reports/cells-layout.tsv")).unwrap();
        assert!(t.lines().nth(1).is_some_and(|l| l.starts_with("evf_inv_1\t")), "{t}");
        std::fs::remove_dir_all(d).ok();
    }
}
