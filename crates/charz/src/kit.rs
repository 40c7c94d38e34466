//! Paths into the IHP SG13G2 kit, read at run time from $PDK_ROOT. The binaries call `check` before
//! anything that reads the kit; the path functions below do not check again.
use std::path::PathBuf;

/// The kit flops extracted and characterised beside ours: the reference flop of the specification
/// (flow.kit_flop) and the kit's flop with QN.
pub fn kit_flops() -> [&'static str; 2] {
    [tech::spec::text("flow.kit_flop"), "sg13g2_dfrbp_1"]
}

const SPICEINIT: &str = "libs.tech/ngspice/.spiceinit";
const STDCELL_SPICE: &str = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";
/// The MOS corner library and model binary the decks load through the .spiceinit.
const MOS_LIB: &str = "libs.tech/ngspice/models/cornerMOSlv.lib";
const MOS_OSDI: &str = "libs.tech/ngspice/osdi/psp103.osdi";
const STDCELL_GDS: &str = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds";
/// Read by table::kit_area (areas of the kit cells).
const STDCELL_LEF: &str = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef";
const STDCELL_VERILOG: &str = "libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v";
const STDCELL_UDP: &str = "libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v";

/// The kit files charz reads, checked before a run so that a missing one stops it at the start
/// rather than as an ngspice or iverilog error in the middle of a batch.
pub const NEEDS: [&str; 7] = [SPICEINIT, MOS_LIB, MOS_OSDI, STDCELL_SPICE, STDCELL_LEF, STDCELL_VERILOG, STDCELL_UDP];

/// The kit check of every evalflop program (tech::kit_root): `$PDK` unset or ihp-sg13g2, and
/// `$PDK_ROOT/ihp-sg13g2` with the files charz reads. Err is the message to print.
pub fn check() -> Result<PathBuf, String> {
    tech::kit_root(&NEEDS)
}

pub fn pdk_root() -> PathBuf {
    tech::pdk_root()
}
pub fn kit() -> PathBuf {
    pdk_root().join(tech::KIT)
}
/// The kit's ngspice init file (sourcepath and OSDI models).
pub fn spiceinit() -> PathBuf {
    kit().join(SPICEINIT)
}
/// The kit standard cells' schematic spice netlist (drivers and loads of the benches).
pub fn stdcell_spice() -> PathBuf {
    kit().join(STDCELL_SPICE)
}
pub fn stdcell_gds() -> PathBuf {
    kit().join(STDCELL_GDS)
}
pub fn stdcell_verilog() -> PathBuf {
    kit().join(STDCELL_VERILOG)
}
pub fn stdcell_udp() -> PathBuf {
    kit().join(STDCELL_UDP)
}
pub fn is_kit_cell(cell: &str) -> bool {
    cell.starts_with("sg13g2_")
}
