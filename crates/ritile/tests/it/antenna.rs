use std::collections::{BTreeMap, HashMap};
use std::path::{Path, PathBuf};

use ritile::antenna::{measure, Antenna, PinAntenna};
use ritile::gds::write_gds;
use ritile::layout::{nm, CellClass, CellLayout, Direction, Label, Pin, Rect, Shape, Use};
use ritile::lef::{cell_lef, write_cell_lef, write_site_lef};
use ritile::shapes::{draw_fill, draw_tap};
use ritile::tech::{Rules, Template};

/// One step of the 5 nm grid, as an area.
const GRID_AREA: i64 = 5 * 5;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn rules() -> Rules {
    Rules::read(&root().join("tech/sky130A_rules.toml")).unwrap()
}

fn scratch(test: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("antenna").join(test);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn rect(words: &[&str]) -> Rect {
    let v: Vec<i64> = words.iter().map(|w| nm(w.parse().unwrap())).collect();
    Rect::new(v[0], v[1], v[2], v[3])
}

/// A cell of tests/cases/antenna, in micrometres: `cell NAME WIDTH HEIGHT`, `pin NAME KIND LAYER X0 Y0 X1 Y1`,
/// `label LAYER TEXT X Y` and `LAYER X0 Y0 X1 Y1`.
fn read_case(name: &str) -> CellLayout {
    let path = root().join("tests/cases/antenna").join(name);
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let mut cell = CellLayout {
        name: String::new(),
        class: CellClass::Core,
        width: 0,
        height: 0,
        shapes: Vec::new(),
        labels: Vec::new(),
        pins: Vec::new(),
        obstructions: Vec::new(),
    };
    for line in text.lines().map(str::trim).filter(|l| !l.is_empty() && !l.starts_with('#')) {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words[0] {
            "cell" => {
                cell.name = words[1].to_string();
                cell.width = nm(words[2].parse().unwrap());
                cell.height = nm(words[3].parse().unwrap());
            }
            "pin" => {
                let (direction, usage) = match words[2] {
                    "input" => (Direction::Input, Use::Signal),
                    "output" => (Direction::Output, Use::Signal),
                    "ground" => (Direction::Inout, Use::Ground),
                    "power" => (Direction::Inout, Use::Power),
                    other => panic!("{}: unknown pin kind {other}", path.display()),
                };
                let port = (words[3].to_string(), rect(&words[4..8]));
                cell.pins.push(Pin { name: words[1].to_string(), direction, usage, ports: vec![port] });
            }
            "label" => cell.labels.push(Label {
                layer: words[1].to_string(),
                text: words[2].to_string(),
                x: nm(words[3].parse().unwrap()),
                y: nm(words[4].parse().unwrap()),
            }),
            layer => cell.shapes.push(Shape { layer: layer.to_string(), rect: rect(&words[1..5]), net: None }),
        }
    }
    assert!(!cell.name.is_empty(), "{} names no cell", path.display());
    cell
}

/// Writes the cell's GDS into the test's folder and measures it.
fn measured(cell: &CellLayout, folder: &Path) -> Result<Antenna, String> {
    let rules = rules();
    let path = folder.join(format!("{}.gds", cell.name));
    write_gds(cell, &rules.layers, &path).unwrap();
    measure(&path, cell, &rules.layers).map_err(|e| e.to_string())
}

fn figures(antenna: &Antenna) -> BTreeMap<String, (Option<i64>, Option<i64>)> {
    antenna.pins.iter().map(|p| (p.pin.clone(), (p.gate_area, p.diff_area))).collect()
}

fn close(measured: Option<i64>, expected: Option<i64>) -> bool {
    match (measured, expected) {
        (Some(m), Some(e)) => (m - e).abs() <= GRID_AREA,
        (m, e) => m == e,
    }
}

fn assert_figures(antenna: &Antenna, expected: &[(&str, Option<i64>, Option<i64>)]) {
    let found = figures(antenna);
    assert_eq!(found.len(), expected.len(), "{found:?}");
    for &(pin, gate, diff) in expected {
        let (g, d) = found.get(pin).copied().unwrap_or_else(|| panic!("no figures for {pin}: {found:?}"));
        assert!(close(g, gate) && close(d, diff), "{pin}: measured gate {g:?} diff {d:?}, expected {gate:?} {diff:?}");
    }
}

/// The cell mirrored about its vertical centre line, with shapes, labels and pins in reverse order.
fn mirrored(cell: &CellLayout) -> CellLayout {
    let flip = |r: Rect| Rect::new(cell.width - r.x1, r.y0, cell.width - r.x0, r.y1);
    let mut other = cell.clone();
    other.shapes = cell.shapes.iter().rev().map(|s| Shape { rect: flip(s.rect), ..s.clone() }).collect();
    other.labels = cell.labels.iter().rev().map(|l| Label { x: cell.width - l.x, ..l.clone() }).collect();
    other.pins = cell
        .pins
        .iter()
        .rev()
        .map(|p| Pin { ports: p.ports.iter().map(|(layer, r)| (layer.clone(), flip(*r))).collect(), ..p.clone() })
        .collect();
    other
}

// INV_1, worked by hand from its drawn rectangles (micrometres):
//   n diff   0.315 0.71 1.125 1.13    W 0.42
//   p diff   0.315 1.86 1.125 3.06    W 1.20
//   gate     0.645 0.56 0.795 3.21    L 0.15, crossing both diffusions
//   pad      0.565 1.26 0.875 1.63    between the diffusions, on no diff
// A: 0.15 x 0.42 + 0.15 x 1.20 = 0.063 + 0.180 = 0.243 um2
// Y: contacts at x 0.395 to 0.565 reach the diff left of the gate, 0.315 to 0.645 (0.33 wide):
//    0.33 x 0.42 + 0.33 x 1.20 = 0.1386 + 0.396 = 0.5346 um2
const INV_1_GATE: i64 = 243_000;
const INV_1_DIFF: i64 = 534_600;

#[test]
fn inv_1_against_the_hand_calculation() {
    let cell = read_case("inv_1.txt");
    let antenna = measured(&cell, &scratch("inv_1_against_the_hand_calculation")).unwrap();
    assert_eq!(antenna.cell, "INV_1");
    assert_figures(&antenna, &[("A", Some(INV_1_GATE), None), ("Y", None, Some(INV_1_DIFF))]);

    let text = cell_lef(&cell, &antenna, "ritile_unit").unwrap();
    let lines: Vec<&str> = text.lines().map(str::trim).collect();
    assert!(lines.contains(&"ANTENNAGATEAREA 0.243  ;"), "{text}");
    assert!(lines.contains(&"ANTENNADIFFAREA 0.5346  ;"), "{text}");
    assert_eq!(lines.iter().filter(|l| l.starts_with("ANTENNA")).count(), 2, "{text}");
}

#[test]
fn unequal_pins_in_both_orders() {
    let folder = scratch("unequal_pins_in_both_orders");
    let cell = read_case("two_by_two.txt");
    let expected =
        [("A", Some(63_000), None), ("B", Some(150_000), None), ("Y", None, Some(136_500)), ("Z", None, Some(325_000))];
    assert_figures(&measured(&cell, &folder).unwrap(), &expected);
    let other = mirrored(&cell);
    assert_eq!(other.pins[0].name, "VPWR");
    assert_figures(&measured(&other, &folder).unwrap(), &expected);
}

#[test]
fn pin_without_a_gate_gets_no_gate_area() {
    let cell = read_case("pass_gate.txt");
    let antenna = measured(&cell, &scratch("pin_without_a_gate_gets_no_gate_area")).unwrap();
    assert_figures(&antenna, &[("E", None, None), ("G", Some(63_000), None), ("Y", None, Some(136_500))]);

    let text = cell_lef(&cell, &antenna, "ritile_unit").unwrap();
    let pin_e: Vec<&str> =
        text.lines().skip_while(|l| l.trim() != "PIN E").take_while(|l| l.trim() != "END E").collect();
    assert!(!pin_e.is_empty(), "{text}");
    assert!(pin_e.iter().all(|l| !l.contains("ANTENNA")), "{text}");
}

#[test]
fn cells_without_signal_pins_get_none() {
    let rules = rules();
    let template = Template::read(&root().join("tech/template.toml")).unwrap();
    let folder = scratch("cells_without_signal_pins_get_none");
    for cell in [
        draw_tap("TAP", template.tap_sites, &rules, &template, "VGND", "VPWR").unwrap(),
        draw_fill("FILL_1", 1, &rules, &template, "VGND", "VPWR").unwrap(),
    ] {
        let antenna = measured(&cell, &folder).unwrap();
        assert!(antenna.pins.is_empty(), "{antenna:?}");
        assert!(!cell_lef(&cell, &antenna, "ritile_unit").unwrap().contains("ANTENNA"));
    }
}

#[test]
fn garbled_and_foreign_files_fail() {
    let folder = scratch("garbled_and_foreign_files_fail");
    let rules = rules();
    let cell = read_case("inv_1.txt");

    let garbled = folder.join("INV_1.gds");
    std::fs::write(&garbled, b"\x00\x06\x00\x02\x02\x58not a stream file").unwrap();
    let error = measure(&garbled, &cell, &rules.layers).unwrap_err().to_string();
    assert!(error.starts_with("INV_1: ") && error.contains("cannot read the GDS"), "{error}");

    let error = measure(&folder.join("absent.gds"), &cell, &rules.layers).unwrap_err().to_string();
    assert!(error.starts_with("INV_1: ") && error.contains("no such file"), "{error}");

    let mut other = cell.clone();
    other.name = "INV_2".into();
    write_gds(&other, &rules.layers, &folder.join("INV_2.gds")).unwrap();
    let error = measure(&folder.join("INV_2.gds"), &cell, &rules.layers).unwrap_err().to_string();
    assert!(error.contains("holds cell INV_2, not INV_1"), "{error}");
}

#[test]
fn missing_layers_fail() {
    let folder = scratch("missing_layers_fail");
    for layer in ["poly", "diff", "licon1", "li1"] {
        let mut cell = read_case("inv_1.txt");
        cell.shapes.retain(|s| s.layer != layer);
        let error = measured(&cell, &folder).unwrap_err();
        assert!(error.starts_with("INV_1: ") && error.contains(&format!("has no {layer} (")), "{error}");
    }

    let mut layers = rules().layers;
    layers.remove("mcon");
    let cell = read_case("inv_1.txt");
    let path = folder.join("INV_1.gds");
    write_gds(&cell, &rules().layers, &path).unwrap();
    let error = measure(&path, &cell, &layers).unwrap_err().to_string();
    assert!(error.contains("the rule table has no layer mcon"), "{error}");
}

#[test]
fn gate_on_no_net_fails() {
    let mut cell = read_case("inv_1.txt");
    cell.shapes.retain(|s| !(s.layer == "licon1" && s.rect == rect(&["0.635", "1.36", "0.805", "1.53"])));
    let error = measured(&cell, &scratch("gate_on_no_net_fails")).unwrap_err();
    assert!(error.starts_with("INV_1: the gate at (0.645, "), "{error}");
    assert!(error.contains("reaches no net"), "{error}");
}

#[test]
fn label_faults() {
    let folder = scratch("label_faults");

    let mut cell = read_case("inv_1.txt");
    cell.labels.retain(|l| l.text != "A");
    let error = measured(&cell, &folder).unwrap_err();
    assert_eq!(error, "INV_1: pin A has no li1 label");

    let mut cell = read_case("inv_1.txt");
    let label = cell.labels.iter_mut().find(|l| l.text == "Y").unwrap();
    (label.x, label.y) = (1200, 2000);
    let error = measured(&cell, &folder).unwrap_err();
    assert!(error.contains("label Y (67/5) at (1.2, 2) um lies on no li1"), "{error}");

    // Y's label on A's pad shorts the two nets
    let mut cell = read_case("inv_1.txt");
    let label = cell.labels.iter_mut().find(|l| l.text == "Y").unwrap();
    (label.x, label.y) = (720, 1400);
    let error = measured(&cell, &folder).unwrap_err();
    assert!(error.contains("labels A and Y are on one net"), "{error}");

    // Y's li1 tied to the ground rail
    let mut cell = read_case("inv_1.txt");
    cell.shapes.push(Shape { layer: "li1".into(), rect: rect(&["0.135", "0", "0.345", "0.8"]), net: None });
    let error = measured(&cell, &folder).unwrap_err();
    assert!(error.contains("labels VGND and Y are on one net") || error.contains("labels Y and VGND"), "{error}");
}

#[test]
fn output_without_diffusion_fails() {
    let mut cell = read_case("pass_gate.txt");
    cell.shapes.retain(|s| !(s.layer == "licon1" && s.rect == rect(&["0.85", "0.62", "1.02", "0.79"])));
    let error = measured(&cell, &scratch("output_without_diffusion_fails")).unwrap_err();
    assert_eq!(error, "PASS: output Y reaches no diffusion");
}

#[test]
fn lef_refuses_figures_that_do_not_match_the_cell() {
    let cell = read_case("inv_1.txt");
    let antenna = measured(&cell, &scratch("lef_refuses_figures_that_do_not_match_the_cell")).unwrap();

    let mut unmeasured = antenna.clone();
    unmeasured.pins.retain(|p| p.pin != "Y");
    assert!(cell_lef(&cell, &unmeasured, "ritile_unit")
        .unwrap_err()
        .contains("pin Y: the antenna areas have not been measured"));

    let mut supply = antenna.clone();
    supply.pins.push(PinAntenna { pin: "VGND".into(), gate_area: None, diff_area: Some(1000) });
    assert!(cell_lef(&cell, &supply, "ritile_unit").unwrap_err().contains("VGND, which is not a signal pin"));

    let mut foreign = antenna.clone();
    foreign.cell = "C2_1".into();
    assert!(cell_lef(&cell, &foreign, "ritile_unit").unwrap_err().contains("those of C2_1"));
}

/// Runs OpenROAD on a Tcl script and returns what it printed; a missing tool fails the test.
fn openroad(script: &Path) -> (bool, String) {
    let output = std::process::Command::new("openroad")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(script)
        .output()
        .expect("openroad must be on PATH for the LEF load test");
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output.status.success(), text)
}

/// ANTENNA lines of every pin of a LEF, as OpenROAD writes it back.
fn antenna_lines(text: &str) -> HashMap<(String, String), Vec<String>> {
    let mut lines: HashMap<(String, String), Vec<String>> = HashMap::new();
    let (mut cell, mut pin) = (String::new(), String::new());
    for line in text.lines().map(str::trim) {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name] => cell = name.to_string(),
            ["PIN", name] => pin = name.to_string(),
            [key, value, ";"] if key.starts_with("ANTENNA") && !cell.is_empty() => {
                lines.entry((cell.clone(), pin.clone())).or_default().push(format!("{key} {value}"));
            }
            _ => {}
        }
    }
    lines
}

#[test]
fn openroad_reads_the_antenna_areas() {
    let flow = std::env::var("FLOW_HOME").expect("FLOW_HOME must name OpenROAD-flow-scripts' flow folder");
    let tech = PathBuf::from(flow).join("platforms/sky130hs/lef/sky130_fd_sc_hs.tlef");
    assert!(tech.is_file(), "no technology LEF at {}", tech.display());
    let folder = scratch("openroad_reads_the_antenna_areas");
    write_site_lef("ritile_unit", 480, 3330, &folder.join("ritile_site.lef")).unwrap();

    let mut script = format!("read_lef {}\nread_lef {}\n", tech.display(), folder.join("ritile_site.lef").display());
    for case in ["inv_1.txt", "two_by_two.txt", "pass_gate.txt"] {
        let cell = read_case(case);
        let antenna = measured(&cell, &folder).unwrap();
        let path = folder.join(format!("{}.lef", cell.name));
        write_cell_lef(&cell, &antenna, "ritile_unit", &path).unwrap();
        script.push_str(&format!("read_lef {}\n", path.display()));
    }
    let back = folder.join("back");
    std::fs::create_dir_all(&back).unwrap();
    script.push_str(&format!(
        "foreach lib [[ord::get_db] getLibs] {{\n  odb::write_lef $lib {}/[$lib getName].lef\n}}\n",
        back.display()
    ));
    let tcl = folder.join("read.tcl");
    std::fs::write(&tcl, script).unwrap();

    let (ok, log) = openroad(&tcl);
    assert!(ok, "{log}");
    for word in ["ERROR", "WARNING", "Error", "Warning"] {
        assert!(!log.contains(word), "OpenROAD printed {word}:\n{log}");
    }

    let mut found = HashMap::new();
    for cell in ["INV_1", "TWO", "PASS"] {
        let path = back.join(format!("{cell}.lef"));
        let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
        found.extend(antenna_lines(&text));
    }
    let expected = [
        ("INV_1", "A", "ANTENNAGATEAREA 0.243"),
        ("INV_1", "Y", "ANTENNADIFFAREA 0.5346"),
        ("TWO", "A", "ANTENNAGATEAREA 0.063"),
        ("TWO", "B", "ANTENNAGATEAREA 0.15"),
        ("TWO", "Y", "ANTENNADIFFAREA 0.1365"),
        ("TWO", "Z", "ANTENNADIFFAREA 0.325"),
        ("PASS", "G", "ANTENNAGATEAREA 0.063"),
        ("PASS", "Y", "ANTENNADIFFAREA 0.1365"),
    ];
    for (cell, pin, line) in expected {
        assert_eq!(
            found.get(&(cell.to_string(), pin.to_string())),
            Some(&vec![line.to_string()]),
            "{cell} {pin}: {found:?}"
        );
    }
    assert_eq!(found.len(), expected.len(), "{found:?}");
}
