//! SG13G2 as evalflop sees it: layer numbers from the kit's layer-properties file, rule values from
//! the kit's DRC rule JSON, and the row template measured from the kit's cells (tech/sg13g2_row.toml).
//! Nothing here is retyped from the kit: every number is read from those files at run time.

mod layers;
mod rules;
mod template;
pub mod spec;

pub use layers::Layers;
pub use rules::Rules;
pub use template::RowTemplate;

use std::ffi::OsStr;
use std::path::{Path, PathBuf};

/// The only kit evalflop supports. `$PDK`, when set, must name it: with another kit in `$PDK` the
/// tools would otherwise read this kit's files for a run the user meant for another process.
pub const KIT: &str = "ihp-sg13g2";

/// Kit files `Tech::load` reads, relative to the kit directory.
const LYP: &str = "libs.tech/klayout/tech/sg13g2.lyp";
const RULE_JSON: &str = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";

/// Everything a layout generator needs to know about the process.
pub struct Tech {
    pub layers: Layers,
    pub rules: Rules,
    pub row: RowTemplate,
}

impl Tech {
    /// Reads the kit under `$PDK_ROOT/ihp-sg13g2` (after `kit_root`'s check) and the template file at `template`.
    pub fn load(template: &Path) -> Result<Tech, String> {
        let kit = kit_root(&[LYP, RULE_JSON])?;
        Ok(Tech {
            layers: Layers::from_lyp(&kit.join(LYP))?,
            rules: Rules::from_json(&kit.join(RULE_JSON))?,
            row: RowTemplate::from_file(template)?,
        })
    }
}

/// `$PDK_ROOT`, or /opt/pdk when it is unset (the Makefile's default). Unchecked: use `kit_root`
/// before reading anything of the kit.
pub fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var_os("PDK_ROOT").unwrap_or_else(|| "/opt/pdk".into()))
}

/// The kit directory `$PDK_ROOT/ihp-sg13g2` after `check_kit` on the process environment: every
/// program of evalflop calls this before it reads the kit or writes anything, so a wrong `$PDK` or
/// `$PDK_ROOT` stops it with one message instead of a half-written view or a file-not-found deep
/// inside a run. `needs`: the kit files (relative to the kit directory) the caller will read.
pub fn kit_root(needs: &[&str]) -> Result<PathBuf, String> {
    check_kit(std::env::var_os("PDK").as_deref(), &pdk_root(), needs)
}

/// The check behind `kit_root`, with the environment passed in (so tests need not set the
/// process environment, which the test threads share). `pdk`: the value of `$PDK`, `None` when
/// unset (unset means ihp-sg13g2); `pdk_root`: `$PDK_ROOT`; `needs` as in `kit_root`.
/// Returns `pdk_root/ihp-sg13g2`, or an error naming the wrong kit or the first missing path.
pub fn check_kit(pdk: Option<&OsStr>, pdk_root: &Path, needs: &[&str]) -> Result<PathBuf, String> {
    if let Some(p) = pdk {
        if p != KIT {
            return Err(format!("PDK={}: evalflop supports only the kit {KIT} (set PDK={KIT} or unset it)", p.to_string_lossy()));
        }
    }
    let kit = pdk_root.join(KIT);
    if !kit.is_dir() {
        return Err(format!(
            "{}: no such directory: the kit {KIT} is read from $PDK_ROOT/{KIT} (PDK_ROOT={}; set PDK_ROOT to the directory that holds {KIT})",
            kit.display(),
            pdk_root.display()
        ));
    }
    for n in needs {
        let f = kit.join(n);
        if !f.exists() {
            return Err(format!("{}: no such file in the kit {KIT} under $PDK_ROOT={} (incomplete kit install?)", f.display(), pdk_root.display()));
        }
    }
    Ok(kit)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A scratch kit tree `<tmp>/<name>/ihp-sg13g2/libs.ref/x.txt`, returned as its PDK_ROOT.
    fn scratch_root(name: &str) -> PathBuf {
        let root = std::env::temp_dir().join(format!("evalflop-tech-{name}-{}", std::process::id()));
        std::fs::create_dir_all(root.join(KIT).join("libs.ref")).unwrap();
        std::fs::write(root.join(KIT).join("libs.ref/x.txt"), "x").unwrap();
        root
    }

    #[test]
    fn wrong_pdk_is_refused_naming_it_and_the_kit() {
        let root = scratch_root("wrong");
        let e = check_kit(Some(OsStr::new("nokit")), &root, &[]).unwrap_err();
        assert_eq!(e, "PDK=nokit: evalflop supports only the kit ihp-sg13g2 (set PDK=ihp-sg13g2 or unset it)");
        // An empty PDK is not "unset": it names no kit, so it is refused too.
        assert!(check_kit(Some(OsStr::new("")), &root, &[]).unwrap_err().starts_with("PDK=: "));
        std::fs::remove_dir_all(root).ok();
    }

    #[test]
    fn pdk_unset_or_ihp_gives_the_kit_directory() {
        let root = scratch_root("ok");
        assert_eq!(check_kit(None, &root, &["libs.ref/x.txt"]), Ok(root.join(KIT)));
        assert_eq!(check_kit(Some(OsStr::new(KIT)), &root, &["libs.ref/x.txt"]), Ok(root.join(KIT)));
        std::fs::remove_dir_all(root).ok();
    }

    #[test]
    fn missing_kit_directory_is_named() {
        let e = check_kit(Some(OsStr::new(KIT)), Path::new("/nonexistent"), &[]).unwrap_err();
        assert!(e.starts_with("/nonexistent/ihp-sg13g2: no such directory"), "{e}");
        assert!(e.contains("PDK_ROOT=/nonexistent"), "{e}");
    }

    #[test]
    fn missing_kit_file_is_named() {
        let root = scratch_root("file");
        let e = check_kit(None, &root, &["libs.ref/x.txt", "libs.tech/absent.lyp"]).unwrap_err();
        assert!(e.starts_with(&format!("{}: no such file", root.join(KIT).join("libs.tech/absent.lyp").display())), "{e}");
        std::fs::remove_dir_all(root).ok();
    }

    /// The installed kit passes with the files `Tech::load` reads (PDK given as ihp-sg13g2, not
    /// taken from the environment, which may name another kit on a developer machine).
    #[test]
    fn installed_kit_passes() {
        let root = pdk_root();
        check_kit(Some(OsStr::new(KIT)), &root, &[LYP, RULE_JSON]).unwrap_or_else(|e| panic!("{e} (export PDK_ROOT=/opt/pdk)"));
    }
}
