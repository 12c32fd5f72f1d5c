// Kit and project files shared by the generator's tests

use generator::layers::Layers;
use generator::rules::Rules;
use std::path::PathBuf;
use std::sync::OnceLock;
use technology::{KlayoutDeck, MagicTech};

pub struct Kit {
    pub rules: Rules,
    pub layers: Layers,
}

/// The kit's rules and layers, read once for every test of a file.
pub fn kit() -> &'static Kit {
    static KIT: OnceLock<Kit> = OnceLock::new();
    KIT.get_or_init(|| {
        let tech = MagicTech::read_default().expect("the kit's tech file reads");
        let deck = KlayoutDeck::read_default().expect("the kit's deck reads");
        Kit {
            rules: Rules::read(&tech, &deck).expect("the kit holds every rule"),
            layers: Layers::read(&tech).expect("the kit names every layer"),
        }
    })
}

/// A committed file of the project, by its path from the project's root.
pub fn project_file(relative: &str) -> String {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR"))
        .join("../..")
        .join(relative);
    std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}
