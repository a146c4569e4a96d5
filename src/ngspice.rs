use std::fs;
use std::io::ErrorKind;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::Mutex;

use crate::kit::{self, Kit};

/// What one batch run printed, and the folder it ran in. The folder is removed on drop.
#[derive(Debug)]
pub struct Output {
    pub dir: PathBuf,
    pub stdout: String,
}

impl Drop for Output {
    fn drop(&mut self) {
        let _ = fs::remove_dir_all(&self.dir);
    }
}

/// The start-up file written beside every deck: the kit's own, which loads the OSDI models, and
/// one thread. ngspice starts two OpenMP threads unless num_threads says otherwise, whatever
/// OMP_NUM_THREADS holds.
pub fn spiceinit(kit: &Kit) -> Result<String, String> {
    let path = kit.spiceinit();
    let mut start = fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
    start.push_str("\nset num_threads=1\n");
    Ok(start)
}

/// Runs `deck` (whose first line is its title) with ngspice in batch mode, in a folder of its own.
/// `files` are copied beside the deck under the given names.
pub fn run(kit: &Kit, title: &str, deck: &str, files: &[(&str, &Path)]) -> Result<Output, String> {
    static RUNS: AtomicUsize = AtomicUsize::new(0);
    let number = RUNS.fetch_add(1, Ordering::Relaxed);
    let dir = std::env::temp_dir().join(format!("kumbiasizer-{}-{number}", std::process::id()));
    let _ = fs::remove_dir_all(&dir);
    let mut output = Output { dir, stdout: String::new() };
    let dir = output.dir.clone();
    fs::create_dir_all(&dir).map_err(|e| format!("{}: {e}", dir.display()))?;

    fs::write(dir.join(".spiceinit"), spiceinit(kit)?).map_err(|e| format!("{}: {e}", dir.display()))?;
    for (name, source) in files {
        fs::copy(source, dir.join(name)).map_err(|e| format!("{}: {e}", source.display()))?;
    }
    fs::write(dir.join("deck.sp"), deck).map_err(|e| format!("{}: {e}", dir.display()))?;

    let pdk_root = kit.root.parent().unwrap_or(Path::new("."));
    let result = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(&dir)
        .env("PDK_ROOT", pdk_root)
        .env("PDK", kit::NAME)
        .env("OMP_NUM_THREADS", "1")
        .output();
    let result = match result {
        Ok(result) => result,
        Err(e) if e.kind() == ErrorKind::NotFound => return Err("ngspice is not on PATH".into()),
        Err(e) => return Err(format!("ngspice could not start: {e}")),
    };

    let stdout = String::from_utf8_lossy(&result.stdout).into_owned();
    let stderr = String::from_utf8_lossy(&result.stderr);
    let complaint = stdout.lines().chain(stderr.lines()).find(|line| is_error(line));
    if let Some(line) = complaint {
        return Err(format!("ngspice failed on {title}: {}", line.trim()));
    }
    if !result.status.success() {
        let code = result.status.code().map_or("a signal".to_string(), |c| format!("exit {c}"));
        let last = stdout.lines().chain(stderr.lines()).rev().find(|line| !line.trim().is_empty());
        return Err(format!("ngspice failed on {title} ({code}): {}", last.unwrap_or("no output").trim()));
    }
    output.stdout = stdout;
    Ok(output)
}

/// The version that `ngspice -v` prints, such as `ngspice-45`. It is asked once per process
/// and search path.
pub fn version() -> Result<String, String> {
    static KNOWN: Mutex<Vec<(String, String)>> = Mutex::new(Vec::new());
    let search = std::env::var("PATH").unwrap_or_default();
    let mut known = KNOWN.lock().unwrap_or_else(|e| e.into_inner());
    if let Some((_, version)) = known.iter().find(|(path, _)| *path == search) {
        return Ok(version.clone());
    }
    let result = match Command::new("ngspice").arg("-v").output() {
        Ok(result) => result,
        Err(e) if e.kind() == ErrorKind::NotFound => return Err("ngspice is not on PATH".into()),
        Err(e) => return Err(format!("ngspice could not start: {e}")),
    };
    let stdout = String::from_utf8_lossy(&result.stdout);
    let version = parse_version(&stdout)
        .filter(|_| result.status.success())
        .ok_or_else(|| format!("`ngspice -v` printed no version: {}", stdout.lines().next().unwrap_or("no output").trim()))?;
    known.push((search, version.clone()));
    Ok(version)
}

fn parse_version(text: &str) -> Option<String> {
    let word = text.split_whitespace().find(|word| word.starts_with("ngspice-"))?;
    let number = &word["ngspice-".len()..];
    let plain = !number.is_empty() && number.chars().all(|c| c.is_ascii_alphanumeric() || c == '.' || c == '+');
    plain.then(|| word.to_string())
}

// ngspice exits 0 after many control-section errors, so the text decides as well
fn is_error(line: &str) -> bool {
    let trimmed = line.trim_start();
    trimmed.starts_with("Error") || trimmed.starts_with("ERROR")
        || line.to_ascii_lowercase().contains("error:")
        || trimmed.starts_with("Warning from checkvalid")
}

/// Calls `job` on every item, spread over the available cores with one ngspice run per core.
/// The first error stops the handing out of further items and is returned.
pub fn spread<T: Sync, R: Send>(items: &[T], job: impl Fn(&T) -> Result<R, String> + Sync) -> Result<Vec<R>, String> {
    let workers = std::thread::available_parallelism().map_or(1, |n| n.get()).min(items.len().max(1));
    let next = AtomicUsize::new(0);
    let failed = AtomicBool::new(false);
    let results: Mutex<Vec<Option<Result<R, String>>>> = Mutex::new((0..items.len()).map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..workers {
            scope.spawn(|| loop {
                if failed.load(Ordering::Relaxed) {
                    break;
                }
                let at = next.fetch_add(1, Ordering::Relaxed);
                let Some(item) = items.get(at) else { break };
                let result = job(item);
                if result.is_err() {
                    failed.store(true, Ordering::Relaxed);
                }
                results.lock().unwrap_or_else(|e| e.into_inner())[at] = Some(result);
            });
        }
    });
    let results = results.into_inner().unwrap_or_else(|e| e.into_inner());
    // the earliest item that failed decides the message, so a run reads the same every time
    if let Some(Some(Err(e))) = results.iter().find(|r| matches!(r, Some(Err(_)))) {
        return Err(e.clone());
    }
    results
        .into_iter()
        .map(|r| r.unwrap_or_else(|| Err("a run was not started".into())))
        .collect()
}

/// The value printed as `name = value`. A missing, repeated or unparsable value is an error.
pub fn value(stdout: &str, name: &str) -> Result<f64, String> {
    let mut found = None;
    for line in stdout.lines() {
        let Some((key, text)) = line.split_once(" = ") else { continue };
        if !key.trim().eq_ignore_ascii_case(name) {
            continue;
        }
        if found.is_some() {
            return Err(format!("ngspice printed {name} twice"));
        }
        found = Some(number(text.trim()).ok_or_else(|| format!("ngspice printed {name} as '{}'", text.trim()))?);
    }
    found.ok_or_else(|| format!("ngspice printed no value for {name}"))
}

/// Parses a finite number. ngspice writes NaN and inf for failed points, and those are refused.
pub fn number(text: &str) -> Option<f64> {
    text.parse::<f64>().ok().filter(|x| x.is_finite())
}

/// Columns written by `wrdata` with `wr_singlescale` and `wr_vecnames` set: a header of names,
/// then one row of numbers per point.
#[derive(Debug)]
pub struct Columns {
    pub names: Vec<String>,
    pub rows: Vec<Vec<f64>>,
}

impl Columns {
    pub fn index(&self, name: &str) -> Result<usize, String> {
        self.names
            .iter()
            .position(|n| n.eq_ignore_ascii_case(name))
            .ok_or_else(|| format!("ngspice wrote no column {name}"))
    }
}

pub fn read_columns(path: &Path) -> Result<Columns, String> {
    let text = fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    let mut lines = text.lines();
    let names: Vec<String> = lines
        .next()
        .ok_or_else(|| format!("{}: empty", path.display()))?
        .split_whitespace()
        .map(str::to_string)
        .collect();
    if names.is_empty() {
        return Err(format!("{}: no column names", path.display()));
    }
    let mut rows = Vec::new();
    for (index, line) in lines.enumerate() {
        if line.trim().is_empty() {
            continue;
        }
        let row: Option<Vec<f64>> = line.split_whitespace().map(number).collect();
        match row {
            Some(row) if row.len() == names.len() => rows.push(row),
            _ => return Err(format!("{}: line {} is garbled", path.display(), index + 2)),
        }
    }
    if rows.is_empty() {
        return Err(format!("{}: no data", path.display()));
    }
    Ok(Columns { names, rows })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn values_are_read_strictly() {
        let out = "x = 1.5e-06\n@n.xm1.nsg13_lv_nmos[gm] = 2.0e-04\nbad = nan\nblank = \n";
        assert_eq!(value(out, "x"), Ok(1.5e-6));
        assert_eq!(value(out, "@n.xm1.nsg13_lv_nmos[gm]"), Ok(2.0e-4));
        assert!(value(out, "missing").unwrap_err().contains("no value"));
        assert!(value(out, "bad").unwrap_err().contains("'nan'"));
        assert!(value(out, "blank").is_err());
        assert!(value("x = 1\nx = 2\n", "x").unwrap_err().contains("twice"));
    }

    #[test]
    fn version_is_the_ngspice_word() {
        let printed = "******\n** ngspice-45 : Circuit level simulation program\n** Compiled with KLU\n";
        assert_eq!(parse_version(printed), Some("ngspice-45".into()));
        assert_eq!(parse_version("** ngspice-45.2+ : x"), Some("ngspice-45.2+".into()));
        assert_eq!(parse_version("** ngspice- : x"), None);
        assert_eq!(parse_version("garbled output"), None);
        assert_eq!(parse_version(""), None);
    }

    #[test]
    fn error_lines_are_recognised() {
        assert!(is_error("Error: no such vector nonode"));
        assert!(is_error("ERROR, library file cornerMOSlv.lib not found"));
        assert!(is_error("stopped: fatal error: cannot open"));
        assert!(is_error("Warning from checkvalid: vector x is not available or has zero length."));
        assert!(!is_error("Note: Starting dynamic gmin stepping"));
        assert!(!is_error("@n.xm1.nsg13_lv_nmos[ids] = 2.1e-05"));
    }

    #[test]
    fn garbled_columns_are_refused() {
        let dir = std::env::temp_dir().join(format!("kz-columns-{}", std::process::id()));
        fs::create_dir_all(&dir).unwrap();
        let good = dir.join("good.txt");
        fs::write(&good, " v-sweep a b\n 0 1 2\n 0.01 1.5 2.5\n").unwrap();
        let columns = read_columns(&good).unwrap();
        assert_eq!(columns.index("b"), Ok(2));
        assert_eq!(columns.rows[1], vec![0.01, 1.5, 2.5]);
        for (name, text) in [("short", " v a b\n 0 1\n"), ("word", " v a\n 0 x\n"), ("empty", " v a\n"), ("nan", " v a\n 0 nan\n")] {
            let path = dir.join(name);
            fs::write(&path, text).unwrap();
            assert!(read_columns(&path).is_err(), "{name}");
        }
        fs::remove_dir_all(&dir).unwrap();
    }
}
