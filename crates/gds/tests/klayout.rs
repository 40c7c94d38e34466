//! KLayout reads our stream and, after flattening, finds exactly the shapes and texts that geom's own
//! transforms (Orient::apply, Array pitches) predict. This checks that the orientation and AREF
//! conventions of the writer agree with the tool the kit's DRC/LVS run in.
//! Needs $PYTHON_EXE with the klayout module; without it the test fails saying how to set it.

use geom::{Array, Cell, Instance, Layer, Library, Orient, Path, PathEnd, Point, Polygon, Shape, Transform};
use std::fmt::Write as _;
use std::process::Command;

mod need;

fn leaf() -> Cell {
    let mut c = Cell::new("leaf");
    // Asymmetric in both axes, so each of the 8 orientations gives a different image.
    c.rect(&Layer::new("Metal1", 8, 0), geom::Rect::new(10, 20, 490, 3780));
    c.shapes.push((
        Layer::new("GatPoly", 5, 0),
        Shape::Polygon(Polygon {
            points: vec![Point::new(0, 0), Point::new(300, 0), Point::new(300, 100), Point::new(100, 100), Point::new(100, 700), Point::new(0, 700)],
        }),
    ));
    c.shapes.push((
        Layer::new("Metal2", 10, 0),
        Shape::Path(Path { points: vec![Point::new(0, 0), Point::new(1000, 0), Point::new(1000, 2000)], width: 200, end: PathEnd::Flush }),
    ));
    c.shapes.push((
        Layer::new("Metal2", 10, 0),
        Shape::Path(Path { points: vec![Point::new(-500, 50), Point::new(-500, 950)], width: 160, end: PathEnd::HalfWidth }),
    ));
    c.label(&Layer::new("Metal1.text", 8, 25), "Q", Point::new(123, 456));
    c
}

fn library() -> Library {
    let mut top = Cell::new("top");
    for (k, o) in Orient::ALL.iter().enumerate() {
        top.place("leaf", Point::new(7000 * k as i64, 11 * k as i64), *o);
    }
    for (k, o) in [Orient::MX, Orient::R270, Orient::MYR90].iter().enumerate() {
        top.instances.push(Instance {
            cell: "leaf".into(),
            at: Point::new(-3000, -20000 * (k as i64 + 1)),
            orient: *o,
            array: Some(Array { cols: 3, rows: 2, col_pitch: Point::new(4800, 130), row_pitch: Point::new(-250, 7560) }),
        });
    }
    let mut lib = Library::new("evalflop_kl");
    lib.cells.push(top);
    lib.cells.push(leaf());
    lib
}

/// Every placement of `leaf` in `top`, as geom understands it.
fn placements(top: &Cell) -> Vec<Transform> {
    let mut v = Vec::new();
    for i in &top.instances {
        match &i.array {
            None => v.push(i.transform()),
            Some(Array { cols, rows, col_pitch, row_pitch }) => {
                for c in 0..*cols as i64 {
                    for r in 0..*rows as i64 {
                        let off = Point::new(i.at.x + c * col_pitch.x + r * row_pitch.x, i.at.y + c * col_pitch.y + r * row_pitch.y);
                        v.push(Transform { orient: i.orient, offset: off });
                    }
                }
            }
        }
    }
    v
}

fn pts(p: &[Point]) -> String {
    p.iter().map(|q| format!("{},{}", q.x, q.y)).collect::<Vec<_>>().join(" ")
}

const SCRIPT: &str = r#"
import sys
import klayout.db as db
gds, exp = sys.argv[1], sys.argv[2]
ly = db.Layout()
ly.read(gds)
assert abs(ly.dbu - 0.001) < 1e-12, ly.dbu
top = ly.cell("top")
assert top is not None
def P(s):
    return [db.Point(*map(int, q.split(","))) for q in s]
want = []
for line in open(exp):
    f = line.split()
    if f[0] == "P":
        want.append((int(f[1]), int(f[2]), str(db.Polygon(P(f[3:])))))
    elif f[0] == "H":
        w, e = int(f[3]), int(f[4])
        want.append((int(f[1]), int(f[2]), str(db.Path(P(f[5:]), w, e, e).polygon())))
    elif f[0] == "T":
        want.append((int(f[1]), int(f[2]), "T %s %s,%s" % (f[3], f[4], f[5])))
have = []
for li in ly.layer_indexes():
    info = ly.get_info(li)
    it = top.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            have.append((info.layer, info.datatype, "T %s %d,%d" % (t.string, t.x, t.y)))
        else:
            have.append((info.layer, info.datatype, str(s.polygon.transformed(it.trans()))))
        it.next()
want.sort(); have.sort()
if want != have:
    ws, hs = set(want), set(have)
    print("missing:", sorted(ws - hs)[:5])
    print("extra:", sorted(hs - ws)[:5])
    print("counts", len(want), len(have))
    sys.exit(1)
print("klayout agrees on", len(have), "flattened shapes and texts")
"#;

#[test]
fn klayout_flattens_to_what_geom_predicts() {
    let py = need::python_exe();
    let lib = library();
    let top = lib.cell("top").unwrap();
    let leaf = lib.cell("leaf").unwrap();
    let mut exp = String::new();
    for t in placements(top) {
        for (l, s) in &leaf.shapes {
            match s {
                Shape::Rect(r) => {
                    let p: Vec<_> = r.corners().iter().map(|q| t.apply(*q)).collect();
                    writeln!(exp, "P {} {} {}", l.gds_layer, l.gds_datatype, pts(&p)).unwrap();
                }
                Shape::Polygon(poly) => {
                    let p: Vec<_> = poly.points.iter().map(|q| t.apply(*q)).collect();
                    writeln!(exp, "P {} {} {}", l.gds_layer, l.gds_datatype, pts(&p)).unwrap();
                }
                Shape::Path(path) => {
                    let p: Vec<_> = path.points.iter().map(|q| t.apply(*q)).collect();
                    let ext = match path.end {
                        PathEnd::Flush => 0,
                        PathEnd::HalfWidth => path.width / 2,
                    };
                    writeln!(exp, "H {} {} {} {} {}", l.gds_layer, l.gds_datatype, path.width, ext, pts(&p)).unwrap();
                }
            }
        }
        for lb in &leaf.labels {
            let a = t.apply(lb.at);
            writeln!(exp, "T {} {} {} {} {}", lb.layer.gds_layer, lb.layer.gds_datatype, lb.text, a.x, a.y).unwrap();
        }
    }
    let dir = std::env::temp_dir().join(format!("evalflop-gds-kl-{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    gds::write_file(&lib, dir.join("kl.gds")).unwrap();
    std::fs::write(dir.join("expected.txt"), exp).unwrap();
    std::fs::write(dir.join("check.py"), SCRIPT).unwrap();
    let out = Command::new(py)
        .arg(dir.join("check.py"))
        .arg(dir.join("kl.gds"))
        .arg(dir.join("expected.txt"))
        .output()
        .expect("run $PYTHON_EXE");
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    assert!(out.status.success(), "KLayout disagrees:\n{text}");
    eprintln!("{text}");
    std::fs::remove_dir_all(dir).ok();
}
