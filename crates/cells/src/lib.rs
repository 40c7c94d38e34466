//! Layout generation of evalflop cells from their hand-written CDL.
//!
//! The pipeline is LibreCell's: devices from the netlist -> placement of diffusion chains on a column
//! grid (`place`) -> terminals and Metal2 track routing (`route`) -> shapes (`draw`).
//! Every length comes from `frame::Frame`, which derives it from the kit's rule values and the
//! measured row template; nothing process-specific is typed here.

mod devices;
mod draw;
mod frame;
mod place;
mod rng;
mod route;

pub use devices::{Device, Devices};
pub use frame::Frame;

use geom::Cell;

/// A generated cell and the facts a report wants about it.
pub struct Generated {
    pub cell: Cell,
    pub width_sites: i64,
    pub width_nm: i64,
    pub transistors: usize,
    /// Signal pins: name -> (Metal1 pin rectangle), in port order of the CDL.
    pub pins: Vec<(String, geom::Rect)>,
    pub metal2_rects: Vec<geom::Rect>,
    /// Routing shapes by net (net, layer, rectangle): what a damaged-copy test needs to cut a
    /// named node, and a reader needs to find a net without extraction.
    pub routes: Vec<(String, String, geom::Rect)>,
}

/// Generates the layout of `sub` (one subcircuit of a hand-written CDL).
pub fn generate(tech: &tech::Tech, sub: &netlist::Subckt) -> Result<Generated, String> {
    let frame = Frame::new(tech);
    let devs = Devices::from_subckt(sub, &frame)?;
    let (placement, routing) = place::search(&devs, &frame)?;
    Ok(draw::draw(tech, &frame, &devs, &placement, &routing))
}
