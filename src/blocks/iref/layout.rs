use super::sizes::MIRROR_UNITS;
use crate::layout::{interleave, Direction, Part, Recipe, RowKind};

pub fn recipe() -> Recipe {
    let mirror = interleave(&["MP1", "MP2", "MP3"], MIRROR_UNITS).expect("the sizer gives the mirror at least two units");
    let free = |names: &[&str]| Part::Free(names.iter().map(|n| n.to_string()).collect());
    Recipe {
        rows: vec![
            RowKind::Devices(vec![
                Part::Matched { name: "mirror", order: mirror },
                free(&["MCP", "MCD", "MENP", "MEN1", "MSP"]),
            ]),
            RowKind::Devices(vec![
                Part::Matched { name: "pair", order: ["MN1_1", "MN2_1", "MN2_2", "MN1_2"].map(String::from).to_vec() },
                free(&["MENN", "MEN2", "MEN3", "MEN4", "MSN", "MSU"]),
            ]),
            RowKind::Serpentine("NX"),
        ],
        directions: vec![
            ("VDD", Direction::Power),
            ("VSS", Direction::Ground),
            ("EN", Direction::Input),
            ("IOUT", Direction::Output),
        ],
        // the benches probe PG, ND and NX, and signoff keeps only labelled inner nets under a fault
        labels: vec!["VDD", "VSS", "EN", "IOUT", "PG", "ND", "NX"],
    }
}
