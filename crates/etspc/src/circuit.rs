//! The flat transistor circuit the checker works on: supplies, ports and clock nets resolved.
use netlist::{Mos, Subckt};
use std::collections::{BTreeMap, BTreeSet};

/// How much weaker a p-device is than an n-device of the same W/L in SG13G2: the ratio of
/// saturation currents per width, Idsat(sg13_lv_nmos) / |Idsat(sg13_lv_pmos)|, at |Vgs| = |Vds| = 1.2 V,
/// W = 1 um, L = 0.13 um, corner mos_tt, 27 C (kit cornerMOSlv.lib, ngspice 2026-12-16):
/// n 400.5 uA/um, p 211.5 uA/um -> 1.89. (Deep in the linear region, |Vds| = 0.1 V, the same devices
/// give 128.2 / 48.6 uA/um = 2.64; the previous rough 2.5 was close to that.) A ratio fight in an
/// N-MOS-like block is decided while the output swings through mid-rail, where the winning side is
/// near saturation, so the saturation ratio is the one used. Deck: build/etspc_ratio/ratio.sp
/// (not committed; recreate from this comment). Used only to decide which side wins in ratioed
/// (N-MOS-like) blocks, never to waive a rule.
pub const P_WEAKNESS: f64 = 1.89;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Rail {
    High,
    Low,
}

pub struct Circuit {
    pub name: String,
    pub mos: Vec<Mos>,
    pub pmos: Vec<bool>,
    pub ports: Vec<String>,
    pub rails: BTreeMap<String, Rail>,
    /// Clock nets and their polarity relative to the clock pin (false = in phase, true = inverted).
    pub clocks: BTreeMap<String, bool>,
    pub clock_pin: String,
    /// Name of the clock the phases are stated against: the pin, or the inverted clock when the
    /// data blocks only ever see the inverted clock (phases are then relative to that net).
    pub phase_ref: String,
    /// Split outputs of one block that carry the same signal: member -> representative net.
    pub alias: BTreeMap<String, String>,
}

fn rail_by_name(n: &str) -> Option<Rail> {
    let l = n.to_ascii_lowercase();
    let l = l.trim_end_matches('!');
    if l == "0" || l.starts_with("vss") || l.starts_with("gnd") {
        Some(Rail::Low)
    } else if l.starts_with("vdd") || l.starts_with("vcc") {
        Some(Rail::High)
    } else {
        None
    }
}

impl Circuit {
    /// Supplies come from names and from bulk ties (p bulks are high, n bulks low), so extracted
    /// netlists with odd supply names still work.
    pub fn new(flat: &Subckt, clock: Option<&str>) -> Result<Circuit, String> {
        let merged = merge_parallel(flat);
        let flat = &merged;
        let pmos: Vec<bool> = flat.mos.iter().map(|m| m.is_pmos()).collect();
        let mut rails = BTreeMap::new();
        for (m, &p) in flat.mos.iter().zip(&pmos) {
            rails.insert(m.b.clone(), if p { Rail::High } else { Rail::Low });
        }
        let mut all: BTreeSet<&str> = BTreeSet::new();
        for m in &flat.mos {
            for n in [&m.d, &m.g, &m.s, &m.b] {
                all.insert(n);
            }
        }
        for n in &all {
            if let Some(r) = rail_by_name(n) {
                rails.insert(n.to_string(), r);
            }
        }
        let find = |want: &str| -> Option<String> {
            flat.ports.iter().chain(all.iter().map(|s| s.to_string()).collect::<Vec<_>>().iter()).find(|p| p.eq_ignore_ascii_case(want)).cloned()
        };
        let clock_pin = match clock {
            Some(c) => find(c).ok_or_else(|| format!("clock net {c} not found in {}", flat.name))?,
            // No clock pin and none named: an unclocked cell (a clock inverter, a gate); every
            // block then classifies as static or as a Dp block, which is what such a cell is.
            None => find("CK").or_else(|| find("CLK")).unwrap_or_default(),
        };
        let mut clocks = BTreeMap::new();
        if !clock_pin.is_empty() {
            if !flat.mos.iter().any(|m| m.g == clock_pin) {
                return Err(format!("clock net {clock_pin} drives no transistor gate in {}", flat.name));
            }
            clocks.insert(clock_pin.clone(), false);
        }
        Ok(Circuit { name: flat.name.clone(), mos: flat.mos.clone(), pmos, ports: flat.ports.clone(), rails, clocks, phase_ref: if clock_pin.is_empty() { "clock".into() } else { clock_pin.clone() }, clock_pin, alias: BTreeMap::new() })
    }

    /// The net standing for `n` (itself unless it is a split output).
    pub fn rep<'a>(&'a self, n: &'a str) -> &'a str {
        self.alias.get(n).map(|s| s.as_str()).unwrap_or(n)
    }

    pub fn is_rail(&self, n: &str) -> bool {
        self.rails.contains_key(n)
    }

    pub fn is_port(&self, n: &str) -> bool {
        self.ports.iter().any(|p| p == n)
    }

    /// Resistance-like cost of one device for the ratio decision: L/(W·m), p devices weaker.
    pub fn cost(&self, i: usize) -> f64 {
        let m = &self.mos[i];
        let r = m.l_nm as f64 / (m.w_nm as f64 * m.m.max(1) as f64);
        if self.pmos[i] { r * P_WEAKNESS } else { r }
    }
}

/// Parallel devices (same type, gate and channel nets) act as one device of the summed width:
/// layouts draw wide devices as fingers, and the ratio decision must see their total strength.
fn merge_parallel(flat: &Subckt) -> Subckt {
    let mut out = flat.clone();
    out.mos.clear();
    for m in &flat.mos {
        let key = |x: &netlist::Mos| {
            let (a, b) = if x.s <= x.d { (&x.s, &x.d) } else { (&x.d, &x.s) };
            (x.is_pmos(), x.g.clone(), a.clone(), b.clone(), x.l_nm)
        };
        if let Some(t) = out.mos.iter_mut().find(|t| key(t) == key(m)) {
            t.w_nm = t.w_nm * t.m.max(1) as i64 + m.w_nm * m.m.max(1) as i64;
            t.m = 1;
        } else {
            out.mos.push(m.clone());
        }
    }
    out
}
