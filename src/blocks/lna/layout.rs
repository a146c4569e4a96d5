use super::sizes::{MB2_UNITS, MN_UNITS, MP_UNITS};
use crate::blocks::iref;
use crate::layout::leaves::Tie;
use crate::layout::{Block, Direction, OuterRing, Part, Recipe, RowKind};

// the reference device of a mirror in the middle of its copies, just left of the centre when
// the count is even
fn around(reference: &str, copy: &str, copies: usize) -> Vec<String> {
    let units = (1..=copies).map(|k| format!("{copy}_{k}"));
    let mut order: Vec<String> = units.collect();
    order.insert(copies / 2, reference.to_string());
    order
}

pub fn recipe() -> Recipe {
    let core_n: Vec<String> = (1..=MN_UNITS).map(|k| format!("MN_{k}")).collect();
    Recipe {
        // the RF rows first: MP over MN, RF below MN's drains, and CC below RF beside the
        // reference, so that its plates sit under the middle and the end of the core rows
        rows: vec![
            RowKind::Devices(vec![
                Part::Matched { name: "core_p", order: around("MB3", "MP", MP_UNITS), ring: "core_p_ring" },
                Part::Free(vec!["MEN".to_string()]),
            ]),
            RowKind::Devices(vec![Part::Matched { name: "core_n", order: core_n, ring: "core_n_ring" }]),
            RowKind::Serpentine { start: "RFOUT", group: "feedback", ring: "feedback_ring" },
            RowKind::Blocks(vec![Block::Cell { device: "X1", recipe: iref::layout::recipe }, Block::Mim { device: "CC" }]),
            RowKind::Serpentine { start: "PB", group: "bias_resistor", ring: "bias_resistor_ring" },
            RowKind::Devices(vec![
                Part::Matched { name: "bias", order: around("MB1", "MB2", MB2_UNITS), ring: "bias_ring" },
                Part::Free(vec!["MSW".to_string()]),
            ]),
        ],
        outer: vec![
            OuterRing { name: "outer_p_ring", tie: Tie::Substrate, net: "VSS" },
            OuterRing { name: "outer_n_ring", tie: Tie::Well, net: "VDD" },
        ],
        kelvin: None,
        directions: vec![
            ("VDD", Direction::Power),
            ("VSS", Direction::Ground),
            ("EN", Direction::Input),
            ("RFIN", Direction::Input),
            ("RFOUT", Direction::Output),
        ],
        labels: vec!["VDD", "VSS", "EN", "RFIN", "RFOUT", "IB", "PB", "PGATE"],
        // MP's and MN's drains, MN's gates and RF's ends, and CC's plates, joined across the rows
        straps: vec!["RFOUT", "RFIN", "PGATE"],
        // MP's and MN's sources reach their rails all along the rows
        tied: vec!["core_p_ring", "core_n_ring"],
    }
}
