use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

use gds21::{GdsElement, GdsLibrary, GdsStruct};
use kumbiasizer::blocks::iref;
use kumbiasizer::kit::layers;
use kumbiasizer::layout::geometry::Rect;
use kumbiasizer::layout::{self, leaves, write, Drawing};
use kumbiasizer::netlist::Circuit;

const NETS: [&str; 7] = ["VDD", "VSS", "EN", "IOUT", "PG", "ND", "NX"];

// the leaves of the committed sizes, drawn once per test run by the same two steps as make build
fn fixtures() -> PathBuf {
    static DRAWN: OnceLock<PathBuf> = OnceLock::new();
    DRAWN
        .get_or_init(|| {
            let dir = std::env::temp_dir().join(format!("kz-layout-{}-drawn", std::process::id()));
            let _ = fs::remove_dir_all(&dir);
            let run = kumbiasizer(&["leaves", "iref", "--out", dir.to_str().unwrap()], None);
            assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
            let kit = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder that holds ihp-sg13g2");
            // the kit's PCell library writes fixed names under the temporary folder, so this run gets its own
            let private = dir.join("tmp");
            fs::create_dir_all(&private).unwrap();
            let run = Command::new("klayout")
                .env("TMPDIR", &private)
                .env("KLAYOUT_PATH", Path::new(&kit).join("ihp-sg13g2/libs.tech/klayout"))
                .arg("-zz")
                .arg("-rd")
                .arg(format!("leaves={}", dir.join("iref.leaves").display()))
                .arg("-rd")
                .arg(format!("out={}", dir.display()))
                .arg("-r")
                .arg(Path::new(env!("CARGO_MANIFEST_DIR")).join("scripts/leaf.py"))
                .output()
                .expect("klayout must be on PATH");
            assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
            fs::remove_file(dir.join("iref.leaves")).unwrap();
            fs::remove_dir_all(&private).unwrap();
            dir
        })
        .clone()
}

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/layout").join(name)
}

fn scratch(tag: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("kz-layout-{}-{tag}", std::process::id()));
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

/// A copy of the fixture leaves that a test may break.
fn leaf_copy(tag: &str) -> PathBuf {
    let dir = scratch(tag).join("leaf");
    fs::create_dir_all(&dir).unwrap();
    for entry in fs::read_dir(fixtures()).unwrap() {
        let path = entry.unwrap().path();
        if path.extension().is_some_and(|e| e == "gds") {
            fs::copy(&path, dir.join(path.file_name().unwrap())).unwrap();
        }
    }
    dir
}

fn leaf_file(folder: &Path, circuit: &Circuit, device: &str) -> PathBuf {
    let leaf = leaves::leaf_of(circuit.device(device).unwrap());
    folder.join(format!("{}.gds", leaf.name))
}

fn drawing() -> Drawing {
    layout::generate(&iref::circuit(), &iref::layout::recipe(), &fixtures()).unwrap_or_else(|e| panic!("{e}"))
}

fn top_cell(library: &GdsLibrary) -> &GdsStruct {
    library.structs.iter().find(|s| s.name == "iref").expect("the GDS holds the top cell iref")
}

fn boxes(cell: &GdsStruct) -> Vec<((i16, i16), Rect)> {
    cell.elems
        .iter()
        .filter_map(|element| match element {
            GdsElement::GdsBoundary(b) => {
                let xs = b.xy.iter().map(|p| p.x);
                let ys = b.xy.iter().map(|p| p.y);
                let rect = Rect::new(xs.clone().min()?, ys.clone().min()?, xs.max()?, ys.max()?);
                Some(((b.layer, b.datatype), rect))
            }
            _ => None,
        })
        .collect()
}

fn kumbiasizer(args: &[&str], kit: Option<&str>) -> std::process::Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_kumbiasizer"));
    command.args(args);
    if let Some(kit) = kit {
        command.env("KUMBIASIZER_KIT", kit);
    }
    command.output().unwrap()
}

fn files_under(dir: &Path) -> Vec<PathBuf> {
    let mut found = Vec::new();
    if let Ok(entries) = fs::read_dir(dir) {
        for entry in entries {
            let path = entry.unwrap().path();
            if path.is_dir() {
                found.extend(files_under(&path));
            } else {
                found.push(path);
            }
        }
    }
    found
}

// labels and routing

#[test]
fn every_label_of_the_seven_nets_lies_on_its_metal() {
    let library = GdsLibrary::from_bytes(write::gds(&drawing()).unwrap()).unwrap();
    let top = top_cell(&library);
    let metal = boxes(top);
    for net in NETS {
        let texts: Vec<_> = top
            .elems
            .iter()
            .filter_map(|element| match element {
                GdsElement::GdsTextElem(t) if t.string == net => Some(t),
                _ => None,
            })
            .collect();
        assert!(!texts.is_empty(), "{net} has no label in the top cell");
        for text in texts {
            assert!([8, 10].contains(&text.layer), "{net} is labelled on layer {}", text.layer);
            assert!([2, 25].contains(&text.texttype), "{net} is labelled on datatype {}", text.texttype);
            let under =
                metal.iter().any(|(layer, rect)| *layer == (text.layer, 0) && rect.contains(text.xy.x, text.xy.y));
            assert!(under, "{net} at ({}, {}) is on no metal of layer {}", text.xy.x, text.xy.y, text.layer);
        }
    }
}

#[test]
fn routing_stays_on_metal1_and_metal2() {
    let library = GdsLibrary::from_bytes(write::gds(&drawing()).unwrap()).unwrap();
    let allowed = [
        layers::GATPOLY,
        layers::CONT,
        layers::METAL1,
        layers::VIA1,
        layers::METAL2,
        layers::METAL2_PIN,
        layers::NWELL,
    ];
    let top = top_cell(&library);
    for (layer, rect) in boxes(top) {
        assert!(allowed.contains(&layer), "the top cell draws on {layer:?} at {rect:?}");
    }
    assert!(boxes(top).iter().any(|(layer, _)| *layer == layers::METAL2), "no Metal2 track was drawn");
    let above_metal1 = [layers::METAL2.0, layers::VIA1.0, layers::VIA2.0, layers::METAL3.0, layers::TOPMETAL2.0];
    for leaf in library.structs.iter().filter(|s| s.name != "iref") {
        for (layer, _) in boxes(leaf) {
            assert!(!above_metal1.contains(&layer.0), "leaf {} draws on {layer:?}", leaf.name);
        }
    }
}

#[test]
fn every_device_is_placed_once_from_its_leaf() {
    let circuit = iref::circuit();
    let drawing = drawing();
    let transistors = circuit.devices.iter().filter(|d| matches!(d, kumbiasizer::netlist::Device::Mos(_))).count();
    let resistors = circuit.devices.len() - transistors;
    let ties = drawing.instances.iter().filter(|p| p.leaf.contains("tap1")).count();
    // two dummies for each matched group and for the resistor
    let dummies = 2 * iref::layout::recipe().groups().len() + 2;
    assert_eq!(drawing.instances.len(), transistors + resistors + ties + dummies);
    for device in &circuit.devices {
        let leaf = leaves::leaf_of(device).name;
        assert!(drawing.instances.iter().any(|p| p.leaf == leaf), "{} is not placed", device.name());
    }
    assert_eq!((drawing.bbox.x0, drawing.bbox.y0), (0, 0));
}

#[test]
fn lef_is_a_block_with_the_four_ports_on_metal2() {
    let drawing = drawing();
    let dir = scratch("lef");
    let path = dir.join("iref.lef");
    fs::write(&path, write::lef(&drawing).unwrap()).unwrap();
    let library = lef21::LefLibrary::open(&path).unwrap();
    let cell = &library.macros[0];
    assert_eq!(cell.name, "iref");
    assert!(matches!(cell.class, Some(lef21::LefMacroClass::Block { .. })));
    let pins: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(pins, ["VDD", "VSS", "EN", "IOUT"]);
    for pin in &cell.pins {
        assert!(pin.ports.iter().flat_map(|p| &p.layers).all(|l| l.layer_name == "Metal2"), "{}", pin.name);
    }
    let blocked: Vec<&str> = cell.obs.iter().map(|l| l.layer_name.as_str()).collect();
    assert_eq!(blocked, ["Metal1", "Metal2"]);
    fs::remove_dir_all(&dir).unwrap();
}

// bad input

#[test]
fn a_missing_leaf_is_named() {
    let circuit = iref::circuit();
    let folder = leaf_copy("missing");
    let gone = leaf_file(&folder, &circuit, "RREF1");
    fs::remove_file(&gone).unwrap();
    let err = layout::generate(&circuit, &iref::layout::recipe(), &folder).unwrap_err();
    assert!(err.contains(&gone.display().to_string()), "{err}");
    assert!(err.contains("cannot read"), "{err}");
    fs::remove_dir_all(folder.parent().unwrap()).unwrap();
}

#[test]
fn a_garbled_leaf_fails() {
    let circuit = iref::circuit();
    let folder = leaf_copy("garbled");
    let broken = leaf_file(&folder, &circuit, "MN2_1");
    fs::copy(case("garbled_leaf.bin"), &broken).unwrap();
    let err = layout::generate(&circuit, &iref::layout::recipe(), &folder).unwrap_err();
    assert!(err.contains(&broken.display().to_string()) && err.contains("not a readable GDS"), "{err}");

    let whole = fs::read(fixtures().join(broken.file_name().unwrap())).unwrap();
    fs::write(&broken, &whole[..whole.len() / 2]).unwrap();
    let err = layout::generate(&circuit, &iref::layout::recipe(), &folder).unwrap_err();
    assert!(err.contains("not a readable GDS"), "{err}");

    // month 0 in the library's modification date, which gds21 meets with a panic
    let mut dated = whole.clone();
    assert_eq!(&dated[8..10], &[0x01, 0x02], "BGNLIB follows the HEADER record");
    dated[13] = 0;
    fs::write(&broken, &dated).unwrap();
    let err = layout::generate(&circuit, &iref::layout::recipe(), &folder).unwrap_err();
    assert!(err.contains("not a readable GDS"), "{err}");
    fs::remove_dir_all(folder.parent().unwrap()).unwrap();
}

#[test]
fn a_leaf_holding_another_cell_fails() {
    let circuit = iref::circuit();
    let folder = leaf_copy("swapped");
    let target = leaf_file(&folder, &circuit, "MP1_1");
    fs::copy(leaf_file(&fixtures(), &circuit, "MN1_1"), &target).unwrap();
    let err = layout::generate(&circuit, &iref::layout::recipe(), &folder).unwrap_err();
    assert!(err.contains("holds no cell"), "{err}");
    fs::remove_dir_all(folder.parent().unwrap()).unwrap();
}

#[test]
fn failed_layout_leaves_no_output() {
    let circuit = iref::circuit();
    let folder = leaf_copy("no-output");
    let gone = leaf_file(&folder, &circuit, "MN1_1");
    fs::remove_file(&gone).unwrap();
    let out = folder.parent().unwrap().join("out");
    let (gds, lef) = (out.join("gds"), out.join("lef"));
    let run = kumbiasizer(
        &[
            "layout",
            "iref",
            "--leaves",
            folder.to_str().unwrap(),
            "--gds",
            gds.to_str().unwrap(),
            "--lef",
            lef.to_str().unwrap(),
        ],
        None,
    );
    assert!(!run.status.success());
    let message = String::from_utf8_lossy(&run.stderr);
    assert_eq!(message.lines().count(), 1, "{message}");
    assert!(message.contains(&gone.display().to_string()), "{message}");
    assert_eq!(files_under(&out), Vec::<PathBuf>::new());
    fs::remove_dir_all(folder.parent().unwrap()).unwrap();
}

#[test]
fn unknown_kit_stops_leaves_and_layout() {
    let out = scratch("nokit");
    let leaf = out.join("leaf");
    for args in [
        vec!["leaves", "iref", "--out", leaf.to_str().unwrap()],
        vec![
            "layout",
            "iref",
            "--leaves",
            fixtures().to_str().unwrap(),
            "--gds",
            out.join("gds").to_str().unwrap(),
            "--lef",
            out.join("lef").to_str().unwrap(),
        ],
    ] {
        let run = kumbiasizer(&args, Some("nokit"));
        assert!(!run.status.success(), "{args:?}");
        let message = String::from_utf8_lossy(&run.stderr);
        assert!(message.contains("unknown kit 'nokit'"), "{message}");
        assert_eq!(message.lines().count(), 1, "{message}");
    }
    assert_eq!(files_under(&out), Vec::<PathBuf>::new());
    fs::remove_dir_all(&out).unwrap();
}

#[test]
fn leaves_command_writes_the_list() {
    let out = scratch("leaves");
    let run = kumbiasizer(&["leaves", "iref", "--out", out.to_str().unwrap()], None);
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let text = fs::read_to_string(out.join("iref.leaves")).unwrap();
    let listed = leaves::parse(&text, "iref.leaves").unwrap();
    assert_eq!(listed, leaves::list(&iref::circuit()));
    assert_eq!(files_under(&out).len(), 1);
    fs::remove_dir_all(&out).unwrap();
}

#[test]
fn matched_groups_share_their_centroids() {
    let drawing = drawing();
    let recipe = iref::layout::recipe();
    assert_eq!(layout::centroid_faults(&drawing, &recipe).unwrap(), Vec::<String>::new());
    let groups = recipe.groups();
    let names: Vec<&str> = groups.iter().map(|(name, _)| *name).collect();
    assert_eq!(names, ["mirror", "pair"]);
    for (group, order) in groups {
        let offsets = layout::centroid_offsets(&drawing.channels, group, order).unwrap();
        let devices: Vec<&str> = offsets.iter().map(|(d, _, _)| d.as_str()).collect();
        let want: &[&str] = if group == "mirror" { &["MP1", "MP2", "MP3"] } else { &["MN1", "MN2"] };
        assert_eq!(devices, want);
        for (device, dx, dy) in offsets {
            assert!(dx.abs() <= 5.0 && dy.abs() <= 5.0, "{device}: {dx} {dy}");
        }
    }
}

#[test]
fn every_matched_row_and_the_resistor_have_dummies_outside_the_schematic() {
    let drawing = drawing();
    let circuit = iref::circuit();
    for dummy in ["mirror_dummy1", "mirror_dummy2", "pair_dummy1", "pair_dummy2"] {
        assert_eq!(drawing.channels.iter().filter(|(name, _)| name == dummy).count(), 1, "{dummy}");
        assert!(circuit.device(dummy).is_none());
    }

    // the mirror's dummies sit outside its units, at both ends
    let x = |name: &str| drawing.channels.iter().find(|(n, _)| n == name).unwrap().1.x0;
    let recipe = iref::layout::recipe();
    let (_, order) = recipe.groups()[0];
    let units: Vec<i32> = order.iter().map(|name| x(name)).collect();
    assert!(x("mirror_dummy1") < *units.iter().min().unwrap() && x("mirror_dummy2") > *units.iter().max().unwrap());

    let rppd = leaves::leaf_of(circuit.device("RREF1").unwrap()).name;
    let segments = drawing.instances.iter().filter(|placed| placed.leaf == rppd).count();
    assert_eq!(segments, iref::sizes::RREF_SEGMENTS + 2);
    let text = kumbiasizer::netlist::spice::write(&circuit, "test");
    assert!(!text.to_lowercase().contains("dummy"));
}

#[test]
fn every_unit_is_an_instance_of_its_own_in_the_schematic() {
    let text = kumbiasizer::netlist::spice::write(&iref::circuit(), "test");
    let lines: Vec<&str> = text.lines().collect();
    for (device, count) in [("XMN1_", 2), ("XMN2_", 2), ("XMP1_", iref::sizes::MIRROR_UNITS), ("XMP2_", iref::sizes::MIRROR_UNITS), ("XMP3_", iref::sizes::MIRROR_UNITS)] {
        let units: Vec<&&str> = lines.iter().filter(|line| line.starts_with(device)).collect();
        assert_eq!(units.len(), count, "{device}");
        let size = |line: &str| line.split_whitespace().skip(6).collect::<Vec<_>>().join(" ");
        assert!(units.iter().all(|line| size(line) == size(units[0])), "{units:?}");
        assert!(units.iter().all(|line| !line.contains(" m=")));
    }
}
