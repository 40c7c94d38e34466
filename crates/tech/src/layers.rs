use geom::Layer;
use std::collections::BTreeMap;
use std::path::Path;

/// Kit layers by their KLayout name ("Metal1.drawing", "Metal1.pin", "Metal1.text", ...).
pub struct Layers {
    by_name: BTreeMap<String, Layer>,
}

impl Layers {
    /// Reads `<name>Activ.drawing</name> ... <source>1/0</source>` pairs from the kit's .lyp.
    pub fn from_lyp(path: &Path) -> Result<Layers, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
        let mut by_name = BTreeMap::new();
        let mut name: Option<String> = None;
        for line in text.lines() {
            let l = line.trim();
            if let Some(v) = between(l, "<name>", "</name>") {
                name = Some(v.to_string());
            } else if let Some(v) = between(l, "<source>", "</source>") {
                if let Some(n) = name.take() {
                    let num: Vec<&str> = v.split(['/', '@']).collect();
                    if let (Some(a), Some(b)) = (num.first(), num.get(1)) {
                        if let (Ok(a), Ok(b)) = (a.trim().parse(), b.trim().parse()) {
                            by_name.insert(n.clone(), Layer::new(&n, a, b));
                        }
                    }
                }
            }
        }
        if by_name.is_empty() {
            return Err(format!("{}: no layers found", path.display()));
        }
        Ok(Layers { by_name })
    }

    /// A layer by kit name, e.g. `get("Metal1.pin")`. Panics on a name the kit does not have,
    /// because that is a programming error in the generator, not an input error.
    pub fn get(&self, name: &str) -> Layer {
        self.by_name.get(name).cloned().unwrap_or_else(|| panic!("kit has no layer {name}"))
    }
    pub fn find(&self, name: &str) -> Option<&Layer> {
        self.by_name.get(name)
    }
}

fn between<'a>(s: &'a str, a: &str, b: &str) -> Option<&'a str> {
    let i = s.find(a)? + a.len();
    let j = s[i..].find(b)? + i;
    Some(&s[i..j])
}
