//! evalflop charz: ngspice deck writing, parallel ngspice runs, results parsing,
//! and the post-layout functional check against the Verilog models.
//!
//! Everything here uses only the standard library; ngspice, iverilog and vvp are run as programs.

pub mod dominance;
pub mod constraint;
pub mod divider;
pub mod divlib;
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

use tech::spec::{self, CornerSpec};

/// A PVT corner of the specification (spec/evalflop.toml, [corner.<name>]): kit model section,
/// supply and temperature.
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    /// Short name used in file names and reports ("tt", "ss"; the retention corners' labels "ss125").
    pub name: String,
    /// Section of cornerMOSlv.lib ("mos_tt", "mos_ss", ...).
    pub mos_lib: String,
    pub vdd: f64,
    pub temp_c: f64,
    /// The corner's name in the kit's Liberty file names ("typ_1p20V_25C"), where it has Liberty files.
    pub liberty: Option<String>,
}

impl From<&CornerSpec> for Corner {
    fn from(c: &CornerSpec) -> Corner {
        Corner { name: c.name.clone(), mos_lib: c.model.clone(), vdd: c.vdd, temp_c: c.temp_c, liberty: c.liberty.clone() }
    }
}

impl Corner {
    /// Typical: the specification's corner tt (the kit's sg13g2_stdcell_typ_* corner).
    pub fn typ() -> Corner {
        Corner::spec("tt")
    }
    /// Slow: the specification's corner ss (the kit's sg13g2_stdcell_slow_* corner).
    pub fn slow() -> Corner {
        Corner::spec("ss")
    }
    /// A corner the specification must hold (a missing one stops the program, naming the file).
    fn spec(name: &str) -> Corner {
        Corner::from(&spec::corner(name).unwrap_or_else(|e| panic!("{e}")))
    }
    /// By name: any corner of the specification, or a corner's ORFS name ("typ", "slow").
    pub fn by_name(n: &str) -> Result<Corner> {
        if let Ok(c) = spec::corner(n) {
            return Ok(Corner::from(&c));
        }
        let known = spec::value("corner").ok().and_then(|v| v.as_table()).map(|t| t.keys().cloned().collect::<Vec<_>>()).unwrap_or_default();
        for k in &known {
            if spec::value(&format!("corner.{k}.orfs")).ok().and_then(|v| v.as_str()) == Some(n) {
                return Ok(Corner::spec(k));
            }
        }
        Err(format!("unknown corner {n} (known in {}: {})", spec::FILE, known.join(", ")))
    }
    /// The corners of one flow of the specification (`flow.<key>`), in its order.
    pub fn flow(key: &str) -> Vec<Corner> {
        spec::flow_corners(key).iter().map(Corner::from).collect()
    }
    /// The characterised corners (flow.characterised): characterisation, Liberty files, post-layout.
    pub fn characterised() -> Vec<Corner> {
        Corner::flow("characterised")
    }
    /// The process corner alone ("ss" for mos_ss).
    pub fn process(&self) -> &str {
        self.mos_lib.strip_prefix("mos_").unwrap_or(&self.mos_lib)
    }
    /// The corner in report prose: "mos_tt, 1.20 V, 25 C".
    pub fn describe(&self) -> String {
        format!("{}, {:.2} V, {} C", self.mos_lib, self.vdd, self.temp_c)
    }
    /// The corner in short prose: "mos_ss 1.08 V 125 C".
    pub fn short(&self) -> String {
        format!("{} {:.2} V {} C", self.mos_lib, self.vdd, self.temp_c)
    }
}

/// The measurement thresholds of the specification ([threshold]) as fractions of the supply.
pub mod threshold {
    use tech::spec;
    /// Delay: input 50 % to output 50 %.
    pub fn delay() -> f64 {
        spec::pct("threshold.delay_pct")
    }
    /// Transition: from the lower to the upper slew threshold (20-80 %).
    pub fn slew_lower() -> f64 {
        spec::pct("threshold.slew_lower_pct")
    }
    pub fn slew_upper() -> f64 {
        spec::pct("threshold.slew_upper_pct")
    }
    /// The part of a linear ramp between the slew thresholds (0.6 for 20-80 %), formed from the
    /// percentages so that it is the double nearest to it (0.8 - 0.2 is not).
    pub fn slew_span() -> f64 {
        (spec::num("threshold.slew_upper_pct") - spec::num("threshold.slew_lower_pct")) / 100.0
    }
    /// A logic level: below `low` / above `high` of the supply.
    pub fn low() -> f64 {
        spec::pct("threshold.low_pct")
    }
    pub fn high() -> f64 {
        spec::pct("threshold.high_pct")
    }
}

#[cfg(test)]
mod tests {
    use super::Corner;
    use tech::spec;

    #[test]
    fn corners_come_from_the_specification() {
        let t = Corner::typ();
        let st = spec::corner("tt").unwrap();
        assert_eq!((t.mos_lib.as_str(), t.vdd, t.temp_c, &t.liberty), (st.model.as_str(), st.vdd, st.temp_c, &st.liberty));
        assert_eq!(Corner::by_name("ss").unwrap(), Corner::slow());
        // the ORFS names are aliases
        assert_eq!(Corner::by_name(spec::text("corner.ss.orfs")).unwrap(), Corner::slow());
        assert_eq!(Corner::by_name(spec::text("corner.tt.orfs")).unwrap(), Corner::typ());
        assert_eq!(Corner::by_name("ss_cold").unwrap().process(), "ss");
        assert!(Corner::by_name("nokit").unwrap_err().contains("unknown corner nokit"));
        let names: Vec<String> = Corner::characterised().into_iter().map(|c| c.name).collect();
        assert_eq!(names, spec::texts("flow.characterised"));
    }

    #[test]
    fn corner_prose() {
        let c = Corner { name: "xx".into(), mos_lib: "mos_xx".into(), vdd: 1.5, temp_c: -5.0, liberty: None };
        assert_eq!(c.describe(), "mos_xx, 1.50 V, -5 C");
        assert_eq!(c.short(), "mos_xx 1.50 V -5 C");
        assert_eq!(c.process(), "xx");
    }

    /// The thresholds in their order; the span is the upper minus the lower one.
    #[test]
    fn threshold_fractions() {
        use super::threshold as t;
        assert!((t::slew_span() - (t::slew_upper() - t::slew_lower())).abs() < 1e-15);
        assert!(t::low() < t::slew_lower() && t::slew_lower() < t::delay() && t::delay() < t::slew_upper() && t::slew_upper() < t::high());
    }
}
