//! Check results and their three renderings: human text, one TSV row per netlist, JSON.
use crate::analysis::Analysis;
use crate::chains::{Chain, End, Start};
use crate::classify::{Kind, Parity};
use crate::rules::{check_chain, Violation};
use std::collections::BTreeMap;
use std::fmt::Write;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Verdict {
    Pass,
    /// Only static blocks: no dynamic chain exists, nothing for r1–r5 to check.
    Static,
    Fail,
}

impl Verdict {
    pub fn as_str(self) -> &'static str {
        match self {
            Verdict::Pass => "PASS",
            Verdict::Static => "STATIC",
            Verdict::Fail => "FAIL",
        }
    }
}

#[derive(Debug, Clone)]
pub struct BlockRow {
    pub name: String,
    pub class: String,
    pub phases: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub devices: usize,
    pub ratio: Option<f64>,
}

#[derive(Debug, Clone)]
pub struct Finding {
    pub rule: String,
    pub blocks: Vec<String>,
    pub chain: String,
    pub inversions: Option<u32>,
    pub detail: String,
    /// How many chains show the same (rule, blocks) finding.
    pub count: usize,
}

#[derive(Debug, Clone)]
pub struct Report {
    pub file: String,
    pub top: String,
    pub clock: String,
    pub clocks: Vec<String>,
    pub phase_ref: String,
    /// Nets held by tie structures, with their level.
    pub ties: Vec<String>,
    pub blocks: Vec<BlockRow>,
    pub chains: Vec<String>,
    pub violations: Vec<Finding>,
    pub exceptions: Vec<String>,
    pub verdict: Verdict,
}

fn chain_text(an: &Analysis, ch: &Chain) -> String {
    let mut s = format!("{}-chain: ", ch.side.tag());
    match &ch.start {
        Start::External(n, at) if n == at => s.push_str(&format!("{n} (input)")),
        Start::External(n, at) => s.push_str(&format!("{at} (input {n} past static blocks)")),
        Start::After(b, n) => s.push_str(&format!("{n} (after {})", an.block_label(*b))),
        Start::Domain(b, n) => s.push_str(&format!("{n} (from {} of another clock domain)", an.block_label(*b))),
    }
    for st in &ch.steps {
        let _ = write!(s, " -> {} -> {}", an.block_label(st.block), st.output);
    }
    match &ch.end {
        End::Output(n) => s.push_str(&format!(" (output {n})")),
        End::Before(b, _) => s.push_str(&format!(" (ends at input of {})", an.block_label(*b))),
        End::Cycle(b) => s.push_str(&format!(" (loops back to {})", an.block_label(*b))),
        End::Dangling => s.push_str(" (unused)"),
        End::Unclassified(b) => s.push_str(&format!(" (stops at unclassifiable {})", an.block_label(*b))),
        End::Domain(b) => s.push_str(&format!(" (ends at input of {} of another clock domain)", an.block_label(*b))),
    }
    let inv: Option<u32> = ch.steps.iter().try_fold(0u32, |a, st| match st.parity {
        Parity::Inverting => Some(a + 1),
        Parity::NonInverting => Some(a),
        _ => None,
    });
    let _ = write!(s, "; inversions {}", inv.map_or("undefined".into(), |n| n.to_string()));
    s
}

pub fn build(an: &Analysis, file: &str) -> Result<Report, String> {
    let c = &an.circuit;
    let blocks: Vec<BlockRow> = an
        .blocks
        .iter()
        .zip(&an.classes)
        .map(|(b, cl)| BlockRow {
            name: b.name.clone(),
            class: cl.label(),
            phases: match &cl.kind {
                Kind::Unknown(why) => why.clone(),
                _ => cl.phases.clone(),
            },
            inputs: b.gates.iter().chain(b.terms.iter()).cloned().collect(),
            outputs: b.outputs.clone(),
            devices: b.mos.len(),
            ratio: cl.ratio,
        })
        .collect();
    let mut found: Vec<Violation> = vec![];
    // Unclassifiable blocks are findings themselves: a designer must look at them.
    for (b, cl) in an.classes.iter().enumerate() {
        let why = match &cl.kind {
            Kind::Unknown(w) => w.clone(),
            Kind::Dp { n: None, .. } => format!("{} block: {} (clock and data swapped?)", cl.label(), cl.phases),
            _ => continue,
        };
        found.push(Violation { rule: "unclassified".into(), blocks: vec![b], chain: usize::MAX, inversions: None, detail: why });
    }
    let mut all_chains = vec![];
    for side in [crate::classify::Side::N, crate::classify::Side::P] {
        all_chains.extend(crate::chains::chains(an, side)?);
    }
    let mut exceptions = vec![];
    for (i, ch) in all_chains.iter().enumerate() {
        let (v, e) = check_chain(an, i, ch);
        found.extend(v);
        if let Some(e) = e {
            exceptions.push(format!("{} — waives {} on {}", e.detail, e.waived.join(","), chain_text(an, ch)));
        }
    }
    exceptions.sort();
    exceptions.dedup();
    // One finding per (rule, blocks); the first chain showing it is the example.
    let mut by_key: BTreeMap<(String, Vec<usize>), Finding> = BTreeMap::new();
    for v in &found {
        let key = (v.rule.clone(), v.blocks.clone());
        if let Some(f) = by_key.get_mut(&key) {
            f.count += 1;
            continue;
        }
        by_key.insert(
            key,
            Finding {
                rule: v.rule.clone(),
                blocks: v.blocks.iter().map(|&b| an.blocks[b].name.clone()).collect(),
                chain: all_chains.get(v.chain).map(|ch| chain_text(an, ch)).unwrap_or_default(),
                inversions: v.inversions,
                detail: v.detail.clone(),
                count: 1,
            },
        );
    }
    let violations: Vec<Finding> = by_key.into_values().collect();
    let dataful = an.classes.iter().any(|cl| !matches!(cl.kind, Kind::Static | Kind::ClockBuf | Kind::ClockLoad));
    let verdict = if !violations.is_empty() {
        Verdict::Fail
    } else if !dataful {
        Verdict::Static
    } else {
        Verdict::Pass
    };
    Ok(Report {
        file: file.to_string(),
        top: c.name.clone(),
        clock: c.clock_pin.clone(),
        phase_ref: c.phase_ref.clone(),
        clocks: c
            .clocks
            .iter()
            .map(|(n, inv)| {
                let root = c.roots.get(n).map(|s| s.as_str()).unwrap_or(n);
                let r = if root == n || root == c.clock_pin { String::new() } else { format!(" of {root}") };
                let flip = *inv ^ c.ref_inv && root == c.clock_pin || *inv && root != c.clock_pin;
                format!("{}{n}{r}", if flip { "~" } else { "" })
            })
            .collect(),
        ties: c.ties.iter().map(|(n, r)| format!("{n}={}", if *r == crate::circuit::Rail::High { 1 } else { 0 })).collect(),
        blocks,
        chains: all_chains.iter().map(|ch| chain_text(an, ch)).collect(),
        violations,
        exceptions,
        verdict,
    })
}

impl Report {
    /// Classes of the data blocks in a compact form: `p-latch(X) n-dynamic(Y) ...`.
    pub fn block_summary(&self) -> String {
        self.blocks.iter().filter(|b| b.class != "clock-buffer" && b.class != "clock-load").map(|b| format!("{}({})", b.class, b.name)).collect::<Vec<_>>().join(" ")
    }

    pub fn summary_line(&self) -> String {
        let what = match self.verdict {
            Verdict::Static => "static topology, no dynamic chain".to_string(),
            Verdict::Pass => format!("{} chains obey r1-r5{}", self.chains.len(), if self.exceptions.is_empty() { String::new() } else { format!(", exception re applied {}x", self.exceptions.len()) }),
            Verdict::Fail => {
                let rules: Vec<&str> = self.violations.iter().map(|v| v.rule.as_str()).collect();
                format!("{} violation(s): {}", self.violations.len(), rules.join(","))
            }
        };
        format!("{}: {} — {} — blocks {}", self.top, self.verdict.as_str(), what, self.block_summary())
    }

    pub fn text(&self) -> String {
        let mut s = String::new();
        let _ = writeln!(s, "{} ({}), clock {} (clock nets: {}; phases stated against {})", self.top, self.file, self.clock, self.clocks.join(" "), self.phase_ref);
        if !self.ties.is_empty() {
            let _ = writeln!(s, "  tied nets (constants): {}", self.ties.join(" "));
        }
        for b in &self.blocks {
            let _ = writeln!(
                s,
                "  block {:<12} {:<24} in: {:<16} out: {:<10} {}{}",
                b.name,
                b.class,
                b.inputs.join(" "),
                b.outputs.join(" "),
                b.phases,
                b.ratio.map_or(String::new(), |r| format!(" [ratioed, winner {r:.1}x stronger]"))
            );
        }
        for c in &self.chains {
            let _ = writeln!(s, "  {c}");
        }
        for e in &self.exceptions {
            let _ = writeln!(s, "  exception applied: {e}");
        }
        for v in &self.violations {
            let _ = writeln!(s, "  VIOLATION {} [{}]: {}", v.rule, v.blocks.join(" -> "), v.detail);
            if !v.chain.is_empty() {
                let _ = writeln!(s, "    chain: {}{}", v.chain, if v.count > 1 { format!(" (and {} more chains)", v.count - 1) } else { String::new() });
            }
            if let Some(n) = v.inversions {
                let _ = writeln!(s, "    inversions: {n}");
            }
        }
        let _ = writeln!(s, "{}", self.summary_line());
        s
    }

    pub const TSV_HEADER: &'static str = "file\ttop\tverdict\tblocks\tviolations\texceptions";

    pub fn tsv_row(&self) -> String {
        let viol: Vec<String> = self.violations.iter().map(|v| format!("{}:{}", v.rule, v.blocks.join(">"))).collect();
        format!("{}\t{}\t{}\t{}\t{}\t{}", self.file, self.top, self.verdict.as_str(), self.block_summary(), if viol.is_empty() { "-".into() } else { viol.join(";") }, self.exceptions.len())
    }

    pub fn json(&self) -> String {
        let blocks: Vec<String> = self
            .blocks
            .iter()
            .map(|b| format!("{{\"name\":{},\"class\":{},\"behaviour\":{},\"inputs\":{},\"outputs\":{},\"devices\":{}}}", js(&b.name), js(&b.class), js(&b.phases), jl(&b.inputs), jl(&b.outputs), b.devices))
            .collect();
        let viol: Vec<String> = self
            .violations
            .iter()
            .map(|v| format!("{{\"rule\":{},\"blocks\":{},\"chain\":{},\"inversions\":{},\"detail\":{},\"chains\":{}}}", js(&v.rule), jl(&v.blocks), js(&v.chain), v.inversions.map_or("null".into(), |n| n.to_string()), js(&v.detail), v.count))
            .collect();
        format!(
            "{{\"file\":{},\"top\":{},\"clock\":{},\"verdict\":{},\"blocks\":[{}],\"chains\":{},\"violations\":[{}],\"exceptions\":{},\"summary\":{}}}",
            js(&self.file),
            js(&self.top),
            js(&self.clock),
            js(self.verdict.as_str()),
            blocks.join(","),
            jl(&self.chains),
            viol.join(","),
            jl(&self.exceptions),
            js(&self.summary_line())
        )
    }
}

/// JSON string literal.
pub fn js(s: &str) -> String {
    let mut o = String::from("\"");
    for ch in s.chars() {
        match ch {
            '"' => o.push_str("\\\""),
            '\\' => o.push_str("\\\\"),
            '\n' => o.push_str("\\n"),
            '\t' => o.push_str("\\t"),
            c if (c as u32) < 0x20 => o.push_str(&format!("\\u{:04x}", c as u32)),
            c => o.push(c),
        }
    }
    o.push('"');
    o
}

fn jl(v: &[String]) -> String {
    format!("[{}]", v.iter().map(|s| js(s)).collect::<Vec<_>>().join(","))
}
