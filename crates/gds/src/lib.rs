//! evalflop gds: our own GDSII stream writer for the `geom` layout model.
//!
//! Every record is written by this crate (no GDS library at run time). The output is deterministic:
//! the same model gives byte-identical files, because all timestamps are the fixed [`TIMESTAMP`].
//!
//! Units: one database unit is 1 nm (1e-9 m), the user unit is 1 um (a database unit is 1e-3 user
//! units), so geom's integer nanometres are written unchanged.
//!
//! Mapping of the model:
//! - `Shape::Rect` and `Shape::Polygon` -> BOUNDARY (closed: the first point is repeated at the end);
//! - `Shape::Path` -> PATH with PATHTYPE (Flush = 0, HalfWidth = 2) and WIDTH;
//! - `Label` -> TEXT with LAYER, TEXTTYPE (the layer's datatype), XY, STRING (no PRESENTATION/STRANS);
//! - `Instance` -> SREF, or AREF with COLROW and the three XY points of the spec (origin,
//!   origin + cols * col_pitch, origin + rows * row_pitch); STRANS/ANGLE from `Orient::gds()`, both left
//!   out for R0.
//!
//! Structures are written so that a referenced cell comes before every cell that references it
//! (depth-first post-order over the library's own order, which keeps the output deterministic).

use std::collections::HashMap;
use std::fmt;
use std::path::Path as FsPath;

use geom::{Cell, Instance, Library, Nm, Orient, PathEnd, Point, Shape};

/// Fixed modification/access time written in BGNLIB and BGNSTR: 2025-01-01 00:00:00
/// (year, month, day, hour, minute, second as GDS stores them).
pub const TIMESTAMP: [i16; 6] = [2025, 1, 1, 0, 0, 0];
/// GDSII stream version written in HEADER.
pub const VERSION: i16 = 600;
/// Size of a database unit in user units (user unit = 1 um).
pub const DB_IN_USER: f64 = 1e-3;
/// Size of a database unit in metres (1 nm).
pub const DB_IN_METRES: f64 = 1e-9;

/// Largest number of points one XY record can hold ((65535 - 4) / 8).
const MAX_XY_POINTS: usize = 8191;

/// Record types (high byte) with their data types (low byte).
mod rec {
    pub const HEADER: u16 = 0x0002;
    pub const BGNLIB: u16 = 0x0102;
    pub const LIBNAME: u16 = 0x0206;
    pub const UNITS: u16 = 0x0305;
    pub const ENDLIB: u16 = 0x0400;
    pub const BGNSTR: u16 = 0x0502;
    pub const STRNAME: u16 = 0x0606;
    pub const ENDSTR: u16 = 0x0700;
    pub const BOUNDARY: u16 = 0x0800;
    pub const PATH: u16 = 0x0900;
    pub const SREF: u16 = 0x0A00;
    pub const AREF: u16 = 0x0B00;
    pub const TEXT: u16 = 0x0C00;
    pub const LAYER: u16 = 0x0D02;
    pub const DATATYPE: u16 = 0x0E02;
    pub const WIDTH: u16 = 0x0F03;
    pub const XY: u16 = 0x1003;
    pub const ENDEL: u16 = 0x1100;
    pub const SNAME: u16 = 0x1206;
    pub const COLROW: u16 = 0x1302;
    pub const TEXTTYPE: u16 = 0x1602;
    pub const STRING: u16 = 0x1906;
    pub const STRANS: u16 = 0x1A01;
    pub const ANGLE: u16 = 0x1C05;
    pub const PATHTYPE: u16 = 0x2102;
}

/// Why a model cannot be written as GDSII.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum GdsError {
    /// A coordinate or width does not fit GDS's 32-bit integers.
    CoordinateRange { cell: String, value: Nm },
    /// A polygon with fewer than 3 or more than 8190 vertices, or a path with fewer than 2 points.
    PointCount { cell: String, what: &'static str, count: usize },
    /// A path with a negative width.
    PathWidth { cell: String, width: Nm },
    /// An array with zero or more than 32767 columns or rows.
    ArraySize { cell: String, cols: u16, rows: u16 },
    /// A string (name or text) too long for one record, or empty.
    BadString { cell: String, text: String },
    /// Two cells with the same name.
    DuplicateCell(String),
    /// A cell references itself through its instances.
    Cycle(String),
}

impl fmt::Display for GdsError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            GdsError::CoordinateRange { cell, value } => {
                write!(f, "cell {cell}: value {value} nm does not fit a 32-bit GDS coordinate")
            }
            GdsError::PointCount { cell, what, count } => write!(f, "cell {cell}: {what} with {count} points"),
            GdsError::PathWidth { cell, width } => write!(f, "cell {cell}: path width {width} nm is negative"),
            GdsError::ArraySize { cell, cols, rows } => write!(f, "cell {cell}: array of {cols} x {rows}"),
            GdsError::BadString { cell, text } => write!(f, "cell {cell}: string {text:?} cannot be written"),
            GdsError::DuplicateCell(n) => write!(f, "two cells named {n}"),
            GdsError::Cycle(n) => write!(f, "cell {n} references itself"),
        }
    }
}

impl std::error::Error for GdsError {}

/// Encode a number as a GDSII eight-byte real: sign bit, 7-bit excess-64 base-16 exponent,
/// 56-bit mantissa m with value = m / 2^56 * 16^(exp - 64) and 1/16 <= m / 2^56 < 1.
/// Exact where the format can be (it has 3 more mantissa bits than an f64 at the best exponent);
/// otherwise rounded to nearest, ties to even. Values too small underflow to 0; too large saturate.
pub fn real8(v: f64) -> [u8; 8] {
    if v == 0.0 || !v.is_finite() && v.is_nan() {
        return [0; 8];
    }
    let sign: u64 = if v.is_sign_negative() { 1 << 63 } else { 0 };
    let a = v.abs();
    if a.is_infinite() {
        return (sign | 0x7FFF_FFFF_FFFF_FFFF).to_be_bytes();
    }
    // a = m53 * 2^e2 exactly.
    let bits = a.to_bits();
    let bexp = ((bits >> 52) & 0x7FF) as i64;
    let frac = bits & ((1u64 << 52) - 1);
    let (m53, e2) = if bexp == 0 { (frac, -1074i64) } else { (frac | (1u64 << 52), bexp - 1075) };
    let len = 64 - m53.leading_zeros() as i64; // bit length of m53
    // Want M * 2^(4(E-64) - 56) = m53 * 2^e2 with bit length of M in 53..=56.
    // s = e2 + 56 - 4(E-64); bitlen(M) = len + s.
    // Choose the largest E with len + s >= 53, i.e. s >= 53 - len.
    // 4(E-64) <= e2 + 56 - 53 + len  =>  E - 64 = floor((e2 + 3 + len) / 4)
    let mut e = (e2 + 3 + len).div_euclid(4);
    let s = e2 + 56 - 4 * e;
    let mut m: u64 = if s >= 0 {
        m53 << s
    } else {
        let sh = (-s) as u32;
        if sh >= 64 {
            0
        } else {
            let q = m53 >> sh;
            let rem = m53 & ((1u64 << sh) - 1);
            let half = 1u64 << (sh - 1);
            if rem > half || (rem == half && q & 1 == 1) {
                q + 1
            } else {
                q
            }
        }
    };
    if m >= 1u64 << 56 {
        m >>= 4; // exact: the low 4 bits are zero after rounding up to 2^56
        e += 1;
    }
    let biased = e + 64;
    if biased > 127 {
        return (sign | 0x7FFF_FFFF_FFFF_FFFF).to_be_bytes();
    }
    if biased < 0 {
        // Denormal in GDS terms: shift mantissa right; the format allows unnormalised mantissas.
        let sh = (-biased * 4) as u32;
        if sh >= 56 {
            return [0; 8];
        }
        m >>= sh;
        return (sign | m).to_be_bytes();
    }
    (sign | ((biased as u64) << 56) | m).to_be_bytes()
}

/// Decode a GDSII eight-byte real (used by the tests and by anyone reading our own files).
pub fn real8_decode(b: [u8; 8]) -> f64 {
    let v = u64::from_be_bytes(b);
    let neg = v >> 63 == 1;
    let e = ((v >> 56) & 0x7F) as i32 - 64;
    let m = (v & 0x00FF_FFFF_FFFF_FFFF) as f64 / 2f64.powi(56);
    let a = m * 16f64.powi(e);
    if neg {
        -a
    } else {
        a
    }
}

struct Writer {
    out: Vec<u8>,
}

impl Writer {
    fn header(&mut self, rt: u16, len: usize) {
        let total = len + 4;
        debug_assert!(total <= 0xFFFF && total % 2 == 0);
        self.out.extend_from_slice(&(total as u16).to_be_bytes());
        self.out.extend_from_slice(&rt.to_be_bytes());
    }
    fn empty(&mut self, rt: u16) {
        self.header(rt, 0);
    }
    fn i16s(&mut self, rt: u16, v: &[i16]) {
        self.header(rt, v.len() * 2);
        for x in v {
            self.out.extend_from_slice(&x.to_be_bytes());
        }
    }
    fn i32s(&mut self, rt: u16, v: &[i32]) {
        self.header(rt, v.len() * 4);
        for x in v {
            self.out.extend_from_slice(&x.to_be_bytes());
        }
    }
    fn reals(&mut self, rt: u16, v: &[f64]) {
        self.header(rt, v.len() * 8);
        for x in v {
            self.out.extend_from_slice(&real8(*x));
        }
    }
    fn bits(&mut self, rt: u16, v: u16) {
        self.header(rt, 2);
        self.out.extend_from_slice(&v.to_be_bytes());
    }
    /// ASCII string, padded with one NUL to an even length.
    fn string(&mut self, rt: u16, s: &str) {
        let n = s.len() + s.len() % 2;
        self.header(rt, n);
        self.out.extend_from_slice(s.as_bytes());
        if s.len() % 2 == 1 {
            self.out.push(0);
        }
    }
    fn xy(&mut self, pts: &[(i32, i32)]) {
        self.header(rec::XY, pts.len() * 8);
        for (x, y) in pts {
            self.out.extend_from_slice(&x.to_be_bytes());
            self.out.extend_from_slice(&y.to_be_bytes());
        }
    }
}

fn coord(cell: &str, v: Nm) -> Result<i32, GdsError> {
    i32::try_from(v).map_err(|_| GdsError::CoordinateRange { cell: cell.to_string(), value: v })
}

fn pt(cell: &str, p: Point) -> Result<(i32, i32), GdsError> {
    Ok((coord(cell, p.x)?, coord(cell, p.y)?))
}

fn check_string(cell: &str, s: &str) -> Result<(), GdsError> {
    // One record holds at most 65530 bytes of data; NUL would end the string early.
    if s.is_empty() || s.len() > 65530 || s.contains('\0') || !s.is_ascii() {
        return Err(GdsError::BadString { cell: cell.to_string(), text: s.to_string() });
    }
    Ok(())
}

/// Order cells so that every referenced cell (present in the library) precedes its users.
fn ordered(lib: &Library) -> Result<Vec<&Cell>, GdsError> {
    let mut index: HashMap<&str, usize> = HashMap::new();
    for (i, c) in lib.cells.iter().enumerate() {
        if index.insert(c.name.as_str(), i).is_some() {
            return Err(GdsError::DuplicateCell(c.name.clone()));
        }
    }
    // 0 = unvisited, 1 = on stack, 2 = done
    let mut state = vec![0u8; lib.cells.len()];
    let mut out = Vec::with_capacity(lib.cells.len());
    fn visit<'a>(
        i: usize,
        lib: &'a Library,
        index: &HashMap<&str, usize>,
        state: &mut Vec<u8>,
        out: &mut Vec<&'a Cell>,
    ) -> Result<(), GdsError> {
        match state[i] {
            2 => return Ok(()),
            1 => return Err(GdsError::Cycle(lib.cells[i].name.clone())),
            _ => {}
        }
        state[i] = 1;
        for inst in &lib.cells[i].instances {
            if let Some(&j) = index.get(inst.cell.as_str()) {
                visit(j, lib, index, state, out)?;
            }
        }
        state[i] = 2;
        out.push(&lib.cells[i]);
        Ok(())
    }
    for i in 0..lib.cells.len() {
        visit(i, lib, &index, &mut state, &mut out)?;
    }
    Ok(out)
}

fn write_strans(w: &mut Writer, o: Orient) {
    let (reflect, angle) = o.gds();
    if !reflect && angle == 0 {
        return;
    }
    w.bits(rec::STRANS, if reflect { 0x8000 } else { 0 });
    if angle != 0 {
        w.reals(rec::ANGLE, &[angle as f64]);
    }
}

fn write_instance(w: &mut Writer, cell: &str, inst: &Instance) -> Result<(), GdsError> {
    check_string(cell, &inst.cell)?;
    let origin = pt(cell, inst.at)?;
    match &inst.array {
        None => {
            w.empty(rec::SREF);
            w.string(rec::SNAME, &inst.cell);
            write_strans(w, inst.orient);
            w.xy(&[origin]);
        }
        Some(a) => {
            if a.cols == 0 || a.rows == 0 || a.cols > 32767 || a.rows > 32767 {
                return Err(GdsError::ArraySize { cell: cell.to_string(), cols: a.cols, rows: a.rows });
            }
            let c = a.cols as Nm;
            let r = a.rows as Nm;
            let pcol = Point::new(inst.at.x + c * a.col_pitch.x, inst.at.y + c * a.col_pitch.y);
            let prow = Point::new(inst.at.x + r * a.row_pitch.x, inst.at.y + r * a.row_pitch.y);
            let pcol = pt(cell, pcol)?;
            let prow = pt(cell, prow)?;
            w.empty(rec::AREF);
            w.string(rec::SNAME, &inst.cell);
            write_strans(w, inst.orient);
            w.i16s(rec::COLROW, &[a.cols as i16, a.rows as i16]);
            w.xy(&[origin, pcol, prow]);
        }
    }
    w.empty(rec::ENDEL);
    Ok(())
}

fn write_cell(w: &mut Writer, cell: &Cell) -> Result<(), GdsError> {
    let name = cell.name.as_str();
    check_string(name, name)?;
    let mut stamp = [0i16; 12];
    stamp[..6].copy_from_slice(&TIMESTAMP);
    stamp[6..].copy_from_slice(&TIMESTAMP);
    w.i16s(rec::BGNSTR, &stamp);
    w.string(rec::STRNAME, name);
    for (layer, shape) in &cell.shapes {
        match shape {
            Shape::Rect(r) => {
                let pts: Vec<(i32, i32)> = r
                    .corners()
                    .iter()
                    .chain(std::iter::once(&r.corners()[0]))
                    .map(|p| pt(name, *p))
                    .collect::<Result<_, _>>()?;
                w.empty(rec::BOUNDARY);
                w.i16s(rec::LAYER, &[layer.gds_layer]);
                w.i16s(rec::DATATYPE, &[layer.gds_datatype]);
                w.xy(&pts);
            }
            Shape::Polygon(p) => {
                let n = p.points.len();
                if n < 3 || n + 1 > MAX_XY_POINTS {
                    return Err(GdsError::PointCount { cell: name.to_string(), what: "polygon", count: n });
                }
                let mut pts: Vec<(i32, i32)> = p.points.iter().map(|q| pt(name, *q)).collect::<Result<_, _>>()?;
                pts.push(pts[0]);
                w.empty(rec::BOUNDARY);
                w.i16s(rec::LAYER, &[layer.gds_layer]);
                w.i16s(rec::DATATYPE, &[layer.gds_datatype]);
                w.xy(&pts);
            }
            Shape::Path(p) => {
                let n = p.points.len();
                if !(2..=MAX_XY_POINTS).contains(&n) {
                    return Err(GdsError::PointCount { cell: name.to_string(), what: "path", count: n });
                }
                if p.width < 0 {
                    return Err(GdsError::PathWidth { cell: name.to_string(), width: p.width });
                }
                let width = coord(name, p.width)?;
                let pts: Vec<(i32, i32)> = p.points.iter().map(|q| pt(name, *q)).collect::<Result<_, _>>()?;
                w.empty(rec::PATH);
                w.i16s(rec::LAYER, &[layer.gds_layer]);
                w.i16s(rec::DATATYPE, &[layer.gds_datatype]);
                w.i16s(
                    rec::PATHTYPE,
                    &[match p.end {
                        PathEnd::Flush => 0,
                        PathEnd::HalfWidth => 2,
                    }],
                );
                w.i32s(rec::WIDTH, &[width]);
                w.xy(&pts);
            }
        }
        w.empty(rec::ENDEL);
    }
    for l in &cell.labels {
        check_string(name, &l.text)?;
        let at = pt(name, l.at)?;
        w.empty(rec::TEXT);
        w.i16s(rec::LAYER, &[l.layer.gds_layer]);
        w.i16s(rec::TEXTTYPE, &[l.layer.gds_datatype]);
        w.xy(&[at]);
        w.string(rec::STRING, &l.text);
        w.empty(rec::ENDEL);
    }
    for inst in &cell.instances {
        write_instance(w, name, inst)?;
    }
    w.empty(rec::ENDSTR);
    Ok(())
}

/// The GDSII stream of a library, or why it cannot be written.
pub fn try_write_library(lib: &Library) -> Result<Vec<u8>, GdsError> {
    check_string(&lib.name, &lib.name)?;
    let cells = ordered(lib)?;
    let mut w = Writer { out: Vec::new() };
    w.i16s(rec::HEADER, &[VERSION]);
    let mut stamp = [0i16; 12];
    stamp[..6].copy_from_slice(&TIMESTAMP);
    stamp[6..].copy_from_slice(&TIMESTAMP);
    w.i16s(rec::BGNLIB, &stamp);
    w.string(rec::LIBNAME, &lib.name);
    w.reals(rec::UNITS, &[DB_IN_USER, DB_IN_METRES]);
    for c in cells {
        write_cell(&mut w, c)?;
    }
    w.empty(rec::ENDLIB);
    Ok(w.out)
}

/// The GDSII stream of a library. Panics when the model cannot be written (coordinates beyond
/// 32 bits, degenerate polygons or paths, duplicate cell names, reference cycles): see
/// [`try_write_library`] for the error instead.
pub fn write_library(lib: &Library) -> Vec<u8> {
    match try_write_library(lib) {
        Ok(b) => b,
        Err(e) => panic!("GDS write of library {}: {e}", lib.name),
    }
}

/// Write a library to a file (parent directories are created).
pub fn write_file(lib: &Library, path: impl AsRef<FsPath>) -> std::io::Result<()> {
    let bytes = try_write_library(lib).map_err(|e| std::io::Error::new(std::io::ErrorKind::InvalidData, e))?;
    if let Some(dir) = path.as_ref().parent() {
        if !dir.as_os_str().is_empty() {
            std::fs::create_dir_all(dir)?;
        }
    }
    std::fs::write(path, bytes)
}

// ------------------------------------------------------------------------------------- reader

/// Read a GDSII stream into the geom model: enough for our own files and for the kit's cell
/// libraries (BOUNDARY, PATH, TEXT, SREF, AREF; BOX, NODE and properties are skipped).
/// An axis-aligned 4-corner BOUNDARY becomes a `Shape::Rect`, any other a `Shape::Polygon`.
/// Layers are named "layer/datatype" (the stream has no names). The database unit must be 1 nm.
pub fn read_library(bytes: &[u8]) -> Result<Library, String> {
    use geom::{Array, Label, Layer, Path, Polygon, Rect};
    struct Rec<'a> {
        rt: u16,
        data: &'a [u8],
    }
    let mut recs = Vec::new();
    let mut i = 0;
    while i < bytes.len() {
        if i + 4 > bytes.len() {
            return Err(format!("truncated record header at byte {i}"));
        }
        let len = u16::from_be_bytes([bytes[i], bytes[i + 1]]) as usize;
        if len < 4 {
            return Err(format!("bad record length {len} at byte {i}"));
        }
        if i + len > bytes.len() {
            return Err(format!("record of {len} bytes at byte {i} runs past the end of the data ({} bytes): a cut file", bytes.len()));
        }
        let rt = u16::from_be_bytes([bytes[i + 2], bytes[i + 3]]);
        recs.push(Rec { rt, data: &bytes[i + 4..i + len] });
        i += len;
        if rt == rec::ENDLIB {
            break;
        }
    }
    let i16s = |d: &[u8]| -> Vec<i16> { d.chunks_exact(2).map(|c| i16::from_be_bytes([c[0], c[1]])).collect() };
    let i32s = |d: &[u8]| -> Vec<i32> { d.chunks_exact(4).map(|c| i32::from_be_bytes([c[0], c[1], c[2], c[3]])).collect() };
    let real = |d: &[u8]| -> f64 { real8_decode(d[..8].try_into().unwrap()) };
    let string = |d: &[u8]| -> String {
        let end = d.iter().position(|&b| b == 0).unwrap_or(d.len());
        String::from_utf8_lossy(&d[..end]).into_owned()
    };
    let points = |d: &[u8]| -> Vec<Point> {
        i32s(d).chunks_exact(2).map(|c| Point::new(c[0] as Nm, c[1] as Nm)).collect()
    };
    let mut lib = Library::new("");
    let mut cell: Option<Cell> = None;
    let mut k = 0;
    // Element state
    #[derive(Default)]
    struct El {
        kind: u16,
        layer: i16,
        dt: i16,
        pathtype: i16,
        width: i32,
        xy: Vec<Point>,
        sname: String,
        string: String,
        reflect: bool,
        angle: f64,
        mag: f64,
        colrow: (i16, i16),
    }
    let mut el: Option<El> = None;
    while k < recs.len() {
        let r = &recs[k];
        k += 1;
        let d = r.data;
        match r.rt {
            rec::HEADER | rec::BGNLIB => {}
            rec::LIBNAME => lib.name = string(d),
            rec::UNITS => {
                let db_m = real(&d[8..16]);
                if (db_m - 1e-9).abs() > 1e-15 {
                    return Err(format!("database unit {db_m} m, only 1 nm is supported"));
                }
            }
            rec::BGNSTR => cell = Some(Cell::new("")),
            rec::STRNAME => cell.as_mut().ok_or("STRNAME outside a structure")?.name = string(d),
            rec::ENDSTR => lib.cells.push(cell.take().ok_or("ENDSTR outside a structure")?),
            rec::BOUNDARY | rec::PATH | rec::SREF | rec::AREF | rec::TEXT | 0x2D00 /*BOX*/ | 0x1500 /*NODE*/ => {
                el = Some(El { kind: r.rt, mag: 1.0, ..Default::default() })
            }
            rec::LAYER => el.as_mut().ok_or("LAYER outside an element")?.layer = i16s(d)[0],
            rec::DATATYPE | rec::TEXTTYPE => el.as_mut().ok_or("DATATYPE outside an element")?.dt = i16s(d)[0],
            rec::PATHTYPE => el.as_mut().ok_or("PATHTYPE outside an element")?.pathtype = i16s(d)[0],
            rec::WIDTH => el.as_mut().ok_or("WIDTH outside an element")?.width = i32s(d)[0],
            rec::XY => el.as_mut().ok_or("XY outside an element")?.xy = points(d),
            rec::SNAME => el.as_mut().ok_or("SNAME outside an element")?.sname = string(d),
            rec::STRING => el.as_mut().ok_or("STRING outside an element")?.string = string(d),
            rec::STRANS => el.as_mut().ok_or("STRANS outside an element")?.reflect = d[0] & 0x80 != 0,
            rec::ANGLE => el.as_mut().ok_or("ANGLE outside an element")?.angle = real(d),
            0x1B05 /*MAG*/ => el.as_mut().ok_or("MAG outside an element")?.mag = real(d),
            rec::COLROW => {
                let v = i16s(d);
                el.as_mut().ok_or("COLROW outside an element")?.colrow = (v[0], v[1]);
            }
            rec::ENDEL => {
                let e = el.take().ok_or("ENDEL outside an element")?;
                let c = cell.as_mut().ok_or("element outside a structure")?;
                let layer = || Layer::new(&format!("{}/{}", e.layer, e.dt), e.layer, e.dt);
                let orient = || -> Result<Orient, String> {
                    if (e.mag - 1.0).abs() > 1e-12 {
                        return Err(format!("{}: reference to {} with magnification {}", c.name, e.sname, e.mag));
                    }
                    let a = e.angle.round();
                    if (e.angle - a).abs() > 1e-9 {
                        return Err(format!("{}: reference angle {}", c.name, e.angle));
                    }
                    Orient::from_gds(e.reflect, a as i32).ok_or(format!("{}: reference angle {}", c.name, e.angle))
                };
                match e.kind {
                    rec::BOUNDARY => {
                        let mut p = e.xy.clone();
                        if p.len() > 1 && p.first() == p.last() {
                            p.pop();
                        }
                        let is_rect = p.len() == 4 && {
                            let xs: std::collections::BTreeSet<_> = p.iter().map(|q| q.x).collect();
                            let ys: std::collections::BTreeSet<_> = p.iter().map(|q| q.y).collect();
                            xs.len() == 2
                                && ys.len() == 2
                                && (0..4).all(|j| {
                                    let (a, b) = (p[j], p[(j + 1) % 4]);
                                    (a.x == b.x) != (a.y == b.y)
                                })
                        };
                        let shape = if is_rect {
                            Shape::Rect(Rect::new(p[0].x, p[0].y, p[2].x, p[2].y))
                        } else {
                            Shape::Polygon(Polygon { points: p })
                        };
                        let l = layer();
                        c.shapes.push((l, shape));
                    }
                    rec::PATH => {
                        let end = match e.pathtype {
                            0 => PathEnd::Flush,
                            2 => PathEnd::HalfWidth,
                            t => return Err(format!("{}: PATH with PATHTYPE {t} is not supported", c.name)),
                        };
                        let l = layer();
                        c.shapes.push((l, Shape::Path(Path { points: e.xy.clone(), width: (e.width as Nm).abs(), end })));
                    }
                    rec::TEXT => {
                        let at = *e.xy.first().ok_or("TEXT without XY")?;
                        let l = layer();
                        c.labels.push(Label { layer: l, text: e.string.clone(), at });
                    }
                    rec::SREF => {
                        let o = orient()?;
                        let at = *e.xy.first().ok_or("SREF without XY")?;
                        c.instances.push(Instance { cell: e.sname.clone(), at, orient: o, array: None });
                    }
                    rec::AREF => {
                        let o = orient()?;
                        if e.xy.len() != 3 || e.colrow.0 <= 0 || e.colrow.1 <= 0 {
                            return Err(format!("{}: malformed AREF of {}", c.name, e.sname));
                        }
                        let (cols, rows) = (e.colrow.0 as Nm, e.colrow.1 as Nm);
                        let (p0, p1, p2) = (e.xy[0], e.xy[1], e.xy[2]);
                        let (dx1, dy1, dx2, dy2) = (p1.x - p0.x, p1.y - p0.y, p2.x - p0.x, p2.y - p0.y);
                        if dx1 % cols != 0 || dy1 % cols != 0 || dx2 % rows != 0 || dy2 % rows != 0 {
                            return Err(format!("{}: AREF of {} with a pitch off the 1 nm grid", c.name, e.sname));
                        }
                        c.instances.push(Instance {
                            cell: e.sname.clone(),
                            at: p0,
                            orient: o,
                            array: Some(Array {
                                cols: cols as u16,
                                rows: rows as u16,
                                col_pitch: Point::new(dx1 / cols, dy1 / cols),
                                row_pitch: Point::new(dx2 / rows, dy2 / rows),
                            }),
                        });
                    }
                    _ => {} // BOX, NODE
                }
            }
            rec::ENDLIB => return Ok(lib),
            _ => {} // PRESENTATION, ELFLAGS, PLEX, properties, generations, ...
        }
    }
    Err("stream ends without ENDLIB".to_string())
}

/// Read a GDSII file (see [`read_library`]).
pub fn read_file(path: impl AsRef<FsPath>) -> Result<Library, String> {
    let p = path.as_ref();
    let b = std::fs::read(p).map_err(|e| format!("{}: {e}", p.display()))?;
    read_library(&b).map_err(|e| format!("{}: {e}", p.display()))
}


#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn real8_known_values() {
        // 1.0 = 1/16 * 16^1
        assert_eq!(real8(1.0), [0x41, 0x10, 0, 0, 0, 0, 0, 0]);
        assert_eq!(real8(-1.0), [0xC1, 0x10, 0, 0, 0, 0, 0, 0]);
        assert_eq!(real8(0.0), [0; 8]);
        // 90 = 0x5A = 0.3515625 * 16^2
        assert_eq!(real8(90.0), [0x42, 0x5A, 0, 0, 0, 0, 0, 0]);
        assert_eq!(real8(180.0), [0x42, 0xB4, 0, 0, 0, 0, 0, 0]);
        assert_eq!(real8(270.0), [0x43, 0x10, 0xE0, 0, 0, 0, 0, 0]);
        // The two UNITS numbers as KLayout and other writers emit them.
        assert_eq!(real8(1e-3), [0x3E, 0x41, 0x89, 0x37, 0x4B, 0xC6, 0xA7, 0xF0]);
        assert_eq!(real8(1e-9), [0x39, 0x44, 0xB8, 0x2F, 0xA0, 0x9B, 0x5A, 0x54]);
    }

    #[test]
    fn real8_round_trips_f64() {
        let mut x: u64 = 0x9E37_79B9_7F4A_7C15;
        for _ in 0..20000 {
            x ^= x << 13;
            x ^= x >> 7;
            x ^= x << 17;
            let v = f64::from_bits(x);
            if !v.is_finite() || v.abs() > 1e70 || v.abs() < 1e-70 {
                continue;
            }
            let b = real8(v);
            let m = u64::from_be_bytes(b) & 0x00FF_FFFF_FFFF_FFFF;
            assert!(m >= 1 << 52, "normalised mantissa for {v}");
            // Exact: decode by integer arithmetic via f64 of the 56-bit mantissa times a power of two.
            let e = ((u64::from_be_bytes(b) >> 56) & 0x7F) as i32 - 64;
            let back = (m as f64) * 2f64.powi(4 * e - 56);
            let back = if b[0] & 0x80 != 0 { -back } else { back };
            assert_eq!(back, v, "real8 of {v:e}");
        }
    }
}
