//! Pieces shared by the block recipes: the table set of every corner and legal device sizes.

use std::collections::BTreeMap;
use std::path::Path;

use crate::gmid::Table;
use crate::kit;
use crate::kit::corners::LOCKED;
use crate::netlist::{mos_fault, MosKind};

/// The tables of both lv devices at every locked corner.
pub struct Tables {
    pub corners: Vec<String>,
    nmos: BTreeMap<String, Table>,
    pmos: BTreeMap<String, Table>,
}

impl Tables {
    pub fn load(dir: &Path) -> Result<Tables, String> {
        let corners: Vec<String> = LOCKED.iter().map(|corner| corner.name.to_string()).collect();
        let mut nmos = BTreeMap::new();
        let mut pmos = BTreeMap::new();
        for corner in &corners {
            nmos.insert(corner.clone(), Table::load(dir, MosKind::Nmos, corner)?);
            pmos.insert(corner.clone(), Table::load(dir, MosKind::Pmos, corner)?);
        }
        Ok(Tables { corners, nmos, pmos })
    }

    pub fn get(&self, kind: MosKind, corner: &str) -> Result<&Table, String> {
        let set = match kind {
            MosKind::Nmos => &self.nmos,
            MosKind::Pmos => &self.pmos,
        };
        set.get(corner).ok_or_else(|| format!("no table for corner {corner}"))
    }
}

/// A transistor size in nm, legal by the same rules that fail the build.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct MosSize {
    pub w_nm: u32,
    pub l_nm: u32,
    pub nf: u32,
}

impl MosSize {
    pub fn w_um(&self) -> f64 {
        f64::from(self.w_nm) / 1000.0
    }

    pub fn check(&self) -> Result<(), String> {
        match mos_fault(self.w_nm, self.l_nm, self.nf) {
            None => Ok(()),
            Some(rule) => Err(format!("W {} nm, L {} nm, NF {}: {rule}", self.w_nm, self.l_nm, self.nf)),
        }
    }
}

/// The legal size nearest to `w_um`: as few fingers as keep each under `finger_max_nm`,
/// and a width that every finger shares on the 5 nm grid.
pub fn fingered(w_um: f64, l_nm: u32, finger_max_nm: u32) -> Result<MosSize, String> {
    if !(w_um.is_finite() && w_um > 0.0) {
        return Err(format!("width {w_um} um is not a positive number"));
    }
    let w_nm = (w_um * 1000.0).round() as u32;
    let nf = w_nm.div_ceil(finger_max_nm).max(1);
    let step = nf * kit::GRID_NM;
    let w_nm = ((w_nm + step / 2) / step).max(1) * step;
    let size = MosSize { w_nm, l_nm, nf };
    size.check()?;
    Ok(size)
}

/// Two equal halves, each the legal size nearest to half of `w_um`, as one size whose fingers
/// split evenly between the halves.
pub fn halves(w_um: f64, l_nm: u32, finger_max_nm: u32) -> Result<MosSize, String> {
    let half = fingered(w_um / 2.0, l_nm, finger_max_nm)?;
    let size = MosSize { w_nm: 2 * half.w_nm, l_nm, nf: 2 * half.nf };
    size.check()?;
    Ok(size)
}

/// Equal units of two fingers that share a drain, at least `least` of them and as few as keep
/// every finger under `finger_max_nm`, as one size of twice as many fingers as units.
pub fn two_finger_units(w_um: f64, l_nm: u32, finger_max_nm: u32, least: u32) -> Result<MosSize, String> {
    if !(w_um.is_finite() && w_um > 0.0) {
        return Err(format!("width {w_um} um is not a positive number"));
    }
    let w_nm = (w_um * 1000.0).round() as u32;
    let units = w_nm.div_ceil(2 * finger_max_nm).max(least).max(1);
    let step = 2 * kit::GRID_NM;
    let unit_nm = ((w_nm / units + step / 2) / step).max(1) * step;
    let size = MosSize { w_nm: units * unit_nm, l_nm, nf: 2 * units };
    size.check()?;
    Ok(size)
}

/// The current density at which a device of `table` falls to `gm_id` as VGS rises.
pub fn density_at_gm_id(table: &Table, l_nm: u32, vds: f64, vsb: f64, gm_id: f64) -> Result<f64, String> {
    let mut vgs = 0.1;
    while vgs <= 1.2 {
        let point = table.at(l_nm, vds, vsb, vgs)?;
        if point.ids > 0.0 && point.gm / point.ids <= gm_id {
            return Ok(point.ids);
        }
        vgs += 0.005;
    }
    Err(format!("L {l_nm} nm never falls to gm/ID {gm_id}"))
}

/// The greatest (or least) of `figure` over `items`, with the corner that `corner` names.
pub fn worst_by<'a, T>(
    items: &'a [T],
    corner: impl Fn(&'a T) -> &'a str,
    figure: impl Fn(&T) -> f64,
    greatest: bool,
) -> (f64, &'a str) {
    let mut worst = (if greatest { f64::NEG_INFINITY } else { f64::INFINITY }, "");
    for item in items {
        let value = figure(item);
        if (greatest && value > worst.0) || (!greatest && value < worst.0) {
            worst = (value, corner(item));
        }
    }
    worst
}

/// Current per um of width, as the tables give it.
pub fn per_um(current: f64, size: &MosSize) -> f64 {
    current / size.w_um()
}

/// A size in nm as rustfmt writes the literal, 38_185 for 38185.
pub fn group(nm: u32) -> String {
    if nm < 10_000 {
        nm.to_string()
    } else {
        format!("{}_{:03}", nm / 1000, nm % 1000)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn groups_thousands_as_rustfmt_would() {
        assert_eq!(group(500), "500");
        assert_eq!(group(5000), "5000");
        assert_eq!(group(10_000), "10_000");
        assert_eq!(group(38_005), "38_005");
    }

    #[test]
    fn worst_of_unequal_values_in_either_order() {
        let items = [("tt_27", 1.0), ("ss_m40", 3.0), ("ff_125", 2.0)];
        let reversed = [("ff_125", 2.0), ("ss_m40", 3.0), ("tt_27", 1.0)];
        for set in [&items[..], &reversed[..]] {
            assert_eq!(worst_by(set, |i| i.0, |i| i.1, true), (3.0, "ss_m40"));
            assert_eq!(worst_by(set, |i| i.0, |i| i.1, false), (1.0, "tt_27"));
        }
    }

    #[test]
    fn one_finger_up_to_the_limit() {
        assert_eq!(fingered(1.0, 5000, 5000).unwrap(), MosSize { w_nm: 1000, l_nm: 5000, nf: 1 });
        assert_eq!(fingered(5.0, 1000, 5000).unwrap(), MosSize { w_nm: 5000, l_nm: 1000, nf: 1 });
        assert_eq!(fingered(5.005, 1000, 5000).unwrap().nf, 2);
    }

    #[test]
    fn fingers_share_the_grid() {
        let size = fingered(19.993, 1000, 5000).unwrap();
        assert_eq!(size.nf, 4);
        assert_eq!(size.w_nm % (size.nf * kit::GRID_NM), 0);
        assert!((size.w_nm as i64 - 19_993).abs() <= 10);
    }

    #[test]
    fn halves_split_on_the_grid() {
        assert_eq!(halves(1.05, 5000, 5000).unwrap(), MosSize { w_nm: 1050, l_nm: 5000, nf: 2 });
        assert_eq!(halves(2.78, 1000, 5000).unwrap(), MosSize { w_nm: 2780, l_nm: 1000, nf: 2 });
        assert_eq!(halves(12.0, 1000, 5000).unwrap(), MosSize { w_nm: 12_000, l_nm: 1000, nf: 4 });
        assert!(halves(0.2, 1000, 5000).unwrap_err().contains("under 150 nm"));
    }

    #[test]
    fn units_of_two_fingers() {
        assert_eq!(two_finger_units(29.0, 1000, 5000, 2).unwrap(), MosSize { w_nm: 29_010, l_nm: 1000, nf: 6 });
        assert_eq!(two_finger_units(9.0, 1000, 5000, 2).unwrap(), MosSize { w_nm: 9000, l_nm: 1000, nf: 4 });
        assert_eq!(two_finger_units(30.001, 1000, 5000, 2).unwrap().nf, 8);
        let size = two_finger_units(19.993, 1000, 5000, 2).unwrap();
        assert_eq!(size.w_nm % (size.nf / 2 * 2 * kit::GRID_NM), 0);
        assert!(two_finger_units(f64::NAN, 1000, 5000, 2).is_err());
    }

    #[test]
    fn an_illegal_result_is_refused() {
        assert!(fingered(0.1, 1000, 5000).unwrap_err().contains("under 150 nm"));
        assert!(fingered(1.0, 100, 5000).unwrap_err().contains("L is under 130 nm"));
        assert!(fingered(f64::NAN, 1000, 5000).is_err());
        assert!(fingered(-1.0, 1000, 5000).is_err());
    }
}
