//! Running an evalflop program with a chosen kit environment, for the kit-check tests of charz and
//! the cli (the cli includes this file by path). The child gets $PDK and $PDK_ROOT set explicitly:
//! the outer environment may name another kit (a developer shell), and setting the test process's
//! own environment would race between test threads.

#![allow(dead_code)]

use std::ffi::OsStr;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

/// The installed kit's PDK_ROOT ($PDK_ROOT, or the default the programs use).
pub fn real_root() -> PathBuf {
    tech::pdk_root()
}

/// An empty scratch directory for one test's outputs.
pub fn scratch(name: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("evalflop-kittest-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

/// Runs `exe args` with PDK = `pdk` (None: removed) and PDK_ROOT = `root`, in `cwd` (`args`: string
/// literals or the owned lists the tests build).
pub fn run<S: AsRef<OsStr>>(exe: &str, args: &[S], pdk: Option<&str>, root: &Path, cwd: &Path) -> Output {
    let mut c = Command::new(exe);
    c.args(args).env("PDK_ROOT", root).current_dir(cwd);
    match pdk {
        Some(p) => c.env("PDK", p),
        None => c.env_remove("PDK"),
    };
    c.output().unwrap_or_else(|e| panic!("{exe}: {e}"))
}

pub fn stderr(o: &Output) -> String {
    String::from_utf8_lossy(&o.stderr).into_owned()
}

/// The run failed with a message containing every one of `want`, and wrote nothing into `dir`.
pub fn refused(o: &Output, want: &[&str], dir: &Path) {
    let e = stderr(o);
    assert!(!o.status.success(), "exit {:?}, stderr:\n{e}", o.status);
    for w in want {
        assert!(e.contains(w), "stderr lacks {w:?}:\n{e}");
    }
    let left: Vec<_> = std::fs::read_dir(dir).unwrap().map(|x| x.unwrap().path()).collect();
    assert!(left.is_empty(), "output written before the kit check: {left:?}");
}
