//! Hierarchy flattening: instance paths joined with `/`, top ports kept as they are.
use crate::error::ParseError;
use crate::model::{Mos, Netlist, Subckt};
use std::collections::HashMap;

/// Instance nesting beyond this is taken as recursion.
const MAX_DEPTH: usize = 64;

/// Nets that are global in SPICE whatever the hierarchy.
fn is_global(net: &str) -> bool {
    net == "0" || net.ends_with('!')
}

impl Netlist {
    /// The MOS devices of `top` with every instance expanded. Internal nets of an instance
    /// `x1` become `x1/net`; nets reached through ports take the caller's name.
    pub fn flatten(&self, top: &str) -> Result<Subckt, ParseError> {
        let t = self.get(top).ok_or_else(|| ParseError::new("", 0, format!("no subckt named {top}")))?;
        let mut out = Subckt { name: t.name.clone(), ports: t.ports.clone(), ..Default::default() };
        let map: HashMap<String, String> = t.ports.iter().map(|p| (p.clone(), p.clone())).collect();
        self.expand(t, "", &map, &mut out, 0)?;
        Ok(out)
    }

    fn expand(&self, s: &Subckt, prefix: &str, map: &HashMap<String, String>, out: &mut Subckt, depth: usize) -> Result<(), ParseError> {
        let (file, line) = self.origin.get(&s.name.to_ascii_lowercase()).cloned().unwrap_or_default();
        if depth > MAX_DEPTH {
            return Err(ParseError::new(&file, line, format!("hierarchy deeper than {MAX_DEPTH} below {} (recursive subckt?)", s.name)));
        }
        let net = |n: &str| -> String {
            if let Some(m) = map.get(n) {
                m.clone()
            } else if is_global(n) || prefix.is_empty() {
                n.to_string()
            } else {
                format!("{prefix}{n}")
            }
        };
        for m in &s.mos {
            out.mos.push(Mos { name: format!("{prefix}{}", m.name), d: net(&m.d), g: net(&m.g), s: net(&m.s), b: net(&m.b), ..m.clone() });
        }
        for i in &s.insts {
            let callee = self
                .get(&i.subckt)
                .ok_or_else(|| ParseError::new(&file, line, format!("instance {} in {} calls unknown subckt {}", i.name, s.name, i.subckt)))?;
            if callee.ports.len() != i.conns.len() {
                return Err(ParseError::new(&file, line, format!("instance {} of {} has {} pins, subckt has {}", i.name, callee.name, i.conns.len(), callee.ports.len())));
            }
            let sub: HashMap<String, String> = callee.ports.iter().zip(&i.conns).map(|(p, c)| (p.clone(), net(c))).collect();
            self.expand(callee, &format!("{prefix}{}/", i.name), &sub, out, depth + 1)?;
        }
        Ok(())
    }
}
