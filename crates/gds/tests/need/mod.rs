//! What a test needs from the machine: the kit under $PDK_ROOT and $PYTHON_EXE. A test that lacks
//! one fails with what is missing and how to set it; it does not print SKIP and pass, which would
//! report a check as green on a machine that never ran it (issue 15). CI and `make cargo-test` set
//! both variables. One definition for the gds and views tests (views includes this file by path).

#![allow(dead_code)]

use std::path::PathBuf;

/// `$PDK_ROOT/ihp-sg13g2/<rel>`, which must exist.
pub fn kit_file(rel: &str) -> PathBuf {
    let name = rel.rsplit('/').next().unwrap_or(rel);
    env_path("PDK_ROOT", &format!("ihp-sg13g2/{rel}"), &format!("this test reads the kit's {name} under $PDK_ROOT/ihp-sg13g2"), "/opt/pdk")
}

/// `$PYTHON_EXE`, which must exist (a python3 with the klayout module).
pub fn python_exe() -> PathBuf {
    env_path("PYTHON_EXE", "", "this test runs a python3 with the klayout module from $PYTHON_EXE", "/opt/eda/bin/python3")
}

/// `$var/<rel>` (`rel` empty: `$var` itself); panics naming the variable, what the test reads
/// (`why`) and an `export` line when the variable is unset or the path absent.
fn env_path(var: &str, rel: &str, why: &str, example: &str) -> PathBuf {
    let Some(v) = std::env::var_os(var) else {
        panic!("{var} not set: {why} (export {var}={example})");
    };
    let p = if rel.is_empty() { PathBuf::from(&v) } else { PathBuf::from(&v).join(rel) };
    if !p.exists() {
        panic!("{}: no such file ({var}={}): {why} (export {var}={example})", p.display(), v.to_string_lossy());
    }
    p
}
