use std::collections::BTreeMap;
use std::env;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

struct Outcome {
    success: bool,
    figures: BTreeMap<String, f64>,
    output: String,
}

fn kit_ngspice() -> PathBuf {
    let root = env::var("PDK_ROOT").expect("PDK_ROOT must name the kit's root for the bench tests");
    Path::new(&root).join("ihp-sg13g2/libs.tech/ngspice")
}

// runs a bench deck on a stand-in cell the way signoff does: models, supply and cell ahead of the deck's body
fn run_bench(bench: &str, cell: &str, tag: &str) -> Outcome {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let deck = fs::read_to_string(root.join("benches/iref").join(bench)).unwrap();
    let (title, body) = deck.split_once('\n').unwrap();
    let models = kit_ngspice().join("models");
    let header = format!(
        ".lib {m}/cornerMOSlv.lib mos_tt\n.lib {m}/cornerRES.lib res_typ\n.temp 27\n.param vdd=1.2\n.include cell.spice\n",
        m = models.display()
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

fn figure(outcome: &Outcome, name: &str) -> f64 {
    *outcome.figures.get(name).unwrap_or_else(|| panic!("no {name} in:\n{}", outcome.output))
}

#[test]
fn dc_reads_a_steady_cell() {
    let run = run_bench("dc.sp", "dc_steady.spice", "steady");
    assert!(run.success, "{}", run.output);
    assert!((figure(&run, "iout_ua") - 2.0).abs() < 0.01);
    // 2 uA out plus 1.2 uA through the 1 Mohm bias resistor
    assert!((figure(&run, "isupply_ua") - 3.2).abs() < 0.01);
}

#[test]
fn dc_accepts_a_drift_inside_two_percent() {
    let run = run_bench("dc.sp", "dc_drift_inside.spice", "inside");
    assert!(run.success, "{}", run.output);
    assert!((figure(&run, "iout_ua") - 2.0).abs() < 0.01);
}

#[test]
fn dc_fails_a_drift_past_two_percent() {
    let run = run_bench("dc.sp", "dc_drift_past.spice", "past");
    assert!(!run.success);
    assert!(run.output.contains("dc: operating point"), "{}", run.output);
    assert!(!run.figures.contains_key("iout_ua"), "{}", run.output);
}

#[test]
fn dc_fails_a_zero_current_operating_point() {
    let run = run_bench("dc.sp", "dc_zero_op.spice", "zero");
    assert!(!run.success);
    assert!(run.output.contains("dc: operating point"), "{}", run.output);
    assert!(!run.figures.contains_key("iout_ua"), "{}", run.output);
}

#[test]
fn dc_fails_a_supply_drift_past_two_percent() {
    let run = run_bench("dc.sp", "dc_supply_drift_past.spice", "supply");
    assert!(!run.success);
    assert!(run.output.contains("dc: operating point"), "{}", run.output);
    assert!(!run.figures.contains_key("isupply_ua"), "{}", run.output);
}

#[test]
fn dc_fails_without_a_cell() {
    let run = run_bench("dc.sp", "missing_cell.spice", "missing");
    assert!(!run.success);
}

#[test]
fn line_matches_the_slope_in_both_senses() {
    for (cell, tag) in [("line_rising.spice", "rising"), ("line_falling.spice", "falling")] {
        let run = run_bench("line.sp", cell, tag);
        assert!(run.success, "{}", run.output);
        // 0.1 per volt over 0.24 V
        assert!((figure(&run, "change_pct") - 2.4).abs() < 0.01, "{cell}: {}", run.output);
    }
}

#[test]
fn line_fails_a_dead_output() {
    let run = run_bench("line.sp", "line_dead.spice", "dead");
    assert!(!run.success);
    assert!(run.output.contains("no output current"), "{}", run.output);
    assert!(!run.figures.contains_key("change_pct"), "{}", run.output);
}
