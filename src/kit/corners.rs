/// One of the locked sign-off corners. Resistors and capacitors stay typical at every corner.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Corner {
    pub name: &'static str,
    pub process: &'static str,
    pub temp: i32,
}

const fn corner(name: &'static str, process: &'static str, temp: i32) -> Corner {
    Corner { name, process, temp }
}

// same order as signoff/iref.limits.toml
pub const LOCKED: [Corner; 15] = [
    corner("tt_27", "tt", 27),
    corner("tt_m40", "tt", -40),
    corner("tt_125", "tt", 125),
    corner("ss_27", "ss", 27),
    corner("ss_m40", "ss", -40),
    corner("ss_125", "ss", 125),
    corner("ff_27", "ff", 27),
    corner("ff_m40", "ff", -40),
    corner("ff_125", "ff", 125),
    corner("sf_27", "sf", 27),
    corner("sf_m40", "sf", -40),
    corner("sf_125", "sf", 125),
    corner("fs_27", "fs", 27),
    corner("fs_m40", "fs", -40),
    corner("fs_125", "fs", 125),
];

pub const MOS_LIB: &str = "cornerMOSlv.lib";
pub const RES_LIB: &str = "cornerRES.lib";

impl Corner {
    pub fn find(name: &str) -> Result<Corner, String> {
        LOCKED.iter().copied().find(|c| c.name == name).ok_or_else(|| {
            format!("unknown corner '{name}': the locked corners are tt, ss, ff, sf and fs at m40, 27 and 125")
        })
    }

    /// Section of cornerMOSlv.lib, such as `mos_ss`.
    pub fn mos_section(&self) -> String {
        format!("mos_{}", self.process)
    }

    pub fn res_section(&self) -> &'static str {
        "res_typ"
    }

    /// The model and temperature lines that open a deck at this corner.
    pub fn header(&self) -> String {
        format!(
            ".lib {MOS_LIB} {}\n.lib {RES_LIB} {}\n.temp {}\n",
            self.mos_section(),
            self.res_section(),
            self.temp
        )
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // the locked file is read line by line, so a change of its layout fails here too
    fn locked_file() -> Vec<(String, String, i32)> {
        let path = concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/iref.limits.toml");
        let text = std::fs::read_to_string(path).unwrap();
        let mut corners = Vec::new();
        let mut current: Option<(String, String, Option<i32>)> = None;
        let field = |line: &str, key: &str| -> Option<String> {
            let (k, v) = line.split_once('=')?;
            (k.trim() == key).then(|| v.trim().trim_matches('"').to_string())
        };
        for line in text.lines().map(str::trim) {
            if line.starts_with("[[") {
                if let Some((name, process, Some(temp))) = current.take() {
                    corners.push((name, process, temp));
                }
                if line == "[[corner]]" {
                    current = Some((String::new(), String::new(), None));
                }
                continue;
            }
            if let Some((name, process, temp)) = current.as_mut() {
                if let Some(v) = field(line, "name") {
                    *name = v;
                } else if let Some(v) = field(line, "process") {
                    *process = v;
                } else if let Some(v) = field(line, "temp") {
                    *temp = Some(v.parse().unwrap());
                }
            }
        }
        if let Some((name, process, Some(temp))) = current {
            corners.push((name, process, temp));
        }
        corners
    }

    #[test]
    fn matches_the_locked_limits() {
        let locked = locked_file();
        assert_eq!(locked.len(), 15);
        for (ours, theirs) in LOCKED.iter().zip(&locked) {
            assert_eq!((ours.name, ours.process, ours.temp), (theirs.0.as_str(), theirs.1.as_str(), theirs.2));
        }
    }

    #[test]
    fn header_names_the_sections() {
        let c = Corner::find("ss_m40").unwrap();
        assert_eq!(c.header(), ".lib cornerMOSlv.lib mos_ss\n.lib cornerRES.lib res_typ\n.temp -40\n");
        assert!(Corner::find("tt_85").unwrap_err().contains("unknown corner 'tt_85'"));
    }
}
