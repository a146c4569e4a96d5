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

#[cfg(test)]
mod tests {
    use super::*;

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
    fn an_illegal_result_is_refused() {
        assert!(fingered(0.1, 1000, 5000).unwrap_err().contains("under 150 nm"));
        assert!(fingered(1.0, 100, 5000).unwrap_err().contains("L is under 130 nm"));
        assert!(fingered(f64::NAN, 1000, 5000).is_err());
        assert!(fingered(-1.0, 1000, 5000).is_err());
    }
}
