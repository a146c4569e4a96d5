pub mod blocks;
pub mod files;
pub mod kit;
pub mod layout;
pub mod netlist;
