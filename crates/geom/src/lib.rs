//! evalflop geom
