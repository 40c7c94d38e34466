//! evalflop netlist: reader for the SPICE/CDL subcircuit netlists that the cells, Magic and the
//! kit's KLayout LVS write, plus hierarchy flattening and a SPICE writer.
//!
//! Only what the checkers need is kept: MOS devices (from `M` lines or `X` calls to the kit's MOS
//! models), subcircuit instances, and passives (kept apart so extracted netlists parse but never
//! disturb the transistor-level analysis).

mod error;
mod flatten;
mod lines;
mod model;
mod parse;
mod units;
mod write;

pub use error::ParseError;
pub use model::{Inst, Mos, Netlist, Passive, Subckt};
pub use parse::{parse_file, parse_str};
pub use units::parse_value;
pub use write::write_spice;
