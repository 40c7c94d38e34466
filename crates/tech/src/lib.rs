//! SG13G2 as evalflop sees it: layer numbers from the kit's layer-properties file, rule values from
//! the kit's DRC rule JSON, and the row template measured from the kit's cells (tech/sg13g2_row.toml).
//! Nothing here is retyped from the kit: every number is read from those files at run time.

mod layers;
mod rules;
mod template;

pub use layers::Layers;
pub use rules::Rules;
pub use template::RowTemplate;

use std::path::{Path, PathBuf};

/// Everything a layout generator needs to know about the process.
pub struct Tech {
    pub layers: Layers,
    pub rules: Rules,
    pub row: RowTemplate,
}

impl Tech {
    /// Reads the kit under `$PDK_ROOT/ihp-sg13g2` and the template file at `template`.
    pub fn load(template: &Path) -> Result<Tech, String> {
        let kit = kit_root();
        let ktech = kit.join("libs.tech/klayout/tech");
        Ok(Tech {
            layers: Layers::from_lyp(&ktech.join("sg13g2.lyp"))?,
            rules: Rules::from_json(&ktech.join("drc/rule_decks/sg13g2_tech_default.json"))?,
            row: RowTemplate::from_file(template)?,
        })
    }
}

pub fn kit_root() -> PathBuf {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    PathBuf::from(root).join("ihp-sg13g2")
}
