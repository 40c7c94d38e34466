//! Raw layout model of evalflop: integer-nanometre geometry, cells and libraries.
//! It knows nothing of GDS streams (see the `gds` crate) nor of any process (see `tech`).

mod layer;
mod shape;
mod cell;

pub use cell::{Array, Cell, Instance, Library};
pub use layer::{Layer, Rule};
pub use shape::{Label, Orient, PathEnd, Path, Point, Polygon, Rect, Shape, Transform};

/// All coordinates are integer nanometres; 0.005 um grid checks are done by the tech layer.
pub type Nm = i64;
