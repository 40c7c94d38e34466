//! Shared helpers of the gds tests: read our stream back with gds21 (an independent reader) and
//! bring both the model and the read-back into one normal form to compare.

#![allow(dead_code)]

use gds21::{GdsElement, GdsLibrary};
use geom::{Library, Orient, PathEnd, Point, Shape};

/// One element in a form both sides can produce.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Elem {
    Boundary { layer: i16, datatype: i16, xy: Vec<(i32, i32)> },
    Path { layer: i16, datatype: i16, pathtype: i16, width: i32, xy: Vec<(i32, i32)> },
    Text { layer: i16, texttype: i16, at: (i32, i32), text: String },
    Sref { name: String, orient: Orient, at: (i32, i32) },
    Aref { name: String, orient: Orient, cols: i16, rows: i16, xy: [(i32, i32); 3] },
}

fn p(q: Point) -> (i32, i32) {
    (q.x as i32, q.y as i32)
}

/// The elements the writer must produce for each cell of the model, by cell name, in model order
/// (shapes, then labels, then instances).
pub fn expected(lib: &Library) -> Vec<(String, Vec<Elem>)> {
    let mut out = Vec::new();
    for c in &lib.cells {
        let mut v = Vec::new();
        for (l, s) in &c.shapes {
            match s {
                Shape::Rect(r) => {
                    let mut xy: Vec<_> = r.corners().iter().map(|q| p(*q)).collect();
                    xy.push(xy[0]);
                    v.push(Elem::Boundary { layer: l.gds_layer, datatype: l.gds_datatype, xy });
                }
                Shape::Polygon(poly) => {
                    let mut xy: Vec<_> = poly.points.iter().map(|q| p(*q)).collect();
                    xy.push(xy[0]);
                    v.push(Elem::Boundary { layer: l.gds_layer, datatype: l.gds_datatype, xy });
                }
                Shape::Path(path) => v.push(Elem::Path {
                    layer: l.gds_layer,
                    datatype: l.gds_datatype,
                    pathtype: match path.end {
                        PathEnd::Flush => 0,
                        PathEnd::HalfWidth => 2,
                    },
                    width: path.width as i32,
                    xy: path.points.iter().map(|q| p(*q)).collect(),
                }),
            }
        }
        for l in &c.labels {
            v.push(Elem::Text {
                layer: l.layer.gds_layer,
                texttype: l.layer.gds_datatype,
                at: p(l.at),
                text: l.text.clone(),
            });
        }
        for i in &c.instances {
            match &i.array {
                None => v.push(Elem::Sref { name: i.cell.clone(), orient: i.orient, at: p(i.at) }),
                Some(a) => {
                    let c = a.cols as i64;
                    let r = a.rows as i64;
                    v.push(Elem::Aref {
                        name: i.cell.clone(),
                        orient: i.orient,
                        cols: a.cols as i16,
                        rows: a.rows as i16,
                        xy: [
                            p(i.at),
                            p(Point::new(i.at.x + c * a.col_pitch.x, i.at.y + c * a.col_pitch.y)),
                            p(Point::new(i.at.x + r * a.row_pitch.x, i.at.y + r * a.row_pitch.y)),
                        ],
                    })
                }
            }
        }
        out.push((c.name.clone(), v));
    }
    out
}

fn orient_of(s: &Option<gds21::GdsStrans>) -> Orient {
    match s {
        None => Orient::R0,
        Some(s) => {
            assert!(s.mag.is_none() && !s.abs_mag && !s.abs_angle, "unexpected STRANS fields {s:?}");
            let a = s.angle.unwrap_or(0.0);
            let ai = a.round() as i32;
            assert!((a - ai as f64).abs() < 1e-9, "angle {a}");
            Orient::from_gds(s.reflected, ai).unwrap_or_else(|| panic!("angle {a} is not a multiple of 90"))
        }
    }
}

/// The elements gds21 reads from our bytes, by structure name, in file order.
pub fn read_back(bytes: &[u8]) -> (GdsLibrary, Vec<(String, Vec<Elem>)>) {
    let lib = GdsLibrary::from_bytes(bytes).expect("gds21 reads our stream");
    let mut out = Vec::new();
    for s in &lib.structs {
        let mut v = Vec::new();
        for e in &s.elems {
            let gp = |q: &gds21::GdsPoint| (q.x, q.y);
            match e {
                GdsElement::GdsBoundary(b) => v.push(Elem::Boundary {
                    layer: b.layer,
                    datatype: b.datatype,
                    xy: b.xy.iter().map(gp).collect(),
                }),
                GdsElement::GdsPath(b) => v.push(Elem::Path {
                    layer: b.layer,
                    datatype: b.datatype,
                    pathtype: b.path_type.expect("PATHTYPE written"),
                    width: b.width.expect("WIDTH written"),
                    xy: b.xy.iter().map(gp).collect(),
                }),
                GdsElement::GdsTextElem(t) => {
                    assert!(t.strans.is_none() && t.presentation.is_none());
                    v.push(Elem::Text { layer: t.layer, texttype: t.texttype, at: gp(&t.xy), text: t.string.clone() })
                }
                GdsElement::GdsStructRef(r) => {
                    v.push(Elem::Sref { name: r.name.clone(), orient: orient_of(&r.strans), at: gp(&r.xy) })
                }
                GdsElement::GdsArrayRef(r) => v.push(Elem::Aref {
                    name: r.name.clone(),
                    orient: orient_of(&r.strans),
                    cols: r.cols,
                    rows: r.rows,
                    xy: [gp(&r.xy[0]), gp(&r.xy[1]), gp(&r.xy[2])],
                }),
                other => panic!("we never write {other:?}"),
            }
        }
        out.push((s.name.clone(), v));
    }
    (lib, out)
}

/// Write `lib`, read it back with gds21 and assert it equals the model: library name, units, fixed
/// dates, every structure once, every element, and referenced structures before their users.
pub fn assert_round_trip(lib: &Library) -> Vec<u8> {
    let bytes = gds::write_library(lib);
    let (g, got) = read_back(&bytes);
    assert_eq!(g.name, lib.name);
    assert_eq!(g.version, 600);
    assert!((g.units.0 - 1e-3).abs() < 1e-15, "user units {}", g.units.0);
    assert!((g.units.1 - 1e-9).abs() < 1e-21, "db units {}", g.units.1);
    let stamp = &g.dates.modified;
    assert_eq!([stamp.year, stamp.month, stamp.day, stamp.hour, stamp.minute, stamp.second], gds::TIMESTAMP);
    let mut want = expected(lib);
    let mut have = got.clone();
    want.sort_by(|a, b| a.0.cmp(&b.0));
    have.sort_by(|a, b| a.0.cmp(&b.0));
    assert_eq!(have.len(), want.len(), "structure count");
    for (h, w) in have.iter().zip(&want) {
        assert_eq!(h, w, "structure {}", w.0);
    }
    // Referenced structures come first.
    let pos = |n: &str| got.iter().position(|(m, _)| m == n);
    for (i, (name, elems)) in got.iter().enumerate() {
        for e in elems {
            let r = match e {
                Elem::Sref { name, .. } | Elem::Aref { name, .. } => name,
                _ => continue,
            };
            if let Some(j) = pos(r) {
                assert!(j < i, "{r} is written after its user {name}");
            }
        }
    }
    bytes
}
