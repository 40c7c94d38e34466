//! The netlist data model.
use std::collections::BTreeMap;

/// One MOS transistor. Widths and lengths in nm; `w_nm` is the total width of one device as written
/// (SPICE `w`), `m` the multiplier, `ng` the number of gate fingers.
#[derive(Debug, Clone, PartialEq, Eq, Default)]
pub struct Mos {
    pub name: String,
    pub d: String,
    pub g: String,
    pub s: String,
    pub b: String,
    pub model: String,
    pub w_nm: i64,
    pub l_nm: i64,
    pub m: u32,
    pub ng: u32,
}

impl Mos {
    /// P-channel if the model name says so (sg13_lv_pmos, sg13_hv_pmos, generic pmos/pch).
    pub fn is_pmos(&self) -> bool {
        let m = self.model.to_ascii_lowercase();
        m.contains("pmos") || m.contains("pch") || m == "p"
    }
}

/// A subcircuit instance; `conns` are in the order of the called subcircuit's ports.
#[derive(Debug, Clone, PartialEq, Eq, Default)]
pub struct Inst {
    pub name: String,
    pub subckt: String,
    pub conns: Vec<String>,
}

/// A two-terminal passive (C, R, L, diode): kept so extracted netlists parse, ignored by checkers.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Passive {
    pub name: String,
    pub a: String,
    pub b: String,
    /// Model name for X/D calls to kit devices, empty for plain C/R/L.
    pub model: String,
    /// Value in SI units when one was given (capacitance, resistance).
    pub value: Option<f64>,
}

#[derive(Debug, Clone, PartialEq, Eq, Default)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub mos: Vec<Mos>,
    pub insts: Vec<Inst>,
}

#[derive(Debug, Clone, Default)]
pub struct Netlist {
    pub subckts: Vec<Subckt>,
    /// Passives per subcircuit name (lower case), kept out of `Subckt` so its shape stays minimal.
    pub passives: BTreeMap<String, Vec<Passive>>,
    /// Where each subcircuit was defined (file, line), for error messages.
    pub origin: BTreeMap<String, (String, usize)>,
}

impl Netlist {
    /// Subcircuit by name; SPICE names are case-insensitive.
    pub fn get(&self, name: &str) -> Option<&Subckt> {
        self.subckts.iter().find(|s| s.name.eq_ignore_ascii_case(name))
    }

    /// The subcircuit no other instantiates. If several qualify, the last defined one wins
    /// (netlisters write leaf cells first and the top last).
    pub fn top(&self) -> Option<&Subckt> {
        self.tops().last().copied()
    }

    /// All subcircuits not instantiated by any other, in definition order.
    pub fn tops(&self) -> Vec<&Subckt> {
        let used: std::collections::HashSet<String> = self
            .subckts
            .iter()
            .flat_map(|s| s.insts.iter().map(|i| i.subckt.to_ascii_lowercase()))
            .collect();
        self.subckts.iter().filter(|s| !used.contains(&s.name.to_ascii_lowercase())).collect()
    }

    pub fn passives_of(&self, subckt: &str) -> &[Passive] {
        self.passives.get(&subckt.to_ascii_lowercase()).map(|v| v.as_slice()).unwrap_or(&[])
    }
}
