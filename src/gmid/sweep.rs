use std::collections::HashMap;
use std::path::Path;
use std::sync::Mutex;
use std::time::Instant;

use super::{format, path, Key, Point, Table, L_NM, VDS_SWEEPS, VGS, VGS_MAX, VGS_STEPS, VSB, W_REF_NM};
use crate::files::write_atomic;
use crate::kit::corners::Corner;
use crate::kit::{um, Kit};
use crate::netlist::MosKind;
use crate::ngspice;

const FIGURES: [&str; 7] = ["ids", "gm", "gds", "gmb", "vth", "vdss", "cgg"];

fn instance(l: usize, vsb: usize) -> String {
    format!("xm{l}v{vsb}")
}

fn probe(kind: MosKind, l: usize, vsb: usize, figure: &str) -> String {
    format!("@n.{}.n{}[{figure}]", instance(l, vsb), kind.model())
}

// six decimals, so a step such as 0.575 / 23 reads 0.025
fn volts(value: f64) -> String {
    let text = format!("{value:.6}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// One deck per device and corner: an instance per L and VSB shares gate and drain, and one
/// nested dc sweep per entry of `VDS_SWEEPS` steps VGS inside VDS.
pub fn deck(kind: MosKind, corner: &Corner) -> String {
    let mut deck = format!("gm/ID sweep of {} at {}\n", kind.model(), corner.name);
    deck.push_str(&corner.header());

    // the PMOS sources are turned round, so every swept value is a magnitude
    let (vg, vd) = match kind {
        MosKind::Nmos => ("vg g 0 dc 0", "vd d 0 dc 0"),
        MosKind::Pmos => ("vg 0 g dc 0", "vd 0 d dc 0"),
    };
    deck.push_str(&format!("{vg}\n{vd}\n"));
    for (b, vsb) in VSB.iter().enumerate() {
        match kind {
            MosKind::Nmos => deck.push_str(&format!("vb{b} 0 b{b} dc {vsb}\n")),
            MosKind::Pmos => deck.push_str(&format!("vb{b} b{b} 0 dc {vsb}\n")),
        }
    }
    for (l, &l_nm) in L_NM.iter().enumerate() {
        for b in 0..VSB.len() {
            deck.push_str(&format!(
                "{} d g 0 b{b} {} w={} l={} ng=1\n",
                instance(l, b),
                kind.model(),
                um(W_REF_NM),
                um(l_nm)
            ));
        }
    }

    let mut probes = vec!["v(d)".to_string()];
    probes.extend((0..L_NM.len()).flat_map(|l| (0..VSB.len()).flat_map(move |b| FIGURES.iter().map(move |f| probe(kind, l, b, f)))));
    deck.push_str(".control\nset wr_singlescale\nset wr_vecnames\n");
    deck.push_str(&format!("save {}\n", probes.join(" ")));
    for (s, (first, last, steps)) in VDS_SWEEPS.iter().enumerate() {
        deck.push_str(&format!(
            "dc vg 0 {} {} vd {} {} {}\n",
            volts(VGS_MAX),
            volts(VGS_MAX / VGS_STEPS as f64),
            volts(*first),
            volts(*last),
            volts((last - first) / *steps as f64)
        ));
        deck.push_str(&format!("wrdata vds{s}.txt {}\n", probes.join(" ")));
    }
    deck.push_str(".endc\n.end\n");
    deck
}

/// Runs the sweep of one device at one corner and collects its points in table order.
pub fn sweep(kit: &Kit, kind: MosKind, corner: &Corner) -> Result<Vec<Point>, String> {
    let title = format!("the {} sweep at {}", kind.model(), corner.name);
    let run = ngspice::run(kit, &title, &deck(kind, corner), &[])?;
    let scale = W_REF_NM as f64 / 1000.0;
    let mut points = vec![Point::default(); super::ROWS];
    let mut first_vds = 0;
    for (s, &(_, _, steps)) in VDS_SWEEPS.iter().enumerate() {
        let file = run.dir.join(format!("vds{s}.txt"));
        let columns = ngspice::read_columns(&file).map_err(|e| format!("{title}: {e}"))?;
        let expected = (steps + 1) * (VGS_STEPS + 1);
        if columns.rows.len() != expected {
            return Err(format!("{title}: {} points in VDS sweep {s} where {expected} are expected", columns.rows.len()));
        }
        let drain = columns.index("v(d)").map_err(|e| format!("{title}: {e}"))?;
        for (r, row) in columns.rows.iter().enumerate() {
            let (d, g) = (first_vds + r / (VGS_STEPS + 1), r % (VGS_STEPS + 1));
            if (row[0] - VGS[g]).abs() > 1e-6 || (row[drain].abs() - super::VDS[d]).abs() > 1e-6 {
                return Err(format!("{title}: point {r} of VDS sweep {s} reads VGS {} V, VDS {} V", row[0], row[drain]));
            }
        }
        for l in 0..L_NM.len() {
            for b in 0..VSB.len() {
                let mut at = [0usize; FIGURES.len()];
                for (slot, figure) in at.iter_mut().zip(FIGURES) {
                    *slot = columns.index(&probe(kind, l, b, figure)).map_err(|e| format!("{title}: {e}"))?;
                }
                for (r, row) in columns.rows.iter().enumerate() {
                    let (d, g) = (first_vds + r / (VGS_STEPS + 1), r % (VGS_STEPS + 1));
                    // PSP reports PMOS figures with the device type folded in, so they are
                    // magnitudes already and are kept with their sign
                    points[super::index(l, d, b, g)] = Point {
                        ids: row[at[0]] / scale,
                        gm: row[at[1]] / scale,
                        gds: row[at[2]] / scale,
                        gmb: row[at[3]] / scale,
                        vth: row[at[4]],
                        vdss: row[at[5]],
                        cgg: row[at[6]] / scale,
                    };
                }
            }
        }
        first_vds += steps + 1;
    }
    Ok(points)
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Outcome {
    Written,
    Kept,
}

/// Called once per finished corner with how it ended, the seconds since the start and the
/// reasons why tables that were there were swept again.
pub type Progress = dyn Fn(&Corner, Outcome, f64, &[String]) + Sync;

// per corner: tables finished, whether all were kept, and the reasons of the refused ones
#[derive(Default)]
struct Tally {
    done: usize,
    kept: bool,
    refused: Vec<String>,
}

/// Makes the tables of both devices at `corners` in `dir`, keeping every table whose key is the
/// current one and whose body matches its checksum.
pub fn tables(kit: &Kit, dir: &Path, corners: &[Corner], progress: &Progress) -> Result<(), String> {
    let jobs: Vec<(Corner, MosKind)> =
        corners.iter().flat_map(|c| [MosKind::Nmos, MosKind::Pmos].map(|kind| (*c, kind))).collect();
    let started = Instant::now();
    let finished: Mutex<HashMap<&str, Tally>> = Mutex::new(HashMap::new());

    ngspice::spread(&jobs, |(corner, kind)| {
        let key = Key::current(kit, *kind, corner.name)?;
        let file = path(dir, *kind, corner.name);
        let refused = match file.exists() {
            false => None,
            true => Table::read(&file, *kind, corner.name, &key).err(),
        };
        let kept = file.exists() && refused.is_none();
        if !kept {
            let points = sweep(kit, *kind, corner)?;
            Table::from_points(*kind, corner.name, &key, &points)?;
            let text = format(*kind, corner.name, &key, &points)?;
            write_atomic(&file, text.as_bytes()).map_err(|e| format!("{}: {e}", file.display()))?;
        }
        let mut done = finished.lock().unwrap_or_else(|e| e.into_inner());
        let tally = done.entry(corner.name).or_insert(Tally { kept: true, ..Tally::default() });
        tally.done += 1;
        tally.kept &= kept;
        tally.refused.extend(refused);
        if tally.done == 2 {
            let outcome = if tally.kept { Outcome::Kept } else { Outcome::Written };
            tally.refused.sort();
            progress(corner, outcome, started.elapsed().as_secs_f64(), &tally.refused);
        }
        Ok(())
    })?;
    Ok(())
}
