pub mod iref;
pub mod iref_trim;
pub mod lna;

use std::path::Path;

use crate::console::say;
use crate::gmid::model_hash;
use crate::kit::Kit;
use crate::layout::Recipe;
use crate::netlist::Circuit;
use crate::sizer::Tables;

/// What a sizing recipe gives: the lines it prints and the text of its sizes.rs.
pub struct Sized {
    pub summary: Vec<String>,
    pub sizes_rs: String,
}

/// One block: its circuit, its sizing recipe and, once it is drawn, its layout recipe.
pub struct Block {
    pub name: &'static str,
    pub circuit: fn() -> Circuit,
    pub size: fn(&Kit, &Tables, &str) -> Result<Sized, String>,
    pub layout: Option<fn() -> Recipe>,
}

pub const BLOCKS: [Block; 3] = [
    Block { name: "iref", circuit: iref::circuit, size: iref::recipe::sized, layout: Some(iref::layout::recipe) },
    Block { name: "iref_trim", circuit: iref_trim::circuit, size: iref_trim::recipe::sized, layout: None },
    Block { name: "lna", circuit: lna::circuit, size: lna::recipe::sized, layout: Some(lna::layout::recipe) },
];

pub fn find(name: &str) -> Result<&'static Block, String> {
    BLOCKS.iter().find(|block| block.name == name).ok_or_else(|| {
        let names: Vec<&str> = BLOCKS.iter().map(|block| block.name).collect();
        format!("unknown block '{name}': kumbiasizer knows {}", names.join(", "))
    })
}

/// The circuit of the block called `name`.
pub fn circuit(name: &str) -> Result<Circuit, String> {
    Ok((find(name)?.circuit)())
}

/// The layout recipe of the block called `name`.
pub fn layout(name: &str) -> Result<Recipe, String> {
    let block = find(name)?;
    block.layout.map(|recipe| recipe()).ok_or_else(|| format!("block '{name}' has no layout recipe yet"))
}

/// Sizes the block called `name` from the tables in `dir`, prints what was chosen and
/// predicted, and returns the text of its sizes.rs.
pub fn size(kit: &Kit, name: &str, dir: &Path) -> Result<String, String> {
    let block = find(name)?;
    let hash = model_hash(kit)?;
    let tables = Tables::load(dir)?;
    let sized = (block.size)(kit, &tables, &hash)?;
    for line in &sized.summary {
        say(&format!("size: {line}"));
    }
    Ok(sized.sizes_rs)
}
