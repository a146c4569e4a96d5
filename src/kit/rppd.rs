//! How rppd's resistance follows temperature, read from the kit's model card `res_rppd`.

use std::path::Path;

use super::Kit;

/// The body's temperature coefficients. The card sets no TNOM, so they count from the
/// R3 model's default of 27 C. The head contacts' own coefficient is left out: at 0.5 um
/// they are under 1% of a 40 um segment and move its ratio by under 0.1% from -40 to 125 C.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct RppdTemp {
    pub tc1: f64,
    pub tc2: f64,
}

impl RppdTemp {
    /// R at `celsius` over R at 27 C.
    pub fn ratio(&self, celsius: f64) -> f64 {
        let d = celsius - 27.0;
        1.0 + self.tc1 * d + self.tc2 * d * d
    }
}

/// tc1 and tc2 of `.model res_rppd` in `text`; `origin` names the file in messages.
pub fn parse(text: &str, origin: &str) -> Result<RppdTemp, String> {
    let mut lines = text.lines().enumerate().skip_while(|(_, l)| !l.trim_start().to_lowercase().starts_with(".model res_rppd "));
    let Some((start, _)) = lines.next() else {
        return Err(format!("{origin}: holds no .model res_rppd"));
    };
    let (mut tc1, mut tc2) = (None, None);
    for (index, line) in lines {
        let Some(rest) = line.trim_start().strip_prefix('+') else { break };
        let body = rest.split(';').next().unwrap_or_default();
        for pair in body.split_whitespace() {
            let Some((key, value)) = pair.split_once('=') else {
                return Err(format!("{origin}:{}: '{pair}' in res_rppd is not key=value", index + 1));
            };
            let slot = match key.to_lowercase().as_str() {
                "tc1" => &mut tc1,
                "tc2" => &mut tc2,
                _ => continue,
            };
            let number = value.parse::<f64>().map_err(|_| format!("{origin}:{}: {key}={value} is not a number", index + 1))?;
            if slot.replace(number).is_some() {
                return Err(format!("{origin}:{}: res_rppd sets {key} twice", index + 1));
            }
        }
    }
    match (tc1, tc2) {
        (Some(tc1), Some(tc2)) => Ok(RppdTemp { tc1, tc2 }),
        _ => Err(format!("{origin}:{}: res_rppd gives no tc1 and tc2", start + 1)),
    }
}

pub fn read(kit: &Kit) -> Result<RppdTemp, String> {
    read_file(&kit.ngspice_models().join("resistors_mod.lib"))
}

pub fn read_file(path: &Path) -> Result<RppdTemp, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    parse(&text, &path.display().to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    const CARD: &str = ".subckt rppd 1 2 bn\n.ends\n.model res_rppd r3_cmc\n+rsh=rsh_rppd\n+tc1=170e-6\n+tc2=0.4e-6\n+tc1rc=-950e-6\n+smm_rsh=1.5 ; relative\n\n.ends rppd\n";

    #[test]
    fn the_coefficients_are_read_and_count_from_27_c() {
        let t = parse(CARD, "card").unwrap();
        assert_eq!(t, RppdTemp { tc1: 170e-6, tc2: 0.4e-6 });
        assert_eq!(t.ratio(27.0), 1.0);
        assert!((t.ratio(127.0) - (1.0 + 0.017 + 0.004)).abs() < 1e-12);
        assert!((t.ratio(-73.0) - (1.0 - 0.017 + 0.004)).abs() < 1e-12);
    }

    #[test]
    fn a_missing_or_garbled_card_fails() {
        assert!(parse(".model res_rhigh r3_cmc\n+tc1=1e-6\n+tc2=0\n", "card").unwrap_err().contains("no .model res_rppd"));
        let only_one = CARD.replace("+tc2=0.4e-6\n", "");
        assert!(parse(&only_one, "card").unwrap_err().contains("card:3: res_rppd gives no tc1 and tc2"));
        let garbled = CARD.replace("tc1=170e-6", "tc1=17O");
        assert!(parse(&garbled, "card").unwrap_err().contains("tc1=17O is not a number"));
        let twice = CARD.replace("+tc2=0.4e-6", "+tc2=0.4e-6 tc2=1e-6");
        assert!(parse(&twice, "card").unwrap_err().contains("sets tc2 twice"));
        let loose = CARD.replace("+rsh=rsh_rppd", "+rsh rsh_rppd");
        assert!(parse(&loose, "card").unwrap_err().contains("is not key=value"));
    }

    #[test]
    fn tc_after_the_card_is_not_read() {
        let later = CARD.replace("+tc2=0.4e-6\n", "") + "+tc2=1e-6\n";
        assert!(parse(&later, "card").is_err());
    }
}
