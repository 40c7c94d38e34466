use geom::Nm;
use std::collections::BTreeMap;
use std::path::Path;

/// Rule values of the kit's DRC deck (sg13g2_tech_default.json), converted to integer nm.
/// Names are the kit's with '.' written '_' as the JSON has them ("M1_b", "Cnt_f").
pub struct Rules {
    values: BTreeMap<String, f64>,
}

impl Rules {
    pub fn from_json(path: &Path) -> Result<Rules, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
        let v: serde_json::Value = serde_json::from_str(&text).map_err(|e| format!("{}: {e}", path.display()))?;
        let obj = v.get("drc_rules").and_then(|r| r.as_object()).ok_or(format!("{}: no drc_rules", path.display()))?;
        let values = obj.iter().filter_map(|(k, v)| v.as_f64().map(|f| (k.clone(), f))).collect();
        Ok(Rules { values })
    }
    /// A length rule in nm (the JSON gives um).
    pub fn nm(&self, name: &str) -> Nm {
        let v = self.values.get(name).unwrap_or_else(|| panic!("kit rule {name} not found"));
        (v * 1000.0).round() as Nm
    }
    /// An area rule in nm^2 (the JSON gives um^2).
    pub fn area_nm2(&self, name: &str) -> i128 {
        let v = self.values.get(name).unwrap_or_else(|| panic!("kit rule {name} not found"));
        (v * 1e6).round() as i128
    }
    pub fn rule(&self, name: &str) -> geom::Rule {
        geom::Rule { name: name.to_string(), value: self.nm(name) }
    }
}
