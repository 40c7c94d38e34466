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
