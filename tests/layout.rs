use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

use gds21::{GdsElement, GdsLibrary, GdsStruct};
use kumbiasizer::blocks::{iref, lna};
use kumbiasizer::kit::layers;
use kumbiasizer::layout::geometry::Rect;
use kumbiasizer::layout::leaves::Tie;
use kumbiasizer::layout::{self, flat, leaves, write, Drawing};
use kumbiasizer::netlist::Circuit;

const NETS: [&str; 7] = ["VDD", "VSS", "EN", "IOUT", "PG", "ND", "NX"];

// the leaves of the committed sizes, drawn once per test run by the same two steps as make build
fn fixtures() -> PathBuf {
    static DRAWN: OnceLock<PathBuf> = OnceLock::new();
    DRAWN
        .get_or_init(|| {
            let dir = std::env::temp_dir().join(format!("kz-layout-{}-drawn", std::process::id()));
            let _ = fs::remove_dir_all(&dir);
            // the LNA's list holds its iref instance's leaves too
            let run = kumbiasizer(&["leaves", "lna", "--out", dir.to_str().unwrap()], None);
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
                .arg(format!("leaves={}", dir.join("lna.leaves").display()))
                .arg("-rd")
                .arg(format!("out={}", dir.display()))
                .arg("-r")
                .arg(Path::new(env!("CARGO_MANIFEST_DIR")).join("scripts/leaf.py"))
                .output()
                .expect("klayout must be on PATH");
            assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
            fs::remove_file(dir.join("lna.leaves")).unwrap();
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
    let leaf = leaves::leaf_of(circuit.device(device).unwrap()).unwrap();
    folder.join(format!("{}.gds", leaf.name))
}

fn drawing() -> Drawing {
    layout::generate(&iref::circuit(), &iref::layout::recipe(), &fixtures()).unwrap_or_else(|e| panic!("{e}"))
}

fn top_cell(library: &GdsLibrary) -> &GdsStruct {
    library.structs.iter().find(|s| s.name == "iref").expect("the GDS holds the top cell iref")
}

fn texts<'a>(cell: &'a GdsStruct, net: &str) -> Vec<&'a gds21::GdsTextElem> {
    cell.elems
        .iter()
        .filter_map(|element| match element {
            GdsElement::GdsTextElem(t) if t.string == net => Some(t),
            _ => None,
        })
        .collect()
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
        let texts = texts(top, net);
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
    // the rings draw their own diffusion and pSD
    let allowed = [
        layers::ACTIV,
        layers::PSD,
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
        let leaf = leaves::leaf_of(device).unwrap().name;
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

    // every Metal2 shape lies under a pin or an obstruction, the jumpers over the rings too
    let nm = |d: &lef21::LefDecimal| (d.to_string().parse::<f64>().unwrap() * 1000.0).round() as i32;
    let rects = |layers: &[lef21::LefLayerGeometries]| -> Vec<Rect> {
        layers
            .iter()
            .filter(|l| l.layer_name == "Metal2")
            .flat_map(|l| &l.geometries)
            .filter_map(|g| match g {
                lef21::LefGeometry::Shape(lef21::LefShape::Rect(a, b)) => Some(Rect::new(nm(&a.x), nm(&a.y), nm(&b.x), nm(&b.y))),
                _ => None,
            })
            .collect()
    };
    let mut covers = rects(&cell.obs);
    for pin in &cell.pins {
        for port in &pin.ports {
            covers.extend(rects(&port.layers));
        }
    }
    let jumpers = drawing.shapes.iter().filter(|s| s.layer == layers::METAL2 && s.rect.height() > s.rect.width()).count();
    assert!(jumpers > 0, "no Metal2 jumper was drawn");
    for shape in drawing.shapes.iter().filter(|s| s.layer == layers::METAL2) {
        let r = shape.rect;
        assert!(covers.iter().any(|c| c.x0 <= r.x0 && r.x1 <= c.x1 && c.y0 <= r.y0 && r.y1 <= c.y1), "{:?} of {:?}", r, shape.net);
    }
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

    let rppd = leaves::leaf_of(circuit.device("RREF1").unwrap()).unwrap().name;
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

// guard rings

#[test]
fn every_ring_of_the_recipe_is_drawn_round_what_it_guards() {
    let drawing = drawing();
    let recipe = iref::layout::recipe();
    let drawn: Vec<(&str, &str)> = drawing.rings.iter().map(|r| (r.name.as_str(), r.guards.as_str())).collect();
    assert_eq!(drawn, recipe.rings());
    assert_eq!(
        drawn,
        [
            ("mirror_ring", "mirror"),
            ("pair_ring", "pair"),
            ("resistor_ring", "resistor"),
            ("outer_p_ring", "cell"),
            ("outer_n_ring", "cell")
        ]
    );
    let ring = |name: &str| drawing.rings.iter().find(|r| r.name == name).unwrap();
    for (name, tie, net) in [
        ("mirror_ring", Tie::Well, "VDD"),
        ("pair_ring", Tie::Substrate, "VSS"),
        ("resistor_ring", Tie::Substrate, "VSS"),
        ("outer_p_ring", Tie::Substrate, "VSS"),
        ("outer_n_ring", Tie::Well, "VDD"),
    ] {
        assert_eq!((ring(name).tie, ring(name).net.as_str()), (tie, net), "{name}");
    }
    let within = |r: &Rect, outer: &Rect| outer.x0 < r.x0 && r.x1 < outer.x1 && outer.y0 < r.y0 && r.y1 < outer.y1;
    let channel = |unit: &str| drawing.channels.iter().find(|(n, _)| n == unit).map(|(_, c)| *c).unwrap();
    // each group's units and dummies sit inside its ring, and nothing else does
    for (group, order) in recipe.groups() {
        let inside = ring(&format!("{group}_ring")).inside();
        let mut members: Vec<String> = order.to_vec();
        members.extend([format!("{group}_dummy1"), format!("{group}_dummy2")]);
        for (name, c) in &drawing.channels {
            assert_eq!(within(c, &inside), members.contains(name), "{name} and the ring of {group}");
        }
    }
    // the resistor's segments sit inside its own ring
    let circuit = iref::circuit();
    let rppd = leaves::leaf_of(circuit.device("RREF1").unwrap()).unwrap().name;
    let cell = drawing.leaves.iter().find(|l| l.name == rppd).unwrap();
    let resistor = ring("resistor_ring").inside();
    for placed in drawing.instances.iter().filter(|p| p.leaf == rppd) {
        assert!(within(&placed.at.rect(&cell.bbox()), &resistor), "{placed:?}");
    }
    // start-up, enable and compensation devices lie outside the groups' rings and inside the cell's
    let outer_p = ring("outer_p_ring").inside();
    for free in ["MCP", "MCD", "MENP", "MEN1", "MSP", "MENN", "MEN2", "MEN3", "MEN4", "MSN", "MSU"] {
        let c = channel(free);
        assert!(within(&c, &outer_p), "{free}");
        for group in ["mirror_ring", "pair_ring", "resistor_ring"] {
            assert!(!within(&c, &ring(group).inside()), "{free} inside {group}");
        }
    }
    assert!(within(&ring("outer_p_ring").outline(), &ring("outer_n_ring").inside()));
    for group in ["mirror_ring", "pair_ring", "resistor_ring"] {
        assert!(within(&ring(group).outline(), &outer_p), "{group}");
    }
}

#[test]
fn every_ring_is_closed_and_contacted_all_round_in_the_gds() {
    let drawing = drawing();
    let library = GdsLibrary::from_bytes(write::gds(&drawing).unwrap()).unwrap();
    let shapes = boxes(top_cell(&library));
    for ring in &drawing.rings {
        let c = ring.centre;
        // walk the centre line in steps of one contact pitch: diffusion, Metal1 and a contact at each
        let mut points = Vec::new();
        for k in 0..=c.width() / layout::item::CONT_PITCH {
            points.push((c.x0 + k * layout::item::CONT_PITCH, c.y0));
            points.push((c.x0 + k * layout::item::CONT_PITCH, c.y1));
        }
        for k in 0..=c.height() / layout::item::CONT_PITCH {
            points.push((c.x0, c.y0 + k * layout::item::CONT_PITCH));
            points.push((c.x1, c.y0 + k * layout::item::CONT_PITCH));
        }
        for (x, y) in points {
            for layer in [layers::ACTIV, layers::METAL1, layers::CONT] {
                assert!(shapes.iter().any(|(l, r)| *l == layer && r.contains(x, y)), "{}: no {layer:?} at ({x}, {y})", ring.name);
            }
            let implant = if ring.tie == Tie::Substrate { layers::PSD } else { layers::NWELL };
            assert!(shapes.iter().any(|(l, r)| *l == implant && r.contains(x, y)), "{}: no implant at ({x}, {y})", ring.name);
        }
    }
}

// the Kelvin connection at the head of RREF

fn flat_gds(drawing: &Drawing) -> Vec<((i16, i16), Rect)> {
    flat::read(write::gds(drawing).unwrap(), &format!("{}.gds", drawing.name), &drawing.name).unwrap()
}

#[test]
fn force_and_sense_wires_meet_only_at_the_head_of_rref() {
    let drawing = drawing();
    let kelvin = drawing.kelvin.clone().expect("iref has a Kelvin connection");
    assert_eq!(kelvin.net, "NX");
    // two MN2 sources force, two MN1 gates sense
    assert_eq!((kelvin.force.len(), kelvin.sense.len()), (2, 2));
    assert_eq!(flat::kelvin_faults(&flat_gds(&drawing), &kelvin).unwrap(), Vec::<String>::new());
}

#[test]
fn a_bridge_between_the_force_and_sense_tracks_is_found() {
    let mut drawing = drawing();
    let kelvin = drawing.kelvin.clone().unwrap();
    let tracks = |net: &str| -> Vec<Rect> {
        drawing
            .shapes
            .iter()
            .filter(|s| s.layer == layers::METAL2 && s.net.as_deref() == Some(net) && s.rect.width() > s.rect.height())
            .map(|s| s.rect)
            .collect()
    };
    // the closest pair of NX and NX:sense tracks that overlap in x, joined by a Metal2 strap
    let mut best: Option<(i32, Rect, Rect)> = None;
    for force in tracks("NX") {
        for sense in tracks("NX:sense") {
            let (x0, x1) = (force.x0.max(sense.x0), force.x1.min(sense.x1));
            let gap = (force.y0 - sense.y1).max(sense.y0 - force.y1);
            if x1 - x0 >= 300 && best.is_none_or(|(g, _, _)| gap < g) {
                best = Some((gap, force, sense));
            }
        }
    }
    let (_, force, sense) = best.expect("an NX track and an NX:sense track share a run");
    let x = force.x0.max(sense.x0);
    let strap = Rect::new(x, force.y0.min(sense.y0), x + 300, force.y1.max(sense.y1));
    drawing.shapes.push(layout::item::Shape::new(layers::METAL2, strap, None));
    let faults = flat::kelvin_faults(&flat_gds(&drawing), &kelvin).unwrap();
    assert_eq!(faults.len(), 1, "{faults:?}");
    assert!(faults[0].contains("meet away from the head"), "{faults:?}");
}

// the own rule check on the built layout

fn check_built(drawing: &Drawing, tag: &str) -> std::process::Output {
    let dir = scratch(tag);
    fs::write(dir.join("iref.gds"), write::gds(drawing).unwrap()).unwrap();
    let out = Command::new(env!("CARGO_BIN_EXE_kumbiasizer")).args(["check", "iref", "--gds"]).arg(&dir).output().unwrap();
    fs::remove_dir_all(&dir).unwrap();
    out
}

#[test]
fn the_built_layout_keeps_every_own_rule() {
    let out = check_built(&drawing(), "check");
    let text = String::from_utf8_lossy(&out.stdout);
    assert_eq!(out.status.code(), Some(0), "{text}{}", String::from_utf8_lossy(&out.stderr));
    for ring in ["mirror_ring", "pair_ring", "resistor_ring", "outer_p_ring", "outer_n_ring"] {
        assert!(text.lines().any(|l| l.contains(&format!("guard ring {ring} ")) && l.ends_with("PASS")), "{ring}: {text}");
    }
    assert!(text.contains("LU.b substrate tie distance  worst "), "{text}");
}

#[test]
fn a_mirror_without_its_ring_fails_the_check() {
    let mut drawing = drawing();
    let ring = drawing.rings.iter().find(|r| r.name == "mirror_ring").unwrap().clone();
    let band: Vec<layout::item::Shape> = ring.shapes();
    drawing.shapes.retain(|s| !band.contains(s) || s.layer != layers::ACTIV);
    let out = check_built(&drawing, "no-ring");
    let text = String::from_utf8_lossy(&out.stdout);
    assert_eq!(out.status.code(), Some(1), "{text}");
    assert!(text.contains("the ring of group mirror is missing or open"), "{text}");
}

fn lna_drawing() -> Drawing {
    layout::generate(&lna::circuit(), &lna::layout::recipe(), &fixtures()).unwrap_or_else(|e| panic!("{e}"))
}

#[test]
fn the_lna_places_iref_once_as_the_cell_that_iref_draws_alone() {
    let (lna, iref) = (lna_drawing(), drawing());
    let names: Vec<&str> = lna.subcells.iter().map(|cell| cell.name.as_str()).collect();
    assert_eq!(names, ["iref"]);
    let sub = &lna.subcells[0];
    assert_eq!((&sub.instances, &sub.shapes, &sub.labels), (&iref.instances, &iref.shapes, &iref.labels));
    assert_eq!(lna.instances.iter().filter(|placed| placed.leaf == "iref").count(), 1);

    // the GDS holds the structure once, and holds it as iref's own GDS does
    let own = GdsLibrary::from_bytes(write::gds(&iref).unwrap()).unwrap();
    let library = GdsLibrary::from_bytes(write::gds(&lna).unwrap()).unwrap();
    let cells: Vec<&GdsStruct> = library.structs.iter().filter(|s| s.name == "iref").collect();
    assert_eq!(cells.len(), 1);
    assert_eq!(cells[0].elems, top_cell(&own).elems);
    let names: Vec<&str> = library.structs.iter().map(|s| s.name.as_str()).collect();
    for leaf in &own.structs {
        assert_eq!(names.iter().filter(|n| **n == leaf.name).count(), 1, "{}", leaf.name);
    }
}

#[test]
fn the_lna_ports_and_bias_nets_are_labelled_on_metal2_in_the_top_cell() {
    let library = GdsLibrary::from_bytes(write::gds(&lna_drawing()).unwrap()).unwrap();
    let top = library.structs.iter().find(|s| s.name == "lna").unwrap();
    let metal = boxes(top);
    for net in ["VDD", "VSS", "EN", "RFIN", "RFOUT", "IB", "PB", "PGATE"] {
        let texts = texts(top, net);
        assert!(!texts.is_empty(), "{net} has no label in the top cell");
        for text in texts {
            let under = metal.iter().any(|(layer, rect)| *layer == (10, 0) && rect.contains(text.xy.x, text.xy.y));
            assert!(under, "{net} is on no Metal2");
        }
    }
}

// the reference device of a mirror next to the centre and its copies balancing it: one unit at
// d and N copies at -d / N
#[test]
fn the_lna_groups_hold_their_units_round_one_centre() {
    let drawing = lna_drawing();
    let recipe = lna::layout::recipe();
    let groups = recipe.groups();
    let names: Vec<&str> = groups.iter().map(|(name, _)| *name).collect();
    assert_eq!(names, ["core_p", "core_n", "bias"]);
    for (group, order) in groups {
        let offsets = layout::centroid_offsets(&drawing.channels, group, order).unwrap();
        let pitch = {
            let xs: Vec<i32> = order.iter().map(|unit| drawing.channels.iter().find(|(n, _)| n == unit).unwrap().1.x0).collect();
            f64::from(xs[1] - xs[0])
        };
        let of = |device: &str| offsets.iter().find(|(d, _, _)| d == device).map(|(_, dx, dy)| (*dx, *dy)).unwrap();
        let (reference, copy, copies) = match group {
            "core_p" => ("MB3", "MP", lna::sizes::MP_UNITS),
            "bias" => ("MB1", "MB2", lna::sizes::MB2_UNITS),
            _ => {
                let (dx, dy) = of("MN");
                assert!(dx.abs() <= 5.0 && dy.abs() <= 5.0, "MN: {dx} {dy}");
                continue;
            }
        };
        let ((rx, ry), (cx, cy)) = (of(reference), of(copy));
        assert!(rx.abs() <= pitch / 2.0 + 5.0 && ry.abs() <= 5.0 && cy.abs() <= 5.0, "{reference}: {rx} of a {pitch} nm pitch");
        assert!((rx + copies as f64 * cx).abs() <= 5.0 * copies as f64, "{reference} {rx}, {copy} {cx}");
    }
}

#[test]
fn the_mim_plates_come_down_to_metal1_through_every_via() {
    let drawing = lna_drawing();
    let flat = flat_gds(&drawing);
    let count = |layer: (i16, i16)| flat.iter().filter(|(l, _)| *l == layer).count();
    // two stacks of 6 by 6 vias on each cut, and 4 by 4 TopVia1 on the top plate's stack alone;
    // Via2 also brings up the iref instance's ports, and Via1 every routed pin
    for via in [layers::VIA1, layers::VIA2] {
        assert!(count(via) >= 72, "{via:?}: {}", count(via));
    }
    assert_eq!(count(layers::VIA3), 72);
    assert_eq!(count(layers::VIA4), 72);
    assert_eq!(count(layers::TOPVIA1), 16);
    let cc = drawing.instances.iter().find(|p| p.leaf.starts_with("cmim_")).expect("CC is placed");
    let plate = flat.iter().filter(|(l, _)| *l == layers::MIM).map(|(_, r)| *r).next().expect("a MIM box");
    assert!(plate.x0 >= cc.at.dx && plate.y0 >= cc.at.dy, "{plate:?}");
}
