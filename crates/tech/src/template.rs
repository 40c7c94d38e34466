use geom::Nm;
use std::path::Path;

/// The row template measured from the kit's cells by flow/klayout/measure_row.py.
#[derive(Clone, Debug)]
pub struct RowTemplate {
    pub height: Nm,
    pub site_width: Nm,
    pub site_name: String,
    pub vss_rail: (Nm, Nm),
    pub vdd_rail: (Nm, Nm),
    pub nwell_y: (Nm, Nm),
    pub nwell_x_overhang: Nm,
    pub psd_pmos_y: (Nm, Nm),
    pub psd_tap_y: (Nm, Nm),
    pub psd_x_overhang: Nm,
    pub vss_tap_activ_y: (Nm, Nm),
    pub vdd_tap_activ_y: (Nm, Nm),
    pub tap_cont_size: Nm,
    pub tap_cont_pitch: Nm,
    pub tap_cont_x_offset: Nm,
    pub vss_tap_cont_y0: Nm,
    pub vdd_tap_cont_y0: Nm,
    pub metal2_width: Nm,
    pub via1_size: Nm,
    pub pin_track_pitch: Nm,
    pub pin_track_offset: Nm,
    pub pin_min_width: Nm,
}

impl RowTemplate {
    pub fn from_file(path: &Path) -> Result<RowTemplate, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
        let t: toml::Table = text.parse().map_err(|e| format!("{}: {e}", path.display()))?;
        let g = |sec: &str, key: &str| -> Result<Nm, String> {
            t.get(sec)
                .and_then(|s| s.get(key))
                .and_then(|v| v.as_integer())
                .ok_or_else(|| format!("{}: missing integer [{sec}] {key}", path.display()))
        };
        let site_name = t
            .get("row")
            .and_then(|s| s.get("site_name"))
            .and_then(|v| v.as_str())
            .unwrap_or("CoreSite")
            .to_string();
        Ok(RowTemplate {
            height: g("row", "height")?,
            site_width: g("row", "site_width")?,
            site_name,
            vss_rail: (g("chosen", "rail_vss_y0")?, g("chosen", "rail_vss_y1")?),
            vdd_rail: (g("chosen", "rail_vdd_y0")?, g("chosen", "rail_vdd_y1")?),
            nwell_y: (g("nwell", "y0")?, g("nwell", "y1")?),
            nwell_x_overhang: g("nwell", "x_overhang")?,
            psd_pmos_y: (g("psd", "pmos_y0")?, g("psd", "pmos_y1")?),
            psd_tap_y: (g("psd", "tap_y0")?, g("psd", "tap_y1")?),
            psd_x_overhang: g("psd", "x_overhang")?,
            vss_tap_activ_y: (g("taps", "vss_activ_y0")?, g("taps", "vss_activ_y1")?),
            vdd_tap_activ_y: (g("taps", "vdd_activ_y0")?, g("taps", "vdd_activ_y1")?),
            tap_cont_size: g("taps", "cont_size")?,
            tap_cont_pitch: g("taps", "cont_pitch")?,
            tap_cont_x_offset: g("taps", "cont_x_offset")?,
            vss_tap_cont_y0: g("taps", "vss_cont_y0")?,
            vdd_tap_cont_y0: g("taps", "vdd_cont_y0")?,
            metal2_width: g("routing", "metal2_width")?,
            via1_size: g("routing", "via1_size")?,
            pin_track_pitch: g("chosen", "pin_track_pitch")?,
            pin_track_offset: g("chosen", "pin_track_offset")?,
            pin_min_width: g("pins", "pin_min_width")?,
        })
    }
}
