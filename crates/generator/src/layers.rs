// Drawing layers

use formats::GdsLayer;
use technology::MagicTech;

/// GDS layers by purpose, looked up in the tech file's GDS output style.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Layers {
    pub nwell: GdsLayer,
    pub nwell_label: GdsLayer,
    pub nwell_pin: GdsLayer,
    pub pwell_label: GdsLayer,
    pub pwell_pin: GdsLayer,
    pub diff: GdsLayer,
    pub tap: GdsLayer,
    pub nsdm: GdsLayer,
    pub psdm: GdsLayer,
    pub poly: GdsLayer,
    pub licon: GdsLayer,
    pub npc: GdsLayer,
    pub li: GdsLayer,
    pub li_label: GdsLayer,
    pub li_pin: GdsLayer,
    pub mcon: GdsLayer,
    pub met1: GdsLayer,
    pub met1_label: GdsLayer,
    pub met1_pin: GdsLayer,
    pub standard_cell: GdsLayer,
    pub boundary: GdsLayer,
}

impl Layers {
    pub fn read(tech: &MagicTech) -> Result<Layers, String> {
        let layer = |name: &str| tech.gds_layer(name).map_err(|error| error.to_string());
        Ok(Layers {
            nwell: layer("NWELL")?,
            nwell_label: layer("WELLTXT")?,
            nwell_pin: layer("WELLPIN")?,
            pwell_label: layer("SUBTXT")?,
            pwell_pin: layer("SUBPIN")?,
            diff: layer("DIFF")?,
            tap: layer("TAP")?,
            nsdm: layer("NSDM")?,
            psdm: layer("PSDM")?,
            poly: layer("POLY")?,
            licon: layer("CONT")?,
            npc: layer("NPC")?,
            li: layer("LI")?,
            li_label: layer("LITXT")?,
            li_pin: layer("LIPIN")?,
            mcon: layer("MCON")?,
            met1: layer("MET1")?,
            met1_label: layer("MET1TXT")?,
            met1_pin: layer("MET1PIN")?,
            standard_cell: layer("STDCELL")?,
            boundary: layer("BOUND")?,
        })
    }
}
