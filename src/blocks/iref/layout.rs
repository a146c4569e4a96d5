use super::sizes::MIRROR_UNITS;
use crate::layout::leaves::Tie;
use crate::layout::{interleave, Direction, KelvinNet, OuterRing, Part, Recipe, RowKind};

pub fn recipe() -> Recipe {
    let mirror = interleave(&["MP1", "MP2", "MP3"], MIRROR_UNITS).expect("the sizer gives the mirror at least two units");
    let free = |names: &[&str]| Part::Free(names.iter().map(|n| n.to_string()).collect());
    Recipe {
        rows: vec![
            RowKind::Devices(vec![
                Part::Matched { name: "mirror", order: mirror, ring: "mirror_ring" },
                free(&["MCP", "MENP", "MEN1", "MSP"]),
            ]),
            RowKind::Devices(vec![
                Part::Matched {
                    name: "pair",
                    order: ["MN1_1", "MN2_1", "MN2_2", "MN1_2"].map(String::from).to_vec(),
                    ring: "pair_ring",
                },
                free(&["MCD", "MENN", "MEN2", "MEN3", "MEN4", "MSN", "MSU"]),
            ]),
            RowKind::Serpentine { start: "NX", group: "resistor", ring: "resistor_ring" },
        ],
        // the double ring of "Bias generator design", section 4.3: p+ on VSS inside, n-well on VDD outside
        outer: vec![
            OuterRing { name: "outer_p_ring", tie: Tie::Substrate, net: "VSS" },
            OuterRing { name: "outer_n_ring", tie: Tie::Well, net: "VDD" },
        ],
        // RREF's head: MN2's sources force the current, MN1's gates sense the voltage
        kelvin: Some(KelvinNet { net: "NX", force: vec!["MN2"], sense: vec!["MN1"] }),
        directions: vec![
            ("VDD", Direction::Power),
            ("VSS", Direction::Ground),
            ("EN", Direction::Input),
            ("IOUT", Direction::Output),
        ],
        // the benches probe PG, ND and NX, and signoff keeps only labelled inner nets under a fault
        labels: vec!["VDD", "VSS", "EN", "IOUT", "PG", "ND", "NX"],
        // Metal3 stays free for the consumer
        straps: Vec::new(),
        tied: Vec::new(),
    }
}
