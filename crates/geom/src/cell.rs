use crate::{Label, Layer, Orient, Point, Rect, Shape, Transform};

/// A placement of another cell by name.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Instance {
    pub cell: String,
    pub at: Point,
    pub orient: Orient,
    /// Some for an array reference (GDS AREF).
    pub array: Option<Array>,
}

/// Regular array of `cols` x `rows` placements with the given pitches (in the parent's axes).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Array {
    pub cols: u16,
    pub rows: u16,
    pub col_pitch: Point,
    pub row_pitch: Point,
}

impl Instance {
    pub fn transform(&self) -> Transform {
        Transform { orient: self.orient, offset: self.at }
    }
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<(Layer, Shape)>,
    pub labels: Vec<Label>,
    pub instances: Vec<Instance>,
}

impl Cell {
    pub fn new(name: &str) -> Self {
        Cell { name: name.to_string(), ..Default::default() }
    }
    pub fn rect(&mut self, layer: &Layer, r: Rect) {
        self.shapes.push((layer.clone(), Shape::Rect(r)));
    }
    pub fn label(&mut self, layer: &Layer, text: &str, at: Point) {
        self.labels.push(Label { layer: layer.clone(), text: text.to_string(), at });
    }
    pub fn place(&mut self, cell: &str, at: Point, orient: Orient) {
        self.instances.push(Instance { cell: cell.to_string(), at, orient, array: None });
    }
    /// Rectangles drawn on one layer (paths and polygons excluded).
    pub fn rects_on<'a>(&'a self, layer: &'a Layer) -> impl Iterator<Item = Rect> + 'a {
        self.shapes.iter().filter(move |(l, _)| l == layer).filter_map(|(_, s)| match s {
            Shape::Rect(r) => Some(*r),
            _ => None,
        })
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Library {
    pub name: String,
    /// Database unit in metres (1e-9: one nm) and user unit in database units (1000: um).
    pub cells: Vec<Cell>,
}

impl Library {
    pub fn new(name: &str) -> Self {
        Library { name: name.to_string(), cells: Vec::new() }
    }
    pub fn cell(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|c| c.name == name)
    }
}
