use std::collections::HashSet;
use std::fmt::Write;

use crate::kit::um;
use crate::netlist::{Circuit, Device, Mos, MosKind, Res};

/// One cell that scripts/leaf.py draws from a kit PCell.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Leaf {
    pub name: String,
    pub pcell: String,
    pub params: Vec<(String, String)>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Tie {
    Substrate,
    Well,
}

// ties are 1 um wide, because a narrower ntap1 draws an nBuLay under its NBL.a width
const TIE_SIZE: &str = "1u";

impl Tie {
    pub fn leaf(self) -> Leaf {
        let pcell = match self {
            Tie::Substrate => "ptap1",
            Tie::Well => "ntap1",
        };
        Leaf {
            name: format!("{pcell}_w{}_l{}", tag(TIE_SIZE), tag(TIE_SIZE)),
            pcell: pcell.to_string(),
            params: vec![("w".into(), TIE_SIZE.into()), ("l".into(), TIE_SIZE.into())],
        }
    }
}

/// "0.5u" -> "0p5", so that a size can go into a cell name.
fn tag(value: &str) -> String {
    value.trim_end_matches('u').replace('.', "p")
}

/// The leaf that draws `device`. Devices of equal size share one leaf, and an instance of
/// another circuit has none.
pub fn leaf_of(device: &Device) -> Option<Leaf> {
    Some(match device {
        Device::Inst(_) => return None,
        Device::Cap(c) => {
            let (w, l) = (um(c.w_nm), um(c.l_nm));
            Leaf {
                name: format!("cmim_w{}_l{}", tag(&w), tag(&l)),
                pcell: "cmim".to_string(),
                params: vec![("w".into(), w), ("l".into(), l)],
            }
        }
        Device::Mos(m) => mos_leaf(m),
        Device::Res(r) => res_leaf(r),
    })
}

pub fn mos_leaf(m: &Mos) -> Leaf {
    let pcell = match m.kind {
        MosKind::Nmos => "nmos",
        MosKind::Pmos => "pmos",
    };
    let (w, l) = (um(m.w_nm), um(m.l_nm));
    Leaf {
        name: format!("{pcell}_w{}_l{}_ng{}", tag(&w), tag(&l), m.nf),
        pcell: pcell.to_string(),
        params: vec![("w".into(), w), ("l".into(), l), ("ng".into(), m.nf.to_string())],
    }
}

pub fn res_leaf(r: &Res) -> Leaf {
    let (w, l) = (um(r.w_nm), um(r.l_nm));
    Leaf {
        name: format!("rppd_w{}_l{}_b{}", tag(&w), tag(&l), r.bends),
        pcell: "rppd".to_string(),
        params: vec![("w".into(), w), ("l".into(), l), ("b".into(), r.bends.to_string())],
    }
}

/// Every distinct leaf of `circuit` and of the circuits it instantiates, in order of first use,
/// then the ties that their wells need.
pub fn list(circuit: &Circuit) -> Vec<Leaf> {
    let mut devices: Vec<&Device> = Vec::new();
    let mut todo = vec![circuit];
    while let Some(cell) = todo.pop() {
        for device in &cell.devices {
            match device {
                Device::Inst(instance) => todo.push(&instance.cell),
                _ => devices.push(device),
            }
        }
    }
    let mut seen = HashSet::new();
    let mut leaves: Vec<Leaf> =
        devices.iter().filter_map(|d| leaf_of(d)).filter(|leaf| seen.insert(leaf.name.clone())).collect();
    let on_substrate = devices.iter().any(|device| !matches!(device, Device::Mos(m) if m.kind == MosKind::Pmos));
    let in_well = devices.iter().any(|device| matches!(device, Device::Mos(m) if m.kind == MosKind::Pmos));
    if on_substrate {
        leaves.push(Tie::Substrate.leaf());
    }
    if in_well {
        leaves.push(Tie::Well.leaf());
    }
    leaves
}

pub fn format(block: &str, leaves: &[Leaf]) -> String {
    let mut text = format!("# leaves of {block}: cell, PCell, parameters\n");
    for leaf in leaves {
        write!(text, "{} {}", leaf.name, leaf.pcell).unwrap();
        for (key, value) in &leaf.params {
            write!(text, " {key}={value}").unwrap();
        }
        text.push('\n');
    }
    text
}

fn usable_name(name: &str) -> bool {
    let mut chars = name.chars();
    chars.next().is_some_and(|c| c.is_ascii_alphabetic()) && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

/// Reads a leaf list as `format` writes it. `origin` names the list in messages.
pub fn parse(text: &str, origin: &str) -> Result<Vec<Leaf>, String> {
    let mut leaves: Vec<Leaf> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        if line.trim().is_empty() || line.starts_with('#') {
            continue;
        }
        let at = format!("{origin}:{}", index + 1);
        let mut words = line.split_whitespace();
        let (Some(name), Some(pcell)) = (words.next(), words.next()) else {
            return Err(format!("{at}: expected a leaf name, a PCell and its parameters"));
        };
        if !usable_name(name) {
            return Err(format!("{at}: '{name}' is not a usable cell name"));
        }
        if leaves.iter().any(|leaf| leaf.name == name) {
            return Err(format!("{at}: leaf {name} is listed twice"));
        }
        let mut params: Vec<(String, String)> = Vec::new();
        for word in words {
            match word.split_once('=') {
                Some((key, value)) if !key.is_empty() && !value.is_empty() => {
                    if params.iter().any(|(known, _)| known == key) {
                        return Err(format!("{at}: parameter {key} is given twice"));
                    }
                    params.push((key.to_string(), value.to_string()));
                }
                _ => return Err(format!("{at}: '{word}' is not a key=value parameter")),
            }
        }
        leaves.push(Leaf { name: name.to_string(), pcell: pcell.to_string(), params });
    }
    if leaves.is_empty() {
        return Err(format!("{origin}: lists no leaf"));
    }
    Ok(leaves)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::blocks::iref;

    #[test]
    fn one_leaf_per_distinct_size() {
        let circuit = iref::circuit();
        let leaves = list(&circuit);
        let mut sizes: Vec<Leaf> = Vec::new();
        for device in &circuit.devices {
            let leaf = leaf_of(device).unwrap();
            if !sizes.contains(&leaf) {
                sizes.push(leaf);
            }
        }
        assert_eq!(leaves.len(), sizes.len() + 2);
        let names: HashSet<&str> = leaves.iter().map(|leaf| leaf.name.as_str()).collect();
        assert_eq!(names.len(), leaves.len(), "two leaves share a name");
    }

    #[test]
    fn every_device_maps_to_a_listed_leaf() {
        let circuit = iref::circuit();
        let leaves = list(&circuit);
        for device in &circuit.devices {
            let leaf = leaf_of(device).unwrap();
            assert!(leaves.contains(&leaf), "{} has no leaf", device.name());
        }
        let rref = leaf_of(circuit.device("RREF1").unwrap());
        assert!(circuit.devices.iter().filter(|device| leaf_of(device) == rref).count() > 1);
    }

    #[test]
    fn leaf_parameters_follow_the_netlist() {
        let circuit = iref::circuit();
        let Some(Device::Mos(mn2)) = circuit.device("MN2_1") else { panic!("MN2_1 is missing") };
        let leaf = leaf_of(circuit.device("MN2_1").unwrap()).unwrap();
        assert_eq!(leaf.pcell, "nmos");
        let expected = vec![
            ("w".to_string(), um(mn2.w_nm)),
            ("l".to_string(), um(mn2.l_nm)),
            ("ng".to_string(), mn2.nf.to_string()),
        ];
        assert_eq!(leaf.params, expected);
    }

    #[test]
    fn a_cmim_has_a_leaf_and_an_instance_none() {
        let circuit = crate::blocks::lna::circuit();
        let leaf = leaf_of(circuit.device("CC").unwrap()).unwrap();
        assert_eq!(leaf.pcell, "cmim");
        assert!(leaf_of(circuit.device("X1").unwrap()).is_none());
        let listed = list(&circuit);
        assert!(listed.iter().all(|leaf| leaf.pcell != "iref"));
        // the instance's own leaves come along, each once
        for leaf in list(&iref::circuit()) {
            assert_eq!(listed.iter().filter(|l| **l == leaf).count(), 1, "{}", leaf.name);
        }
    }

    #[test]
    fn ties_are_one_micron() {
        for tie in [Tie::Substrate, Tie::Well] {
            let leaf = tie.leaf();
            assert_eq!(leaf.params, vec![("w".to_string(), "1u".to_string()), ("l".to_string(), "1u".to_string())]);
        }
        assert_eq!(Tie::Well.leaf().name, "ntap1_w1_l1");
    }

    #[test]
    fn list_round_trips_through_text() {
        let leaves = list(&iref::circuit());
        let text = format("iref", &leaves);
        assert_eq!(parse(&text, "iref.leaves").unwrap(), leaves);
        let small = vec![Leaf {
            name: "nmos_w0p15_l0p13_ng1".into(),
            pcell: "nmos".into(),
            params: vec![("w".into(), "0.15u".into()), ("l".into(), "0.13u".into()), ("ng".into(), "1".into())],
        }];
        assert_eq!(parse(&format("x", &small), "x").unwrap(), small);
        let rppd = text.lines().find(|line| line.starts_with("rppd_w0p5_l")).expect("an rppd leaf");
        assert!(rppd.contains(" rppd w=0.5u l=") && rppd.ends_with("u b=0"), "{rppd}");
    }

    #[test]
    fn garbled_lists_are_refused() {
        let cases = [
            ("", "lists no leaf"),
            ("# only a comment\n", "lists no leaf"),
            ("nmos_a\n", ":1: expected a leaf name"),
            ("nmos_a nmos w=1u l\n", "'l' is not a key=value"),
            ("nmos_a nmos w=1u w=2u\n", "w is given twice"),
            ("nmos_a nmos w=\n", "'w=' is not a key=value"),
            ("a nmos w=1u\na pmos w=1u\n", ":2: leaf a is listed twice"),
            ("1x nmos\n", "not a usable cell name"),
            ("a.b nmos\n", "not a usable cell name"),
        ];
        for (text, expected) in cases {
            let err = parse(text, "t.leaves").unwrap_err();
            assert!(err.contains(expected), "{text:?}: {err}");
        }
    }
}
