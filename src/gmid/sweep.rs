use std::collections::HashMap;
use std::path::Path;
use std::sync::Mutex;
use std::time::Instant;

use super::{path, vgs_at, Point, Table, L_NM, VDS, VGS_MAX, VGS_STEPS, VSB, W_REF_NM};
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

/// One deck per device and corner: an instance per L and VSB shares gate and drain, and a control
/// loop steps VDS around a dc sweep of VGS.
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

    let probes: Vec<String> = (0..L_NM.len())
        .flat_map(|l| (0..VSB.len()).flat_map(move |b| FIGURES.iter().map(move |f| probe(kind, l, b, f))))
        .collect();
    deck.push_str(".control\nset wr_singlescale\nset wr_vecnames\n");
    deck.push_str(&format!("save {}\n", probes.join(" ")));
    for (d, vds) in VDS.iter().enumerate() {
        deck.push_str(&format!("alter vd dc={vds}\n"));
        deck.push_str(&format!("dc vg 0 {VGS_MAX} {}\n", VGS_MAX / VGS_STEPS as f64));
        deck.push_str(&format!("wrdata vds{d}.txt {}\n", probes.join(" ")));
    }
    deck.push_str(".endc\n.end\n");
    deck
}

/// Runs the sweep of one device at one corner and collects its table.
pub fn sweep(kit: &Kit, kind: MosKind, corner: &Corner, models: &str) -> Result<Table, String> {
    let title = format!("the {} sweep at {}", kind.model(), corner.name);
    let run = ngspice::run(kit, &title, &deck(kind, corner), &[])?;
    let scale = W_REF_NM as f64 / 1000.0;
    let mut points = vec![Point::default(); super::ROWS];
    for d in 0..VDS.len() {
        let file = run.dir.join(format!("vds{d}.txt"));
        let columns = ngspice::read_columns(&file).map_err(|e| format!("{title}: {e}"))?;
        if columns.rows.len() != VGS_STEPS + 1 {
            return Err(format!("{title}: {} points at VDS {} V where {} are expected", columns.rows.len(), VDS[d], VGS_STEPS + 1));
        }
        for (g, row) in columns.rows.iter().enumerate() {
            if (row[0] - vgs_at(g)).abs() > 1e-6 {
                return Err(format!("{title}: VGS step {g} reads {} V", row[0]));
            }
        }
        for l in 0..L_NM.len() {
            for b in 0..VSB.len() {
                let mut at = [0usize; FIGURES.len()];
                for (slot, figure) in at.iter_mut().zip(FIGURES) {
                    *slot = columns.index(&probe(kind, l, b, figure)).map_err(|e| format!("{title}: {e}"))?;
                }
                for (g, row) in columns.rows.iter().enumerate() {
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
    }
    Table::from_points(kind, corner.name, models, points)
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Outcome {
    Written,
    Kept,
}

/// Makes the tables of both devices at `corners` in `dir`, keeping every table already made from
/// the current models. `progress` is called once per finished corner.
pub fn tables(
    kit: &Kit,
    dir: &Path,
    corners: &[Corner],
    progress: &(dyn Fn(&Corner, Outcome, f64) + Sync),
) -> Result<(), String> {
    let models = super::model_hash(kit)?;
    let jobs: Vec<(Corner, MosKind)> =
        corners.iter().flat_map(|c| [MosKind::Nmos, MosKind::Pmos].map(|kind| (*c, kind))).collect();
    let started = Instant::now();
    let finished: Mutex<HashMap<&str, (usize, bool)>> = Mutex::new(HashMap::new());

    ngspice::spread(&jobs, |(corner, kind)| {
        let file = path(dir, *kind, corner.name);
        let kept = file.exists() && Table::read(&file, *kind, corner.name, &models).is_ok();
        if !kept {
            let table = sweep(kit, *kind, corner, &models)?;
            write_atomic(&file, table.format().as_bytes()).map_err(|e| format!("{}: {e}", file.display()))?;
        }
        let mut done = finished.lock().unwrap_or_else(|e| e.into_inner());
        let entry = done.entry(corner.name).or_insert((0, true));
        entry.0 += 1;
        entry.1 &= kept;
        if entry.0 == 2 {
            let outcome = if entry.1 { Outcome::Kept } else { Outcome::Written };
            progress(corner, outcome, started.elapsed().as_secs_f64());
        }
        Ok(())
    })?;
    Ok(())
}
