//! Figures of the kit's corner and mismatch cards that the sizers read: rppd's sheet
//! resistance at each resistor corner and the lv PMOS mismatch coefficients.

use std::path::Path;

use super::Kit;

/// rppd's sheet resistance in Ohm per square at res_typ, res_bcs and res_wcs.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct RppdSheets {
    pub typ: f64,
    pub bcs: f64,
    pub wcs: f64,
}

/// The lv PMOS mismatch coefficients: the threshold's sigma in V and the mobility factor's
/// relative sigma, each for a gate of 1 um2 and falling as one over the root of the area.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PmosMismatch {
    pub vth_v_um: f64,
    pub beta_um: f64,
}

impl PmosMismatch {
    /// Sigma of the drain current over the current, for a device of `area_um2` at `gm_id`.
    pub fn current_sigma(&self, area_um2: f64, gm_id: f64) -> f64 {
        ((gm_id * self.vth_v_um).powi(2) + self.beta_um.powi(2)).sqrt() / area_um2.sqrt()
    }
}

fn number(text: &str, origin: &str) -> Result<f64, String> {
    text.parse::<f64>().map_err(|_| format!("{origin}: '{text}' is not a number"))
}

/// The value of `.param NAME = VALUE` inside `.LIB section` (or anywhere when `section` is None).
fn param(text: &str, section: Option<&str>, name: &str, origin: &str) -> Result<f64, String> {
    let mut inside = section.is_none();
    let mut found = None;
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first().map(|w| w.to_lowercase()) {
            Some(w) if w == ".lib" => inside = section.is_some_and(|s| words.get(1).is_some_and(|n| n.eq_ignore_ascii_case(s))),
            Some(w) if w == ".endl" => inside = section.is_none(),
            Some(w) if w == ".param" && inside => {
                let body = words[1..].join(" ");
                let Some((key, value)) = body.split_once('=') else { continue };
                if key.trim().eq_ignore_ascii_case(name) {
                    let value = number(value.trim(), &format!("{origin}:{}", index + 1))?;
                    if found.replace(value).is_some() {
                        return Err(format!("{origin}:{}: {name} is set twice", index + 1));
                    }
                }
            }
            _ => {}
        }
    }
    let place = section.map(|s| format!(" in .LIB {s}")).unwrap_or_default();
    found.ok_or_else(|| format!("{origin}: no .param {name}{place}"))
}

pub fn parse_sheets(text: &str, origin: &str) -> Result<RppdSheets, String> {
    let sheet = |section| param(text, Some(section), "rsh_rppd", origin);
    Ok(RppdSheets { typ: sheet("res_typ")?, bcs: sheet("res_bcs")?, wcs: sheet("res_wcs")? })
}

pub fn parse_pmos_mismatch(text: &str, origin: &str) -> Result<PmosMismatch, String> {
    Ok(PmosMismatch {
        vth_v_um: param(text, None, "sg13g2_lv_pmos_delvto_mm", origin)?,
        beta_um: param(text, None, "sg13g2_lv_pmos_factuo_mm", origin)?,
    })
}

fn read(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))
}

pub fn rppd_sheets(kit: &Kit) -> Result<RppdSheets, String> {
    let path = kit.ngspice_models().join("cornerRES.lib");
    parse_sheets(&read(&path)?, &path.display().to_string())
}

pub fn pmos_mismatch(kit: &Kit) -> Result<PmosMismatch, String> {
    let path = kit.ngspice_models().join("sg13g2_moslv_mismatch.lib");
    parse_pmos_mismatch(&read(&path)?, &path.display().to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    const CORNERS: &str = ".LIB res_typ\n  .param rsh_rppd  = 260.0\n.ENDL res_typ\n\
        .LIB res_bcs\n  .param rsh_rhigh = 1020\n  .param rsh_rppd  = 234.0\n.ENDL res_bcs\n\
        .LIB res_wcs\n  .param rsh_rppd  = 286.0\n.ENDL res_wcs\n";

    #[test]
    fn sheets_of_each_corner() {
        assert_eq!(parse_sheets(CORNERS, "t").unwrap(), RppdSheets { typ: 260.0, bcs: 234.0, wcs: 286.0 });
    }

    #[test]
    fn a_missing_corner_or_a_garbled_value_fails() {
        let no_wcs = CORNERS.replace("res_wcs", "res_other");
        assert!(parse_sheets(&no_wcs, "t").unwrap_err().contains("rsh_rppd in .LIB res_wcs"));
        let garbled = CORNERS.replace("234.0", "23x");
        assert!(parse_sheets(&garbled, "t").unwrap_err().contains("'23x' is not a number"));
        let twice = CORNERS.replace("rsh_rhigh = 1020", "rsh_rppd = 1020");
        assert!(parse_sheets(&twice, "t").unwrap_err().contains("set twice"));
    }

    #[test]
    fn pmos_coefficients_and_current_sigma() {
        let text = ".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n.param sg13g2_lv_pmos_delvto_mm  = 0.0022\n\
            .param sg13g2_lv_pmos_factuo_mm  = 0.0033\n";
        let card = parse_pmos_mismatch(text, "t").unwrap();
        assert_eq!(card, PmosMismatch { vth_v_um: 0.0022, beta_um: 0.0033 });
        // 4 um2 at gm/ID 10: sqrt(0.022^2 + 0.0033^2) / 2 = 0.011123
        assert!((card.current_sigma(4.0, 10.0) - 0.011123).abs() < 1e-6);
        assert!(parse_pmos_mismatch(".param sg13g2_lv_pmos_delvto_mm = 0.0022\n", "t").unwrap_err().contains("factuo"));
    }
}
