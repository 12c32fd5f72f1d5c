// Kit rules used to draw

use technology::{KlayoutDeck, MagicTech};

/// The rule values that the cells are drawn to, in nanometres, read from the kit at run time.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Rules {
    pub grid: i64,
    pub poly_width: i64,
    pub poly_space: i64,
    pub poly_overhang: i64,
    pub poly_diff_space: i64,
    pub licon: i64,
    pub licon_space: i64,
    pub diff_licon_enclosure: i64,
    pub diff_licon_end_enclosure: i64,
    pub tap_licon_end_enclosure: i64,
    pub poly_licon_enclosure: i64,
    pub poly_licon_end_enclosure: i64,
    pub contact_to_gate: i64,
    pub poly_contact_to_diff: i64,
    pub npc_enclosure: i64,
    pub npc_space: i64,
    pub diff_space: i64,
    pub nwell_width: i64,
    pub nwell_pdiff_enclosure: i64,
    pub li_width: i64,
    pub li_space: i64,
    pub li_licon_end_enclosure: i64,
    pub mcon: i64,
}

impl Rules {
    pub fn read(tech: &MagicTech, deck: &KlayoutDeck) -> Result<Rules, String> {
        let rule = |name: &str| tech.rule_nm(name).map_err(|error| error.to_string());
        Ok(Rules {
            grid: tech.grid_nm(),
            poly_width: rule("poly.1a")?,
            poly_space: rule("poly.2")?,
            poly_overhang: tech
                .rule_with_message("poly.8", "poly overhang of transistor")
                .map_err(|error| error.to_string())?,
            poly_diff_space: rule("poly.4")?,
            licon: rule("licon.1")?,
            licon_space: rule("licon.2")?,
            diff_licon_enclosure: rule("licon.5a")?,
            diff_licon_end_enclosure: rule("licon.5c")?,
            tap_licon_end_enclosure: rule("licon.7")?,
            poly_licon_enclosure: rule("licon.8")?,
            poly_licon_end_enclosure: rule("licon.8a")?,
            // Take the plain gate's value, which is the largest of the logic gates' (scnfet has 50 nm)
            contact_to_gate: tech
                .rule_with_message("licon.11", "Diffusion contact to gate")
                .map_err(|error| error.to_string())?,
            poly_contact_to_diff: rule("licon.14")?,
            npc_enclosure: tech
                .cif_first_grow("NPC", "pc")
                .map_err(|error| error.to_string())?,
            npc_space: deck.rule_nm("npc.2").map_err(|error| error.to_string())?,
            diff_space: rule("diff/tap.3")?,
            nwell_width: rule("nwell.1")?,
            nwell_pdiff_enclosure: rule("diff/tap.8")?,
            li_width: tech
                .rule_with_message("li.1", "Local interconnect width")
                .map_err(|error| error.to_string())?,
            li_space: rule("li.3")?,
            li_licon_end_enclosure: rule("li.5")?,
            mcon: rule("mcon.1")?,
        })
    }

    /// Gate pitch of a fingered device: the largest of the plain, contacted-poly and contact-to-gate pitches.
    pub fn poly_pitch(&self) -> i64 {
        let plain = self.poly_width + self.poly_space;
        let contacted_poly = self.poly_space + self.licon + 2 * self.poly_licon_enclosure;
        let contact_to_gate = 2 * self.contact_to_gate + self.poly_width + self.licon;
        plain.max(contacted_poly).max(contact_to_gate)
    }

    /// Distance from a diffusion end to the centre of its contact column.
    pub fn end_to_contact(&self) -> i64 {
        self.diff_licon_enclosure + self.licon / 2
    }

    /// Diffusion length of a stack of gates with a contact column at each end.
    pub fn active_length(&self, fingers: i64) -> i64 {
        2 * self.end_to_contact()
            + self.licon
            + 2 * self.contact_to_gate
            + self.poly_width
            + (fingers - 1) * self.poly_pitch()
    }

    /// Well width around an active: the larger of the enclosure on both sides and the least well width.
    pub fn well_width(&self, active: i64, enclosure: i64) -> i64 {
        (active + 2 * enclosure).max(self.nwell_width)
    }

    /// Rounds up to the manufacturing grid.
    pub fn snap_up(&self, value: i64) -> i64 {
        value.div_euclid(self.grid) * self.grid
            + if value.rem_euclid(self.grid) > 0 {
                self.grid
            } else {
                0
            }
    }

    /// Rounds down to the manufacturing grid.
    pub fn snap_down(&self, value: i64) -> i64 {
        value.div_euclid(self.grid) * self.grid
    }
}
