//! evalflop views
