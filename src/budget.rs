use std::fmt::Write as _;
use std::path::Path;

use crate::kit::corners::{Corner, LOCKED};
use crate::kit::Kit;
use crate::netlist::MosKind;
use crate::ngspice;

pub const VDD: [f64; 3] = [1.08, 1.2, 1.32];
pub const TARGET_V: f64 = 0.150;

// a device carrying less than this share of IOUT is a switch, a start-up sense device or held
// off, and gets no margin rank. Branch devices carry about IOUT, so a branch device that leaves
// saturation still carries its current and keeps its rank.
pub const IDLE_SHARE: f64 = 0.2;

// an output under this means the operating point found the loop's zero-current state
const IOUT_MIN_A: f64 = 0.5e-6;

#[derive(Debug, Clone, PartialEq)]
pub struct Transistor {
    pub name: String,
    pub kind: MosKind,
    pub capacitor: bool,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Role {
    Bias,
    Idle,
    Capacitor,
}

/// Operating point of one transistor, PMOS figures as magnitudes (VSG, VSD).
#[derive(Debug, Clone, PartialEq)]
pub struct Reading {
    pub name: String,
    pub kind: MosKind,
    pub role: Role,
    pub ids: f64,
    pub vgs: f64,
    pub vds: f64,
    pub vdsat: f64,
}

impl Reading {
    pub fn margin(&self) -> f64 {
        self.vds - self.vdsat
    }
}

#[derive(Debug, Clone)]
pub struct Run {
    pub corner: Corner,
    pub vdd: f64,
    pub iout: f64,
    pub readings: Vec<Reading>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Margin {
    pub device: String,
    pub corner: String,
    pub vdd: f64,
    pub margin: f64,
}

/// The block's ports and transistors as written in its netlist. A transistor whose drain, source
/// and bulk share one net is a MOS capacitor.
pub fn transistors(text: &str, block: &str) -> Result<(Vec<String>, Vec<Transistor>), String> {
    let mut ports = None;
    let mut found = Vec::new();
    for line in text.lines() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        match fields.first().map(|f| f.to_ascii_lowercase()) {
            Some(first) if first == ".subckt" && fields.get(1).is_some_and(|name| name.eq_ignore_ascii_case(block)) => {
                ports = Some(fields[2..].iter().map(|p| p.to_string()).collect::<Vec<_>>());
            }
            Some(first) if first == ".ends" && ports.is_some() => break,
            Some(first) if first.starts_with('x') && ports.is_some() => {
                let kind = match fields.get(5).copied() {
                    Some("sg13_lv_nmos") => MosKind::Nmos,
                    Some("sg13_lv_pmos") => MosKind::Pmos,
                    _ => continue,
                };
                let (d, s, b) = (fields[1], fields[3], fields[4]);
                found.push(Transistor {
                    name: fields[0][1..].to_string(),
                    kind,
                    capacitor: d == s && s == b,
                });
            }
            _ => {}
        }
    }
    let ports = ports.ok_or_else(|| format!("the netlist has no subcircuit {block}"))?;
    if found.is_empty() {
        return Err(format!("subcircuit {block} has no lv transistors"));
    }
    Ok((ports, found))
}

fn probe(transistor: &Transistor, figure: &str) -> String {
    format!("@n.xdut.x{}.n{}[{figure}]", transistor.name.to_ascii_lowercase(), transistor.kind.model())
}

/// The deck for one corner: the standard load on IOUT, EN at VDD, and an operating point per VDD.
pub fn deck(block: &str, ports: &[String], transistors: &[Transistor], corner: &Corner) -> Result<String, String> {
    let mut deck = format!("{block} voltage budget at {}\n", corner.name);
    deck.push_str(&corner.header());
    deck.push_str(&format!(".include {block}.spice\n"));
    let mut nodes = Vec::new();
    for port in ports {
        nodes.push(match port.to_ascii_uppercase().as_str() {
            "VDD" | "EN" => "vdd",
            "VSS" => "0",
            "IOUT" => "iout",
            other => return Err(format!("port {other} of {block} has no place in the budget bench")),
        });
    }
    deck.push_str(&format!("xdut {} {block}\n", nodes.join(" ")));
    deck.push_str(&format!("vdd vdd 0 {}\n", VDD[0]));
    deck.push_str("vload iout load 0\nxload load load 0 0 sg13_lv_nmos w=2u l=1u ng=1\n");

    deck.push_str(".control\n");
    for vdd in VDD {
        deck.push_str(&format!("alter vdd dc={vdd}\nop\necho budget vdd={vdd}\n"));
        deck.push_str("print i(vload)\n");
        for transistor in transistors {
            let figures: Vec<String> = ["ids", "vgs", "vds", "vdss"].iter().map(|f| probe(transistor, f)).collect();
            deck.push_str(&format!("print {}\n", figures.join(" ")));
        }
    }
    deck.push_str(".endc\n.end\n");
    Ok(deck)
}

fn read_run(section: &str, corner: &Corner, vdd: f64, transistors: &[Transistor]) -> Result<Run, String> {
    let at = |e: String| format!("{} at {vdd} V: {e}", corner.name);
    let iout = ngspice::value(section, "i(vload)").map_err(at)?;
    if iout < IOUT_MIN_A {
        return Err(at(format!("IOUT is {:.3} uA, the operating point sits in the zero-current state", iout * 1e6)));
    }
    let mut readings = Vec::new();
    for transistor in transistors {
        let value = |figure: &str| ngspice::value(section, &probe(transistor, figure)).map_err(at);
        let ids = value("ids")?;
        let role = if transistor.capacitor {
            Role::Capacitor
        } else if ids.abs() < IDLE_SHARE * iout {
            Role::Idle
        } else {
            Role::Bias
        };
        // PSP folds the device type into its figures, so PMOS values are magnitudes already
        readings.push(Reading {
            name: transistor.name.clone(),
            kind: transistor.kind,
            role,
            ids,
            vgs: value("vgs")?,
            vds: value("vds")?,
            vdsat: value("vdss")?,
        });
    }
    Ok(Run { corner: *corner, vdd, iout, readings })
}

/// Operating points of the netlist at every locked corner and every VDD.
pub fn measure(kit: &Kit, netlist: &Path, block: &str) -> Result<Vec<Run>, String> {
    let text = std::fs::read_to_string(netlist).map_err(|e| format!("{}: {e}", netlist.display()))?;
    let (ports, transistors) = transistors(&text, block).map_err(|e| format!("{}: {e}", netlist.display()))?;
    let per_corner = ngspice::spread(&LOCKED, |corner| {
        let deck = deck(block, &ports, &transistors, corner)?;
        let title = format!("the {block} budget at {}", corner.name);
        let name = format!("{block}.spice");
        let output = ngspice::run(kit, &title, &deck, &[(name.as_str(), netlist)])?;
        let sections: Vec<&str> = output.stdout.split("budget vdd=").skip(1).collect();
        if sections.len() != VDD.len() {
            return Err(format!("{title}: {} operating points where {} are expected", sections.len(), VDD.len()));
        }
        VDD.iter().zip(sections).map(|(&vdd, section)| read_run(section, corner, vdd, &transistors)).collect::<Result<Vec<_>, _>>()
    })?;
    Ok(per_corner.into_iter().flatten().collect())
}

/// The `count` devices with the smallest margins, each at its own worst run, smallest first.
pub fn worst(margins: &[Margin], count: usize) -> Vec<Margin> {
    let mut per_device: Vec<Margin> = Vec::new();
    for candidate in margins {
        match per_device.iter_mut().find(|m| m.device == candidate.device) {
            Some(kept) if candidate.margin < kept.margin => *kept = candidate.clone(),
            Some(_) => {}
            None => per_device.push(candidate.clone()),
        }
    }
    per_device.sort_by(|a, b| a.margin.total_cmp(&b.margin));
    per_device.truncate(count);
    per_device
}

pub fn bias_margins(runs: &[Run]) -> Vec<Margin> {
    runs.iter()
        .flat_map(|run| {
            run.readings.iter().filter(|r| r.role == Role::Bias).map(move |r| Margin {
                device: r.name.clone(),
                corner: run.corner.name.to_string(),
                vdd: run.vdd,
                margin: r.margin(),
            })
        })
        .collect()
}

fn mv(volts: f64) -> String {
    let tenths = (volts * 10_000.0).round();
    // keeps a capacitor's -0.0 V from printing a sign
    format!("{:.1}", if tenths == 0.0 { 0.0 } else { tenths / 10.0 })
}

/// The report as Markdown. `origin` names the command, the date and the netlist.
pub fn report(block: &str, origin: &str, runs: &[Run]) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "<!-- generated by `kumbiasizer budget {block}` -->");
    let _ = writeln!(text, "# {block} voltage budget\n");
    let _ = writeln!(text, "{origin}\n");
    let _ = writeln!(
        text,
        "Each operating point drives IOUT into the standard load (a diode-connected sg13_lv_nmos, w = 2 um, l = 1 um) with EN at VDD, at the {} locked corners and VDD of 1.08, 1.2 and 1.32 V. \
         The margin is VDS minus VDSAT, both as magnitudes for PMOS, and the target is {:.0} mV. \
         Devices carrying under {}% of IOUT are switches, start-up sense devices or held off, so they are listed as idle and not ranked. \
         MOS capacitors have their drain, source and bulk on one net, so their VDS is zero by design.\n",
        LOCKED.len(),
        TARGET_V * 1000.0,
        IDLE_SHARE * 100.0
    );

    let margins = bias_margins(runs);
    let _ = writeln!(text, "## Worst margins\n");
    let _ = writeln!(text, "| Device | Corner | VDD (V) | Margin (mV) |\n|---|---|---|---|");
    for m in worst(&margins, 3) {
        let _ = writeln!(text, "| {} | {} | {} | {} |", m.device, m.corner, m.vdd, mv(m.margin));
    }

    let _ = writeln!(text, "\n## Under {:.0} mV\n", TARGET_V * 1000.0);
    let mut under: Vec<Margin> = worst(&margins, usize::MAX).into_iter().filter(|m| m.margin < TARGET_V).collect();
    under.sort_by(|a, b| a.margin.total_cmp(&b.margin));
    if under.is_empty() {
        let _ = writeln!(text, "No device is under {:.0} mV at any corner.", TARGET_V * 1000.0);
    } else {
        let _ = writeln!(text, "| Device | Runs under target | Smallest margin (mV) | At |\n|---|---|---|---|");
        for m in &under {
            let count = margins.iter().filter(|x| x.device == m.device && x.margin < TARGET_V).count();
            let _ = writeln!(text, "| {} | {count} of {} | {} | {} at {} V |", m.device, runs.len(), mv(m.margin), m.corner, m.vdd);
        }
    }

    for run in runs {
        let _ = writeln!(text, "\n## {} at {} V\n", run.corner.name, run.vdd);
        let _ = writeln!(text, "IOUT is {:.3} uA.\n", run.iout * 1e6);
        let _ = writeln!(
            text,
            "| Device | Type | Role | ID (uA) | VGS or VSG (mV) | VDS or VSD (mV) | VDSAT (mV) | Margin (mV) | Flag |\n|---|---|---|---|---|---|---|---|---|"
        );
        for r in &run.readings {
            let kind = match r.kind {
                MosKind::Nmos => "nmos",
                MosKind::Pmos => "pmos",
            };
            let (role, margin, flag) = match r.role {
                Role::Bias => ("bias", mv(r.margin()), if r.margin() < TARGET_V { "under target" } else { "" }),
                Role::Idle => ("idle", mv(r.margin()), ""),
                Role::Capacitor => ("capacitor", "-".to_string(), ""),
            };
            let _ = writeln!(
                text,
                "| {} | {kind} | {role} | {:.4} | {} | {} | {} | {margin} | {flag} |",
                r.name,
                r.ids * 1e6,
                mv(r.vgs),
                mv(r.vds),
                mv(r.vdsat)
            );
        }
    }
    text
}

/// Today's date in UTC as YYYY-MM-DD.
pub fn today() -> String {
    let seconds = std::time::SystemTime::now()
        .duration_since(std::time::UNIX_EPOCH)
        .map_or(0, |d| d.as_secs());
    civil_date(seconds / 86_400)
}

// days since 1970-01-01 to a proleptic Gregorian date
fn civil_date(days: u64) -> String {
    let z = days as i64 + 719_468;
    let era = z.div_euclid(146_097);
    let doe = z - era * 146_097;
    let yoe = (doe - doe / 1460 + doe / 36_524 - doe / 146_096) / 365;
    let doy = doe - (365 * yoe + yoe / 4 - yoe / 100);
    let mp = (5 * doy + 2) / 153;
    let day = doy - (153 * mp + 2) / 5 + 1;
    let month = if mp < 10 { mp + 3 } else { mp - 9 };
    let year = yoe + era * 400 + i64::from(month <= 2);
    format!("{year:04}-{month:02}-{day:02}")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn margin(device: &str, corner: &str, value: f64) -> Margin {
        Margin { device: device.into(), corner: corner.into(), vdd: 1.08, margin: value }
    }

    #[test]
    fn worst_pick_does_not_depend_on_order() {
        let a = margin("MN2", "ss_m40", 0.016);
        let b = margin("MP2", "ss_m40", 0.120);
        for list in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
            let picked = worst(&list, 1);
            assert_eq!(picked, vec![a.clone()]);
            assert_eq!(worst(&list, 3), vec![a.clone(), b.clone()]);
        }
    }

    #[test]
    fn worst_pick_keeps_each_device_at_its_own_worst_run() {
        let list = vec![
            margin("MN2", "tt_27", 0.20),
            margin("MP1", "ff_125", 0.30),
            margin("MN2", "ss_m40", 0.02),
            margin("MN1", "ss_m40", 0.25),
            margin("MN2", "sf_m40", 0.05),
        ];
        let picked = worst(&list, 3);
        let names: Vec<(&str, &str)> = picked.iter().map(|m| (m.device.as_str(), m.corner.as_str())).collect();
        assert_eq!(names, vec![("MN2", "ss_m40"), ("MN1", "ss_m40"), ("MP1", "ff_125")]);
    }

    #[test]
    fn capacitors_are_found_by_their_terminals() {
        let netlist = "* x\n.subckt iref VDD VSS EN IOUT\nXMN1 ND NX VSS VSS sg13_lv_nmos w=1u l=5u ng=1\n\
                       XR1 NX VSS VSS rppd w=0.5u l=38u b=0\nXMCP VDD PG VDD VDD sg13_lv_pmos w=10u l=10u ng=1\n.ends iref\n";
        let (ports, found) = transistors(netlist, "iref").unwrap();
        assert_eq!(ports, ["VDD", "VSS", "EN", "IOUT"]);
        assert_eq!(found.len(), 2);
        assert!(!found[0].capacitor && found[0].name == "MN1");
        assert!(found[1].capacitor && found[1].kind == MosKind::Pmos);
        assert!(transistors(netlist, "other").is_err());
        assert!(transistors(".subckt iref A\n.ends\n", "iref").is_err());
    }

    #[test]
    fn dates() {
        assert_eq!(civil_date(0), "1970-01-01");
        assert_eq!(civil_date(19_782), "2024-02-29");
        assert_eq!(civil_date(20_447), "2025-12-25");
    }
}
