pub mod iref;

use crate::netlist::Circuit;

pub const NAMES: [&str; 1] = ["iref"];

/// The circuit of the block called `name`.
pub fn circuit(name: &str) -> Result<Circuit, String> {
    match name {
        "iref" => Ok(iref::circuit()),
        other => Err(format!("unknown block '{other}': kumbiasizer knows {}", NAMES.join(", "))),
    }
}
