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
    /// Clock nets and their polarity relative to their root (false = in phase, true = inverted).
    pub clocks: BTreeMap<String, bool>,
    /// Root of each clock net: the net it is buffered or inverted from (the clock pin, or the
    /// output of a data block when a clock is derived, e.g. a counter flop's Q).
    pub roots: BTreeMap<String, String>,
    /// Nets every reader reads as a clock: the named clock pin and what static blocks fed by such
    /// nets only make of them (local inverted clocks, clock-tree buffers).
    pub global: BTreeSet<String>,
    /// Per device: its gate reads a clock (a clock pin of an instance, a global clock, or a net
    /// that only feeds clock inputs through static buffers/inverters).
    pub ck_dev: Vec<bool>,
    /// Instance clock pins: (instance path prefix, flat net on its CK/CLK pin).
    pub pin_groups: Vec<(String, String)>,
    /// Nets held constant by tie structures (kit tiehi/tielo): treated as supplies.
    pub ties: Vec<(String, Rail)>,
    pub clock_pin: String,
    /// Name of the clock the phases are stated against: the pin, or the inverted clock when the
    /// data blocks only ever see the inverted clock (phases are then relative to that net).
    pub phase_ref: String,
    /// The header's reference is the inverted named clock.
    pub ref_inv: bool,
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
    /// `clock_pins`: (instance path prefix, flat net) of every instance pin named as a clock
    /// (CK, CLK or the named clock): devices of that instance gated by that net read a clock.
    pub fn new(flat: &Subckt, clock: Option<&str>, clock_pins: &[(String, String)]) -> Result<Circuit, String> {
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
        let ties = find_ties(flat, &pmos, &mut rails);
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
        let mut global = BTreeSet::new();
        let mut ck_dev: Vec<bool> = vec![false; flat.mos.len()];
        if !clock_pin.is_empty() {
            if !flat.mos.iter().any(|m| m.g == clock_pin) {
                return Err(format!("clock net {clock_pin} drives no transistor gate in {}", flat.name));
            }
            clocks.insert(clock_pin.clone(), false);
            global.insert(clock_pin.clone());
        }
        for (i, m) in flat.mos.iter().enumerate() {
            if global.contains(&m.g) || clock_pins.iter().any(|(pre, net)| &m.g == net && m.name.starts_with(pre.as_str())) {
                ck_dev[i] = true;
            }
        }
        let mut roots = BTreeMap::new();
        if !clock_pin.is_empty() {
            roots.insert(clock_pin.clone(), clock_pin.clone());
        }
        Ok(Circuit {
            name: flat.name.clone(),
            mos: flat.mos.clone(),
            pmos,
            ports: flat.ports.clone(),
            rails,
            clocks,
            roots,
            global,
            ck_dev,
            ties,
            pin_groups: clock_pins.to_vec(),
            phase_ref: if clock_pin.is_empty() { "clock".into() } else { clock_pin.clone() },
            ref_inv: false,
            clock_pin,
            alias: BTreeMap::new(),
        })
    }

    /// Is the gate of device `i` a clock input?
    pub fn is_ck(&self, i: usize) -> bool {
        self.ck_dev[i]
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

/// Tie structures (kit tiehi/tielo): a net whose only channel devices are of one type, each
/// between the net and the supply that type pulls to (n to the low rail, p to the high rail), and
/// each gated by the supply that turns it on, by a net already found tied to that level, or by the
/// net itself (diode connection), can only ever move towards that supply: it is a constant.
/// Top ports are never taken as tied (something outside may drive them).
fn find_ties(flat: &Subckt, pmos: &[bool], rails: &mut BTreeMap<String, Rail>) -> Vec<(String, Rail)> {
    let mut ties = vec![];
    let mut on_net: BTreeMap<&String, Vec<usize>> = BTreeMap::new();
    for (i, m) in flat.mos.iter().enumerate() {
        on_net.entry(&m.d).or_default().push(i);
        if m.s != m.d {
            on_net.entry(&m.s).or_default().push(i);
        }
    }
    loop {
        let mut changed = false;
        for (n, devs) in &on_net {
            if rails.contains_key(*n) || flat.ports.contains(*n) {
                continue;
            }
            let p = pmos[devs[0]];
            let want = if p { Rail::High } else { Rail::Low };
            let on = if p { Rail::Low } else { Rail::High };
            let ok = devs.iter().all(|&i| {
                let m = &flat.mos[i];
                let other = if &m.d == *n { &m.s } else { &m.d };
                pmos[i] == p && rails.get(other) == Some(&want) && (&m.g == *n || rails.get(&m.g) == Some(&on))
            });
            if ok {
                rails.insert((*n).clone(), want);
                ties.push(((*n).clone(), want));
                changed = true;
            }
        }
        if !changed {
            return ties;
        }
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
