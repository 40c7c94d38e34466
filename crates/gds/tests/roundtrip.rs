//! Read-back tests of our GDS writer with gds21, property tests over random libraries, determinism,
//! and the writer's refusals.

mod common;

use common::assert_round_trip;
use geom::{Array, Cell, Instance, Label, Layer, Library, Orient, Path, PathEnd, Point, Polygon, Rect, Shape};
use proptest::prelude::*;

fn m1() -> Layer {
    Layer::new("Metal1", 8, 0)
}

/// A small hand-made library with every element kind and every orientation.
fn sample() -> Library {
    let mut lib = Library::new("evalflop_sample");
    let mut leaf = Cell::new("leaf");
    leaf.rect(&m1(), Rect::new(0, 0, 480, 3780));
    leaf.rect(&Layer::new("Metal1.pin", 8, 2), Rect::new(100, 1000, 380, 1500));
    leaf.label(&Layer::new("Metal1.text", 8, 25), "D", Point::new(240, 1250));
    leaf.label(&Layer::new("Metal1.text", 8, 25), "VDD!", Point::new(-5, 3780));
    leaf.shapes.push((
        Layer::new("GatPoly", 5, 0),
        Shape::Polygon(Polygon { points: vec![Point::new(0, 0), Point::new(130, 0), Point::new(130, 900), Point::new(-70, 900)] }),
    ));
    leaf.shapes.push((
        Layer::new("Metal2", 10, 0),
        Shape::Path(Path { points: vec![Point::new(0, 0), Point::new(1000, 0), Point::new(1000, -2000)], width: 200, end: PathEnd::Flush }),
    ));
    leaf.shapes.push((
        Layer::new("Metal2", 10, 0),
        Shape::Path(Path { points: vec![Point::new(-10, 5), Point::new(-10, 905)], width: 160, end: PathEnd::HalfWidth }),
    ));
    let mut top = Cell::new("top");
    for (k, o) in Orient::ALL.iter().enumerate() {
        top.place("leaf", Point::new(5000 * k as i64, -3780), *o);
    }
    top.instances.push(Instance {
        cell: "leaf".into(),
        at: Point::new(-100, 200),
        orient: Orient::MX,
        array: Some(Array { cols: 4, rows: 2, col_pitch: Point::new(480, 0), row_pitch: Point::new(0, 7560) }),
    });
    top.instances.push(Instance {
        cell: "leaf".into(),
        at: Point::new(0, 0),
        orient: Orient::R90,
        array: Some(Array { cols: 3, rows: 5, col_pitch: Point::new(100, 30), row_pitch: Point::new(-20, 700) }),
    });
    // An instance of a cell outside the library (e.g. a kit cell) is written as a reference too.
    top.place("sg13g2_inv_1", Point::new(480, 0), Orient::MY);
    // Users first in the model: the writer must still put "leaf" before "top".
    lib.cells.push(top);
    lib.cells.push(leaf);
    lib
}

#[test]
fn sample_reads_back_equal() {
    assert_round_trip(&sample());
}

#[test]
fn output_is_deterministic() {
    let a = gds::write_library(&sample());
    let b = gds::write_library(&sample().clone());
    assert_eq!(a, b);
    let dir = std::env::temp_dir().join(format!("evalflop-gds-det-{}", std::process::id()));
    gds::write_file(&sample(), dir.join("a.gds")).unwrap();
    gds::write_file(&sample(), dir.join("b.gds")).unwrap();
    assert_eq!(std::fs::read(dir.join("a.gds")).unwrap(), std::fs::read(dir.join("b.gds")).unwrap());
    assert_eq!(std::fs::read(dir.join("a.gds")).unwrap(), a);
    std::fs::remove_dir_all(dir).ok();
}

#[test]
fn stream_layout_is_as_specified() {
    let b = gds::write_library(&sample());
    // HEADER 600
    assert_eq!(&b[..6], &[0, 6, 0, 2, 0x02, 0x58]);
    // BGNLIB with the fixed stamp
    assert_eq!(&b[6..10], &[0, 28, 1, 2]);
    // Every record has an even length >= 4, and the stream ends with ENDLIB.
    let mut i = 0;
    let mut last = 0;
    while i < b.len() {
        let len = u16::from_be_bytes([b[i], b[i + 1]]) as usize;
        assert!(len >= 4 && len % 2 == 0);
        last = i;
        i += len;
    }
    assert_eq!(i, b.len());
    assert_eq!(&b[last..], &[0, 4, 4, 0]);
}

#[test]
fn refusals() {
    let mut lib = Library::new("bad");
    let mut c = Cell::new("c");
    c.rect(&m1(), Rect::new(0, 0, 1 << 31, 10));
    lib.cells.push(c);
    assert!(matches!(gds::try_write_library(&lib), Err(gds::GdsError::CoordinateRange { .. })));

    let mut lib = Library::new("bad");
    let mut a = Cell::new("a");
    a.place("b", Point::new(0, 0), Orient::R0);
    let mut b = Cell::new("b");
    b.place("a", Point::new(0, 0), Orient::R0);
    lib.cells.push(a);
    lib.cells.push(b);
    assert!(matches!(gds::try_write_library(&lib), Err(gds::GdsError::Cycle(_))));

    let mut lib = Library::new("bad");
    lib.cells.push(Cell::new("a"));
    lib.cells.push(Cell::new("a"));
    assert!(matches!(gds::try_write_library(&lib), Err(gds::GdsError::DuplicateCell(_))));

    let mut lib = Library::new("bad");
    let mut c = Cell::new("c");
    c.shapes.push((m1(), Shape::Polygon(Polygon { points: vec![Point::new(0, 0), Point::new(1, 1)] })));
    lib.cells.push(c);
    assert!(matches!(gds::try_write_library(&lib), Err(gds::GdsError::PointCount { .. })));

    let mut lib = Library::new("bad");
    let mut c = Cell::new("c");
    c.instances.push(Instance {
        cell: "x".into(),
        at: Point::new(0, 0),
        orient: Orient::R0,
        array: Some(Array { cols: 0, rows: 1, col_pitch: Point::new(1, 0), row_pitch: Point::new(0, 1) }),
    });
    lib.cells.push(c);
    assert!(matches!(gds::try_write_library(&lib), Err(gds::GdsError::ArraySize { .. })));
}

// ---------------------------------------------------------------- property tests

const C: i64 = 2_000_000; // coordinates within +-2 mm

fn arb_layer() -> impl Strategy<Value = Layer> {
    (0i16..256, 0i16..256).prop_map(|(l, d)| Layer::new("L", l, d))
}
fn arb_point() -> impl Strategy<Value = Point> {
    (-C..C, -C..C).prop_map(|(x, y)| Point::new(x, y))
}
fn arb_shape() -> impl Strategy<Value = Shape> {
    prop_oneof![
        (arb_point(), arb_point()).prop_map(|(a, b)| Shape::Rect(Rect::new(a.x, a.y, b.x, b.y))),
        prop::collection::vec(arb_point(), 3..40).prop_map(|points| Shape::Polygon(Polygon { points })),
        (prop::collection::vec(arb_point(), 2..20), 0i64..100_000, any::<bool>()).prop_map(|(points, width, h)| {
            Shape::Path(Path { points, width, end: if h { PathEnd::HalfWidth } else { PathEnd::Flush } })
        }),
    ]
}
fn arb_label() -> impl Strategy<Value = Label> {
    (arb_layer(), "[A-Za-z0-9_!<>\\[\\]]{1,31}", arb_point()).prop_map(|(layer, text, at)| Label { layer, text, at })
}
fn arb_orient() -> impl Strategy<Value = Orient> {
    (0usize..8).prop_map(|i| Orient::ALL[i])
}
fn arb_array() -> impl Strategy<Value = Option<Array>> {
    prop::option::of((1u16..50, 1u16..50, -20_000i64..20_000, -20_000i64..20_000, -20_000i64..20_000, -20_000i64..20_000).prop_map(
        |(cols, rows, a, b, c, d)| Array { cols, rows, col_pitch: Point::new(a, b), row_pitch: Point::new(c, d) },
    ))
}

/// A library of up to 5 cells; cell k may place cells j < k (no cycles). The cell order in the
/// model is then rotated so that users often come before the cells they place.
fn arb_library() -> impl Strategy<Value = Library> {
    let cell = (
        prop::collection::vec((arb_layer(), arb_shape()), 0..12),
        prop::collection::vec(arb_label(), 0..5),
        prop::collection::vec((any::<prop::sample::Index>(), arb_point(), arb_orient(), arb_array()), 0..6),
    );
    (prop::collection::vec(cell, 1..6), any::<prop::sample::Index>()).prop_map(|(cells, rot)| {
        let mut lib = Library::new("rand");
        for (k, (shapes, labels, insts)) in cells.into_iter().enumerate() {
            let mut c = Cell::new(&format!("cell_{k}"));
            c.shapes = shapes;
            c.labels = labels;
            if k > 0 {
                for (idx, at, orient, array) in insts {
                    c.instances.push(Instance { cell: format!("cell_{}", idx.index(k)), at, orient, array });
                }
            }
            lib.cells.push(c);
        }
        let n = lib.cells.len();
        lib.cells.rotate_left(rot.index(n));
        lib
    })
}

// Both property tests draw from one fixed seed: the same libraries in every run, so a pass or a failure
// is reproducible (unseeded, each run drew new ones). The limits are counts (`cases`; proptest's time
// limits, timeout and max_shrink_time, stay off as by default). The seed is "evalflop" in ASCII.
const RNG_SEED: prop::test_runner::RngSeed = prop::test_runner::RngSeed::Fixed(0x6576_616c_666c_6f70);

proptest! {
    #![proptest_config(ProptestConfig { cases: 300, rng_seed: RNG_SEED, ..ProptestConfig::default() })]

    #[test]
    fn random_libraries_read_back_equal(lib in arb_library()) {
        let a = assert_round_trip(&lib);
        prop_assert_eq!(a, gds::write_library(&lib));
    }

    #[test]
    fn real8_matches_gds21_decoder(v in prop_oneof![-1e6f64..1e6, 1e-12f64..1e-6, Just(0.0), Just(90.0), Just(1e-3), Just(1e-9)]) {
        let b = gds::real8(v);
        let d = gds21::GdsFloat64::decode(u64::from_be_bytes(b));
        prop_assert!((d - v).abs() <= v.abs() * 1e-15, "{} -> {}", v, d);
        prop_assert!((gds::real8_decode(b) - v).abs() <= v.abs() * 1e-15);
    }
}

// ---------------------------------------------------------------- our own reader

fn same_as_model(lib: &Library, back: &Library) {
    assert_eq!(back.name, lib.name);
    let mut want = common::expected(lib);
    let mut have = common::expected(back);
    want.sort_by(|a, b| a.0.cmp(&b.0));
    have.sort_by(|a, b| a.0.cmp(&b.0));
    assert_eq!(have, want);
}

#[test]
fn own_reader_reads_the_sample() {
    let lib = sample();
    let back = gds::read_library(&gds::write_library(&lib)).unwrap();
    same_as_model(&lib, &back);
    // Rectangles come back as rectangles, with the layer named by its numbers.
    let leaf = back.cell("leaf").unwrap();
    assert_eq!(leaf.rects_on(&Layer::new("8/0", 8, 0)).collect::<Vec<_>>(), vec![Rect::new(0, 0, 480, 3780)]);
    assert!(matches!(leaf.shapes[2].1, Shape::Polygon(_)));
    // Writing what we read gives the same bytes (layer names are not in the stream).
    assert_eq!(gds::write_library(&back), gds::write_library(&lib));
}

// The kit lookup: without $PDK_ROOT or the kit file the test fails saying so (it never skips).
mod need;

#[test]
fn own_reader_reads_the_kit_cells() {
    let path = need::kit_file("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds");
    let lib = gds::read_file(&path).unwrap();
    let inv = lib.cell("sg13g2_inv_1").expect("kit inverter");
    let outline: Vec<_> = inv.rects_on(&Layer::new("189/4", 189, 4)).collect();
    assert_eq!(outline, vec![Rect::new(0, 0, 1440, 3780)]);
    assert!(inv.labels.iter().any(|l| l.text == "Y"));
    // Cross-check element counts with gds21.
    let g = gds21::GdsLibrary::load(&path).unwrap();
    for s in &g.structs {
        let c = lib.cell(&s.name).unwrap();
        let n = s.elems.iter().filter(|e| !matches!(e, gds21::GdsElement::GdsBox(_) | gds21::GdsElement::GdsNode(_))).count();
        assert_eq!(c.shapes.len() + c.labels.len() + c.instances.len(), n, "{}", s.name);
    }
}

proptest! {
    #![proptest_config(ProptestConfig { cases: 200, rng_seed: RNG_SEED, ..ProptestConfig::default() })]
    #[test]
    fn own_reader_reads_random_libraries(lib in arb_library()) {
        let bytes = gds::write_library(&lib);
        let back = gds::read_library(&bytes).unwrap();
        same_as_model(&lib, &back);
        prop_assert_eq!(gds::write_library(&back), bytes);
    }
}
