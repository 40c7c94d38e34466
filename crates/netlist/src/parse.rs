//! Statement parser: builds a `Netlist` from SPICE/CDL text, following `.include`.
use crate::error::ParseError;
use crate::lines::{statements, tokens};
use crate::model::{Inst, Mos, Netlist, Passive, Subckt};
use crate::units::parse_value;
use std::path::{Path, PathBuf};

/// Deepest `.include` nesting followed before assuming a cycle.
const MAX_INCLUDE_DEPTH: usize = 16;

/// Kit MOS models that netlisters call with `X` (Magic, the kit's SPICE views).
fn is_mos_model(name: &str) -> bool {
    let n = name.to_ascii_lowercase();
    n.starts_with("sg13_lv_nmos") || n.starts_with("sg13_lv_pmos")
        || n.starts_with("sg13_hv_nmos") || n.starts_with("sg13_hv_pmos")
}

/// Kit two-terminal devices that appear as `X` calls (antenna diodes, resistors, MIM caps, taps).
fn is_kit_passive(name: &str) -> bool {
    let n = name.to_ascii_lowercase();
    ["dantenna", "dpantenna", "rsil", "rppd", "rhigh", "cap_cmim", "rfcmim", "ptap1", "ntap1", "schottky_nbl1", "diodevdd", "diodevss"]
        .iter()
        .any(|p| n.starts_with(p))
}

struct Open {
    sub: Subckt,
    passives: Vec<Passive>,
    file: String,
    line: usize,
}

/// Where an instance was written, so pin-count and unknown-subckt errors point at it.
struct InstSite {
    parent: String,
    idx: usize,
    file: String,
    line: usize,
}

#[derive(Default)]
struct Builder {
    nl: Netlist,
    open: Option<Open>,
    /// Devices written outside any `.subckt` (flat extractions) gather here.
    loose: Option<Open>,
    sites: Vec<InstSite>,
    ended: bool,
}

pub fn parse_file(path: &Path) -> Result<Netlist, ParseError> {
    let file = path.display().to_string();
    let text = std::fs::read(path).map_err(|e| ParseError::new(&file, 0, format!("cannot read: {e}")))?;
    parse_str(&String::from_utf8_lossy(&text), &file)
}

/// Parse text; `file` names it in errors and is the base for relative `.include` paths.
pub fn parse_str(text: &str, file: &str) -> Result<Netlist, ParseError> {
    let mut b = Builder::default();
    b.feed(text, file, 0)?;
    b.finish(file)
}

fn stem(file: &str) -> String {
    Path::new(file).file_stem().map(|s| s.to_string_lossy().to_string()).unwrap_or_else(|| "top".into())
}

impl Builder {
    fn feed(&mut self, text: &str, file: &str, depth: usize) -> Result<(), ParseError> {
        for st in statements(text) {
            if self.ended {
                break;
            }
            self.statement(&st.text, file, st.line, depth)?;
        }
        Ok(())
    }

    fn statement(&mut self, text: &str, file: &str, line: usize, depth: usize) -> Result<(), ParseError> {
        let err = |m: String| ParseError::new(file, line, m);
        let toks = tokens(text);
        let Some(first) = toks.first() else { return Ok(()) };
        let key = first.to_ascii_lowercase();
        if key.starts_with('.') {
            return self.control(&key, &toks, file, line, depth);
        }
        if key.starts_with('+') {
            return Err(err("continuation line '+' with nothing before it".into()));
        }
        let letter = key.chars().next().unwrap_or(' ');
        match letter {
            'm' => {
                let m = mos_from(&toks, 5, file, line)?;
                self.target(file, line).sub.mos.push(m);
            }
            'x' => self.x_line(&toks, file, line)?,
            'c' | 'r' | 'l' | 'd' => {
                if toks.len() < 3 {
                    return Err(err(format!("device {} needs two nodes", toks[0])));
                }
                let plain: Vec<&String> = toks[3..].iter().filter(|t| !t.contains('=')).collect();
                let (model, value) = match (letter, plain.first()) {
                    ('d', Some(m)) => (m.to_string(), None),
                    (_, Some(v)) => match parse_value(v) {
                        Some(x) => (String::new(), Some(x)),
                        None => (v.to_string(), None),
                    },
                    (_, None) => (String::new(), None),
                };
                let p = Passive { name: toks[0].clone(), a: toks[1].clone(), b: toks[2].clone(), model, value };
                self.target(file, line).passives.push(p);
            }
            _ => return Err(err(format!("unknown device '{}' (letter '{}')", toks[0], first.chars().next().unwrap_or(' ')))),
        }
        Ok(())
    }

    /// The subcircuit being defined, or the implicit top for flat netlists.
    fn target(&mut self, file: &str, line: usize) -> &mut Open {
        if self.open.is_some() {
            return self.open.as_mut().unwrap();
        }
        self.loose.get_or_insert_with(|| Open {
            sub: Subckt { name: stem(file), ..Default::default() },
            passives: vec![],
            file: file.to_string(),
            line,
        })
    }

    fn control(&mut self, key: &str, toks: &[String], file: &str, line: usize, depth: usize) -> Result<(), ParseError> {
        let err = |m: String| ParseError::new(file, line, m);
        match key {
            ".subckt" => {
                if let Some(o) = &self.open {
                    return Err(err(format!("nested .subckt inside {} (opened at line {}) — missing .ends?", o.sub.name, o.line)));
                }
                let name = toks.get(1).ok_or_else(|| err(".subckt without a name".into()))?.clone();
                if let Some((f, l)) = self.nl.origin.get(&name.to_ascii_lowercase()) {
                    return Err(err(format!("subckt {name} defined twice (first at {f}:{l})")));
                }
                // Ports end at the first parameter (`key=value`) or the CDL `PARAMS:` marker.
                let ports = toks[2..]
                    .iter()
                    .take_while(|t| !t.contains('=') && !t.eq_ignore_ascii_case("params:"))
                    .cloned()
                    .collect();
                self.open = Some(Open { sub: Subckt { name, ports, ..Default::default() }, passives: vec![], file: file.into(), line });
            }
            ".ends" => {
                let o = self.open.take().ok_or_else(|| err(".ends without .subckt".into()))?;
                self.close(o);
            }
            ".end" => self.ended = true,
            ".include" | ".inc" => {
                let rel = toks.get(1).ok_or_else(|| err(".include without a file".into()))?;
                let rel = rel.trim_matches(|c| c == '"' || c == '\'');
                if depth >= MAX_INCLUDE_DEPTH {
                    return Err(err(format!(".include nested deeper than {MAX_INCLUDE_DEPTH} (cycle?): {rel}")));
                }
                let base = Path::new(file).parent().map(Path::to_path_buf).unwrap_or_default();
                let path: PathBuf = if Path::new(rel).is_absolute() { rel.into() } else { base.join(rel) };
                let text = std::fs::read(&path).map_err(|e| err(format!(".include {}: {e}", path.display())))?;
                self.feed(&String::from_utf8_lossy(&text), &path.display().to_string(), depth + 1)?;
            }
            // Global controls carry nothing the structural checks use.
            _ => {}
        }
        Ok(())
    }

    fn close(&mut self, o: Open) {
        let key = o.sub.name.to_ascii_lowercase();
        self.nl.origin.insert(key.clone(), (o.file, o.line));
        if !o.passives.is_empty() {
            self.nl.passives.insert(key, o.passives);
        }
        self.nl.subckts.push(o.sub);
    }

    fn x_line(&mut self, toks: &[String], file: &str, line: usize) -> Result<(), ParseError> {
        let err = |m: String| ParseError::new(file, line, m);
        let plain: Vec<&String> = toks[1..].iter().filter(|t| !t.contains('=')).collect();
        let Some(callee) = plain.last() else {
            return Err(err(format!("instance {} has no subcircuit name", toks[0])));
        };
        let callee = callee.to_string();
        let nets: Vec<String> = plain[..plain.len() - 1].iter().map(|s| s.to_string()).collect();
        if is_mos_model(&callee) {
            // Rebuild as an M statement: name d g s b model params.
            let mut t = vec![toks[0].clone()];
            t.extend(nets.iter().cloned());
            t.push(callee.clone());
            t.extend(toks.iter().filter(|x| x.contains('=')).cloned());
            let m = mos_from(&t, nets.len() + 1, file, line)?;
            self.target(file, line).sub.mos.push(m);
        } else if is_kit_passive(&callee) {
            if nets.len() < 2 {
                return Err(err(format!("device {} ({callee}) needs two nodes", toks[0])));
            }
            let p = Passive { name: toks[0].clone(), a: nets[0].clone(), b: nets[1].clone(), model: callee, value: None };
            self.target(file, line).passives.push(p);
        } else {
            let parent = self.target(file, line).sub.name.clone();
            let o = self.target(file, line);
            o.sub.insts.push(Inst { name: toks[0].clone(), subckt: callee, conns: nets });
            let idx = o.sub.insts.len() - 1;
            self.sites.push(InstSite { parent, idx, file: file.into(), line });
        }
        Ok(())
    }

    fn finish(mut self, file: &str) -> Result<Netlist, ParseError> {
        if let Some(o) = &self.open {
            return Err(ParseError::new(&o.file, o.line, format!("unterminated subckt {} (no .ends)", o.sub.name)));
        }
        if let Some(o) = self.loose.take() {
            if self.nl.get(&o.sub.name).is_none() {
                self.close(o);
            }
        }
        for s in &self.sites {
            let Some(parent) = self.nl.get(&s.parent) else { continue };
            let Some(inst) = parent.insts.get(s.idx) else { continue };
            let Some(callee) = self.nl.get(&inst.subckt) else {
                return Err(ParseError::new(&s.file, s.line, format!("instance {} calls unknown subckt {}", inst.name, inst.subckt)));
            };
            if callee.ports.len() != inst.conns.len() {
                return Err(ParseError::new(
                    &s.file,
                    s.line,
                    format!("instance {} of {} has {} pins, subckt has {} ({})", inst.name, callee.name, inst.conns.len(), callee.ports.len(), callee.ports.join(" ")),
                ));
            }
        }
        let _ = file;
        Ok(self.nl)
    }
}

/// Build a MOS from tokens `name d g s b model key=val...`; `model_at` is the model's index.
fn mos_from(toks: &[String], model_at: usize, file: &str, line: usize) -> Result<Mos, ParseError> {
    let err = |m: String| ParseError::new(file, line, m);
    let name = &toks[0];
    let plain: Vec<&String> = toks[1..].iter().filter(|t| !t.contains('=')).collect();
    if model_at != 5 || plain.len() < 5 {
        return Err(err(format!("MOS {name} needs 4 nodes (d g s b) and a model, got {} names", plain.len())));
    }
    if plain.len() > 5 {
        return Err(err(format!("MOS {name}: unexpected token '{}' after model {}", plain[5], plain[4])));
    }
    let mut m = Mos {
        name: name.clone(),
        d: plain[0].clone(),
        g: plain[1].clone(),
        s: plain[2].clone(),
        b: plain[3].clone(),
        model: plain[4].clone(),
        m: 1,
        ng: 1,
        ..Default::default()
    };
    let (mut has_w, mut has_l) = (false, false);
    for t in toks.iter().filter(|t| t.contains('=')) {
        let (k, v) = t.split_once('=').unwrap_or((t, ""));
        let k = k.to_ascii_lowercase();
        let num = || parse_value(v).ok_or_else(|| err(format!("MOS {name}: bad value {k}={v}")));
        match k.as_str() {
            "w" => { m.w_nm = (num()? * 1e9).round() as i64; has_w = true; }
            "l" => { m.l_nm = (num()? * 1e9).round() as i64; has_l = true; }
            "m" => m.m = count(num()?).ok_or_else(|| err(format!("MOS {name}: m={v} is not a positive integer")))?,
            "ng" | "nf" => m.ng = count(num()?).ok_or_else(|| err(format!("MOS {name}: {k}={v} is not a positive integer")))?,
            _ => {}
        }
    }
    if !has_w || !has_l {
        return Err(err(format!("MOS {name}: missing {}", if has_w { "l=" } else { "w=" })));
    }
    if m.w_nm <= 0 || m.l_nm <= 0 {
        return Err(err(format!("MOS {name}: w and l must be positive")));
    }
    Ok(m)
}

fn count(v: f64) -> Option<u32> {
    let r = v.round();
    if (v - r).abs() < 1e-6 && r >= 1.0 && r < 1e6 { Some(r as u32) } else { None }
}
