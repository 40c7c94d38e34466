//! evalflop charz
