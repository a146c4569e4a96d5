use std::fmt;
use std::path::PathBuf;

pub mod cards;
pub mod corners;
pub mod layers;
pub mod rppd;

pub const NAME: &str = "ihp-sg13g2";

// lv device limits in nm
pub const GRID_NM: u32 = 5;
pub const L_MIN_NM: u32 = 130;
pub const L_MAX_NM: u32 = 10_000;
pub const FINGER_W_MIN_NM: u32 = 150;
pub const FINGER_W_MAX_NM: u32 = 10_000;
pub const FINGER_W_FINE_NM: u32 = 300;
pub const FINGER_W_FINE_STEP_NM: u32 = 10;
pub const RPPD_W_MIN_NM: u32 = 500;
pub const RPPD_L_MIN_NM: u32 = 500;
// cmim plate rules Mim.a, Mim.f and Mim.g, areas in nm2
pub const CMIM_SIDE_MIN_NM: u32 = 1140;
pub const CMIM_AREA_MIN_NM2: u64 = 1_300_000;
pub const CMIM_AREA_MAX_NM2: u64 = 5_625_000_000;
pub const CMIM_F_PER_UM2: f64 = 1.5e-15;
pub const VDS_MAX_V: f64 = 1.5;

pub const CORNERS: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];

#[derive(Debug, Clone, PartialEq)]
pub struct KitError(pub String);

impl fmt::Display for KitError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for KitError {}

#[derive(Debug, Clone)]
pub struct Kit {
    pub root: PathBuf,
}

impl Kit {
    /// Finds the kit named `name` under `pdk_root`.
    pub fn open(name: &str, pdk_root: &str) -> Result<Kit, KitError> {
        if name != NAME {
            return Err(KitError(format!(
                "unknown kit '{name}': kumbiasizer knows only {NAME}"
            )));
        }
        if pdk_root.is_empty() {
            return Err(KitError("PDK_ROOT is not set".into()));
        }
        let root = PathBuf::from(pdk_root).join(NAME);
        if !root.join("libs.tech").is_dir() {
            return Err(KitError(format!(
                "kit {NAME} not found under {pdk_root}"
            )));
        }
        Ok(Kit { root })
    }

    /// The kit named by the environment: KUMBIASIZER_KIT (default ihp-sg13g2) under PDK_ROOT.
    pub fn from_env() -> Result<Kit, KitError> {
        let name = std::env::var("KUMBIASIZER_KIT").unwrap_or_else(|_| NAME.to_string());
        let root = std::env::var("PDK_ROOT").unwrap_or_default();
        Kit::open(&name, &root)
    }

    pub fn klayout_path(&self) -> PathBuf {
        self.root.join("libs.tech").join("klayout")
    }

    pub fn ngspice_models(&self) -> PathBuf {
        self.root.join("libs.tech").join("ngspice").join("models")
    }

    pub fn spiceinit(&self) -> PathBuf {
        self.root.join("libs.tech").join("ngspice").join(".spiceinit")
    }
}

/// The capacitance of a cmim of `w_nm` by `l_nm`.
pub fn cmim_farad(w_nm: u32, l_nm: u32) -> f64 {
    CMIM_F_PER_UM2 * f64::from(w_nm) * f64::from(l_nm) * 1e-6
}

/// Formats a length in nm as a SPICE value in um, such as 130 -> "0.13u".
pub fn um(nm: u32) -> String {
    let whole = nm / 1000;
    let frac = nm % 1000;
    if frac == 0 {
        format!("{whole}u")
    } else {
        let digits = format!("{frac:03}");
        format!("{whole}.{}u", digits.trim_end_matches('0'))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn um_formatting() {
        assert_eq!(um(130), "0.13u");
        assert_eq!(um(1000), "1u");
        assert_eq!(um(20_000), "20u");
        assert_eq!(um(1005), "1.005u");
        assert_eq!(um(150), "0.15u");
        assert_eq!(um(432_000), "432u");
    }

    #[test]
    fn unknown_kit_is_refused() {
        let err = Kit::open("nokit", "/nonexistent").unwrap_err();
        assert!(err.0.contains("unknown kit 'nokit'"), "{}", err.0);
    }

    #[test]
    fn missing_root_is_refused() {
        assert!(Kit::open(NAME, "").is_err());
        let err = Kit::open(NAME, "/nonexistent-pdk-root").unwrap_err();
        assert!(err.0.contains("not found"), "{}", err.0);
    }
}
