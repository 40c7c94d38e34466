use geom::Nm;

/// The vertical and horizontal frame every generated cell is drawn in: a column grid on the
/// routing-track pitch, an NMOS row anchored on the VSS side, a PMOS row anchored on the VDD side,
/// and the Metal2 tracks between the rails. Derived from kit rules and the measured row template.
#[derive(Clone, Debug)]
pub struct Frame {
    pub height: Nm,
    pub pitch: Nm,
    /// Lowest and highest Activ edge of the NMOS row, and the PMOS row.
    pub n_act_y0: Nm,
    pub n_act_ymax: Nm,
    pub p_act_ymin: Nm,
    pub p_act_y1: Nm,
    pub poly_w: Nm,
    pub poly_endcap: Nm,
    pub poly_space: Nm,
    pub poly_act_space: Nm,
    pub cont: Nm,
    pub cont_space: Nm,
    pub act_enc_cont: Nm,
    pub poly_enc_cont: Nm,
    pub pcont_act_space: Nm,
    pub m1_w: Nm,
    pub m1_space: Nm,
    pub m1_endcap_cont: Nm,
    pub m1_min_len: Nm,
    pub via: Nm,
    pub via_endcap: Nm,
    pub m2_w: Nm,
    pub m2_space: Nm,
    pub m2_min_len: Nm,
    /// Metal1 may reach from m1_ymin to m1_ymax without touching a rail (signal nets).
    pub m1_ymin: Nm,
    pub m1_ymax: Nm,
    pub tracks: Vec<Nm>,
    pub act_space: Nm,
}

impl Frame {
    pub fn new(t: &tech::Tech) -> Frame {
        let r = &t.rules;
        let row = &t.row;
        let cont = r.nm("Cnt_a");
        let act_enc_cont = r.nm("Cnt_c");
        let m1_endcap_cont = r.nm("M1_c1");
        let m1_space = r.nm("M1_b");
        let poly_endcap = r.nm("Gat_c");
        let poly_act_space = r.nm("Gat_d");
        let act_space = r.nm("Act_b");
        let via = t.row.via1_size;
        let via_endcap = r.nm("V1_c1");
        // A Metal1 stripe is wide enough to enclose a Via1 on its sides.
        let m1_w = via + 2 * r.nm("V1_c");
        let m1_ymin = row.vss_rail.1 + m1_space;
        let m1_ymax = row.vdd_rail.0 - m1_space;
        // NMOS Activ bottom: Metal1 on its first contact clears the rail, the gate end cap clears the
        // substrate tap's Activ, and the Activ and gate clear the tap's Activ and pSD (pSD.d, pSD.j).
        let n_act_y0 = *[
            m1_ymin - act_enc_cont + m1_endcap_cont,
            row.vss_tap_activ_y.1 + poly_act_space + poly_endcap,
            row.vss_tap_activ_y.1 + act_space,
            row.psd_tap_y.1 + r.nm("pSD_d"),
            row.psd_tap_y.1 + r.nm("pSD_j"),
        ]
        .iter()
        .max()
        .unwrap();
        let p_act_y1 = *[
            m1_ymax + act_enc_cont - m1_endcap_cont,
            row.vdd_tap_activ_y.0 - poly_act_space - poly_endcap,
            row.vdd_tap_activ_y.0 - act_space,
            row.psd_pmos_y.1 - r.nm("pSD_i"),
        ]
        .iter()
        .min()
        .unwrap();
        // NMOS stays outside NWell and away from pSD at its gate; PMOS inside both.
        let n_act_ymax = (row.nwell_y.0 - r.nm("NW_d")).min(row.psd_pmos_y.0 - r.nm("pSD_j"));
        let p_act_ymin = (row.nwell_y.0 + r.nm("NW_c")).max(row.psd_pmos_y.0 + r.nm("pSD_i"));
        let m2_w = row.metal2_width;
        let m2_space = r.nm("Mn_b");
        let via_half = via / 2 + via_endcap;
        let lo = m1_ymin + via_half;
        let hi = m1_ymax - via_half;
        let tp = m2_w + m2_space;
        let n = (hi - lo) / tp + 1;
        let margin = (hi - lo) - (n - 1) * tp;
        let start = snap(lo + margin / 2);
        let tracks = (0..n).map(|i| start + i * tp).collect();
        let m1_area = r.area_nm2("M1_d");
        let m2_area = r.area_nm2("Mn_d");
        Frame {
            height: row.height,
            pitch: row.pin_track_pitch,
            n_act_y0,
            n_act_ymax,
            p_act_ymin,
            p_act_y1,
            poly_w: r.nm("Gat_a"),
            poly_endcap,
            poly_space: r.nm("Gat_b"),
            poly_act_space,
            cont,
            cont_space: r.nm("Cnt_b"),
            act_enc_cont,
            poly_enc_cont: r.nm("Cnt_d"),
            pcont_act_space: r.nm("Cnt_e"),
            m1_w,
            m1_space,
            m1_endcap_cont,
            m1_min_len: snap_up(((m1_area + m1_w as i128 - 1) / m1_w as i128) as Nm),
            via,
            via_endcap,
            m2_w,
            m2_space,
            m2_min_len: snap_up(((m2_area + m2_w as i128 - 1) / m2_w as i128) as Nm),
            m1_ymin,
            m1_ymax,
            tracks,
            act_space,
        }
    }
    /// x of column k (columns are the vertical routing tracks of the kit, k >= 1).
    pub fn x(&self, k: usize) -> Nm {
        self.pitch * k as Nm
    }
    /// Half extent of Activ around a diffusion contact column.
    pub fn act_half(&self) -> Nm {
        self.cont / 2 + self.act_enc_cont
    }
    /// Side of a gate contact pad in GatPoly.
    pub fn pad(&self) -> Nm {
        self.cont + 2 * self.poly_enc_cont
    }
    /// Half length of the Metal1 that a via needs along a stripe.
    pub fn via_reach(&self) -> Nm {
        self.via / 2 + self.via_endcap
    }
}

/// Rounds to the kit's 5 nm grid.
pub fn snap(v: Nm) -> Nm {
    (v as f64 / 5.0).round() as Nm * 5
}
pub fn snap_up(v: Nm) -> Nm {
    (v + 4).div_euclid(5) * 5
}
