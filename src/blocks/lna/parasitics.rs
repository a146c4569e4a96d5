//! The wiring capacitance of the extracted amplifier, which the sizer adds to its model.

use std::collections::BTreeMap;

/// The RF nets of the three-node model, then the bias nets.
pub const RF_NETS: [&str; 3] = ["RFIN", "RFOUT", "PGATE"];
pub const BIAS_NETS: [&str; 2] = ["PB", "IB"];

/// Capacitance in farad of one extraction, per net to every net outside the RF trio and
/// between the RF nets, with the core width of the cell it was read from.
#[derive(Debug, Clone, PartialEq)]
pub struct Extraction {
    pub core_width_um: f64,
    pub to_others: BTreeMap<String, f64>,
    pub between: BTreeMap<String, f64>,
}

/// Wiring capacitance as a fixed part and a part that grows with the width of MN and MP,
/// keyed by net or by pair of RF nets.
#[derive(Debug, Clone, PartialEq)]
pub struct Wiring {
    pub run: String,
    pub fixed: BTreeMap<String, f64>,
    pub per_um: BTreeMap<String, f64>,
}

fn pair(a: &str, b: &str) -> String {
    let position = |net: &str| RF_NETS.iter().position(|n| *n == net).unwrap_or(usize::MAX);
    if position(a) <= position(b) {
        format!("{a}_{b}")
    } else {
        format!("{b}_{a}")
    }
}

const PAIRS: [(&str, &str); 3] = [("RFIN", "RFOUT"), ("RFOUT", "PGATE"), ("RFIN", "PGATE")];

fn keys() -> Vec<String> {
    RF_NETS.iter().chain(BIAS_NETS.iter()).map(|n| n.to_string()).chain(PAIRS.iter().map(|(a, b)| pair(a, b))).collect()
}

impl Extraction {
    fn value(&self, key: &str) -> f64 {
        self.to_others.get(key).or_else(|| self.between.get(key)).copied().unwrap_or(0.0)
    }

    /// A net's whole wiring capacitance.
    pub fn total(&self, net: &str) -> f64 {
        let coupled: f64 = RF_NETS.iter().filter(|other| **other != net).map(|other| self.value(&pair(net, other))).sum();
        self.value(net) + if RF_NETS.contains(&net) { coupled } else { 0.0 }
    }
}

impl Wiring {
    fn at(&self, key: &str, core_um: f64) -> f64 {
        self.fixed.get(key).copied().unwrap_or(0.0) + core_um * self.per_um.get(key).copied().unwrap_or(0.0)
    }

    /// A net's capacitance to the nets outside the RF trio, for a core `core_um` wide.
    pub fn to_others(&self, net: &str, core_um: f64) -> f64 {
        self.at(net, core_um)
    }

    /// The capacitance between two RF nets, for a core `core_um` wide.
    pub fn between(&self, a: &str, b: &str, core_um: f64) -> f64 {
        self.at(&pair(a, b), core_um)
    }

    /// No wiring, as on the schematic.
    pub fn none() -> Wiring {
        Wiring { run: "schematic".to_string(), fixed: BTreeMap::new(), per_um: BTreeMap::new() }
    }

    /// The straight line through the extractions of several core widths, by least squares:
    /// one extraction scales in proportion to the core, and a part that would come out
    /// negative is held at zero.
    pub fn fit(extractions: &[Extraction], run: &str) -> Result<Wiring, String> {
        if extractions.is_empty() {
            return Err("no extraction to fit".to_string());
        }
        let (mut fixed, mut per_um) = (BTreeMap::new(), BTreeMap::new());
        let widths: Vec<f64> = extractions.iter().map(|e| e.core_width_um).collect();
        let distinct = widths.iter().any(|w| (w - widths[0]).abs() > 1e-6);
        if extractions.len() > 1 && !distinct {
            return Err("the extractions share one core width, so no line can be fitted".to_string());
        }
        for key in keys() {
            let values: Vec<f64> = extractions.iter().map(|e| e.value(&key)).collect();
            let proportional = || widths.iter().zip(&values).map(|(w, c)| w * c).sum::<f64>() / widths.iter().map(|w| w * w).sum::<f64>();
            let (a, b) = if extractions.len() == 1 {
                (0.0, proportional())
            } else {
                let n = widths.len() as f64;
                let (mw, mc) = (widths.iter().sum::<f64>() / n, values.iter().sum::<f64>() / n);
                let slope = widths.iter().zip(&values).map(|(w, c)| (w - mw) * (c - mc)).sum::<f64>()
                    / widths.iter().map(|w| (w - mw) * (w - mw)).sum::<f64>();
                let intercept = mc - slope * mw;
                if slope < 0.0 {
                    (mc, 0.0)
                } else if intercept < 0.0 {
                    (0.0, proportional())
                } else {
                    (intercept, slope)
                }
            };
            fixed.insert(key.clone(), a);
            per_um.insert(key, b);
        }
        Ok(Wiring { run: run.to_string(), fixed, per_um })
    }
}

/// A SPICE number with its scale suffix.
pub fn spice_number(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let (digits, scale) = [("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3), ("k", 1e3)]
        .iter()
        .find_map(|(suffix, scale)| lower.strip_suffix(suffix).map(|digits| (digits.to_string(), *scale)))
        .unwrap_or((lower.clone(), 1.0));
    digits.parse::<f64>().ok().filter(|v| v.is_finite()).map(|v| v * scale)
}

// Magic names the pieces of a net NET__labelNxM, and keeps the case of internal nets low
fn net_of(node: &str) -> String {
    node.split("__").next().unwrap_or(node).to_ascii_uppercase()
}

fn parameter(words: &[&str], key: &str) -> Option<f64> {
    words.iter().find_map(|w| w.strip_prefix(key).and_then(|v| v.strip_prefix('='))).and_then(spice_number)
}

/// Reads the wiring capacitance and the core width from a netlist extracted with capacitance.
pub fn read_extracted(text: &str) -> Result<Extraction, String> {
    let mut to_others: BTreeMap<String, f64> = BTreeMap::new();
    let mut between: BTreeMap<String, f64> = BTreeMap::new();
    let mut core_width_um = 0.0;
    let mut capacitors = 0;
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        let where_ = || format!("line {}: {line}", number + 1);
        match first.chars().next().map(|c| c.to_ascii_uppercase()) {
            Some('C') => {
                if words.len() < 4 {
                    return Err(format!("a capacitor needs two nodes and a value, {}", where_()));
                }
                let farad = spice_number(words[3]).ok_or_else(|| format!("no value in {}", where_()))?;
                capacitors += 1;
                let (a, b) = (net_of(words[1]), net_of(words[2]));
                if a == b {
                    continue;
                }
                let (rf_a, rf_b) = (RF_NETS.contains(&a.as_str()), RF_NETS.contains(&b.as_str()));
                if rf_a && rf_b {
                    *between.entry(pair(&a, &b)).or_default() += farad;
                    continue;
                }
                for net in [&a, &b] {
                    if RF_NETS.contains(&net.as_str()) || BIAS_NETS.contains(&net.as_str()) {
                        *to_others.entry(net.clone()).or_default() += farad;
                    }
                }
            }
            Some('X') => {
                let model = words.iter().find(|w| w.starts_with("sg13_lv_"));
                let gate = words.get(2).map(|g| net_of(g));
                let core = match (model.copied(), gate.as_deref()) {
                    (Some("sg13_lv_nmos"), Some("RFIN")) | (Some("sg13_lv_pmos"), Some("PGATE")) => true,
                    _ => false,
                };
                if core {
                    let w = parameter(&words, "w").ok_or_else(|| format!("no width in {}", where_()))?;
                    // the kit's w is the width of all fingers together
                    core_width_um += w * 1e6 * parameter(&words, "m").unwrap_or(1.0);
                }
            }
            _ => {}
        }
    }
    if capacitors == 0 {
        return Err("the netlist holds no capacitor, so it was not extracted with capacitance".to_string());
    }
    for net in RF_NETS {
        if !to_others.contains_key(net) {
            return Err(format!("no wiring capacitance on {net}: the netlist is not the amplifier's"));
        }
    }
    if core_width_um <= 0.0 {
        return Err("no MN or MP device: no NMOS with its gate on RFIN nor PMOS with its gate on PGATE".to_string());
    }
    Ok(Extraction { core_width_um, to_others, between })
}

/// The committed text of the parasitics file.
pub fn render(wiring: &Wiring, command: &str) -> String {
    let mut text = format!("# generated by `{command}`\nrun = \"{}\"\n", wiring.run);
    for (section, values, what) in [
        ("fixed", &wiring.fixed, "whatever the core width, in fF"),
        ("per_um", &wiring.per_um, "per um of MN and MP width, in fF"),
    ] {
        text.push_str(&format!("\n# each net to every net but the RF trio, then between the RF nets, {what}\n[{section}]\n"));
        for key in keys() {
            text.push_str(&format!("{key} = {:.5}\n", values.get(&key).copied().unwrap_or(0.0) * 1e15));
        }
    }
    text
}

/// Reads the committed parasitics file back.
pub fn parse(text: &str) -> Result<Wiring, String> {
    let mut section = String::new();
    let mut run = None;
    let (mut fixed, mut per_um) = (BTreeMap::new(), BTreeMap::new());
    let known = keys();
    for (number, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let where_ = || format!("parasitics line {}: {raw}", number + 1);
        if let Some(name) = line.strip_prefix('[').and_then(|l| l.strip_suffix(']')) {
            if !["fixed", "per_um"].contains(&name) {
                return Err(format!("unknown section, {}", where_()));
            }
            section = name.to_string();
            continue;
        }
        let (key, value) = line.split_once('=').ok_or_else(|| format!("no key = value, {}", where_()))?;
        let (key, value) = (key.trim(), value.trim());
        if section.is_empty() && key == "run" {
            run = Some(value.trim_matches('"').to_string());
            continue;
        }
        if section.is_empty() || !known.iter().any(|k| k == key) {
            return Err(format!("unknown key, {}", where_()));
        }
        let farad = value
            .parse::<f64>()
            .ok()
            .filter(|v| v.is_finite() && *v >= 0.0)
            .map(|v| v * 1e-15)
            .ok_or_else(|| format!("not a capacitance, {}", where_()))?;
        let map = if section == "fixed" { &mut fixed } else { &mut per_um };
        if map.insert(key.to_string(), farad).is_some() {
            return Err(format!("{key} given twice, {}", where_()));
        }
    }
    let run = run.ok_or("the parasitics file names no run")?;
    for (section, map) in [("fixed", &fixed), ("per_um", &per_um)] {
        if let Some(key) = known.iter().find(|k| !map.contains_key(*k)) {
            return Err(format!("the parasitics file gives no {section} capacitance for {key}"));
        }
    }
    Ok(Wiring { run, fixed, per_um })
}

#[cfg(test)]
mod tests {
    use super::*;

    const EXTRACTED: &str = "\
.subckt lna VDD VSS EN RFIN RFOUT
X0 RFOUT__label4xt1 RFIN__label3xt5 VSS VSS sg13_lv_nmos ad=0.38p w=2u l=0.13u
X1 RFOUT__label4xt2 RFIN__label3xt6 VSS VSS sg13_lv_nmos w=2u l=0.13u
X2 VDD pgate__label12xt1 RFOUT__label4xt3 VDD sg13_lv_pmos w=1.5u l=0.13u
X3 pb pb VDD VDD sg13_lv_pmos w=1.5u l=0.13u
Cw0 RFOUT__label4xn1 VDD__label0xn2 2f
Cw1 RFOUT__label4xn1 RFIN__label3xt1 0.5f
Cw2 pgate__label12xn1 VSS 3e-15
Cw3 RFIN RFIN__label3xt9 7f
Cw4 RFIN__label3xt9 EN 1f
Cw5 pb VSS 0.25f
Cw6 pgate RFIN 4f
Rw0 RFIN RFIN__label3xt9 2.5
.ends
";

    #[test]
    fn capacitance_is_sorted_by_net_and_pair() {
        let e = read_extracted(EXTRACTED).unwrap();
        assert!((e.core_width_um - 5.5).abs() < 1e-9, "{}", e.core_width_um);
        assert!((e.value("RFOUT") - 2e-15).abs() < 1e-24);
        assert!((e.value("PGATE") - 3e-15).abs() < 1e-24);
        assert!((e.value("RFIN") - 1e-15).abs() < 1e-24, "a capacitor within one net counts for none");
        assert!((e.value("PB") - 0.25e-15).abs() < 1e-24);
        // either order of the nodes lands on one pair
        assert!((e.value("RFIN_RFOUT") - 0.5e-15).abs() < 1e-24);
        assert!((e.value("RFIN_PGATE") - 4e-15).abs() < 1e-24);
        assert!((e.total("RFIN") - 5.5e-15).abs() < 1e-24);
    }

    fn extraction(core: f64, rfout: f64) -> Extraction {
        let mut e = read_extracted(EXTRACTED).unwrap();
        e.core_width_um = core;
        e.to_others.insert("RFOUT".to_string(), rfout);
        e
    }

    #[test]
    fn one_extraction_scales_with_the_core() {
        let w = Wiring::fit(&[extraction(100.0, 50e-15)], "t").unwrap();
        assert!((w.to_others("RFOUT", 200.0) - 100e-15).abs() < 1e-24);
        assert!((w.between("RFOUT", "RFIN", 200.0) - 1e-15).abs() < 1e-24, "{w:?}");
    }

    #[test]
    fn two_extractions_give_a_fixed_part_in_either_order() {
        let (small, large) = (extraction(400.0, 240e-15), extraction(1000.0, 480e-15));
        for set in [[small.clone(), large.clone()], [large.clone(), small.clone()]] {
            let w = Wiring::fit(&set, "t").unwrap();
            assert!((w.fixed["RFOUT"] - 80e-15).abs() < 1e-21, "{w:?}");
            assert!((w.per_um["RFOUT"] - 0.4e-15).abs() < 1e-24);
            assert!((w.to_others("RFOUT", 700.0) - 360e-15).abs() < 1e-21);
        }
        // a line that would cross zero above no width is held in proportion
        let w = Wiring::fit(&[extraction(400.0, 100e-15), extraction(1000.0, 400e-15)], "t").unwrap();
        assert_eq!(w.fixed["RFOUT"], 0.0);
        assert!(w.per_um["RFOUT"] > 0.0);
        let w = Wiring::fit(&[extraction(400.0, 300e-15), extraction(1000.0, 200e-15)], "t").unwrap();
        assert_eq!((w.fixed["RFOUT"], w.per_um["RFOUT"]), (250e-15, 0.0));
        assert!(Wiring::fit(&[extraction(400.0, 1e-15), extraction(400.0, 2e-15)], "t").is_err());
        assert!(Wiring::fit(&[], "t").is_err());
    }

    #[test]
    fn the_file_reads_back_what_it_writes() {
        let w = Wiring::fit(&[extraction(400.0, 240e-15), extraction(1000.0, 480e-15)], "test run").unwrap();
        let text = render(&w, "kumbiasizer parasitics lna");
        assert!(text.starts_with("# generated by `kumbiasizer parasitics lna`"));
        let back = parse(&text).unwrap();
        assert_eq!(back.run, "test run");
        for key in keys() {
            assert!((back.at(&key, 500.0) - w.at(&key, 500.0)).abs() < 1e-19, "{key}");
        }
    }

    #[test]
    fn a_netlist_without_capacitance_or_core_is_refused() {
        let bare: String = EXTRACTED.lines().filter(|l| !l.starts_with('C')).collect::<Vec<_>>().join("\n");
        assert!(read_extracted(&bare).unwrap_err().contains("no capacitor"));
        let coreless: String = EXTRACTED.lines().filter(|l| !l.starts_with('X')).collect::<Vec<_>>().join("\n");
        assert!(read_extracted(&coreless).unwrap_err().contains("no MN or MP"));
        let garbled = EXTRACTED.replace("Cw5 pb VSS 0.25f", "Cw5 pb VSS 0.2x5f");
        assert!(read_extracted(&garbled).unwrap_err().contains("no value"));
        let short = EXTRACTED.replace("Cw5 pb VSS 0.25f", "Cw5 pb VSS");
        assert!(read_extracted(&short).is_err());
    }

    #[test]
    fn a_garbled_or_short_file_is_refused() {
        let text = render(&Wiring::fit(&[extraction(100.0, 2e-15)], "t").unwrap(), "k");
        assert!(parse(&text).is_ok());
        assert!(parse(&text.replace("RFOUT = 0.02000", "RFOUT = two")).unwrap_err().contains("not a capacitance"), "{text}");
        assert!(parse(&text.replacen("PB = 0.00000\n", "", 1)).unwrap_err().contains("no fixed capacitance for PB"));
        assert!(parse(&text.replace("[per_um]", "[among]")).unwrap_err().contains("unknown section"));
        assert!(parse(&text.replacen("RFIN = ", "RFX = ", 1)).unwrap_err().contains("unknown key"));
        assert!(parse(&text.replace("run = ", "# ")).unwrap_err().contains("names no run"));
        assert!(parse("").is_err());
    }

    #[test]
    fn spice_numbers_with_their_suffixes() {
        assert_eq!(spice_number("2f"), Some(2e-15));
        assert_eq!(spice_number("1.5meg"), Some(1.5e6));
        assert_eq!(spice_number("9.065e-17"), Some(9.065e-17));
        assert_eq!(spice_number("x"), None);
    }
}
