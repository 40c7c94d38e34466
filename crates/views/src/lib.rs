//! evalflop views: the abstract views of our cells.
//!
//! - [`write_lef`]: cell LEF in the style of the kit's `sg13g2_stdcell.lef` (MACRO, CLASS CORE,
//!   ORIGIN, FOREIGN, SIZE, SYMMETRY, SITE, PIN blocks with DIRECTION/USE/PORT, OBS), plus
//!   `UNITS DATABASE MICRONS 1000` as in the kit's tech LEF. Numbers in um with 3 decimals.
//! - [`lef_from_cell`]: a [`LefMacro`] from a layout cell: pins from Metal1.pin (8/2) shapes named by
//!   the Metal1 text (8/25) labels inside them; OBS from the rest of Metal1 (8/0), and Via1/Metal2.
//! - [`read_lef`]: reads back the LEF we write (macros, size, pins with direction/use/rects, OBS).
//! - [`check_lef_against_gds`]: every LEF pin's port must equal that pin's labelled pin shapes
//!   (Metal1.pin, Metal2.pin) exactly and lie on drawing in the layout; sizes must equal the prBoundary.

pub mod region;

use geom::{Cell, Layer, Nm, Rect, Shape};
use std::collections::BTreeMap;
use std::fmt::Write as _;

/// GDS layer/datatype pairs that the LEF views read (names as in the kit).
pub mod layers {
    pub const METAL1: (i16, i16) = (8, 0);
    pub const METAL1_PIN: (i16, i16) = (8, 2);
    pub const METAL1_TEXT: (i16, i16) = (8, 25);
    pub const VIA1: (i16, i16) = (19, 0);
    pub const METAL2: (i16, i16) = (10, 0);
    pub const METAL2_PIN: (i16, i16) = (10, 2);
    pub const METAL2_TEXT: (i16, i16) = (10, 25);
    pub const PR_BOUNDARY: (i16, i16) = (189, 4);
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

impl Direction {
    pub fn lef(&self) -> &'static str {
        match self {
            Direction::Input => "INPUT",
            Direction::Output => "OUTPUT",
            Direction::Inout => "INOUT",
        }
    }
    fn parse(s: &str) -> Option<Self> {
        Some(match s {
            "INPUT" => Direction::Input,
            "OUTPUT" => Direction::Output,
            "INOUT" => Direction::Inout,
            _ => return None,
        })
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Clock,
    Power,
    Ground,
}

impl PinUse {
    pub fn lef(&self) -> &'static str {
        match self {
            PinUse::Signal => "SIGNAL",
            PinUse::Clock => "CLOCK",
            PinUse::Power => "POWER",
            PinUse::Ground => "GROUND",
        }
    }
    fn parse(s: &str) -> Option<Self> {
        Some(match s {
            "SIGNAL" => PinUse::Signal,
            "CLOCK" => PinUse::Clock,
            "POWER" => PinUse::Power,
            "GROUND" => PinUse::Ground,
            _ => return None,
        })
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct LefPin {
    pub name: String,
    pub direction: Direction,
    pub use_: PinUse,
    /// `SHAPE ABUTMENT` (the kit marks its VDD/VSS rails so).
    pub abutment: bool,
    /// Port rectangles: (LEF layer name, rectangle in nm).
    pub rects: Vec<(String, Rect)>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct LefMacro {
    pub name: String,
    pub width_nm: Nm,
    pub height_nm: Nm,
    /// Site name, `CoreSite` for the kit's rows.
    pub site: String,
    pub pins: Vec<LefPin>,
    pub obs: Vec<(String, Rect)>,
}

/// nm as um with exactly three decimals ("-0.220", "3.780").
pub fn um(v: Nm) -> String {
    let sign = if v < 0 { "-" } else { "" };
    let a = v.unsigned_abs();
    format!("{sign}{}.{:03}", a / 1000, a % 1000)
}

fn write_rects(out: &mut String, indent: &str, rects: &[(String, Rect)]) {
    // Group by layer in first-appearance order, keeping rectangle order inside a layer.
    let mut order: Vec<&str> = Vec::new();
    for (l, _) in rects {
        if !order.contains(&l.as_str()) {
            order.push(l);
        }
    }
    for l in order {
        writeln!(out, "{indent}LAYER {l} ;").unwrap();
        for (_, r) in rects.iter().filter(|(m, _)| m == l) {
            writeln!(out, "{indent}  RECT {} {} {} {} ;", um(r.x0), um(r.y0), um(r.x1), um(r.y1)).unwrap();
        }
    }
}

/// The LEF of the given macros (deterministic: same input, same text). The site is the kit's
/// (`CoreSite` from the kit's LEF), so it is referenced, not defined here.
pub fn write_lef(cells: &[LefMacro]) -> String {
    let mut o = String::new();
    o.push_str("# evalflop standard cells for IHP SG13G2: written by evalflop (crates/views), do not edit.\n");
    o.push_str("VERSION 5.8 ;\n");
    o.push_str("BUSBITCHARS \"[]\" ;\n");
    o.push_str("DIVIDERCHAR \"/\" ;\n\n");
    o.push_str("UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n\n");
    for m in cells {
        writeln!(o, "MACRO {}", m.name).unwrap();
        o.push_str("  CLASS CORE ;\n");
        o.push_str("  ORIGIN 0 0 ;\n");
        writeln!(o, "  FOREIGN {} 0 0 ;", m.name).unwrap();
        writeln!(o, "  SIZE {} BY {} ;", um(m.width_nm), um(m.height_nm)).unwrap();
        o.push_str("  SYMMETRY X Y ;\n");
        writeln!(o, "  SITE {} ;", m.site).unwrap();
        for p in &m.pins {
            writeln!(o, "  PIN {}", p.name).unwrap();
            writeln!(o, "    DIRECTION {} ;", p.direction.lef()).unwrap();
            writeln!(o, "    USE {} ;", p.use_.lef()).unwrap();
            if p.abutment {
                o.push_str("    SHAPE ABUTMENT ;\n");
            }
            o.push_str("    PORT\n");
            write_rects(&mut o, "      ", &p.rects);
            o.push_str("    END\n");
            writeln!(o, "  END {}", p.name).unwrap();
        }
        if !m.obs.is_empty() {
            o.push_str("  OBS\n");
            write_rects(&mut o, "    ", &m.obs);
            o.push_str("  END\n");
        }
        writeln!(o, "END {}\n", m.name).unwrap();
    }
    o.push_str("END LIBRARY\n");
    o
}

// ------------------------------------------------------------------------------------ reader

/// Parse a LEF number in um to integer nm; only values on the 1 nm grid are accepted.
pub fn parse_um(s: &str) -> Result<Nm, String> {
    let (neg, t) = match s.strip_prefix('-') {
        Some(t) => (true, t),
        None => (false, s.strip_prefix('+').unwrap_or(s)),
    };
    let (ip, fp) = match t.split_once('.') {
        Some((a, b)) => (a, b),
        None => (t, ""),
    };
    if ip.is_empty() && fp.is_empty() || !ip.chars().all(|c| c.is_ascii_digit()) || !fp.chars().all(|c| c.is_ascii_digit()) {
        return Err(format!("not a number: {s:?}"));
    }
    let fp_trim = fp.trim_end_matches('0');
    if fp_trim.len() > 3 {
        return Err(format!("{s} is not on the 1 nm grid"));
    }
    let i: Nm = if ip.is_empty() { 0 } else { ip.parse().map_err(|_| format!("number too large: {s}"))? };
    let mut f = 0;
    for c in fp_trim.chars().chain(std::iter::repeat('0')).take(3) {
        f = f * 10 + (c as u8 - b'0') as Nm;
    }
    let v = i * 1000 + f;
    Ok(if neg { -v } else { v })
}

struct Tokens<'a> {
    toks: Vec<(usize, &'a str)>,
    pos: usize,
}

impl<'a> Tokens<'a> {
    fn new(text: &'a str) -> Self {
        let mut toks = Vec::new();
        for (n, line) in text.lines().enumerate() {
            let line = line.split('#').next().unwrap_or("");
            for t in line.split_whitespace() {
                toks.push((n + 1, t));
            }
        }
        Tokens { toks, pos: 0 }
    }
    fn next(&mut self) -> Result<&'a str, String> {
        let Some(&(_, t)) = self.toks.get(self.pos) else {
            let last = self.toks.last().map(|x| x.0).unwrap_or(0);
            return Err(format!("line {last}: unexpected end of LEF (the text stops inside a statement or block)"));
        };
        self.pos += 1;
        Ok(t)
    }
    fn line(&self) -> usize {
        self.toks.get(self.pos.saturating_sub(1)).map(|x| x.0).unwrap_or(0)
    }
    fn expect(&mut self, want: &str) -> Result<(), String> {
        let t = self.next()?;
        if t != want {
            return Err(format!("line {}: expected {want:?}, found {t:?}", self.line()));
        }
        Ok(())
    }
    /// Skip to just after the next ";".
    fn skip_statement(&mut self) -> Result<(), String> {
        while self.next()? != ";" {}
        Ok(())
    }
    fn num(&mut self) -> Result<Nm, String> {
        let t = self.next()?;
        parse_um(t).map_err(|e| format!("line {}: {e}", self.line()))
    }
}

/// LAYER/RECT lists up to (and consuming) the closing END.
fn read_geometry(t: &mut Tokens) -> Result<Vec<(String, Rect)>, String> {
    let mut layer: Option<String> = None;
    let mut out = Vec::new();
    loop {
        match t.next()? {
            "END" => return Ok(out),
            "LAYER" => {
                layer = Some(t.next()?.to_string());
                t.skip_statement()?;
            }
            "RECT" => {
                let l = layer.clone().ok_or_else(|| format!("line {}: RECT before LAYER", t.line()))?;
                let (x0, y0, x1, y1) = (t.num()?, t.num()?, t.num()?, t.num()?);
                t.expect(";")?;
                out.push((l, Rect::new(x0, y0, x1, y1)));
            }
            other => return Err(format!("line {}: unsupported geometry statement {other:?}", t.line())),
        }
    }
}

/// Read a LEF written by [`write_lef`] (and simple kit-style cell LEFs): macros with SIZE, SITE,
/// pins (DIRECTION, USE, SHAPE ABUTMENT, PORT rectangles) and OBS rectangles. Other statements are
/// skipped. The text must end with END LIBRARY (so a cut file is an error). Errors name the line.
pub fn read_lef(text: &str) -> Result<Vec<LefMacro>, String> {
    let mut t = Tokens::new(text);
    let mut out = Vec::new();
    while t.pos < t.toks.len() {
        match t.next()? {
            "MACRO" => {
                let name = t.next()?.to_string();
                let mut m = LefMacro { name: name.clone(), width_nm: 0, height_nm: 0, site: String::new(), pins: vec![], obs: vec![] };
                loop {
                    match t.next()? {
                        "END" => {
                            let n = t.next()?;
                            if n != name {
                                return Err(format!("line {}: END {n} closes MACRO {name}", t.line()));
                            }
                            break;
                        }
                        "SIZE" => {
                            m.width_nm = t.num()?;
                            t.expect("BY")?;
                            m.height_nm = t.num()?;
                            t.expect(";")?;
                        }
                        "SITE" => {
                            m.site = t.next()?.to_string();
                            t.skip_statement()?;
                        }
                        "PIN" => {
                            let pname = t.next()?.to_string();
                            let mut p = LefPin { name: pname.clone(), direction: Direction::Inout, use_: PinUse::Signal, abutment: false, rects: vec![] };
                            loop {
                                match t.next()? {
                                    "END" => {
                                        let n = t.next()?;
                                        if n != pname {
                                            return Err(format!("line {}: END {n} closes PIN {pname}", t.line()));
                                        }
                                        break;
                                    }
                                    "DIRECTION" => {
                                        let d = t.next()?;
                                        p.direction = Direction::parse(d).ok_or_else(|| format!("line {}: DIRECTION {d}", t.line()))?;
                                        t.skip_statement()?;
                                    }
                                    "USE" => {
                                        let u = t.next()?;
                                        p.use_ = PinUse::parse(u).ok_or_else(|| format!("line {}: USE {u}", t.line()))?;
                                        t.skip_statement()?;
                                    }
                                    "SHAPE" => {
                                        p.abutment = t.next()? == "ABUTMENT";
                                        t.skip_statement()?;
                                    }
                                    "PORT" => p.rects.extend(read_geometry(&mut t)?),
                                    _ => t.skip_statement()?,
                                }
                            }
                            m.pins.push(p);
                        }
                        "OBS" => m.obs.extend(read_geometry(&mut t)?),
                        _ => t.skip_statement()?,
                    }
                }
                out.push(m);
            }
            "UNITS" | "PROPERTYDEFINITIONS" | "SITE" => {
                // Blocks closed by END <keyword or name>.
                let kw = t.toks[t.pos - 1].1;
                let name = if kw == "SITE" { Some(t.next()?) } else { None };
                loop {
                    if t.next()? == "END" {
                        let n = t.next()?;
                        if n == kw || Some(n) == name {
                            break;
                        }
                    }
                }
            }
            "END" => {
                let n = t.next()?;
                if n != "LIBRARY" {
                    return Err(format!("line {}: END {n} outside any block", t.line()));
                }
                // What follows END LIBRARY is not LEF.
                return Ok(out);
            }
            _ => t.skip_statement()?,
        }
    }
    let last = t.toks.last().map(|x| x.0).unwrap_or(0);
    Err(format!("line {last}: the LEF ends without END LIBRARY (a cut file)"))
}

// ------------------------------------------------------------------------------- from layout

/// What the layout alone cannot say about a pin.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct PinSpec {
    pub name: String,
    pub direction: Direction,
    pub use_: PinUse,
}

impl PinSpec {
    pub fn new(name: &str, direction: Direction, use_: PinUse) -> Self {
        PinSpec { name: name.to_string(), direction, use_ }
    }
}

fn rects_on(cell: &Cell, key: (i16, i16)) -> Vec<Rect> {
    cell.shapes.iter().filter(|(l, _)| l.key() == key).filter_map(|(_, s)| if let Shape::Rect(r) = s { Some(*r) } else { None }).collect()
}

fn non_rects_on(cell: &Cell, key: (i16, i16)) -> usize {
    cell.shapes.iter().filter(|(l, s)| l.key() == key && !matches!(s, Shape::Rect(_))).count()
}

/// Bounding box of any shape (a path grown by half its width, and its end extension).
fn shape_bbox(s: &Shape) -> Rect {
    match s {
        Shape::Rect(r) => *r,
        Shape::Polygon(p) => bbox_points(&p.points),
        Shape::Path(p) => bbox_points(&p.points).grow(p.width / 2 + p.width % 2),
    }
}

fn bbox_points(p: &[geom::Point]) -> Rect {
    let x0 = p.iter().map(|q| q.x).min().unwrap_or(0);
    let x1 = p.iter().map(|q| q.x).max().unwrap_or(0);
    let y0 = p.iter().map(|q| q.y).min().unwrap_or(0);
    let y1 = p.iter().map(|q| q.y).max().unwrap_or(0);
    Rect::new(x0, y0, x1, y1)
}

/// The cell outline from its single prBoundary (189/4) rectangle.
pub fn outline(cell: &Cell) -> Result<Rect, String> {
    let b = rects_on(cell, layers::PR_BOUNDARY);
    match b.as_slice() {
        [r] => Ok(*r),
        _ => Err(format!("{}: {} prBoundary (189/4) rectangles, want exactly 1", cell.name, b.len())),
    }
}

/// Pin shapes of a cell: each Metal1.pin (8/2) rectangle with the pin name it carries. A group of
/// touching 8/2 rectangles is one pin shape, named by the Metal1 text (8/25) labels lying in it
/// (edges included). Errors: unlabelled groups, groups with two names, labels on no pin shape,
/// non-rectangular 8/2 shapes.
pub fn pin_shapes(cell: &Cell) -> Result<BTreeMap<String, Vec<Rect>>, Vec<String>> {
    pin_shapes_on(cell, layers::METAL1_PIN, layers::METAL1_TEXT, "Metal1")
}

/// The same for Metal2.pin (10/2) shapes named by Metal2 text (10/25): optional extra pin
/// geometry a router can reach from above.
pub fn metal2_pin_shapes(cell: &Cell) -> Result<BTreeMap<String, Vec<Rect>>, Vec<String>> {
    pin_shapes_on(cell, layers::METAL2_PIN, layers::METAL2_TEXT, "Metal2")
}

fn pin_shapes_on(cell: &Cell, pin: (i16, i16), text: (i16, i16), lname: &str) -> Result<BTreeMap<String, Vec<Rect>>, Vec<String>> {
    let mut errs = Vec::new();
    let n = non_rects_on(cell, pin);
    if n > 0 {
        errs.push(format!("{}: {n} non-rectangular {lname}.pin shapes", cell.name));
    }
    let pins = rects_on(cell, pin);
    // Union-find over touching rectangles.
    let mut parent: Vec<usize> = (0..pins.len()).collect();
    fn find(p: &mut [usize], i: usize) -> usize {
        let mut r = i;
        while p[r] != r {
            r = p[r];
        }
        p[i] = r;
        r
    }
    for i in 0..pins.len() {
        for j in i + 1..pins.len() {
            if pins[i].touches(&pins[j]) {
                let (a, b) = (find(&mut parent, i), find(&mut parent, j));
                parent[a.max(b)] = a.min(b);
            }
        }
    }
    let mut names: BTreeMap<usize, Vec<String>> = BTreeMap::new();
    for l in cell.labels.iter().filter(|l| l.layer.key() == text) {
        let hit = pins.iter().position(|r| r.x0 <= l.at.x && l.at.x <= r.x1 && r.y0 <= l.at.y && l.at.y <= r.y1);
        match hit {
            Some(i) => {
                let g = find(&mut parent, i);
                let v = names.entry(g).or_default();
                if !v.contains(&l.text) {
                    v.push(l.text.clone());
                }
            }
            None => errs.push(format!("{}: label {} at ({}, {}) lies on no {lname}.pin shape", cell.name, l.text, l.at.x, l.at.y)),
        }
    }
    let mut out: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
    for (i, r) in pins.iter().enumerate() {
        let g = find(&mut parent, i);
        match names.get(&g).map(|v| v.as_slice()) {
            Some([name]) => out.entry(name.clone()).or_default().push(*r),
            Some(v) => errs.push(format!("{}: one {lname}.pin shape carries labels {}", cell.name, v.join(", "))),
            None => errs.push(format!("{}: {lname}.pin rectangle {:?} carries no label", cell.name, r)),
        }
    }
    errs.dedup();
    if errs.is_empty() {
        Ok(out)
    } else {
        Err(errs)
    }
}

/// A LEF macro from a layout cell. Pins are the Metal1.pin (8/2) shapes named by their 8/25
/// labels, in the order of `pins` (every labelled pin must be listed, every listed pin must exist);
/// POWER and GROUND pins get `SHAPE ABUTMENT`. OBS: Metal1 (8/0) not covered by any pin shape,
/// then Via1 (19/0) and Metal2 (10/0) (non-rectangular shapes by their bounding boxes). The
/// prBoundary (189/4) gives SIZE and must start at the origin.
pub fn lef_from_cell(cell: &Cell, site: &str, pins: &[PinSpec]) -> Result<LefMacro, Vec<String>> {
    let mut errs = Vec::new();
    let ol = outline(cell).map_err(|e| vec![e])?;
    if ol.x0 != 0 || ol.y0 != 0 {
        errs.push(format!("{}: prBoundary starts at ({}, {}), LEF ORIGIN is 0 0", cell.name, ol.x0, ol.y0));
    }
    let shapes = pin_shapes(cell)?;
    let shapes2 = metal2_pin_shapes(cell)?;
    for name in shapes2.keys() {
        if !shapes.contains_key(name) {
            errs.push(format!("{}: Metal2 pin {name} has no Metal1 pin", cell.name));
        }
    }
    for name in shapes.keys() {
        if !pins.iter().any(|p| &p.name == name) {
            errs.push(format!("{}: labelled pin {name} is not in the pin list", cell.name));
        }
    }
    let mut lef_pins = Vec::new();
    for p in pins {
        match shapes.get(&p.name) {
            None => errs.push(format!("{}: pin {} has no Metal1.pin shape", cell.name, p.name)),
            Some(rs) => {
                let mut rs = rs.clone();
                rs.sort();
                let mut rs2 = shapes2.get(&p.name).cloned().unwrap_or_default();
                rs2.sort();
                let rects = rs
                    .into_iter()
                    .map(|r| ("Metal1".to_string(), r))
                    .chain(rs2.into_iter().map(|r| ("Metal2".to_string(), r)))
                    .collect();
                lef_pins.push(LefPin {
                    name: p.name.clone(),
                    direction: p.direction,
                    use_: p.use_,
                    abutment: matches!(p.use_, PinUse::Power | PinUse::Ground),
                    rects,
                });
            }
        }
    }
    let m1_nonrect = non_rects_on(cell, layers::METAL1);
    if m1_nonrect > 0 {
        errs.push(format!("{}: {m1_nonrect} non-rectangular Metal1 shapes (OBS needs rectangles)", cell.name));
    }
    if !errs.is_empty() {
        return Err(errs);
    }
    let all_pins: Vec<Rect> = shapes.values().flatten().copied().collect();
    let mut obs: Vec<(String, Rect)> =
        region::difference(&rects_on(cell, layers::METAL1), &all_pins).into_iter().map(|r| ("Metal1".to_string(), r)).collect();
    let pins2: Vec<Rect> = shapes2.values().flatten().copied().collect();
    for (key, name) in [(layers::VIA1, "Via1"), (layers::METAL2, "Metal2")] {
        let mut rs: Vec<Rect> = cell.shapes.iter().filter(|(l, _)| l.key() == key).map(|(_, s)| shape_bbox(s)).collect();
        if key == layers::METAL2 {
            rs = region::difference(&rs, &pins2);
        }
        rs.sort();
        rs.dedup();
        obs.extend(rs.into_iter().map(|r| (name.to_string(), r)));
    }
    Ok(LefMacro { name: cell.name.clone(), width_nm: ol.width(), height_nm: ol.height(), site: site.to_string(), pins: lef_pins, obs })
}

// ----------------------------------------------------------------------------------- check

/// Check a LEF against the layout cells (as read from the GDS). For every macro: a cell of that
/// name exists; SIZE equals its prBoundary; on each of Metal1 and Metal2 the union of a pin's port
/// rectangles equals the union of the cell's pin shapes (8/2, 10/2) labelled with that pin's name,
/// exactly (every rectangle lies inside the shapes and no part of a shape is left out), and every
/// rectangle lies on drawing of its layer; every labelled pin of the cell appears in the LEF. Returns
/// one message per problem; empty means the LEF agrees with the layout.
pub fn check_lef_against_gds(lef_text: &str, gds_cells: &[Cell]) -> Vec<String> {
    let macros = match read_lef(lef_text) {
        Ok(m) => m,
        Err(e) => return vec![format!("LEF does not parse: {e}")],
    };
    let mut errs = Vec::new();
    if macros.is_empty() {
        errs.push("LEF has no MACRO".to_string());
    }
    for c in gds_cells {
        if !macros.iter().any(|m| m.name == c.name) {
            errs.push(format!("{}: layout cell has no MACRO in the LEF", c.name));
        }
    }
    for m in &macros {
        let Some(cell) = gds_cells.iter().find(|c| c.name == m.name) else {
            errs.push(format!("{}: no such cell in the GDS", m.name));
            continue;
        };
        match outline(cell) {
            Ok(ol) => {
                if (ol.x0, ol.y0, ol.width(), ol.height()) != (0, 0, m.width_nm, m.height_nm) {
                    errs.push(format!(
                        "{}: LEF SIZE {} BY {} differs from prBoundary {:?}",
                        m.name,
                        um(m.width_nm),
                        um(m.height_nm),
                        ol
                    ));
                }
            }
            Err(e) => errs.push(e),
        }
        let shapes = match pin_shapes(cell) {
            Ok(s) => s,
            Err(e) => {
                errs.extend(e);
                continue;
            }
        };
        let shapes2 = match metal2_pin_shapes(cell) {
            Ok(s) => s,
            Err(e) => {
                errs.extend(e);
                continue;
            }
        };
        let m1 = rects_on(cell, layers::METAL1);
        let m2 = rects_on(cell, layers::METAL2);
        for p in &m.pins {
            if p.rects.is_empty() {
                errs.push(format!("{}: pin {} has no port rectangle", m.name, p.name));
            }
            let own = shapes.get(&p.name).cloned().unwrap_or_default();
            if own.is_empty() {
                errs.push(format!("{}: pin {} has no labelled Metal1.pin shape in the GDS", m.name, p.name));
                continue;
            }
            let own2 = shapes2.get(&p.name).cloned().unwrap_or_default();
            // Exactly the pin shape, layer by layer: a router reaches the pin only where the LEF says, so a
            // LEF port that leaves part of the shape out (or reaches past it, below) is wrong.
            for (l, own) in [("Metal1", &own), ("Metal2", &own2)] {
                let port: Vec<Rect> = p.rects.iter().filter(|(m, _)| m == l).map(|(_, r)| *r).collect();
                let left_out = region::difference(own, &port);
                if !left_out.is_empty() {
                    let at: Vec<String> =
                        left_out.iter().map(|r| format!("{} {} {} {}", um(r.x0), um(r.y0), um(r.x1), um(r.y1))).collect();
                    errs.push(format!(
                        "{}: pin {} {l}.pin shape labelled {} not in the LEF port: {} (the LEF pin must equal the pin shape)",
                        m.name,
                        p.name,
                        p.name,
                        at.join(", ")
                    ));
                }
            }
            for (l, r) in &p.rects {
                let at = format!("{} {} {} {}", um(r.x0), um(r.y0), um(r.x1), um(r.y1));
                let (own, drawn) = match l.as_str() {
                    "Metal1" => (&own, &m1),
                    "Metal2" => (&own2, &m2),
                    _ => {
                        errs.push(format!("{}: pin {} has a port on {l} ({at}); only Metal1 and Metal2 ports are made", m.name, p.name));
                        continue;
                    }
                };
                if !region::covered(r, own) {
                    errs.push(format!("{}: pin {} rectangle {at} is not on the {l}.pin shapes labelled {}", m.name, p.name, p.name));
                }
                if !region::covered(r, drawn) {
                    errs.push(format!("{}: pin {} rectangle {at} is not on {l} drawing", m.name, p.name));
                }
            }
        }
        for name in shapes.keys() {
            if !m.pins.iter().any(|p| &p.name == name) {
                errs.push(format!("{}: GDS pin {name} is missing from the LEF", m.name));
            }
        }
    }
    errs
}

/// A `Layer` handle for the layers the views read, for code and tests that draw them.
pub fn layer(key: (i16, i16)) -> Layer {
    let name = match key {
        layers::METAL1 => "Metal1",
        layers::METAL1_PIN => "Metal1.pin",
        layers::METAL1_TEXT => "Metal1.text",
        layers::VIA1 => "Via1",
        layers::METAL2 => "Metal2",
        layers::PR_BOUNDARY => "prBoundary",
        _ => "other",
    };
    Layer::new(name, key.0, key.1)
}
