// picked from the architecture's trial and, for MCP and MCD, from the loop study in the review table's section "Found while building"; not sizer output, which replaces this file
use crate::netlist::{Nmos, Pmos, Rppd};

// reference branch
pub type Mn1 = Nmos<1000, 5000, 1>;
pub type RrefSegment = Rppd<500, 38_000, 0>;
pub const RREF_SEGMENTS: usize = 12;

// clamp
pub type Mn2 = Nmos<20_000, 1000, 4>;

// mirror and output
pub type Mirror = Pmos<8000, 1000, 2>;
pub type Compensation = Pmos<10_000, 10_000, 1>;

// enable
pub type EnablePmos = Pmos<500, 130, 1>;
pub type EnableNmos = Nmos<500, 130, 1>;

// start-up and its sense pair
pub type Msu = Nmos<500, 500, 1>;
pub type Msp = Pmos<150, 10_000, 1>;
pub type Msn = Nmos<1000, 5000, 1>;
