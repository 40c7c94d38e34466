//! Minimal SPICE text handling: the .subckt header (ports by name) and the device lines of an
//! extracted netlist. (The full parser is the `netlist` crate; this is what the benches need.)
use crate::Result;

/// Joins '+' continuation lines; drops nothing else.
pub fn logical_lines(text: &str) -> Vec<String> {
    let mut out: Vec<String> = Vec::new();
    for raw in text.lines() {
        let l = raw.trim_end();
        if let Some(rest) = l.trim_start().strip_prefix('+') {
            if let Some(last) = out.last_mut() {
                last.push(' ');
                last.push_str(rest.trim());
                continue;
            }
        }
        out.push(l.to_string());
    }
    out
}

/// Ports of subcircuit `name` in the order of its .subckt line (parameters "a=b" dropped).
pub fn subckt_ports(text: &str, name: &str) -> Result<Vec<String>> {
    for l in logical_lines(text) {
        let mut it = l.split_whitespace();
        if it.next().map(|w| w.eq_ignore_ascii_case(".subckt")) != Some(true) {
            continue;
        }
        if it.next().map(|w| w.eq_ignore_ascii_case(name)) != Some(true) {
            continue;
        }
        return Ok(it.take_while(|w| !w.contains('=')).map(|w| w.to_string()).collect());
    }
    Err(format!("no .subckt {name}"))
}

/// Copy of a netlist in which every call of the kit MOSFET subcircuits (sg13_lv_nmos,
/// sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos) gets `pre_layout=<value>` (replacing any given).
pub fn set_pre_layout(text: &str, value: u8) -> String {
    let mut out = String::new();
    for l in logical_lines(text) {
        let t = l.trim_start();
        let is_call = t.starts_with(['X', 'x']);
        let is_mos = is_call
            && l.split_whitespace()
                .any(|w| matches!(w.to_ascii_lowercase().as_str(), "sg13_lv_nmos" | "sg13_lv_pmos" | "sg13_hv_nmos" | "sg13_hv_pmos"));
        if is_mos {
            let kept: Vec<&str> = l.split_whitespace().filter(|w| !w.to_ascii_lowercase().starts_with("pre_layout=")).collect();
            out.push_str(&kept.join(" "));
            out.push_str(&format!(" pre_layout={value}\n"));
        } else {
            out.push_str(&l);
            out.push('\n');
        }
    }
    out
}

/// Copy of a netlist with subcircuit `old` renamed to `new` (its .subckt and .ends lines), so
/// that an extracted cell can sit in a deck beside the kit's schematic netlist of the same name.
pub fn rename_subckt(text: &str, old: &str, new: &str) -> String {
    let mut out = String::new();
    for l in text.lines() {
        let w: Vec<&str> = l.split_whitespace().collect();
        let hit = w.len() >= 2
            && (w[0].eq_ignore_ascii_case(".subckt") || w[0].eq_ignore_ascii_case(".ends"))
            && w[1].eq_ignore_ascii_case(old);
        if hit {
            let mut v = w.clone();
            v[1] = new;
            out.push_str(&v.join(" "));
        } else {
            out.push_str(l);
        }
        out.push('\n');
    }
    out
}

/// Internal nodes of subcircuit `name` (nodes of its element lines that are not ports or
/// ground), in order of first appearance.
pub fn internal_nodes(text: &str, name: &str) -> Result<Vec<String>> {
    let ports: Vec<String> = subckt_ports(text, name)?.iter().map(|p| p.to_ascii_lowercase()).collect();
    let mut inside = false;
    let mut v: Vec<String> = Vec::new();
    for l in logical_lines(text) {
        let w: Vec<&str> = l.split_whitespace().collect();
        if w.is_empty() {
            continue;
        }
        if w[0].eq_ignore_ascii_case(".subckt") {
            inside = w.get(1).map(|n| n.eq_ignore_ascii_case(name)) == Some(true);
            continue;
        }
        if w[0].eq_ignore_ascii_case(".ends") {
            inside = false;
            continue;
        }
        if !inside || w[0].starts_with('*') {
            continue;
        }
        let nodes: &[&str] = match w[0].chars().next().map(|c| c.to_ascii_lowercase()) {
            // subcircuit call: nodes up to the subcircuit name (the last word before parameters)
            Some('x') => {
                let k = w.iter().position(|t| t.contains('=')).unwrap_or(w.len());
                if k < 2 { &[] } else { &w[1..k - 1] }
            }
            Some('c') | Some('r') if w.len() >= 3 => &w[1..3],
            _ => &[],
        };
        for n in nodes {
            let lc = n.to_ascii_lowercase();
            if lc != "0" && !ports.contains(&lc) && !v.iter().any(|x| x.eq_ignore_ascii_case(n)) {
                v.push(n.to_string());
            }
        }
    }
    Ok(v)
}

/// Copy of subcircuit `name` (only that one) as `new` with the given internal nodes appended to
/// its ports, so that a deck can hold them at fixed voltages.
pub fn expose_nodes(text: &str, name: &str, new: &str, nodes: &[String]) -> String {
    let mut out = String::new();
    let mut inside = false;
    for l in logical_lines(text) {
        let w: Vec<&str> = l.split_whitespace().collect();
        if w.len() >= 2 && w[0].eq_ignore_ascii_case(".subckt") && w[1].eq_ignore_ascii_case(name) {
            inside = true;
            let mut v: Vec<String> = w.iter().map(|x| x.to_string()).collect();
            v[1] = new.to_string();
            let k = v.iter().position(|t| t.contains('=')).unwrap_or(v.len());
            for (i, n) in nodes.iter().enumerate() {
                v.insert(k + i, n.clone());
            }
            out.push_str(&v.join(" "));
            out.push('\n');
            continue;
        }
        if inside {
            if w.first().map(|x| x.eq_ignore_ascii_case(".ends")) == Some(true) {
                out.push_str(&format!(".ends {new}\n"));
                inside = false;
            } else {
                out.push_str(&l);
                out.push('\n');
            }
        }
    }
    out
}

/// Device counts of an extracted netlist: (MOSFET calls, capacitors).
pub fn count_devices(text: &str) -> (usize, usize) {
    let (mut m, mut c) = (0, 0);
    for l in logical_lines(text) {
        let t = l.trim_start();
        if t.starts_with(['X', 'x']) && t.contains("sg13_") {
            m += 1;
        } else if t.starts_with(['C', 'c']) {
            c += 1;
        }
    }
    (m, c)
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn ports_and_prelayout() {
        let t = "* x\n.subckt foo VDD D\n+ Q CLK VSS\nX0 a b c d sg13_lv_nmos w=1u\n+ l=0.13u pre_layout=1\nC0 a b 1f\n.ends\n";
        assert_eq!(subckt_ports(t, "FOO").unwrap(), vec!["VDD", "D", "Q", "CLK", "VSS"]);
        let s = set_pre_layout(t, 0);
        assert!(s.contains("X0 a b c d sg13_lv_nmos w=1u l=0.13u pre_layout=0\n"));
        assert_eq!(count_devices(t), (1, 1));
        let r = rename_subckt(t, "foo", "foo_pex");
        assert!(r.contains(".subckt foo_pex VDD D\n+ Q CLK VSS\n"));
    }
}
