use crate::Frame;
use geom::Nm;

/// One transistor as the layout sees it.
#[derive(Clone, Debug)]
pub struct Device {
    pub name: String,
    pub pmos: bool,
    pub d: String,
    pub g: String,
    pub s: String,
    pub w: Nm,
}

/// The devices of one cell with its ports and supplies.
pub struct Devices {
    pub name: String,
    pub ports: Vec<String>,
    pub vdd: String,
    pub vss: String,
    pub list: Vec<Device>,
}

impl Devices {
    pub fn from_subckt(sub: &netlist::Subckt, f: &Frame) -> Result<Devices, String> {
        if !sub.insts.is_empty() {
            return Err(format!("{}: the generator draws flat transistor netlists only", sub.name));
        }
        let find = |n: &str| sub.ports.iter().find(|p| p.eq_ignore_ascii_case(n)).cloned();
        let vdd = find("VDD").ok_or(format!("{}: no VDD port", sub.name))?;
        let vss = find("VSS").ok_or(format!("{}: no VSS port", sub.name))?;
        let mut list = Vec::new();
        for m in &sub.mos {
            let pmos = m.is_pmos();
            if m.m != 1 || m.ng != 1 {
                return Err(format!("{}: {} has m={} ng={}; draw parallel devices instead", sub.name, m.name, m.m, m.ng));
            }
            if m.l_nm != f.poly_w {
                return Err(format!("{}: {} has l={} nm, the generator draws L = {} nm", sub.name, m.name, m.l_nm, f.poly_w));
            }
            let (bulk, room) = if pmos { (&vdd, f.p_act_y1 - f.p_act_ymin) } else { (&vss, f.n_act_ymax - f.n_act_y0) };
            if &m.b != bulk {
                return Err(format!("{}: {} bulk is {}, expected {}", sub.name, m.name, m.b, bulk));
            }
            if m.w_nm < f.cont + 2 * f.act_enc_cont {
                return Err(format!("{}: {} w={} nm is too narrow for a contact", sub.name, m.name, m.w_nm));
            }
            // A device wider than the row is drawn as parallel fingers; LVS combines them again.
            let fingers = (m.w_nm + room - 1) / room;
            let part = (m.w_nm / fingers / 5) * 5;
            for i in 0..fingers {
                let w = if i + 1 == fingers { m.w_nm - part * (fingers - 1) } else { part };
                let name = if fingers > 1 { format!("{}_f{i}", m.name) } else { m.name.clone() };
                list.push(Device { name, pmos, d: m.d.clone(), g: m.g.clone(), s: m.s.clone(), w });
            }
        }
        Ok(Devices { name: sub.name.clone(), ports: sub.ports.clone(), vdd, vss, list })
    }

    pub fn is_supply(&self, net: &str) -> bool {
        net == self.vdd || net == self.vss
    }
    pub fn is_port(&self, net: &str) -> bool {
        self.ports.iter().any(|p| p == net)
    }
    /// A diffusion net that two neighbouring devices of one row can share without a contact:
    /// it touches exactly two source/drain terminals of that row and nothing else.
    pub fn is_internal(&self, net: &str, pmos: bool) -> bool {
        if self.is_port(net) {
            return false;
        }
        let mut sd = 0;
        for d in &self.list {
            if d.g == net {
                return false;
            }
            for t in [&d.s, &d.d] {
                if t == net {
                    if d.pmos != pmos {
                        return false;
                    }
                    sd += 1;
                }
            }
        }
        sd == 2
    }
}
