//! gm/ID tables of the lv devices. PMOS tables hold magnitudes (VSG, VSD, VBS and a positive
//! current), so both devices are read the same way.

use std::fs;
use std::io::Read;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

use sha2::{Digest, Sha256};

use crate::kit::corners::{MOS_LIB, RES_LIB};
use crate::kit::Kit;
use crate::netlist::MosKind;

pub mod sweep;

// sweep grid
pub const L_NM: [u32; 7] = [130, 260, 500, 1000, 2000, 5000, 10_000];
pub const VDS: [f64; 9] = [0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.8, 1.0, 1.2];
pub const VSB: [f64; 7] = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6];
pub const VGS_STEPS: usize = 120;
pub const VGS_MAX: f64 = 1.2;
pub const W_REF_NM: u32 = 2000;

pub const GENERATOR: &str = "kumbiasizer tables";
pub const COLUMNS: [&str; 11] = ["l_nm", "vds", "vsb", "vgs", "ids", "gm", "gds", "gmb", "vth", "vdss", "cgg"];

// grid voltages are compared with this slack, so 0.1 + 0.2 still lands on 0.3
const SLACK: f64 = 1e-9;

pub fn vgs_at(step: usize) -> f64 {
    step as f64 * VGS_MAX / VGS_STEPS as f64
}

/// Figures per um of width. Currents, conductances and cgg scale with width, vth and vdss do not.
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct Point {
    pub ids: f64,
    pub gm: f64,
    pub gds: f64,
    pub gmb: f64,
    pub vth: f64,
    pub vdss: f64,
    pub cgg: f64,
}

impl Point {
    pub fn gm_over_id(&self) -> f64 {
        self.gm / self.ids
    }

    fn blend(a: &Point, b: &Point, t: f64) -> Point {
        let mix = |x: f64, y: f64| x + (y - x) * t;
        Point {
            ids: mix(a.ids, b.ids),
            gm: mix(a.gm, b.gm),
            gds: mix(a.gds, b.gds),
            gmb: mix(a.gmb, b.gmb),
            vth: mix(a.vth, b.vth),
            vdss: mix(a.vdss, b.vdss),
            cgg: mix(a.cgg, b.cgg),
        }
    }
}

#[derive(Debug, Clone)]
pub struct Table {
    pub kind: MosKind,
    pub corner: String,
    pub models: String,
    // [l][vds][vsb][vgs]
    points: Vec<Point>,
}

pub fn file_name(kind: MosKind, corner: &str) -> String {
    format!("{}_{corner}.txt", kind.model())
}

pub fn path(dir: &Path, kind: MosKind, corner: &str) -> PathBuf {
    dir.join(file_name(kind, corner))
}

pub fn header(kind: MosKind, corner: &str, models: &str) -> String {
    format!(
        "# {GENERATOR} device={} corner={corner} w_um={} ng=1 models={models}",
        kind.model(),
        W_REF_NM as f64 / 1000.0
    )
}

fn index(l: usize, vds: usize, vsb: usize, vgs: usize) -> usize {
    ((l * VDS.len() + vds) * VSB.len() + vsb) * (VGS_STEPS + 1) + vgs
}

const ROWS: usize = L_NM.len() * VDS.len() * VSB.len() * (VGS_STEPS + 1);

/// Where `value` falls on `grid`: the lower neighbour and the fraction towards the upper one.
fn locate(value: f64, grid: &[f64], what: &str) -> Result<(usize, f64), String> {
    let (first, last) = (grid[0], grid[grid.len() - 1]);
    if !value.is_finite() || value < first - SLACK || value > last + SLACK {
        return Err(format!("{what} of {value} V is outside the table's {first} to {last} V"));
    }
    let value = value.clamp(first, last);
    let lower = grid.windows(2).position(|pair| value <= pair[1]).unwrap_or(grid.len() - 2);
    Ok((lower, (value - grid[lower]) / (grid[lower + 1] - grid[lower])))
}

fn l_index(l_nm: u32) -> Result<usize, String> {
    L_NM.iter().position(|&l| l == l_nm).ok_or_else(|| {
        let list: Vec<String> = L_NM.iter().map(u32::to_string).collect();
        format!("L of {l_nm} nm is not in the table's list ({} nm)", list.join(", "))
    })
}

impl Table {
    /// Reads the table of `kind` at `corner` from `dir` and refuses it unless it was made from the
    /// kit's current models.
    pub fn load(dir: &Path, kind: MosKind, corner: &str) -> Result<Table, String> {
        let kit = Kit::from_env().map_err(|e| e.to_string())?;
        Table::read(&path(dir, kind, corner), kind, corner, &current_hash(&kit)?)
    }

    pub fn read(path: &Path, kind: MosKind, corner: &str, models: &str) -> Result<Table, String> {
        let shown = path.display();
        let text = fs::read_to_string(path).map_err(|e| format!("{shown}: {e}"))?;
        let mut lines = text.lines();

        let first = lines.next().unwrap_or("");
        if first != header(kind, corner, models) {
            let made = first.split_whitespace().find_map(|field| field.strip_prefix("models="));
            return Err(match made {
                Some(other) if first.starts_with(&format!("# {GENERATOR} ")) && other != models => {
                    format!("{shown}: made from other models ({other}), run `kumbiasizer tables` again")
                }
                _ => format!("{shown}: first line is not the header of {} at {corner}", kind.model()),
            });
        }

        let names: Vec<&str> = lines.next().unwrap_or("").split_whitespace().collect();
        let mut columns = [0usize; COLUMNS.len()];
        for (slot, wanted) in columns.iter_mut().zip(COLUMNS) {
            *slot = names
                .iter()
                .position(|&name| name == wanted)
                .ok_or_else(|| format!("{shown}: no column {wanted}"))?;
        }
        if names.len() != COLUMNS.len() {
            return Err(format!("{shown}: {} columns where {} are expected", names.len(), COLUMNS.len()));
        }

        let mut points = Vec::with_capacity(ROWS);
        for (number, line) in lines.enumerate() {
            let number = number + 3;
            let fields: Vec<&str> = line.split_whitespace().collect();
            let garbled = || format!("{shown}: line {number} is garbled");
            if fields.len() != COLUMNS.len() {
                return Err(garbled());
            }
            let mut row = [0.0; COLUMNS.len()];
            for (value, &column) in row.iter_mut().zip(&columns) {
                *value = crate::ngspice::number(fields[column]).ok_or_else(garbled)?;
            }
            let at = points.len();
            if at >= ROWS {
                return Err(format!("{shown}: more rows than the grid holds"));
            }
            let vgs = at % (VGS_STEPS + 1);
            let vsb = at / (VGS_STEPS + 1) % VSB.len();
            let vds = at / (VGS_STEPS + 1) / VSB.len() % VDS.len();
            let l = at / (VGS_STEPS + 1) / VSB.len() / VDS.len();
            let expected = [L_NM[l] as f64, VDS[vds], VSB[vsb], vgs_at(vgs)];
            if row[..4].iter().zip(expected).any(|(got, want)| (got - want).abs() > 1e-6) {
                return Err(format!("{shown}: line {number} is off the grid"));
            }
            points.push(Point {
                ids: row[4],
                gm: row[5],
                gds: row[6],
                gmb: row[7],
                vth: row[8],
                vdss: row[9],
                cgg: row[10],
            });
        }
        if points.len() != ROWS {
            return Err(format!("{shown}: {} rows where the grid holds {ROWS}", points.len()));
        }
        Ok(Table { kind, corner: corner.to_string(), models: models.to_string(), points })
    }

    /// The table as text, in the order `read` expects.
    pub fn format(&self) -> String {
        let mut text = header(self.kind, &self.corner, &self.models);
        text.push('\n');
        text.push_str(&COLUMNS.join(" "));
        text.push('\n');
        for (l, &l_nm) in L_NM.iter().enumerate() {
            for (d, &vds) in VDS.iter().enumerate() {
                for (b, &vsb) in VSB.iter().enumerate() {
                    for g in 0..=VGS_STEPS {
                        let p = &self.points[index(l, d, b, g)];
                        text.push_str(&format!(
                            "{l_nm} {vds} {vsb} {} {:.7e} {:.7e} {:.7e} {:.7e} {:.7e} {:.7e} {:.7e}\n",
                            (vgs_at(g) * 1000.0).round() / 1000.0,
                            p.ids, p.gm, p.gds, p.gmb, p.vth, p.vdss, p.cgg
                        ));
                    }
                }
            }
        }
        text
    }

    /// Figures at one bias. `l_nm` must be one of `L_NM`. The voltages are interpolated linearly
    /// inside the grid and refused outside it.
    pub fn at(&self, l_nm: u32, vds: f64, vsb: f64, vgs: f64) -> Result<Point, String> {
        let l = l_index(l_nm)?;
        let (d, td) = locate(vds, &VDS, "VDS")?;
        let (b, tb) = locate(vsb, &VSB, "VSB")?;
        let (g, tg) = locate_vgs(vgs)?;
        let along_vgs = |d: usize, b: usize| {
            Point::blend(&self.points[index(l, d, b, g)], &self.points[index(l, d, b, g + 1)], tg)
        };
        let along_vsb = |d: usize| Point::blend(&along_vgs(d, b), &along_vgs(d, b + 1), tb);
        Ok(Point::blend(&along_vsb(d), &along_vsb(d + 1), td))
    }

    /// The VGS at which the interpolated ids(VGS) reaches `ids_per_um`, so that
    /// `at(l, vds, vsb, vgs_for(..)).ids` gives the current back.
    pub fn vgs_for(&self, l_nm: u32, vds: f64, vsb: f64, ids_per_um: f64) -> Result<f64, String> {
        let l = l_index(l_nm)?;
        let (d, td) = locate(vds, &VDS, "VDS")?;
        let (b, tb) = locate(vsb, &VSB, "VSB")?;
        let current = |g: usize| {
            let at = |d: usize, b: usize| self.points[index(l, d, b, g)].ids;
            let low = at(d, b) + (at(d, b + 1) - at(d, b)) * tb;
            let high = at(d + 1, b) + (at(d + 1, b + 1) - at(d + 1, b)) * tb;
            low + (high - low) * td
        };
        let (bottom, top) = (current(0), current(VGS_STEPS));
        if !ids_per_um.is_finite() || ids_per_um < bottom || ids_per_um > top {
            return Err(format!(
                "{} A/um is outside the table's {bottom:.3e} to {top:.3e} A/um at L {l_nm} nm, VDS {vds} V, VSB {vsb} V",
                ids_per_um
            ));
        }
        for g in 0..VGS_STEPS {
            let (low, high) = (current(g), current(g + 1));
            if low <= ids_per_um && ids_per_um <= high && high > low {
                return Ok(vgs_at(g) + (vgs_at(g + 1) - vgs_at(g)) * (ids_per_um - low) / (high - low));
            }
            if low == ids_per_um {
                return Ok(vgs_at(g));
            }
        }
        Err(format!("ids of {ids_per_um} A/um is not reached on a rising part of the table"))
    }

    pub(crate) fn from_points(kind: MosKind, corner: &str, models: &str, points: Vec<Point>) -> Result<Table, String> {
        if points.len() != ROWS {
            return Err(format!("{} points where the grid holds {ROWS}", points.len()));
        }
        Ok(Table { kind, corner: corner.to_string(), models: models.to_string(), points })
    }
}

fn locate_vgs(vgs: f64) -> Result<(usize, f64), String> {
    if !(-SLACK..=VGS_MAX + SLACK).contains(&vgs) {
        return Err(format!("VGS of {vgs} V is outside the table's 0 to {VGS_MAX} V"));
    }
    let scaled = vgs.clamp(0.0, VGS_MAX) / VGS_MAX * VGS_STEPS as f64;
    let lower = (scaled.floor() as usize).min(VGS_STEPS - 1);
    Ok((lower, scaled - lower as f64))
}

/// The model files that a table deck loads, in a fixed order.
pub fn model_files(kit: &Kit) -> Result<Vec<PathBuf>, String> {
    let models = kit.ngspice_models();
    let mut files = vec![models.join(MOS_LIB), models.join(RES_LIB), models.join("resistors_mod.lib")];
    let listing = fs::read_dir(&models).map_err(|e| format!("{}: {e}", models.display()))?;
    let mut moslv: Vec<PathBuf> = listing
        .filter_map(|entry| entry.ok().map(|e| e.path()))
        .filter(|p| p.file_name().and_then(|n| n.to_str()).is_some_and(|n| n.starts_with("sg13g2_moslv_")))
        .collect();
    if moslv.is_empty() {
        return Err(format!("{}: no sg13g2_moslv_ model files", models.display()));
    }
    moslv.sort();
    files.extend(moslv);
    files.push(kit.root.join("libs.tech").join("ngspice").join("osdi").join("psp103.osdi"));
    files.push(kit.spiceinit());
    Ok(files)
}

// the sizer loads every table in one process, so the kit's hash is taken once per process
fn current_hash(kit: &Kit) -> Result<String, String> {
    static KNOWN: Mutex<Vec<(PathBuf, String)>> = Mutex::new(Vec::new());
    let mut known = KNOWN.lock().unwrap_or_else(|e| e.into_inner());
    if let Some((_, hash)) = known.iter().find(|(root, _)| *root == kit.root) {
        return Ok(hash.clone());
    }
    let hash = model_hash(kit)?;
    known.push((kit.root.clone(), hash.clone()));
    Ok(hash)
}

/// SHA-256 over the names and contents of the model files, as `sha256:HEX`.
pub fn model_hash(kit: &Kit) -> Result<String, String> {
    let mut hasher = Sha256::new();
    let mut buffer = Vec::new();
    for file in model_files(kit)? {
        buffer.clear();
        fs::File::open(&file)
            .and_then(|mut f| f.read_to_end(&mut buffer))
            .map_err(|e| format!("{}: {e}", file.display()))?;
        let name = file.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default();
        hasher.update(name.as_bytes());
        hasher.update([0]);
        hasher.update((buffer.len() as u64).to_le_bytes());
        hasher.update(&buffer);
    }
    let digest = hasher.finalize();
    Ok(format!("sha256:{}", digest.iter().map(|byte| format!("{byte:02x}")).collect::<String>()))
}

#[cfg(test)]
mod tests {
    use super::*;

    // ids = vgs * (1 + vds) * (1 + vsb) * 1e-6 / A, linear in each, so interpolation is exact
    fn linear_table() -> Table {
        let mut points = Vec::with_capacity(ROWS);
        for &l in &L_NM {
            for &vds in &VDS {
                for &vsb in &VSB {
                    for g in 0..=VGS_STEPS {
                        let vgs = vgs_at(g);
                        points.push(Point {
                            ids: vgs * (1.0 + vds) * (1.0 + vsb) * 1e-6,
                            gm: 1e-6 * (1.0 + vds),
                            gds: vds * 1e-7,
                            gmb: vsb * 1e-7,
                            vth: 0.3 + 0.1 * vsb,
                            vdss: 0.1 + vgs / 2.0,
                            cgg: l as f64 * 1e-18,
                        });
                    }
                }
            }
        }
        Table::from_points(MosKind::Nmos, "tt_27", "sha256:0", points).unwrap()
    }

    #[test]
    fn interpolates_between_grid_points() {
        let t = linear_table();
        let p = t.at(1000, 0.5, 0.1, 0.455).unwrap();
        let want = 0.455 * 1.5 * 1.1 * 1e-6;
        assert!((p.ids - want).abs() < 1e-15, "{} against {want}", p.ids);
        assert!((p.vdss - (0.1 + 0.455 / 2.0)).abs() < 1e-12);
        assert!((p.vth - 0.31).abs() < 1e-12);
        assert_eq!(p.cgg, 1e-15);
        let corner = t.at(130, 1.2, 0.6, 1.2).unwrap();
        assert!((corner.ids - 1.2 * 2.2 * 1.6e-6).abs() < 1e-15);
    }

    #[test]
    fn refuses_points_outside_the_grid() {
        let t = linear_table();
        assert!(t.at(1000, 0.049, 0.0, 0.5).unwrap_err().contains("VDS"));
        assert!(t.at(1000, 1.201, 0.0, 0.5).unwrap_err().contains("VDS"));
        assert!(t.at(1000, 0.6, -0.001, 0.5).unwrap_err().contains("VSB"));
        assert!(t.at(1000, 0.6, 0.601, 0.5).unwrap_err().contains("VSB"));
        assert!(t.at(1000, 0.6, 0.0, 1.201).unwrap_err().contains("VGS"));
        assert!(t.at(1000, 0.6, 0.0, -0.001).unwrap_err().contains("VGS"));
        assert!(t.at(1000, 0.6, 0.0, f64::NAN).is_err());
        assert!(t.at(1500, 0.6, 0.0, 0.5).unwrap_err().contains("1500 nm"));
    }

    #[test]
    fn vgs_for_inverts_ids() {
        let t = linear_table();
        let ids = 0.4321 * 1.6 * 1.0 * 1e-6;
        let vgs = t.vgs_for(2000, 0.6, 0.0, ids).unwrap();
        assert!((vgs - 0.4321).abs() < 1e-9, "{vgs}");
        let back = t.at(2000, 0.6, 0.0, vgs).unwrap().ids;
        assert!((back - ids).abs() < 1e-18);
        assert!(t.vgs_for(2000, 0.6, 0.0, 1.3 * 1.6e-6).unwrap_err().contains("outside"));
        assert!(t.vgs_for(2000, 0.6, 0.0, -1e-9).is_err());
    }

    #[test]
    fn round_trips_through_text() {
        let t = linear_table();
        let dir = std::env::temp_dir().join(format!("kz-gmid-unit-{}", std::process::id()));
        let file = path(&dir, MosKind::Nmos, "tt_27");
        crate::files::write_atomic(&file, t.format().as_bytes()).unwrap();
        let back = Table::read(&file, MosKind::Nmos, "tt_27", "sha256:0").unwrap();
        let (a, b) = (t.at(500, 0.3, 0.2, 0.71).unwrap(), back.at(500, 0.3, 0.2, 0.71).unwrap());
        assert!((a.ids - b.ids).abs() < 1e-6 * a.ids);
        assert!(Table::read(&file, MosKind::Pmos, "tt_27", "sha256:0").is_err());
        assert!(Table::read(&file, MosKind::Nmos, "ss_27", "sha256:0").is_err());
        assert!(Table::read(&file, MosKind::Nmos, "tt_27", "sha256:1").unwrap_err().contains("other models"));
        fs::remove_dir_all(&dir).unwrap();
    }
}
