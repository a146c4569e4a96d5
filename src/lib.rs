pub mod blocks;
pub mod equations;
pub mod files;
pub mod gmid;
pub mod kit;
pub mod layout;
pub mod netlist;
pub mod ngspice;
