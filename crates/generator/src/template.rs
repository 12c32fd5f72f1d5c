// Library template

use serde::Deserialize;
use std::path::Path;

/// Converts micrometres to whole nanometres, refusing a value that is not on the nanometre.
pub fn nanometres(micrometres: f64) -> Result<i64, String> {
    let scaled = micrometres * 1000.0;
    let rounded = scaled.round();
    if (scaled - rounded).abs() > 1e-6 {
        return Err(format!(
            "{micrometres} um is not a whole number of nanometres"
        ));
    }
    Ok(rounded as i64)
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawTemplate {
    row: RawRow,
    tracks: RawTracks,
    rails: RawRails,
    nwell: RawNwell,
    implant: RawImplant,
    rail_bands: RawRailBands,
    tap: RawTap,
    logic: RawLogic,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawRow {
    site: String,
    height: f64,
    site_width: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawTracks {
    met1_pitch: f64,
    met1_offset: f64,
    li1_pitch: f64,
    li1_offset: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawRails {
    width: f64,
    mcon_pitch: f64,
    mcon_offset: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawNwell {
    bottom: f64,
    top: f64,
    overhang: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawImplant {
    nsdm_bottom: f64,
    psdm_top: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawRailBands {
    nsdm_top: f64,
    psdm_bottom: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawTap {
    ptap_bottom: f64,
    ptap_top: f64,
    psdm_top: f64,
    nsdm_bottom: f64,
    ntap_bottom: f64,
    ntap_top: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawLogic {
    ndiff_bottom: f64,
    ndiff_top: f64,
    gate_contact_bottom: f64,
    pdiff_bottom: f64,
    pdiff_top: f64,
}

/// The shared numbers of every cell, in nanometres.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Template {
    pub site: String,
    pub row_height: i64,
    pub site_width: i64,
    pub met1_pitch: i64,
    pub met1_offset: i64,
    pub li1_pitch: i64,
    pub li1_offset: i64,
    pub rail_width: i64,
    pub rail_mcon_pitch: i64,
    pub rail_mcon_offset: i64,
    pub nwell_bottom: i64,
    pub nwell_top: i64,
    pub nwell_overhang: i64,
    pub nsdm_bottom: i64,
    pub psdm_top: i64,
    pub rail_band_nsdm_top: i64,
    pub rail_band_psdm_bottom: i64,
    pub ptap_bottom: i64,
    pub ptap_top: i64,
    pub tap_psdm_top: i64,
    pub tap_nsdm_bottom: i64,
    pub ntap_bottom: i64,
    pub ntap_top: i64,
    pub ndiff_bottom: i64,
    pub ndiff_top: i64,
    pub gate_contact_bottom: i64,
    pub pdiff_bottom: i64,
    pub pdiff_top: i64,
}

impl Template {
    pub fn read(path: &Path) -> Result<Template, String> {
        let text = std::fs::read_to_string(path)
            .map_err(|error| format!("{}: {error}", path.display()))?;
        Template::parse(&text).map_err(|error| format!("{}: {error}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Template, String> {
        let raw: RawTemplate = toml::from_str(text).map_err(|error| error.to_string())?;
        let template = Template {
            site: raw.row.site,
            row_height: nanometres(raw.row.height)?,
            site_width: nanometres(raw.row.site_width)?,
            met1_pitch: nanometres(raw.tracks.met1_pitch)?,
            met1_offset: nanometres(raw.tracks.met1_offset)?,
            li1_pitch: nanometres(raw.tracks.li1_pitch)?,
            li1_offset: nanometres(raw.tracks.li1_offset)?,
            rail_width: nanometres(raw.rails.width)?,
            rail_mcon_pitch: nanometres(raw.rails.mcon_pitch)?,
            rail_mcon_offset: nanometres(raw.rails.mcon_offset)?,
            nwell_bottom: nanometres(raw.nwell.bottom)?,
            nwell_top: nanometres(raw.nwell.top)?,
            nwell_overhang: nanometres(raw.nwell.overhang)?,
            nsdm_bottom: nanometres(raw.implant.nsdm_bottom)?,
            psdm_top: nanometres(raw.implant.psdm_top)?,
            rail_band_nsdm_top: nanometres(raw.rail_bands.nsdm_top)?,
            rail_band_psdm_bottom: nanometres(raw.rail_bands.psdm_bottom)?,
            ptap_bottom: nanometres(raw.tap.ptap_bottom)?,
            ptap_top: nanometres(raw.tap.ptap_top)?,
            tap_psdm_top: nanometres(raw.tap.psdm_top)?,
            tap_nsdm_bottom: nanometres(raw.tap.nsdm_bottom)?,
            ntap_bottom: nanometres(raw.tap.ntap_bottom)?,
            ntap_top: nanometres(raw.tap.ntap_top)?,
            ndiff_bottom: nanometres(raw.logic.ndiff_bottom)?,
            ndiff_top: nanometres(raw.logic.ndiff_top)?,
            gate_contact_bottom: nanometres(raw.logic.gate_contact_bottom)?,
            pdiff_bottom: nanometres(raw.logic.pdiff_bottom)?,
            pdiff_top: nanometres(raw.logic.pdiff_top)?,
        };
        template.check()?;
        Ok(template)
    }

    /// Refuses a template whose rows would not repeat cleanly.
    fn check(&self) -> Result<(), String> {
        if self.row_height % self.met1_pitch != 0 {
            return Err(format!(
                "row height {} nm is not a whole number of met1 pitches of {} nm",
                self.row_height, self.met1_pitch
            ));
        }
        if self.site_width != self.li1_pitch {
            return Err(format!(
                "site width {} nm differs from the li1 pitch {} nm",
                self.site_width, self.li1_pitch
            ));
        }
        let ordered = [
            ("rail nsdm band", self.nsdm_bottom, self.rail_band_nsdm_top),
            ("nfet band", self.ndiff_bottom, self.ndiff_top),
            ("pfet band", self.pdiff_bottom, self.pdiff_top),
            ("nwell", self.nwell_bottom, self.nwell_top),
            ("p-tap", self.ptap_bottom, self.ptap_top),
            ("n-tap", self.ntap_bottom, self.ntap_top),
        ];
        for (name, bottom, top) in ordered {
            if bottom >= top {
                return Err(format!("{name} runs from {bottom} nm to {top} nm"));
            }
        }
        Ok(())
    }

    /// The rail centres: VGND at the bottom edge and VPWR at the top edge.
    pub fn rail_centres(&self) -> [(&'static str, i64); 2] {
        [("VGND", 0), ("VPWR", self.row_height)]
    }

    /// The vertical li1 track nearest a position.
    pub fn li1_track_near(&self, x: i64) -> i64 {
        let index = ((x - self.li1_offset) as f64 / self.li1_pitch as f64).round() as i64;
        self.li1_offset + index * self.li1_pitch
    }

    /// The horizontal met1 track nearest a height.
    pub fn met1_track_near(&self, y: i64) -> i64 {
        let index = ((y - self.met1_offset) as f64 / self.met1_pitch as f64).round() as i64;
        self.met1_offset + index * self.met1_pitch
    }

    /// Top of the VGND rail's li1 and bottom of the VPWR rail's li1.
    pub fn rail_li1_edges(&self) -> (i64, i64) {
        let half = self.rail_width / 2;
        (half, self.row_height - half)
    }
}
