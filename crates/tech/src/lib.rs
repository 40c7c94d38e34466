//! evalflop tech
