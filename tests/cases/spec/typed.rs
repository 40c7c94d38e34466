// The spec check's own case: a corner supply typed again as a named constant (must be found).
pub const VDD_SLOW: f64 = 1.08;
