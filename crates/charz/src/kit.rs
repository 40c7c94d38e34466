//! Paths into the IHP SG13G2 kit, read at run time from $PDK_ROOT.
use std::path::PathBuf;

pub const KIT_FLOPS: [&str; 2] = ["sg13g2_dfrbpq_1", "sg13g2_dfrbp_1"];

pub fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()))
}
pub fn kit() -> PathBuf {
    pdk_root().join("ihp-sg13g2")
}
/// The kit's ngspice init file (sourcepath and OSDI models).
pub fn spiceinit() -> PathBuf {
    kit().join("libs.tech/ngspice/.spiceinit")
}
/// The kit standard cells' schematic spice netlist (drivers and loads of the benches).
pub fn stdcell_spice() -> PathBuf {
    kit().join("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
}
pub fn stdcell_gds() -> PathBuf {
    kit().join("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
}
pub fn stdcell_verilog() -> PathBuf {
    kit().join("libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v")
}
pub fn stdcell_udp() -> PathBuf {
    kit().join("libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v")
}
pub fn is_kit_cell(cell: &str) -> bool {
    cell.starts_with("sg13g2_")
}
