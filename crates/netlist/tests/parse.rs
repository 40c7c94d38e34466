use netlist::{parse_file, parse_str, write_spice};
use std::path::PathBuf;

const INV: &str = "\
* an inverter and a buffer made of two
.SUBCKT inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u
+ l=0.13u ng=2 $ two fingers
.ENDS
.subckt buf A Y VDD VSS
x1 A mid VDD VSS inv
X2 mid Y VDD VSS INV
C1 mid VSS 1.5f
.ends buf
.end
";

#[test]
fn parses_and_flattens() {
    let nl = parse_str(INV, "inv.cdl").unwrap();
    assert_eq!(nl.subckts.len(), 2);
    let inv = nl.get("INV").unwrap();
    assert_eq!(inv.ports, vec!["A", "Y", "VDD", "VSS"]);
    assert_eq!(inv.mos[1].w_nm, 1120);
    assert_eq!(inv.mos[1].l_nm, 130);
    assert_eq!(inv.mos[1].ng, 2);
    assert!(inv.mos[1].is_pmos() && !inv.mos[0].is_pmos());
    assert_eq!(nl.top().unwrap().name, "buf");
    assert_eq!(nl.passives_of("buf").len(), 1);
    let f = nl.flatten("buf").unwrap();
    assert_eq!(f.mos.len(), 4);
    assert_eq!(f.mos[0].name, "x1/MN0");
    assert_eq!(f.mos[0].d, "x1/mid".replace("x1/", "")); // port Y of x1 maps to mid
    assert_eq!(f.mos[0].s, "VSS");
    // round trip through the writer
    let text = write_spice(&f);
    let back = parse_str(&text, "flat.sp").unwrap();
    assert_eq!(back.subckts[0].mos.len(), 4);
    assert_eq!(back.subckts[0].mos[1].w_nm, 1120);
}

#[test]
fn internal_nets_get_paths() {
    let t = ".subckt a X VDD VSS\nM1 X n1 VSS VSS nmos w=1u l=1u\nM2 n1 X VSS VSS nmos w=1u l=1u\n.ends\n.subckt top Q VDD VSS\nXi Q VDD VSS a\n.ends\n";
    let f = parse_str(t, "t").unwrap().flatten("top").unwrap();
    assert_eq!(f.mos[0].g, "Xi/n1");
    assert_eq!(f.mos[1].d, "Xi/n1");
}

#[test]
fn magic_style_x_mos_and_flat_devices() {
    let t = "* magic\n.subckt c A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.74u l=0.13u\nC0 Y VSS 0.3f\nXD1 VSS A dantenna l=780n w=780n m=1\n.ends\n";
    let nl = parse_str(t, "c.spice").unwrap();
    let c = nl.get("c").unwrap();
    assert_eq!(c.mos.len(), 1);
    assert_eq!(c.mos[0].w_nm, 740);
    assert_eq!(nl.passives_of("c").len(), 2);
    // KLayout LVS style names with $ and devices outside a subckt
    let k = "M$1 Y A VSS VSS sg13_lv_nmos L=0.13U W=0.74U AS=0.2P\nM$2 Y A VDD VDD sg13_lv_pmos L=0.13U W=1.12U\n";
    let nl = parse_str(k, "dir/flat.cir").unwrap();
    assert_eq!(nl.top().unwrap().name, "flat");
    assert_eq!(nl.top().unwrap().mos[0].name, "M$1");
}

fn err(t: &str) -> String {
    let e = parse_str(t, "bad.cdl").unwrap_err().to_string();
    assert!(!e.contains('\n'));
    e
}

#[test]
fn errors_are_one_line_with_location() {
    assert_eq!(err("\n.subckt a X\nM1 X X X X nmos w=1u l=1u\n"), "bad.cdl:2: unterminated subckt a (no .ends)");
    assert!(err(".subckt a X\nQ1 X X X npn\n.ends\n").starts_with("bad.cdl:2: unknown device 'Q1'"));
    assert!(err(".subckt a X Y\n.ends\n.subckt b P\nX1 P a\n.ends\n").starts_with("bad.cdl:4: instance X1 of a has 1 pins, subckt has 2"));
    assert!(err(".subckt b P\nX1 P nothere\n.ends\n").starts_with("bad.cdl:2: instance X1 calls unknown subckt nothere"));
    assert!(err(".subckt b P\nM1 P P P nmos w=1u l=1u\n.ends\n").starts_with("bad.cdl:2: MOS M1 needs 4 nodes"));
    assert!(err(".subckt b P\nM1 P P P P nmos l=1u\n.ends\n").contains("missing w="));
    assert!(err(".subckt b P\nM1 P P P P nmos w=abc l=1u\n.ends\n").contains("bad value w=abc"));
    assert!(err(".ends\n").starts_with("bad.cdl:1: .ends without .subckt"));
    assert!(err("+ x\n").starts_with("bad.cdl:1: continuation"));
    assert!(err(".subckt a\n.subckt b\n.ends\n.ends\n").starts_with("bad.cdl:2: nested .subckt"));
    assert!(err(".subckt a\n.ends\n.subckt A\n.ends\n").contains("defined twice"));
}

#[test]
fn never_panics_on_garbage() {
    for t in ["", "=", "X", "M", ".subckt", "X1 =", "M1 a b c d e w== l=", "x a b c=d", ".include", "\u{0}\u{1}", "C1", "+", ".SUBCKT a PARAMS: k=1\n.ENDS"] {
        let _ = parse_str(t, "g");
    }
}

#[test]
fn include_relative_to_file() {
    let dir = std::env::temp_dir().join(format!("evf_nl_inc_{}", std::process::id()));
    std::fs::create_dir_all(dir.join("sub")).unwrap();
    std::fs::write(dir.join("sub/inv.cdl"), INV.replace(".end\n", "")).unwrap();
    std::fs::write(dir.join("top.cdl"), ".include sub/inv.cdl\n.subckt t A Y VDD VSS\nX1 A Y VDD VSS buf\n.ends\n").unwrap();
    let nl = parse_file(&dir.join("top.cdl")).unwrap();
    assert_eq!(nl.top().unwrap().name, "t");
    assert_eq!(nl.flatten("t").unwrap().mos.len(), 4);
    std::fs::write(dir.join("loop.cdl"), ".include loop.cdl\n").unwrap();
    assert!(parse_file(&dir.join("loop.cdl")).unwrap_err().to_string().contains("nested deeper"));
    let e = parse_file(&dir.join("missing.cdl")).unwrap_err().to_string();
    assert!(e.contains("missing.cdl:0: cannot read"));
    let _ = std::fs::remove_dir_all(&dir);
}

fn kit(rel: &str) -> Option<PathBuf> {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    let p = PathBuf::from(root).join("ihp-sg13g2/libs.ref/sg13g2_stdcell").join(rel);
    p.exists().then_some(p)
}

#[test]
fn kit_stdcell_cdl_parses() {
    let Some(p) = kit("cdl/sg13g2_stdcell.cdl") else { eprintln!("kit CDL absent, skipped"); return };
    let nl = parse_file(&p).unwrap();
    assert!(nl.subckts.len() > 50);
    let a = nl.get("sg13g2_a21o_1").unwrap();
    assert_eq!(a.mos.len(), 8);
    assert_eq!(a.mos.iter().find(|m| m.name == "MP3").unwrap().w_nm, 1120);
    let dfr = nl.get("sg13g2_dfrbp_1").unwrap();
    assert!(dfr.mos.len() > 20);
}

#[test]
fn kit_stdcell_spice_parses() {
    let Some(p) = kit("spice/sg13g2_stdcell.spice") else { eprintln!("kit SPICE absent, skipped"); return };
    let nl = parse_file(&p).unwrap();
    let cdl = kit("cdl/sg13g2_stdcell.cdl").map(|c| parse_file(&c).unwrap());
    assert!(nl.subckts.len() > 50);
    let a = nl.get("sg13g2_a21o_2").unwrap();
    assert_eq!(a.mos.len(), 8);
    if let Some(cdl) = cdl {
        // Both views of the kit describe the same transistors.
        for s in &nl.subckts {
            let c = cdl.get(&s.name).unwrap();
            assert_eq!(c.mos.len(), s.mos.len(), "{}", s.name);
        }
    }
}
