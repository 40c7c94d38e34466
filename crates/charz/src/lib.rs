//! evalflop charz: ngspice deck writing, parallel ngspice runs, results parsing,
//! and the post-layout functional check against the Verilog models (issue 4).
//!
//! Everything here uses only the standard library; ngspice, iverilog and vvp are run as programs.

pub mod dominance;
pub mod dont_use;
pub mod kit;
pub mod libcheck;
pub mod liberty;
pub mod retention;
pub mod measure;
pub mod table;
pub mod ngspice;
pub mod postlayout;
pub mod setuphold;
pub mod spice;
pub mod stim;
pub mod sweep;
pub mod verilog;

/// Error type of this crate: a message.
pub type Error = String;
pub type Result<T> = std::result::Result<T, Error>;

/// A PVT corner: kit model section, supply and temperature.
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    /// Short name used in file names and reports ("tt", "ss").
    pub name: String,
    /// Section of cornerMOSlv.lib ("mos_tt", "mos_ss", ...).
    pub mos_lib: String,
    pub vdd: f64,
    pub temp_c: f64,
}

impl Corner {
    /// Typical: mos_tt, 1.20 V, 25 C (the kit's sg13g2_stdcell_typ_1p20V_25C corner).
    pub fn typ() -> Corner {
        Corner { name: "tt".into(), mos_lib: "mos_tt".into(), vdd: 1.20, temp_c: 25.0 }
    }
    /// Slow: mos_ss, 1.08 V, 125 C (the kit's sg13g2_stdcell_slow_1p08V_125C corner).
    pub fn slow() -> Corner {
        Corner { name: "ss".into(), mos_lib: "mos_ss".into(), vdd: 1.08, temp_c: 125.0 }
    }
    /// By short name: "tt" or "ss" (also "typ"/"slow").
    pub fn by_name(n: &str) -> Result<Corner> {
        match n {
            "tt" | "typ" => Ok(Corner::typ()),
            "ss" | "slow" => Ok(Corner::slow()),
            _ => Err(format!("unknown corner {n} (known: tt, ss)")),
        }
    }
}
