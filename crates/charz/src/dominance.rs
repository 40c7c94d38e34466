//! Dominance check of ratioed / N-MOS-like blocks (issue 7, E-TSPC Table 1) on extracted netlists.
//!
//! For one block and one conducting condition the deck holds the whole extracted cell, flattened
//! into the top level (so its internal nets can be forced), with `pre_layout=0` on every device as
//! for every extracted netlist (flow/magic/README.md). Every input of the block (clock nets
//! included) is forced by an ideal source to the condition's value, the cell's other input ports
//! are tied to consistent values (the clock pin to its phase), and a DC operating point gives the
//! level of the block's output, which both networks drive.
//!
//! Threshold of what the output drives, measured in the same deck by a DC sweep (5 mV steps,
//! linear interpolation: within 0.1 mV of a 1 mV sweep) on separate
//! devices of the extracted size:
//!  - `Vtn`: output must stay low and drives an NMOS that must stay off (a holding or precharged
//!    node behind it): the constant-current threshold of that NMOS, gate voltage at which it
//!    conducts 100 nA * W/L with Vds = VDD;
//!  - `Vtp`: output must stay high and drives a PMOS that must stay off: the gate voltage at which
//!    that PMOS conducts 100 nA * W/L with |Vds| = VDD (i.e. VDD - |Vtp|);
//!  - `Inv`: output drives a static inverter: its switching point, the input at which its output
//!    crosses VDD/2.
//!
//! Margin = threshold - level (output low) or level - threshold (output high); a block passes a
//! corner with margin >= [`margin_mv`]. `.option rshunt=1e12` (1 pA per volt from every node to
//! ground) keeps nodes left floating by the forced condition (held nodes of other stages) from
//! making the matrix singular; it is negligible against the microamperes of the fight.
use crate::ngspice::{prepare_dir, run_parallel, Job};
use crate::spice::{logical_lines, set_pre_layout, subckt_ports};
use crate::Result;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Required margin between the output level and the threshold of what it drives (mV,
/// limit.dominance_margin_mv of the specification).
pub fn margin_mv() -> f64 {
    tech::spec::num("limit.dominance_margin_mv")
}

#[derive(Clone, Debug)]
pub struct DomCorner {
    pub name: String,
    pub mos_lib: String,
    pub vdd: f64,
    pub temp_c: f64,
    /// The block must pass here (slow and skewed corners); typical is shown for reference.
    pub required: bool,
}

impl DomCorner {
    /// A corner of the specification, named by its process ("ss" for ss_cold: the label and the run
    /// folder add the temperature).
    fn new(c: &tech::spec::CornerSpec, required: bool) -> DomCorner {
        DomCorner { name: c.process().to_string(), mos_lib: c.model.clone(), vdd: c.vdd, temp_c: c.temp_c, required }
    }
    /// The reference corners (flow.dominance_reference: tt), then the required ones
    /// (flow.dominance_required: ss, sf, fs at the slow supply, hot and cold).
    pub fn all() -> Vec<DomCorner> {
        let mut v = Vec::new();
        for (key, required) in [("dominance_reference", false), ("dominance_required", true)] {
            v.extend(tech::spec::flow_corners(key).iter().map(|c| DomCorner::new(c, required)));
        }
        v
    }
    pub fn label(&self) -> String {
        format!("{} {:.2}V {}C", self.name, self.vdd, self.temp_c)
    }
}

/// Sizes in micrometres.
#[derive(Clone, Debug)]
pub enum Thresh {
    Vtn { w: f64, l: f64 },
    Vtp { w: f64, l: f64 },
    Inv { wn: f64, ln: f64, wp: f64, lp: f64 },
}

impl Thresh {
    pub fn describe(&self) -> String {
        match self {
            Thresh::Vtn { w, l } => format!("Vtn of driven NMOS {w:.2}/{l:.2} at 100nA*W/L"),
            Thresh::Vtp { w, l } => format!("VDD-|Vtp| of driven PMOS {w:.2}/{l:.2} at 100nA*W/L"),
            Thresh::Inv { wn, wp, .. } => format!("switching point of driven inverter n{wn:.2}/p{wp:.2}"),
        }
    }
    pub fn tag(&self) -> &'static str {
        match self {
            Thresh::Vtn { .. } => "vtn",
            Thresh::Vtp { .. } => "vtp",
            Thresh::Inv { .. } => "inv",
        }
    }
}

/// One conducting condition of one block, as the deck writer needs it.
#[derive(Clone, Debug)]
pub struct DomBlock {
    /// Name shown in reports (e.g. "c (a_354_278#)").
    pub name: String,
    /// Output net in the extracted netlist.
    pub out: String,
    /// Table 1 condition in words.
    pub condition: String,
    /// Forced nets (block inputs, clock nets included) and values.
    pub forced: Vec<(String, bool)>,
    /// Values of the cell's input ports not among `forced` (the clock pin in its phase); others 0.
    pub ports: Vec<(String, bool)>,
    pub high: bool,
    pub thresh: Thresh,
    /// Width ratio text, e.g. "MN3 1.00u / MP1 0.42u = 2.38".
    pub ratio: String,
}

#[derive(Clone, Debug)]
pub struct DomRow {
    pub cell: String,
    pub block: String,
    pub condition: String,
    pub corner: String,
    pub required: bool,
    pub level: Option<f64>,
    pub thresh: Option<f64>,
    pub thresh_kind: String,
    pub margin_mv: Option<f64>,
    pub ratio: String,
    pub pass: bool,
    pub seconds: f64,
}

pub const TSV_HEADER: &str = "cell\tblock\tcondition\tcorner\trequired\tlevel_V\tthreshold_V\tthreshold\tmargin_mV\tW_ratio\tresult";

impl DomRow {
    pub fn tsv(&self) -> String {
        let f = |x: Option<f64>, p: usize| x.map_or("-".to_string(), |v| format!("{v:.p$}"));
        format!(
            "{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}\t{}",
            self.cell,
            self.block,
            self.condition,
            self.corner,
            if self.required { "yes" } else { "ref" },
            f(self.level, 3),
            f(self.thresh, 3),
            self.thresh_kind,
            f(self.margin_mv, 0),
            self.ratio,
            if self.pass { "pass" } else { "fail" }
        )
    }
}

/// Body of subckt `cell` (device and capacitor lines), `pre_layout=0` on every MOSFET call.
fn body(text: &str, cell: &str) -> Result<String> {
    let t = set_pre_layout(text, 0);
    let mut inside = false;
    let mut out = String::new();
    for l in logical_lines(&t) {
        let w: Vec<&str> = l.split_whitespace().collect();
        if w.len() >= 2 && w[0].eq_ignore_ascii_case(".subckt") && w[1].eq_ignore_ascii_case(cell) {
            inside = true;
            continue;
        }
        if inside && w.first().is_some_and(|x| x.eq_ignore_ascii_case(".ends")) {
            return Ok(out);
        }
        if inside {
            out.push_str(&l);
            out.push('\n');
        }
    }
    Err(format!("no .subckt {cell} body"))
}

/// Ports that no device channel touches: inputs (for a flop D and CK).
fn input_ports(text: &str, ports: &[String]) -> Vec<String> {
    let mut sd: std::collections::BTreeSet<String> = Default::default();
    for l in logical_lines(text) {
        let w: Vec<&str> = l.split_whitespace().collect();
        if w.len() > 5 && w[0].starts_with(['X', 'x']) && w.iter().any(|x| x.contains("sg13_")) {
            sd.insert(w[1].to_ascii_lowercase());
            sd.insert(w[3].to_ascii_lowercase());
        }
    }
    ports.iter().filter(|p| !sd.contains(&p.to_ascii_lowercase())).cloned().collect()
}

fn is_supply(p: &str) -> Option<bool> {
    let l = p.to_ascii_lowercase();
    if l.starts_with("vdd") || l.starts_with("vpwr") {
        Some(true)
    } else if l.starts_with("vss") || l.starts_with("gnd") || l.starts_with("vgnd") {
        Some(false)
    } else {
        None
    }
}

/// The deck of one block at one corner.
pub fn deck(text: &str, cell: &str, b: &DomBlock, c: &DomCorner) -> Result<String> {
    let ports = subckt_ports(text, cell)?;
    let vdd = c.vdd;
    let mut s = format!(
        "* evalflop dominance: {cell} {} at {}\n* {}\n.lib cornerMOSlv.lib {}\n.temp {}\n.option rshunt=1e12\n",
        b.name,
        c.label(),
        b.condition,
        c.mos_lib,
        c.temp_c
    );
    s.push_str(&format!("* extracted cell {cell}, flattened\n{}", body(text, cell)?));
    let mut forced: BTreeMap<String, bool> = BTreeMap::new();
    for p in &ports {
        if let Some(hi) = is_supply(p) {
            s.push_str(&format!("Vsup_{p} {p} 0 {}\n", if hi { vdd } else { 0.0 }));
        }
    }
    for p in input_ports(text, &ports) {
        if is_supply(&p).is_none() {
            let v = b.ports.iter().find(|(n, _)| n.eq_ignore_ascii_case(&p)).map(|x| x.1).unwrap_or(false);
            forced.insert(p, v);
        }
    }
    for (n, v) in &b.forced {
        forced.insert(n.clone(), *v);
    }
    for (k, (n, v)) in forced.iter().enumerate() {
        s.push_str(&format!("Vf{k} {n} 0 {}\n", if *v { vdd } else { 0.0 }));
    }
    s.push_str(&format!("Eprobe dom_out 0 {} 0 1\n", b.out));
    s.push_str(&format!("Vtdd tvdd 0 {vdd}\nVsw sw 0 0\n"));
    let um = |x: f64| format!("{x:.3}u");
    let meas = match &b.thresh {
        Thresh::Vtn { w, l } => {
            let icc = 100e-9 * w / l;
            s.push_str(&format!("XTn tvdd sw 0 0 sg13_lv_nmos w={} l={} pre_layout=0\n", um(*w), um(*l)));
            format!("meas dc th find v(sw) when i(Vtdd)=-{icc:.4e} cross=1")
        }
        Thresh::Vtp { w, l } => {
            let icc = 100e-9 * w / l;
            s.push_str(&format!("XTp 0 sw tvdd tvdd sg13_lv_pmos w={} l={} pre_layout=0\n", um(*w), um(*l)));
            format!("meas dc th find v(sw) when i(Vtdd)=-{icc:.4e} cross=1")
        }
        Thresh::Inv { wn, ln, wp, lp } => {
            s.push_str(&format!("XIn vinv sw 0 0 sg13_lv_nmos w={} l={} pre_layout=0\n", um(*wn), um(*ln)));
            s.push_str(&format!("XIp vinv sw tvdd tvdd sg13_lv_pmos w={} l={} pre_layout=0\n", um(*wp), um(*lp)));
            format!("meas dc th find v(sw) when v(vinv)={} cross=1", vdd / 2.0)
        }
    };
    s.push_str(&format!(
        ".control\nop\nlet lvl = v(dom_out)\necho \"lvl = $&lvl\"\ndc Vsw 0 {vdd} 5m\n{meas}\n.endc\n.end\n"
    ));
    Ok(s)
}

fn safe(n: &str) -> String {
    n.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' { c } else { '_' }).collect()
}

/// One cell (or damaged copy) to check: report label, extracted netlist, subckt name, blocks.
pub struct DomCell {
    pub label: String,
    pub netlist: PathBuf,
    pub cell: String,
    pub blocks: Vec<DomBlock>,
}

/// Runs every block of every cell at every corner in one pool (`jobs` decks at a time, 0 = one
/// per core) and returns, per cell, one row per block and corner.
pub fn run_all(cells: &[DomCell], corners: &[DomCorner], outdir: &Path, jobs: usize) -> Vec<Result<Vec<DomRow>>> {
    let mut js = vec![];
    let mut meta = vec![];
    let mut out: Vec<Result<Vec<DomRow>>> = vec![];
    for (ci, dc) in cells.iter().enumerate() {
        let r: Result<()> = (|| {
            let text = std::fs::read_to_string(&dc.netlist).map_err(|e| format!("{}: {e}", dc.netlist.display()))?;
            for (bi, b) in dc.blocks.iter().enumerate() {
                for c in corners {
                    let dir: PathBuf = outdir.join(&dc.label).join(format!("b{bi}_{}_{}_{}", safe(&b.out), c.name, c.temp_c as i64));
                    prepare_dir(&dir)?;
                    std::fs::write(dir.join("dom.cir"), deck(&text, &dc.cell, b, c)?).map_err(|e| format!("{}: {e}", dir.display()))?;
                    js.push(Job { dir, deck: "dom.cir".into() });
                    meta.push((ci, b, c));
                }
            }
            Ok(())
        })();
        out.push(r.map(|_| vec![]));
    }
    let res = run_parallel(&js, jobs);
    let margin_min = margin_mv();
    for ((ci, b, c), r) in meta.into_iter().zip(res) {
        let (level, th, secs) = match r {
            Ok(o) => {
                let m = crate::ngspice::parse_meas(&o.log);
                (m.get("lvl").copied(), m.get("th").copied(), o.seconds)
            }
            Err(_) => (None, None, 0.0),
        };
        let margin = match (level, th) {
            (Some(l), Some(t)) => Some(1000.0 * if b.high { l - t } else { t - l }),
            _ => None,
        };
        if let Ok(rows) = &mut out[ci] {
            rows.push(DomRow {
                cell: cells[ci].label.clone(),
                block: b.name.clone(),
                condition: b.condition.clone(),
                corner: c.label(),
                required: c.required,
                level,
                thresh: th,
                thresh_kind: b.thresh.describe(),
                margin_mv: margin,
                ratio: b.ratio.clone(),
                pass: margin.is_some_and(|m| m >= margin_min),
                seconds: secs,
            });
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    /// The corners in the order and under the labels of the reports: reference first, then the
    /// required ones, each named by its process.
    #[test]
    fn corners_and_labels() {
        let all = DomCorner::all();
        let labels: Vec<String> = all.iter().map(|c| c.label()).collect();
        let spec = |k: &str| tech::spec::flow_corners(k);
        let want: Vec<String> = spec("dominance_reference")
            .iter()
            .chain(spec("dominance_required").iter())
            .map(|c| format!("{} {:.2}V {}C", c.process(), c.vdd, c.temp_c))
            .collect();
        assert_eq!(labels, want);
        assert_eq!(all.iter().filter(|c| !c.required).count(), spec("dominance_reference").len());
        assert!(all.iter().all(|c| c.mos_lib.ends_with(&c.name)));
        let c = DomCorner { name: "xx".into(), mos_lib: "mos_xx".into(), vdd: 1.5, temp_c: -5.0, required: true };
        assert_eq!(c.label(), "xx 1.50V -5C");
    }
}
