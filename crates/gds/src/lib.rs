//! evalflop gds
