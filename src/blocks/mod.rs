pub mod iref;

use std::path::Path;

use crate::console::say;
use crate::gmid::model_hash;
use crate::kit::Kit;
use crate::netlist::Circuit;
use crate::sizer::Tables;

use iref::recipe;

pub const NAMES: [&str; 1] = ["iref"];

/// The circuit of the block called `name`.
pub fn circuit(name: &str) -> Result<Circuit, String> {
    match name {
        "iref" => Ok(iref::circuit()),
        other => Err(format!("unknown block '{other}': kumbiasizer knows {}", NAMES.join(", "))),
    }
}

/// Sizes the block called `name` from the tables in `dir`, prints what was chosen and
/// predicted, and returns the text of its sizes.rs.
pub fn size(kit: &Kit, name: &str, dir: &Path) -> Result<String, String> {
    let hash = model_hash(kit)?;
    let tables = Tables::load(dir)?;
    match name {
        "iref" => {
            let rppd = crate::kit::rppd::read(kit)?;
            let outcome = recipe::size(&recipe::RECIPE, &tables, &rppd)?;
            for line in recipe::summary(&recipe::RECIPE, &outcome) {
                say(&format!("size: {line}"));
            }
            Ok(recipe::render(&outcome, &hash))
        }
        other => Err(format!("no sizing recipe for block '{other}'")),
    }
}
