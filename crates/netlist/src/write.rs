//! SPICE writer (M lines with the kit's parameter spelling), used for flattened views and decks.
use crate::model::Subckt;
use std::fmt::Write;

fn len(nm: i64) -> String {
    if nm % 1000 == 0 { format!("{}u", nm / 1000) } else { format!("{nm}n") }
}

pub fn write_spice(s: &Subckt) -> String {
    let mut o = String::new();
    let _ = writeln!(o, ".subckt {} {}", s.name, s.ports.join(" "));
    for m in &s.mos {
        // The device letter decides the element type on re-read, so non-M names get an M prefix.
        let name = if m.name.starts_with(['M', 'm']) { m.name.clone() } else { format!("M{}", m.name) };
        let _ = writeln!(o, "{} {} {} {} {} {} w={} l={} m={} ng={}", name, m.d, m.g, m.s, m.b, m.model, len(m.w_nm), len(m.l_nm), m.m, m.ng);
    }
    for i in &s.insts {
        let _ = writeln!(o, "{} {} {}", i.name, i.conns.join(" "), i.subckt);
    }
    let _ = writeln!(o, ".ends {}", s.name);
    o
}
