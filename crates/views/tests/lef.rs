//! LEF writer, reader, layout-to-LEF and the LEF-vs-layout check.

use geom::{Cell, Path, PathEnd, Point, Rect, Shape};
use views::layers::*;
use views::{
    check_lef_against_gds, lef_from_cell, layer, read_lef, um, write_lef, Direction, LefMacro, LefPin, PinSpec, PinUse,
};

/// A 3-site inverter-like cell: rails with pin shapes, A and Y pins on tracks, internal Metal1,
/// one Metal2 strap, prBoundary.
fn toy() -> Cell {
    let mut c = Cell::new("evf_toy_1");
    let (m1, pin, txt) = (layer(METAL1), layer(METAL1_PIN), layer(METAL1_TEXT));
    c.rect(&layer(PR_BOUNDARY), Rect::new(0, 0, 1440, 3780));
    // Rails: drawing and pin shapes.
    c.rect(&m1, Rect::new(0, -220, 1440, 220));
    c.rect(&pin, Rect::new(0, -220, 1440, 220));
    c.label(&txt, "VSS", Point::new(720, 0));
    c.rect(&m1, Rect::new(0, 3560, 1440, 4000));
    c.rect(&pin, Rect::new(0, 3560, 1440, 4000));
    c.label(&txt, "VDD", Point::new(720, 3780));
    // A on the track x = 480: Metal1 wider than its pin shape.
    c.rect(&m1, Rect::new(350, 1300, 610, 2100));
    c.rect(&pin, Rect::new(355, 1400, 605, 2000));
    c.label(&txt, "A", Point::new(480, 1700));
    // Y on x = 960, made of two touching pin rectangles (an L), one label.
    c.rect(&m1, Rect::new(830, 600, 1090, 3100));
    c.rect(&m1, Rect::new(830, 600, 1300, 860));
    c.rect(&pin, Rect::new(830, 600, 1090, 3100));
    c.rect(&pin, Rect::new(1090, 600, 1300, 860));
    c.label(&txt, "Y", Point::new(960, 2000));
    // Internal Metal1 wire (OBS) and a Metal2 path (OBS by bounding box).
    c.rect(&m1, Rect::new(100, 500, 300, 1200));
    c.shapes.push((
        layer(METAL2),
        Shape::Path(Path { points: vec![Point::new(200, 800), Point::new(1200, 800)], width: 200, end: PathEnd::HalfWidth }),
    ));
    c
}

fn specs() -> Vec<PinSpec> {
    vec![
        PinSpec::new("A", Direction::Input, PinUse::Signal),
        PinSpec::new("Y", Direction::Output, PinUse::Signal),
        PinSpec::new("VDD", Direction::Inout, PinUse::Power),
        PinSpec::new("VSS", Direction::Inout, PinUse::Ground),
    ]
}

fn toy_lef() -> (LefMacro, String) {
    let m = lef_from_cell(&toy(), "CoreSite", &specs()).expect("toy cell makes a LEF macro");
    let text = write_lef(std::slice::from_ref(&m));
    (m, text)
}

#[test]
fn um_formatting() {
    assert_eq!(um(0), "0.000");
    assert_eq!(um(3780), "3.780");
    assert_eq!(um(-220), "-0.220");
    assert_eq!(um(-5), "-0.005");
    assert_eq!(um(12345), "12.345");
    for v in [-100_001, -1, 0, 1, 999, 1000, 123_456_789] {
        assert_eq!(views::parse_um(&um(v)).unwrap(), v);
    }
    assert_eq!(views::parse_um("4").unwrap(), 4000);
    assert_eq!(views::parse_um("0.48").unwrap(), 480);
    assert_eq!(views::parse_um("-.5").unwrap(), -500);
    assert!(views::parse_um("0.0005").is_err());
    assert!(views::parse_um("abc").is_err());
}

#[test]
fn macro_from_cell() {
    let (m, _) = toy_lef();
    assert_eq!((m.width_nm, m.height_nm), (1440, 3780));
    let names: Vec<_> = m.pins.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(names, ["A", "Y", "VDD", "VSS"]);
    let a = &m.pins[0];
    assert_eq!(a.rects, vec![("Metal1".to_string(), Rect::new(355, 1400, 605, 2000))]);
    assert!(!a.abutment);
    assert_eq!(m.pins[1].rects.len(), 2);
    assert!(m.pins[2].abutment && m.pins[3].abutment);
    assert_eq!(m.pins[3].use_, PinUse::Ground);
    // OBS: Metal1 outside the pin shapes (A's margin ring, the internal wire), and the Metal2 path box.
    let pins: Vec<Rect> = m.pins.iter().flat_map(|p| p.rects.iter().map(|x| x.1)).collect();
    let m1_obs: Vec<Rect> = m.obs.iter().filter(|o| o.0 == "Metal1").map(|o| o.1).collect();
    for o in &m1_obs {
        for p in &pins {
            assert!(!o.overlaps(p), "OBS {o:?} overlaps pin {p:?}");
        }
    }
    let area: i64 = m1_obs.iter().map(|r| r.width() * r.height()).sum();
    assert_eq!(area, 260 * 800 - 250 * 600 + 200 * 700);
    assert!(m.obs.contains(&("Metal2".to_string(), Rect::new(100, 700, 1300, 900))));
}

#[test]
fn lef_text_style() {
    let (_, text) = toy_lef();
    assert!(text.starts_with("# evalflop"));
    for needle in [
        "VERSION 5.8 ;\n",
        "BUSBITCHARS \"[]\" ;\n",
        "DIVIDERCHAR \"/\" ;\n",
        "UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n",
        "MACRO evf_toy_1\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  FOREIGN evf_toy_1 0 0 ;\n  SIZE 1.440 BY 3.780 ;\n  SYMMETRY X Y ;\n  SITE CoreSite ;\n",
        "  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER Metal1 ;\n        RECT 0.355 1.400 0.605 2.000 ;\n    END\n  END A\n",
        "  PIN VDD\n    DIRECTION INOUT ;\n    USE POWER ;\n    SHAPE ABUTMENT ;\n",
        "        RECT 0.000 -0.220 1.440 0.220 ;\n",
        "  OBS\n    LAYER Metal1 ;\n",
        "END evf_toy_1\n",
        "END LIBRARY\n",
    ] {
        assert!(text.contains(needle), "missing {needle:?} in\n{text}");
    }
    // Deterministic.
    assert_eq!(text, toy_lef().1);
}

#[test]
fn reader_round_trips_writer() {
    let (m, text) = toy_lef();
    let mut other = m.clone();
    other.name = "evf_other_2".into();
    other.width_nm = 4800;
    other.pins[0].use_ = PinUse::Clock;
    other.pins[0].name = "CK".into();
    let both = write_lef(&[m.clone(), other.clone()]);
    assert_eq!(read_lef(&text).unwrap(), vec![m.clone()]);
    assert_eq!(read_lef(&both).unwrap(), vec![m, other]);
}

#[test]
fn reader_round_trips_random_macros() {
    let mut s: u64 = 0xDEAD_BEEF;
    let mut rnd = |n: i64| {
        s ^= s << 13;
        s ^= s >> 7;
        s ^= s << 17;
        (s % n as u64) as i64
    };
    for k in 0..200 {
        let mut pins = Vec::new();
        for p in 0..rnd(6) {
            let rects = (0..1 + rnd(4))
                .map(|_| {
                    let l = ["Metal1", "Metal2", "Via1"][rnd(3) as usize].to_string();
                    (l, Rect::new(rnd(20000) - 10000, rnd(20000) - 10000, rnd(20000) - 10000, rnd(20000) - 10000))
                })
                .collect();
            pins.push(LefPin {
                name: format!("P{p}"),
                direction: [Direction::Input, Direction::Output, Direction::Inout][rnd(3) as usize],
                use_: [PinUse::Signal, PinUse::Clock, PinUse::Power, PinUse::Ground][rnd(4) as usize],
                abutment: rnd(2) == 1,
                rects,
            });
        }
        // Rects of one layer are grouped when written, so generate OBS already grouped.
        let mut obs: Vec<(String, Rect)> = (0..rnd(5)).map(|_| ("Metal1".to_string(), Rect::new(rnd(9999), rnd(9999), rnd(9999), rnd(9999)))).collect();
        obs.extend((0..rnd(3)).map(|_| ("Metal2".to_string(), Rect::new(rnd(9999), rnd(9999), rnd(9999), rnd(9999)))));
        for p in &mut pins {
            p.rects.sort_by(|a, b| a.0.cmp(&b.0));
        }
        let m = LefMacro { name: format!("m{k}"), width_nm: 480 * (1 + rnd(40)), height_nm: 3780, site: "CoreSite".into(), pins, obs };
        let text = write_lef(std::slice::from_ref(&m));
        let back = read_lef(&text).unwrap();
        // Grouping by layer keeps first-appearance order, so a sorted-by-layer list comes back equal.
        assert_eq!(back, vec![m]);
    }
}

// The kit lookup of the gds tests (one definition): without $PDK_ROOT or the kit LEF the test
// fails saying so (it never skips).
#[path = "../../gds/tests/need/mod.rs"]
mod need;

#[test]
fn reader_reads_the_kit_lef() {
    let path = need::kit_file("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let ms = read_lef(&text).expect("kit LEF parses");
    assert!(ms.len() > 50);
    let inv = ms.iter().find(|m| m.name == "sg13g2_inv_1").unwrap();
    assert_eq!((inv.width_nm, inv.height_nm, inv.site.as_str()), (1440, 3780, "CoreSite"));
    let y = inv.pins.iter().find(|p| p.name == "Y").unwrap();
    assert_eq!(y.direction, Direction::Output);
    assert_eq!(y.rects, vec![("Metal1".to_string(), Rect::new(855, 610, 1085, 3175))]);
    let vdd = inv.pins.iter().find(|p| p.name == "VDD").unwrap();
    assert!(vdd.abutment && vdd.use_ == PinUse::Power);
    let dff = ms.iter().find(|m| m.name == "sg13g2_dfrbpq_1").unwrap();
    assert_eq!(dff.width_nm, 27 * 480);
    assert!(!dff.obs.is_empty());
}

// ------------------------------------------------------------------ the LEF-vs-layout check

#[test]
fn check_accepts_the_generated_lef() {
    let (_, text) = toy_lef();
    let errs = check_lef_against_gds(&text, &[toy()]);
    assert!(errs.is_empty(), "{errs:#?}");
}

#[test]
fn check_catches_a_moved_pin() {
    let (_, text) = toy_lef();
    assert!(text.contains("RECT 0.355 1.400 0.605 2.000 ;"));
    // A moved one routing track (0.48 um) to the right: it now lies on Y's track.
    let moved = text.replace("RECT 0.355 1.400 0.605 2.000 ;", "RECT 0.835 1.400 1.085 2.000 ;");
    assert_ne!(moved, text);
    let errs = check_lef_against_gds(&moved, &[toy()]);
    assert!(errs.iter().any(|e| e.contains("pin A rectangle 0.835 1.400 1.085 2.000 is not on the Metal1.pin shapes labelled A")), "{errs:#?}");
    // Moved by one grid step only: still caught.
    let nudged = text.replace("RECT 0.355 1.400 0.605 2.000 ;", "RECT 0.355 1.395 0.605 1.995 ;");
    assert!(!check_lef_against_gds(&nudged, &[toy()]).is_empty());
    // Grown past its pin shape, though still on Metal1 drawing: caught.
    let grown = text.replace("RECT 0.355 1.400 0.605 2.000 ;", "RECT 0.355 1.300 0.605 2.000 ;");
    let errs = check_lef_against_gds(&grown, &[toy()]);
    assert_eq!(errs.len(), 1, "{errs:#?}");
}

#[test]
fn check_catches_pins_swapped_in_the_layout() {
    let (_, text) = toy_lef();
    let mut c = toy();
    for l in &mut c.labels {
        l.text = match l.text.as_str() {
            "A" => "Y".into(),
            "Y" => "A".into(),
            t => t.into(),
        };
    }
    let errs = check_lef_against_gds(&text, &[c]);
    assert!(errs.iter().any(|e| e.contains("pin A rectangle")) && errs.iter().any(|e| e.contains("pin Y rectangle")), "{errs:#?}");
}

#[test]
fn check_catches_pin_shape_off_metal1() {
    let (_, text) = toy_lef();
    let mut c = toy();
    // Drop the Metal1 drawing under A: the pin shape (and so the LEF rectangle) hangs in the air.
    c.shapes.retain(|(l, s)| !(l.key() == METAL1 && *s == Shape::Rect(Rect::new(350, 1300, 610, 2100))));
    let errs = check_lef_against_gds(&text, &[c]);
    assert!(errs.iter().any(|e| e.contains("pin A rectangle 0.355 1.400 0.605 2.000 is not on Metal1 drawing")), "{errs:#?}");
}

#[test]
fn check_catches_size_missing_pins_and_cells() {
    let (m, text) = toy_lef();
    let wide = text.replace("SIZE 1.440 BY 3.780", "SIZE 1.920 BY 3.780");
    assert!(check_lef_against_gds(&wide, &[toy()]).iter().any(|e| e.contains("SIZE")));
    let mut fewer = m.clone();
    fewer.pins.retain(|p| p.name != "Y");
    let errs = check_lef_against_gds(&write_lef(&[fewer]), &[toy()]);
    assert!(errs.iter().any(|e| e.contains("GDS pin Y is missing from the LEF")), "{errs:#?}");
    let mut extra = m.clone();
    extra.pins.push(LefPin { name: "QN".into(), direction: Direction::Output, use_: PinUse::Signal, abutment: false, rects: vec![("Metal1".into(), Rect::new(0, 0, 10, 10))] });
    let errs = check_lef_against_gds(&write_lef(&[extra]), &[toy()]);
    assert!(errs.iter().any(|e| e.contains("pin QN has no labelled Metal1.pin shape")), "{errs:#?}");
    let errs = check_lef_against_gds(&text, &[]);
    assert!(errs.iter().any(|e| e.contains("no such cell")));
    assert!(!check_lef_against_gds("MACRO x\n SIZE 1 BY", &[toy()]).is_empty());
    assert!(!check_lef_against_gds("", &[toy()]).is_empty());
}

#[test]
fn from_cell_refuses_bad_labels() {
    let mut c = toy();
    c.label(&layer(METAL1_TEXT), "D", Point::new(5000, 5000));
    let e = lef_from_cell(&c, "CoreSite", &specs()).unwrap_err();
    assert!(e.iter().any(|m| m.contains("label D")), "{e:?}");
    let mut c = toy();
    c.label(&layer(METAL1_TEXT), "Q", Point::new(1200, 700)); // on Y's L-shaped pin
    let e = lef_from_cell(&c, "CoreSite", &specs()).unwrap_err();
    assert!(e.iter().any(|m| m.contains("carries labels")), "{e:?}");
    let mut c = toy();
    c.rect(&layer(METAL1_PIN), Rect::new(100, 2500, 300, 2700));
    assert!(lef_from_cell(&c, "CoreSite", &specs()).is_err());
    let mut short = specs();
    short.pop();
    assert!(lef_from_cell(&toy(), "CoreSite", &short).unwrap_err().iter().any(|m| m.contains("VSS")));
}

#[test]
fn check_runs_on_the_written_gds() {
    // The make-test check reads the GDS file, not the in-memory model.
    let mut lib = geom::Library::new("evalflop");
    lib.cells.push(toy());
    let back = gds::read_library(&gds::write_library(&lib)).unwrap();
    let (_, text) = toy_lef();
    assert!(check_lef_against_gds(&text, &back.cells).is_empty());
    let moved = text.replace("RECT 0.355 1.400 0.605 2.000 ;", "RECT 0.835 1.400 1.085 2.000 ;");
    // Off A's shape, and A's shape left out of its port: two problems.
    assert_eq!(check_lef_against_gds(&moved, &back.cells).len(), 2);
}

/// A's port rectangle (0.355 1.400 0.605 2.000) with its edges moved by the given nm.
fn a_port(text: &str, dx0: i64, dy0: i64, dx1: i64, dy1: i64) -> String {
    let r = format!("RECT {} {} {} {} ;", um(355 + dx0), um(1400 + dy0), um(605 + dx1), um(2000 + dy1));
    let t = text.replace("RECT 0.355 1.400 0.605 2.000 ;", &r);
    assert!(t.contains(&r));
    t
}

#[test]
fn check_wants_the_pin_shape_exactly() {
    let (_, text) = toy_lef();
    // One grid step (5 nm) in each direction: caught, naming cell and pin; by 0 nm: passes.
    for (dx, dy) in [(-5, 0), (5, 0), (0, 5), (0, -5)] {
        let errs = check_lef_against_gds(&a_port(&text, dx, dy, dx, dy), &[toy()]);
        assert!(errs.iter().any(|e| e.starts_with("evf_toy_1: pin A ")), "moved {dx},{dy}: {errs:#?}");
        assert!(errs.iter().any(|e| e.contains("not in the LEF port")), "moved {dx},{dy}: {errs:#?}");
    }
    assert!(check_lef_against_gds(&a_port(&text, 0, 0, 0, 0), &[toy()]).is_empty());
    // Shrunk: each edge pulled in by 5 nm, still inside the shape, is caught; pulled in by 0 passes.
    for (dx0, dy0, dx1, dy1) in [(5, 0, 0, 0), (0, 5, 0, 0), (0, 0, -5, 0), (0, 0, 0, -5)] {
        let errs = check_lef_against_gds(&a_port(&text, dx0, dy0, dx1, dy1), &[toy()]);
        assert_eq!(errs.len(), 1, "{errs:#?}");
        assert!(errs[0].starts_with("evf_toy_1: pin A Metal1.pin shape labelled A not in the LEF port"), "{errs:#?}");
    }
    // Y's L made of two rectangles: the port may split it differently, but must cover it all.
    let split = text.replace("RECT 1.090 0.600 1.300 0.860 ;", "RECT 1.090 0.600 1.200 0.860 ;\n        RECT 1.200 0.600 1.300 0.860 ;");
    assert_ne!(split, text);
    assert!(check_lef_against_gds(&split, &[toy()]).is_empty());
    let short = text.replace("RECT 1.090 0.600 1.300 0.860 ;", "RECT 1.090 0.600 1.295 0.860 ;");
    assert_ne!(short, text);
    assert!(check_lef_against_gds(&short, &[toy()]).iter().any(|e| e.contains("pin Y Metal1.pin shape labelled Y not in the LEF port: 1.295 0.600 1.300 0.860")));
}

#[test]
fn check_wants_the_metal2_pin_shape_too() {
    let mut c = toy();
    c.rect(&layer(METAL2), Rect::new(300, 1500, 1000, 1700));
    c.rect(&layer(METAL2_PIN), Rect::new(300, 1500, 1000, 1700));
    c.label(&layer(METAL2_TEXT), "A", Point::new(400, 1600));
    let m = lef_from_cell(&c, "CoreSite", &specs()).unwrap();
    let text = write_lef(std::slice::from_ref(&m));
    assert!(check_lef_against_gds(&text, std::slice::from_ref(&c)).is_empty());
    // The Metal2 port left out of the LEF: the router would not know it.
    let mut no_m2 = m.clone();
    no_m2.pins[0].rects.retain(|(l, _)| l == "Metal1");
    let errs = check_lef_against_gds(&write_lef(&[no_m2]), std::slice::from_ref(&c));
    assert!(errs.iter().any(|e| e.contains("pin A Metal2.pin shape labelled A not in the LEF port")), "{errs:#?}");
}

#[test]
fn reader_refuses_a_cut_lef() {
    let (_, text) = toy_lef();
    assert!(read_lef(&text).is_ok());
    // Cut after a whole macro (END LIBRARY gone) and cut inside one: both errors naming a line.
    let at_macro = &text[..text.find("END LIBRARY").unwrap()];
    let e = read_lef(at_macro).unwrap_err();
    assert!(e.starts_with("line ") && e.contains("without END LIBRARY"), "{e}");
    let mid = &text[..text.len() / 2];
    let e = read_lef(mid).unwrap_err();
    assert!(e.starts_with("line "), "{e}");
    assert!(read_lef("").is_err());
}
