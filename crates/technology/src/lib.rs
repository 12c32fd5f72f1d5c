// Kit technology data

mod deck;
mod devices;
mod error;
mod magic;
mod paths;
mod reach;
mod rules;
mod tech_lef;
mod tracks;

pub use deck::KlayoutDeck;
pub use devices::{Condition, ExtractDevice, Places, Relation};
pub use error::TechError;
pub use magic::MagicTech;
pub use paths::{default_deck_path, default_tech_lef_path, default_tech_path};
pub use reach::{CifBlock, CifOperation, CifRule, CifStep, Tap, TapReach};
pub use rules::RuleStatement;
pub use tech_lef::{TechLef, Via};
pub use tracks::{Axis, LayerTracks, TrackLine, Tracks};
