use crate::{Layer, Nm};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Default)]
pub struct Point {
    pub x: Nm,
    pub y: Nm,
}

impl Point {
    pub const fn new(x: Nm, y: Nm) -> Self {
        Point { x, y }
    }
}

/// Axis-aligned rectangle, normalised so that x0 <= x1 and y0 <= y1.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Self {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }
    /// Rectangle of size (w, h) centred on (cx, cy).
    pub fn centred(cx: Nm, cy: Nm, w: Nm, h: Nm) -> Self {
        Rect::new(cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h)
    }
    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }
    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }
    pub fn grow(&self, d: Nm) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }
    pub fn union(&self, o: &Rect) -> Rect {
        Rect::new(self.x0.min(o.x0), self.y0.min(o.y0), self.x1.max(o.x1), self.y1.max(o.y1))
    }
    /// True when the two rectangles share area or touch along an edge.
    pub fn touches(&self, o: &Rect) -> bool {
        self.x0 <= o.x1 && o.x0 <= self.x1 && self.y0 <= o.y1 && o.y0 <= self.y1
    }
    pub fn overlaps(&self, o: &Rect) -> bool {
        self.x0 < o.x1 && o.x0 < self.x1 && self.y0 < o.y1 && o.y0 < self.y1
    }
    pub fn contains(&self, o: &Rect) -> bool {
        self.x0 <= o.x0 && self.y0 <= o.y0 && o.x1 <= self.x1 && o.y1 <= self.y1
    }
    pub fn corners(&self) -> [Point; 4] {
        [
            Point::new(self.x0, self.y0),
            Point::new(self.x1, self.y0),
            Point::new(self.x1, self.y1),
            Point::new(self.x0, self.y1),
        ]
    }
    pub fn transformed(&self, t: &Transform) -> Rect {
        let a = t.apply(Point::new(self.x0, self.y0));
        let b = t.apply(Point::new(self.x1, self.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }
}

/// How a path ends: flush at its end points, or extended by half its width (GDS pathtype 0 and 2).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PathEnd {
    Flush,
    HalfWidth,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Path {
    pub points: Vec<Point>,
    pub width: Nm,
    pub end: PathEnd,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Polygon {
    /// Vertices without the closing repeat of the first one.
    pub points: Vec<Point>,
}

/// A text on a layer at a point (port names on Metal1 text 8/25).
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub at: Point,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Shape {
    Rect(Rect),
    Path(Path),
    Polygon(Polygon),
}

/// The eight placements of a cell: rotation by a multiple of 90 degrees, optionally after a mirror
/// about the x axis (GDS STRANS convention: reflect first, then rotate).
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Orient {
    R0,
    R90,
    R180,
    R270,
    MX,
    MXR90,
    MY,
    MYR90,
}

impl Orient {
    pub const ALL: [Orient; 8] =
        [Orient::R0, Orient::R90, Orient::R180, Orient::R270, Orient::MX, Orient::MXR90, Orient::MY, Orient::MYR90];
    /// (reflect about x axis, rotation in degrees) as GDS STRANS/ANGLE store it.
    pub fn gds(&self) -> (bool, i32) {
        match self {
            Orient::R0 => (false, 0),
            Orient::R90 => (false, 90),
            Orient::R180 => (false, 180),
            Orient::R270 => (false, 270),
            Orient::MX => (true, 0),
            Orient::MXR90 => (true, 90),
            Orient::MY => (true, 180),
            Orient::MYR90 => (true, 270),
        }
    }
    pub fn from_gds(reflect: bool, angle: i32) -> Option<Orient> {
        Orient::ALL.into_iter().find(|o| o.gds() == (reflect, angle.rem_euclid(360)))
    }
    pub fn apply(&self, p: Point) -> Point {
        let (refl, ang) = self.gds();
        let y = if refl { -p.y } else { p.y };
        match ang {
            0 => Point::new(p.x, y),
            90 => Point::new(-y, p.x),
            180 => Point::new(-p.x, -y),
            _ => Point::new(y, -p.x),
        }
    }
}

/// Placement transform: orientation then translation.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Transform {
    pub orient: Orient,
    pub offset: Point,
}

impl Transform {
    pub fn apply(&self, p: Point) -> Point {
        let q = self.orient.apply(p);
        Point::new(q.x + self.offset.x, q.y + self.offset.y)
    }
}
