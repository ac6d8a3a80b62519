use std::collections::HashMap;
use std::path::PathBuf;

use ritile::antenna::{Antenna, PinAntenna};
use ritile::gds::{read_gds, write_gds};
use ritile::layout::{CellClass, CellLayout, Direction, Label, Pin, Rect, Shape, Use};
use ritile::lef::{cell_lef, cell_library, decimal, mend, site_lef, site_library, write_cell_lef, write_site_lef, BANNER};

fn scratch(test: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("views").join(test);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn layers() -> HashMap<String, (i16, i16)> {
    [("li1", (67, 20)), ("met1", (68, 20)), ("nwell", (64, 20)), ("li1_label", (67, 5)), ("met1_label", (68, 5))]
        .into_iter()
        .map(|(name, pair)| (name.to_string(), pair))
        .collect()
}

fn shape(layer: &str, rect: Rect, net: Option<&str>) -> Shape {
    Shape { layer: layer.into(), rect, net: net.map(String::from) }
}

/// A made-up two-site cell: rails, one input and one output on li1, and an obstruction.
fn sample() -> CellLayout {
    let vgnd = Rect::new(0, -240, 960, 240);
    let vpwr = Rect::new(0, 3090, 960, 3570);
    let a = Rect::new(155, 1005, 325, 1505);
    let y = Rect::new(635, 725, 805, 2565);
    CellLayout {
        name: "INV_1".into(),
        class: CellClass::Core,
        width: 960,
        height: 3330,
        shapes: vec![
            shape("met1", vgnd, Some("VGND")),
            shape("met1", vpwr, Some("VPWR")),
            shape("li1", a, Some("A")),
            shape("li1", y, Some("Y")),
            shape("nwell", Rect::new(-190, 1660, 1150, 3520), None),
        ],
        labels: vec![
            Label { layer: "li1_label".into(), text: "A".into(), x: 240, y: 1255 },
            Label { layer: "met1_label".into(), text: "VPWR".into(), x: 480, y: 3330 },
        ],
        pins: vec![
            Pin { name: "A".into(), direction: Direction::Input, usage: Use::Signal, ports: vec![("li1".into(), a)] },
            Pin { name: "Y".into(), direction: Direction::Output, usage: Use::Signal, ports: vec![("li1".into(), y)] },
            Pin {
                name: "VGND".into(),
                direction: Direction::Inout,
                usage: Use::Ground,
                ports: vec![("met1".into(), vgnd)],
            },
            Pin {
                name: "VPWR".into(),
                direction: Direction::Inout,
                usage: Use::Power,
                ports: vec![("met1".into(), vpwr), ("li1".into(), Rect::new(0, 3160, 960, 3500))],
            },
        ],
        obstructions: vec![("li1".into(), Rect::new(400, 500, 570, 600))],
    }
}

/// Antenna areas for the sample's signal pins, in nm2.
fn figures(cell: &CellLayout) -> Antenna {
    Antenna {
        cell: cell.name.clone(),
        pins: vec![
            PinAntenna { pin: "A".into(), gate_area: Some(243_000), diff_area: None },
            PinAntenna { pin: "Y".into(), gate_area: None, diff_area: Some(534_600) },
        ],
    }
}

#[test]
fn gds_round_trip() {
    let path = scratch("gds_round_trip").join("INV_1.gds");
    let cell = sample();
    write_gds(&cell, &layers(), &path).unwrap();

    let back = read_gds(&path).unwrap();
    assert_eq!((back.library.as_str(), back.name.as_str()), ("ritile", "INV_1"));
    assert_eq!(back.units, (1e-3, 1e-9));
    let expected: Vec<((i16, i16), Rect)> = cell.shapes.iter().map(|s| (layers()[&s.layer], s.rect)).collect();
    assert_eq!(back.rects, expected);
    assert_eq!(back.texts, [((67, 5), "A".to_string(), 240, 1255), ((68, 5), "VPWR".to_string(), 480, 3330)]);
}

#[test]
fn gds_repeats_byte_for_byte() {
    let folder = scratch("gds_repeats_byte_for_byte");
    write_gds(&sample(), &layers(), &folder.join("first.gds")).unwrap();
    std::thread::sleep(std::time::Duration::from_millis(1100));
    write_gds(&sample(), &layers(), &folder.join("second.gds")).unwrap();
    let first = std::fs::read(folder.join("first.gds")).unwrap();
    assert_eq!(first, std::fs::read(folder.join("second.gds")).unwrap());
}

#[test]
fn gds_unknown_layer() {
    let path = scratch("gds_unknown_layer").join("INV_1.gds");
    let mut cell = sample();
    cell.shapes.push(shape("nokit_poly", Rect::new(0, 0, 10, 10), None));
    let error = write_gds(&cell, &layers(), &path).expect_err("an unmapped layer must fail");
    assert!(error.to_string().contains("layer nokit_poly is not in the layer map"), "{error}");
    assert!(error.to_string().contains("INV_1.gds"), "{error}");

    let mut cell = sample();
    cell.labels[0].layer = "poly_label".into();
    assert!(write_gds(&cell, &layers(), &path).is_err());
}

#[test]
fn gds_empty_and_far_rectangles() {
    let path = scratch("gds_empty_and_far_rectangles").join("INV_1.gds");
    let mut cell = sample();
    cell.shapes.push(shape("li1", Rect::new(5, 0, 5, 100), None));
    let error = write_gds(&cell, &layers(), &path).expect_err("a zero-width rectangle must fail");
    assert!(error.to_string().contains("empty rectangle"), "{error}");

    let mut cell = sample();
    cell.shapes.push(shape("li1", Rect::new(0, 0, i32::MAX as i64 + 1, 100), None));
    let error = write_gds(&cell, &layers(), &path).expect_err("a coordinate past 32 bits must fail");
    assert!(error.to_string().contains("outside the GDS range"), "{error}");

    let mut cell = sample();
    cell.shapes.push(shape("li1", Rect::new(0, 0, i32::MAX as i64, 100), None));
    write_gds(&cell, &layers(), &path).expect("a coordinate at the 32-bit limit fits");
}

#[test]
fn gds_missing_and_garbled_files() {
    let folder = scratch("gds_missing_and_garbled_files");
    let error = read_gds(&folder.join("absent.gds")).expect_err("a missing file must fail");
    assert!(error.to_string().contains("absent.gds"), "{error}");

    let garbled = folder.join("garbled.gds");
    std::fs::write(&garbled, b"not a stream file").unwrap();
    let error = read_gds(&garbled).expect_err("a garbled file must fail");
    assert!(error.to_string().contains("garbled.gds"), "{error}");
}

#[test]
fn cell_lef_text() {
    let text = cell_lef(&sample(), &figures(&sample()), "ritile_unit").unwrap();
    assert!(text.starts_with(&format!("{BANNER}\nVERSION 5.8 ; \nMACRO INV_1\n")), "{text}");
    for line in [
        "CLASS CORE  ;",
        "ORIGIN 0 0 ;",
        "SIZE 0.96 BY 3.33 ;",
        "SYMMETRY X Y ;",
        "SITE ritile_unit ;",
        "PIN A",
        "DIRECTION INPUT ;",
        "DIRECTION OUTPUT ;",
        "USE GROUND ;",
        "USE POWER ;",
        "ANTENNAGATEAREA 0.243  ;",
        "ANTENNADIFFAREA 0.5346  ;",
        "RECT 0.155 1.005 0.325 1.505 ;",
        "RECT 0 -0.24 0.96 0.24 ;",
        "OBS",
        "RECT 0.4 0.5 0.57 0.6 ;",
        "END INV_1",
        "END LIBRARY",
    ] {
        assert!(text.lines().any(|l| l.trim() == line), "missing '{line}' in\n{text}");
    }
}

#[test]
fn cell_lef_classes() {
    let mut cell = sample();
    cell.class = CellClass::WellTap;
    assert!(cell_lef(&cell, &figures(&cell), "ritile_unit").unwrap().contains("CLASS CORE WELLTAP ;"));
    cell.class = CellClass::Spacer;
    assert!(cell_lef(&cell, &figures(&cell), "ritile_unit").unwrap().contains("CLASS CORE SPACER ;"));
}

#[test]
fn cell_lef_faults() {
    let mut cell = sample();
    cell.pins[0].ports.clear();
    assert!(cell_lef(&cell, &figures(&cell), "ritile_unit").unwrap_err().contains("pin A has no port"));

    let mut cell = sample();
    cell.pins[1].name = "A".into();
    assert!(cell_lef(&cell, &figures(&cell), "ritile_unit").unwrap_err().contains("pin A is listed twice"));

    let mut cell = sample();
    cell.obstructions.push(("li1".into(), Rect::new(10, 10, 10, 20)));
    assert!(cell_lef(&cell, &figures(&cell), "ritile_unit").unwrap_err().contains("empty rectangle on li1"));

    let mut cell = sample();
    cell.pins[0].name = "A B".into();
    assert!(cell_lef(&cell, &figures(&cell), "ritile_unit").unwrap_err().contains("\"A B\" cannot be written"));

    let mut cell = sample();
    cell.width = 0;
    let error = write_cell_lef(&cell, &figures(&cell), "ritile_unit", &scratch("cell_lef_faults").join("INV_1.lef")).unwrap_err();
    assert!(error.to_string().contains("INV_1.lef"), "{error}");
}

#[test]
fn site_lef_text() {
    let text = site_lef("ritile_unit", 480, 3330).unwrap();
    assert!(text.starts_with(&format!("{BANNER}\nVERSION 5.8 ; \nSITE ritile_unit\n")), "{text}");
    for line in ["CLASS CORE ;", "SYMMETRY Y ;", "SIZE 0.48 BY 3.33 ;", "END ritile_unit", "END LIBRARY"] {
        assert!(text.lines().any(|l| l.trim() == line), "missing '{line}' in\n{text}");
    }
    assert!(site_lef("ritile_unit", 0, 3330).is_err());
}

#[test]
fn lef_numbers() {
    let cases = [
        (0, "0"),
        (480, "0.48"),
        (3330, "3.33"),
        (1005, "1.005"),
        (-240, "-0.24"),
        (-5, "-0.005"),
        (12000, "12"),
        (1, "0.001"),
    ];
    for (nm, text) in cases {
        assert_eq!(decimal(nm).to_string(), text);
    }
}

#[test]
fn lef_files_read_back() {
    let folder = scratch("lef_files_read_back");
    write_site_lef("ritile_unit", 480, 3330, &folder.join("ritile_site.lef")).unwrap();
    write_cell_lef(&sample(), &figures(&sample()), "ritile_unit", &folder.join("INV_1.lef")).unwrap();

    let site = lef21::LefLibrary::open(folder.join("ritile_site.lef")).unwrap();
    assert_eq!(site.sites[0].name, "ritile_unit");
    let cell = lef21::LefLibrary::open(folder.join("INV_1.lef")).unwrap();
    let names: Vec<&str> = cell.macros[0].pins.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(names, ["A", "Y", "VGND", "VPWR"]);
    let attrs: Vec<(&str, String)> = cell.macros[0]
        .pins
        .iter()
        .flat_map(|p| p.antenna_attrs.iter().map(move |a| (p.name.as_str(), format!("{} {}", a.key, a.val))))
        .collect();
    assert_eq!(attrs, [("A", "ANTENNAGATEAREA 0.243".to_string()), ("Y", "ANTENNADIFFAREA 0.5346".to_string())]);
    assert_eq!(cell.macros[0].obs.len(), 1);
}

// the pass that mends lef21's output

/// lef21's own text of a library, before mending.
fn raw(library: &lef21::LefLibrary) -> String {
    library.to_string().unwrap()
}

#[test]
fn mend_corrects_the_lines_that_openroad_refuses() {
    let site = site_library("ritile_unit", 480, 3330).unwrap();
    let text = raw(&site);
    for line in ["SITE ritile_unit ; ", "    CLASS CORE;", "END ritile_unit ; "] {
        assert!(text.lines().any(|l| l == line), "lef21 no longer writes '{line}':\n{text}");
    }
    let mended = mend(&site, &text).unwrap();
    for line in ["SITE ritile_unit", "    CLASS CORE ;", "END ritile_unit"] {
        assert!(mended.lines().any(|l| l == line), "missing '{line}' in\n{mended}");
    }
    assert_eq!(mended.lines().count(), text.lines().count());

    let cell = cell_library(&sample(), &figures(&sample()), "ritile_unit").unwrap();
    let text = raw(&cell);
    let mended = mend(&cell, &text).unwrap();
    assert!(mended.lines().any(|l| l == "MACRO INV_1"), "{mended}");
    let changed: Vec<(&str, &str)> = text.lines().zip(mended.lines()).filter(|(a, b)| a != b).collect();
    assert_eq!(changed, [("MACRO INV_1 ; ", "MACRO INV_1")]);
}

#[test]
fn mend_fails_without_each_expected_line() {
    let site = site_library("ritile_unit", 480, 3330).unwrap();
    let text = raw(&site);
    for (from, to) in [
        ("SITE ritile_unit ; \n", "SITE ritile_unit\n"),
        ("    CLASS CORE;\n", "    CLASS CORE ;\n"),
        ("END ritile_unit ; \n", "END ritile_unit\n"),
    ] {
        let changed = text.replace(from, to);
        let error = mend(&site, &changed).expect_err("a missing line must fail");
        assert!(error.contains(from.trim_end_matches('\n')), "{error}");
    }

    let cell = cell_library(&sample(), &figures(&sample()), "ritile_unit").unwrap();
    let text = raw(&cell).replace("MACRO INV_1 ; \n", "MACRO INV_1\n");
    let error = mend(&cell, &text).expect_err("a missing MACRO line must fail");
    assert!(error.contains("no line \"MACRO INV_1 ; \""), "{error}");

    let twice = raw(&cell).replace("MACRO INV_1 ; \n", "MACRO INV_1 ; \nMACRO INV_1 ; \n");
    assert!(mend(&cell, &twice).unwrap_err().contains("2 lines"));
}

/// Runs OpenROAD on a Tcl script and returns what it printed; a missing tool fails the test.
fn openroad(script: &std::path::Path) -> (bool, String) {
    let output = std::process::Command::new("openroad")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(script)
        .output()
        .expect("openroad must be on PATH for the LEF load test");
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output.status.success(), text)
}

#[test]
fn openroad_reads_every_class_of_cell_and_the_site() {
    let flow = std::env::var("FLOW_HOME").expect("FLOW_HOME must name OpenROAD-flow-scripts' flow folder");
    let tech = PathBuf::from(flow).join("platforms/sky130hs/lef/sky130_fd_sc_hs.tlef");
    assert!(tech.is_file(), "no technology LEF at {}", tech.display());
    let folder = scratch("openroad_reads_every_class_of_cell_and_the_site");
    write_site_lef("ritile_unit", 480, 3330, &folder.join("ritile_site.lef")).unwrap();
    let mut script = format!("read_lef {}\nread_lef {}\n", tech.display(), folder.join("ritile_site.lef").display());
    for (name, class) in [("CORE_1", CellClass::Core), ("TAP_1", CellClass::WellTap), ("GAP_1", CellClass::Spacer)] {
        let mut cell = sample();
        cell.name = name.into();
        cell.class = class;
        let path = folder.join(format!("{name}.lef"));
        write_cell_lef(&cell, &figures(&cell), "ritile_unit", &path).unwrap();
        script.push_str(&format!("read_lef {}\n", path.display()));
    }
    script.push_str(
        "foreach lib [[ord::get_db] getLibs] {\n  foreach m [$lib getMasters] {\n    puts \"master [$m getName] [$m getType] [$m getWidth] [[$m getSite] getName]\"\n  }\n}\n",
    );
    let tcl = folder.join("read.tcl");
    std::fs::write(&tcl, script).unwrap();

    let (ok, log) = openroad(&tcl);
    assert!(ok, "{log}");
    for word in ["ERROR", "WARNING", "Error"] {
        assert!(!log.contains(word), "OpenROAD printed {word}:\n{log}");
    }
    // lef21's own text, unmended, is refused
    std::fs::write(folder.join("raw_site.lef"), raw(&site_library("ritile_unit", 480, 3330).unwrap())).unwrap();
    let raw_tcl = folder.join("raw.tcl");
    std::fs::write(&raw_tcl, format!("read_lef {}\nread_lef {}\n", tech.display(), folder.join("raw_site.lef").display())).unwrap();
    let (_, raw_log) = openroad(&raw_tcl);
    assert!(raw_log.contains("LEFPARS-1"), "{raw_log}");

    for line in [
        "master CORE_1 CORE 960 ritile_unit",
        "master TAP_1 CORE_WELLTAP 960 ritile_unit",
        "master GAP_1 CORE_SPACER 960 ritile_unit",
    ] {
        assert!(log.lines().any(|l| l == line), "missing '{line}' in\n{log}");
    }
}
