use crate::layout::{Direction, Recipe, RowKind};
use crate::netlist::MosKind;

pub fn recipe() -> Recipe {
    Recipe {
        rows: vec![RowKind::Mos(MosKind::Pmos), RowKind::Mos(MosKind::Nmos), RowKind::Serpentine("NX")],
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
