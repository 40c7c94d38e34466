//! The specification (spec/evalflop.toml): every corner, bench constant and limit the Rust flows use,
//! compiled in (cargo rebuilds when the file changes) and parsed once. Keys are dotted paths
//! ("bench.char.period_ps"); a missing key or a malformed file stops the program with a message
//! naming spec/evalflop.toml (and the line, for a syntax error). The unit test `every_key_parses`
//! reads the file, so a malformed spec fails `cargo test` before any flow runs.
use std::sync::OnceLock;

/// The file as committed, and its name in messages.
pub const TEXT: &str = include_str!("../../../spec/evalflop.toml");
pub const FILE: &str = "spec/evalflop.toml";

fn root() -> &'static toml::Table {
    static SPEC: OnceLock<toml::Table> = OnceLock::new();
    SPEC.get_or_init(|| parse(TEXT).unwrap_or_else(|e| panic!("{e}")))
}

/// Parses a specification text; the error names the file, line and column.
pub fn parse(text: &str) -> Result<toml::Table, String> {
    text.parse::<toml::Table>().map_err(|e| {
        let at = e.span().map(|s| {
            let line = text[..s.start].matches('\n').count() + 1;
            format!(":{line}")
        });
        format!("{FILE}{}: {}", at.unwrap_or_default(), e.message())
    })
}

/// The value at a dotted key, or an error naming it.
pub fn value(key: &str) -> Result<&'static toml::Value, String> {
    let mut parts = key.split('.');
    let first = parts.next().unwrap_or("");
    let mut v = root().get(first).ok_or_else(|| missing(key))?;
    for p in parts {
        v = v.get(p).ok_or_else(|| missing(key))?;
    }
    Ok(v)
}

fn missing(key: &str) -> String {
    format!("{FILE}: no key {key}")
}

fn must<T>(r: Result<T, String>) -> T {
    r.unwrap_or_else(|e| panic!("{e}"))
}

/// A number (integer or float) at `key`.
pub fn num(key: &str) -> f64 {
    must(value(key).and_then(|v| as_f64(v).ok_or_else(|| format!("{FILE}: {key} is not a number"))))
}

fn as_f64(v: &toml::Value) -> Option<f64> {
    v.as_float().or_else(|| v.as_integer().map(|i| i as f64))
}

/// An integer at `key`.
pub fn int(key: &str) -> i64 {
    must(value(key).and_then(|v| v.as_integer().ok_or_else(|| format!("{FILE}: {key} is not an integer"))))
}

/// A string at `key`.
pub fn text(key: &str) -> &'static str {
    must(value(key).and_then(|v| v.as_str().ok_or_else(|| format!("{FILE}: {key} is not a string"))))
}

/// A list of strings at `key`.
pub fn texts(key: &str) -> Vec<&'static str> {
    must(value(key).and_then(|v| {
        v.as_array()
            .and_then(|a| a.iter().map(|x| x.as_str()).collect::<Option<Vec<_>>>())
            .ok_or_else(|| format!("{FILE}: {key} is not a list of strings"))
    }))
}

/// A list of numbers at `key`.
pub fn nums(key: &str) -> Vec<f64> {
    must(value(key).and_then(|v| {
        v.as_array()
            .and_then(|a| a.iter().map(as_f64).collect::<Option<Vec<_>>>())
            .ok_or_else(|| format!("{FILE}: {key} is not a list of numbers"))
    }))
}

/// A time given in ps, in seconds: x / 1e12 is the double nearest to the literal x e-12.
pub fn ps(key: &str) -> f64 {
    num(key) / 1e12
}
/// A time given in ns, in seconds.
pub fn ns(key: &str) -> f64 {
    num(key) / 1e9
}
/// A capacitance given in fF, in farads.
pub fn ff(key: &str) -> f64 {
    num(key) / 1e15
}
/// A fraction given in percent (50 -> 0.5).
pub fn pct(key: &str) -> f64 {
    num(key) / 100.0
}

/// One PVT corner of the specification.
#[derive(Clone, Debug, PartialEq)]
pub struct CornerSpec {
    /// Key under [corner] ("tt", "ss_cold").
    pub name: String,
    /// Section of the kit's cornerMOSlv.lib ("mos_ss").
    pub model: String,
    pub vdd: f64,
    pub temp_c: f64,
    /// Name in the kit's Liberty file names ("slow_1p08V_125C"), for corners with Liberty files.
    pub liberty: Option<String>,
}

impl CornerSpec {
    /// The process corner alone ("ss" for mos_ss): the model section without its prefix.
    pub fn process(&self) -> &str {
        self.model.strip_prefix("mos_").unwrap_or(&self.model)
    }
}

/// The corner `name`, or an error listing the known ones.
pub fn corner(name: &str) -> Result<CornerSpec, String> {
    let all = root().get("corner").and_then(|v| v.as_table()).ok_or_else(|| missing("corner"))?;
    let c = all.get(name).ok_or_else(|| {
        format!("unknown corner {name} (known in {FILE}: {})", all.keys().cloned().collect::<Vec<_>>().join(", "))
    })?;
    let key = format!("corner.{name}");
    let field = |f: &str| c.get(f).ok_or_else(|| format!("{FILE}: no key {key}.{f}"));
    Ok(CornerSpec {
        name: name.to_string(),
        model: field("model")?.as_str().ok_or_else(|| format!("{FILE}: {key}.model is not a string"))?.to_string(),
        vdd: as_f64(field("vdd_v")?).ok_or_else(|| format!("{FILE}: {key}.vdd_v is not a number"))?,
        temp_c: as_f64(field("temp_c")?).ok_or_else(|| format!("{FILE}: {key}.temp_c is not a number"))?,
        liberty: c.get("liberty").and_then(|v| v.as_str()).map(str::to_string),
    })
}

/// The corners of one flow (`flow.<key>`), in the specification's order.
pub fn flow_corners(key: &str) -> Vec<CornerSpec> {
    texts(&format!("flow.{key}")).into_iter().map(|n| must(corner(n))).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_key_parses() {
        parse(TEXT).unwrap();
        for n in ["tt", "ss", "ff", "sf", "fs"] {
            corner(n).unwrap();
        }
    }

    /// ps(): the value held as a literal before (40e-12) is the one read.
    #[test]
    fn ps_is_the_literal() {
        assert_eq!(ps("bench.char.ramp_ps"), 40e-12);
        assert_eq!(ps("bench.constraint.d_early_ps"), 3e-9);
        assert_eq!(ps("bench.char.period_ps"), 1e-9);
        assert_eq!(pct("threshold.slew_lower_pct"), 0.2);
    }

    #[test]
    fn corner_fields() {
        let c = corner("ss").unwrap();
        assert_eq!((c.model.as_str(), c.process(), c.vdd, c.temp_c), ("mos_ss", "ss", 1.08, 125.0));
        assert_eq!(c.liberty.as_deref(), Some("slow_1p08V_125C"));
        assert_eq!(corner("ss_cold").unwrap().liberty, None);
        let e = corner("nokit").unwrap_err();
        assert!(e.contains("unknown corner nokit") && e.contains("tt"), "{e}");
        assert_eq!(flow_corners("characterised").iter().map(|c| c.name.as_str()).collect::<Vec<_>>(), ["tt", "ss"]);
    }

    #[test]
    fn malformed_names_file_and_line() {
        let e = parse("[supply]\nvdd_v = 1.2\n[corner.tt\nmodel = 1\n").unwrap_err();
        assert!(e.starts_with("spec/evalflop.toml:3:"), "{e}");
        assert!(value("bench.nokey").unwrap_err().contains("no key bench.nokey"));
    }
}
