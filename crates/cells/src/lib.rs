//! evalflop cells
