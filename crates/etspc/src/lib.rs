//! evalflop etspc
