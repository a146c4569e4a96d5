#![allow(dead_code)]

use std::collections::BTreeMap;
use std::env;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

pub struct Outcome {
    pub success: bool,
    pub figures: BTreeMap<String, f64>,
    pub output: String,
}

pub fn kit_ngspice() -> PathBuf {
    let root = env::var("PDK_ROOT").expect("PDK_ROOT must name the kit's root for the bench tests");
    Path::new(&root).join("ihp-sg13g2/libs.tech/ngspice")
}

// runs a bench deck on a stand-in cell the way signoff does: models, supply and cell ahead of the deck's body
pub fn run_bench(bench: &str, cell: &str, tag: &str) -> Outcome {
    run_bench_with(bench, cell, tag, &[])
}

// params are the ones signoff writes for a row's at = {...}, such as cbias or tramp
pub fn run_bench_with(bench: &str, cell: &str, tag: &str, params: &[(&str, &str)]) -> Outcome {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let deck = fs::read_to_string(root.join("benches/iref").join(bench)).unwrap();
    let (title, body) = deck.split_once('\n').unwrap();
    let models = kit_ngspice().join("models");
    let header = format!(
        ".lib {m}/cornerMOSlv.lib mos_tt\n.lib {m}/cornerRES.lib res_typ\n.temp 27\n.param vdd=1.2\n{p}.include cell.spice\n",
        m = models.display(),
        p = params.iter().map(|(name, value)| format!(".param {name}={value}\n")).collect::<String>()
    );

    let dir = env::temp_dir().join(format!("kz-bench-{}-{tag}", std::process::id()));
    fs::create_dir_all(&dir).unwrap();
    fs::copy(root.join("tests/cases/benches").join(cell), dir.join("cell.spice")).unwrap();
    fs::copy(kit_ngspice().join(".spiceinit"), dir.join(".spiceinit")).unwrap();
    fs::write(dir.join("run.sp"), format!("{title}\n{header}{body}")).unwrap();

    let result = Command::new("ngspice")
        .arg("-b")
        .arg("run.sp")
        .current_dir(&dir)
        .env("PDK", "ihp-sg13g2")
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("ngspice must be on PATH");
    let output = String::from_utf8_lossy(&result.stdout).into_owned();
    fs::remove_dir_all(&dir).unwrap();

    let mut figures = BTreeMap::new();
    for line in output.lines() {
        if let Some((name, value)) = line.split_once(" = ") {
            if let Ok(number) = value.trim().parse::<f64>() {
                figures.insert(name.trim().to_string(), number);
            }
        }
    }
    Outcome { success: result.status.success(), figures, output }
}

pub fn figure(outcome: &Outcome, name: &str) -> f64 {
    *outcome.figures.get(name).unwrap_or_else(|| panic!("no {name} in:\n{}", outcome.output))
}
