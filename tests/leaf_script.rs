use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use kumbiasizer::layout::import;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(tag: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("kz-leafpy-{}-{tag}", std::process::id()));
    let _ = fs::remove_dir_all(&dir);
    dir
}

// KLayout and the kit must be present: a missing tool fails the test instead of skipping it
fn leaf_py(list: &Path, out: &Path) -> Output {
    let kit = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder that holds ihp-sg13g2");
    // the kit's PCell library writes fixed names under the temporary folder, so each run gets its own
    let private = PathBuf::from(format!("{}-tmp", out.display()));
    fs::create_dir_all(&private).unwrap();
    Command::new("klayout")
        .env("TMPDIR", &private)
        .env("KLAYOUT_PATH", Path::new(&kit).join("ihp-sg13g2/libs.tech/klayout"))
        .arg("-zz")
        .arg("-rd")
        .arg(format!("leaves={}", list.display()))
        .arg("-rd")
        .arg(format!("out={}", out.display()))
        .arg("-r")
        .arg(root().join("scripts/leaf.py"))
        .output()
        .expect("klayout must be on PATH")
}

fn refused(case: &str, expected: &str) {
    let out = scratch(case);
    let run = leaf_py(&root().join("tests/cases/leaf").join(format!("{case}.leaves")), &out);
    let message = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success(), "{case}: leaf.py passed");
    assert_eq!(message.trim_end().lines().count(), 1, "{case}: {message}");
    assert!(message.starts_with("leaf.py: ") && message.contains(expected), "{case}: {message}");
    assert!(!out.exists(), "{case}: {} was created", out.display());
}

#[test]
fn draws_leaves_that_the_generator_reads() {
    let out = scratch("good");
    let run = leaf_py(&root().join("tests/cases/leaf/good.leaves"), &out);
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let tie = import::read_leaf(&out, "ptap1_w1_l1").unwrap();
    assert!(!tie.on((8, 0)).is_empty());
    let nmos = import::read_leaf(&out, "nmos_w0p5_l0p13_ng1").unwrap();
    assert_eq!(nmos.on((5, 0)).len(), 1);
    assert_eq!(nmos.on((8, 0)).len(), 2);
    let mut names: Vec<String> =
        fs::read_dir(&out).unwrap().map(|e| e.unwrap().file_name().into_string().unwrap()).collect();
    names.sort();
    assert_eq!(names, ["nmos_w0p5_l0p13_ng1.gds", "ptap1_w1_l1.gds"]);
    fs::remove_dir_all(&out).unwrap();
}

#[test]
fn a_missing_list_fails() {
    let out = scratch("missing");
    let run = leaf_py(&root().join("tests/cases/leaf/no_such.leaves"), &out);
    assert!(!run.status.success());
    let message = String::from_utf8_lossy(&run.stderr);
    assert!(message.contains("no_such.leaves") && message.contains("No such file"), "{message}");
    assert!(!out.exists());
}

#[test]
fn a_garbled_list_fails() {
    refused("garbled", "garbled.leaves:2: 'l' is not a key=value parameter");
}

#[test]
fn a_missing_pcell_fails() {
    refused("unknown_pcell", "SG13_dev has no PCell nodiode");
}

#[test]
fn a_refused_parameter_fails() {
    refused("refused", "PCell ptap1 refused w=abc l=1u");
}

#[test]
fn pcell_traps_are_refused_before_drawing() {
    refused("coarse_finger", "a finger of 155 nm is under 0.3 um and no multiple of 10 nm");
    refused("even_bends", "b=2 with ps=0.4u draws a broken rppd");
}
