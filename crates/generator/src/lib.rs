// icsv cell generator

pub mod abstracts;
pub mod aoi;
pub mod buffer;
pub mod drawing;
pub mod frame;
pub mod gates;
pub mod inverter;
pub mod layers;
pub mod library;
pub mod nand;
pub mod rules;
pub mod tap;
pub mod template;
pub mod tie;
pub mod ties;
pub mod tracks;

use drawing::Drawing;
use layers::Layers;
use library::{CellSpec, Family};
use rules::Rules;
use template::Template;

/// Draws one cell of the library.
pub fn draw(
    spec: &CellSpec,
    template: &Template,
    rules: &Rules,
    layers: Layers,
) -> Result<Drawing, String> {
    match spec.family {
        Family::Inverter => inverter::draw(spec, template, rules, layers),
        Family::Buffer => buffer::draw(spec, template, rules, layers),
        Family::Nand => nand::draw(spec, template, rules, layers),
        Family::AndOrInvert => aoi::draw(spec, template, rules, layers),
        Family::Tie => tie::draw(spec, template, rules, layers),
        Family::Tap => tap::draw(spec, template, rules, layers),
    }
}
