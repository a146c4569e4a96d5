//! GDS layer and datatype numbers of SG13G2, with the metal spacing rules.

pub type Layer = (i16, i16);

pub const ACTIV: Layer = (1, 0);
pub const GATPOLY: Layer = (5, 0);
pub const CONT: Layer = (6, 0);
pub const NSD: Layer = (7, 0);
pub const METAL1: Layer = (8, 0);
pub const METAL1_PIN: Layer = (8, 2);
pub const METAL1_TEXT: Layer = (8, 25);
pub const METAL2: Layer = (10, 0);
pub const METAL2_PIN: Layer = (10, 2);
pub const METAL2_TEXT: Layer = (10, 25);
pub const PSD: Layer = (14, 0);
pub const VIA1: Layer = (19, 0);
pub const SALBLOCK: Layer = (28, 0);
pub const VIA2: Layer = (29, 0);
pub const METAL3: Layer = (30, 0);
pub const NWELL: Layer = (31, 0);
pub const EXTBLOCK: Layer = (111, 0);
pub const POLYRES: Layer = (128, 0);
pub const MIM: Layer = (36, 0);
pub const VIA3: Layer = (49, 0);
pub const METAL4: Layer = (50, 0);
pub const VIA4: Layer = (66, 0);
pub const METAL5: Layer = (67, 0);
pub const TOPVIA1: Layer = (125, 0);
pub const TOPMETAL1: Layer = (126, 0);
pub const TOPMETAL2: Layer = (134, 0);

// least spacing of different nets, in nm
pub const M1_SPACE: i32 = 180;
pub const M2_SPACE: i32 = 210;
