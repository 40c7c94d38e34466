//! evalflop netlist
