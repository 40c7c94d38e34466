// The spec check's own case: the slow corner (mos_ss, 1.08 V, 125 C, slow_1p08V_125C) named in comments
// only, the value read from the specification (must not be found).
/// Supply of the slow corner: 1.08 V.
pub fn vdd_slow() -> f64 {
    tech::spec::corner("ss").map(|c| c.vdd).unwrap_or(f64::NAN) // not 1.08 typed here
}
