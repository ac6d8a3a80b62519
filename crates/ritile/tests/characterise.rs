use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use ritile::cdl::read_cdl;
use ritile::characterise::{self as ch, CellSpec, Characterised, Corner, Deck, Job, Settings, Table};
use ritile::liberty::{interpolate, read_tables, write_library, LibCell};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn settings() -> Settings {
    ch::read_settings(&root().join("tech/characterisation.toml")).unwrap()
}

fn corners() -> Vec<Corner> {
    ch::read_corners(&root().join("signoff/ritile.limits.toml")).unwrap()
}

fn inverter() -> CellSpec {
    let netlist = read_cdl(&root().join("cells/INV_1.cdl")).unwrap();
    ch::cell_spec(&root().join("cells/functions.toml"), &netlist).unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("characterise").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// Made-up tables of the right shape, for the writer's tests.
fn fake(s: &Settings) -> Characterised {
    let table = |base: f64| Table { values: s.slews.iter().map(|a| s.loads.iter().map(|b| base + a + 10.0 * b).collect()).collect() };
    Characterised {
        cell: "INV_1".into(),
        corner: "tt".into(),
        capacitance: BTreeMap::from([("A".to_string(), (0.002, 0.0021))]),
        leakage: vec![("!A".into(), 0.005), ("A".into(), 0.5)],
        output_capacitance: BTreeMap::new(),
        arcs: vec![ch::ArcTables {
            output: "Y".into(),
            related: "A".into(),
            positive: false,
            enable_sense: None,
            effect: ch::Effect::Combinational,
            cell_rise: table(0.02),
            cell_fall: table(0.01),
            rise_transition: table(0.015),
            fall_transition: table(0.012),
            rise_energy: table(0.007),
            fall_energy: table(-0.001),
        }],
    }
}

// the Liberty writer

#[test]
fn a_written_library_reads_back() {
    let s = settings();
    let spec = inverter();
    let data = fake(&s);
    let text = write_library("ritile__tt_025C_1v80", &corners()[0], &s, &[LibCell { spec: &spec, area_um2: 4.7952, data: Some(&data) }]).unwrap();
    let tables = read_tables(&text, "INV_1").unwrap();
    let rise = tables.iter().find(|t| t.kind == "cell_rise").unwrap();
    assert_eq!(rise.values, data.arcs[0].cell_rise.values.iter().map(|r| r.iter().map(|v| (v * 1e7).round() / 1e7).collect::<Vec<_>>()).collect::<Vec<_>>());
    assert!(text.contains("function : \"(!A)\";"));
    assert!(text.contains("timing_sense : negative_unate;"));
}

#[test]
fn an_index_that_does_not_increase_fails_with_cell_corner_and_arc() {
    let mut s = settings();
    s.slews.swap(1, 2);
    let spec = inverter();
    let data = fake(&settings());
    let error = write_library("x", &corners()[0], &s, &[LibCell { spec: &spec, area_um2: 1.0, data: Some(&data) }]).unwrap_err();
    assert!(error.starts_with("INV_1 at tt: cell_rise of A to Y: slew index"), "{error}");
    assert!(error.contains("does not increase"), "{error}");
    let mut equal = settings();
    equal.loads[3] = equal.loads[2];
    let error = write_library("x", &corners()[0], &equal, &[LibCell { spec: &spec, area_um2: 1.0, data: Some(&data) }]).unwrap_err();
    assert!(error.contains("load index"), "{error}");
}

#[test]
fn a_nan_in_a_table_fails_with_cell_corner_and_arc() {
    let s = settings();
    let spec = inverter();
    let mut data = fake(&s);
    data.arcs[0].fall_transition.values[2][3] = f64::NAN;
    let error = write_library("x", &corners()[1], &s, &[LibCell { spec: &spec, area_um2: 1.0, data: Some(&data) }]).unwrap_err();
    assert!(error.starts_with("INV_1 at ss: fall_transition of A to Y"), "{error}");
    assert!(error.contains("NaN"), "{error}");
}

#[test]
fn a_missing_measurement_fails_with_cell_corner_and_arc() {
    let s = settings();
    let spec = inverter();
    let corner = &corners()[0];
    let deck = ch::build_deck(&spec, corner, &s, Path::new("INV_1.spice"), Path::new("models.lib")).unwrap();
    let mut figures: BTreeMap<String, f64> = deck.expected.iter().map(|k| (k.clone(), 1e-10)).collect();
    figures.insert("lk_0".into(), -1e-12);
    figures.insert("lk_1".into(), -1e-10);
    figures.insert("lv_0_Y".into(), 1.8);
    figures.insert("lv_1_Y".into(), 0.0);
    figures.insert("qc_A_r".into(), -4e-15);
    figures.insert("qc_A_f".into(), 4e-15);
    assert!(ch::collect(&spec, corner, &s, &figures).is_ok());
    figures.remove("d_0_3_4_f");
    let error = ch::collect(&spec, corner, &s, &figures).unwrap_err().0;
    assert!(error.starts_with("INV_1 at tt: measurement d_0_3_4_f is missing"), "{error}");
    assert!(error.contains("A to Y, A falling"), "{error}");
}

#[test]
fn a_level_that_contradicts_the_function_fails() {
    let s = settings();
    let spec = inverter();
    let corner = &corners()[0];
    let deck = ch::build_deck(&spec, corner, &s, Path::new("INV_1.spice"), Path::new("models.lib")).unwrap();
    let mut figures: BTreeMap<String, f64> = deck.expected.iter().map(|k| (k.clone(), 1e-10)).collect();
    figures.insert("lk_0".into(), -1e-12);
    figures.insert("lk_1".into(), -1e-10);
    figures.insert("lv_0_Y".into(), 0.0);
    figures.insert("lv_1_Y".into(), 0.0);
    figures.insert("qc_A_r".into(), -4e-15);
    figures.insert("qc_A_f".into(), 4e-15);
    let error = ch::collect(&spec, corner, &s, &figures).unwrap_err().0;
    assert!(error.contains("Y is 0.000 V at state !A, but its function !A gives 1"), "{error}");
}

// the measurement parser

fn deck_of(names: &[&str]) -> Deck {
    Deck {
        text: String::new(),
        expected: names.iter().map(|n| n.to_string()).collect(),
        meaning: names.iter().map(|n| (n.to_string(), format!("figure {}", n))).collect(),
    }
}

#[test]
fn the_parser_reads_values_in_any_case() {
    let log = "d_0_0_0_r           =  1.234e-11 targ=  2.0e-09 trig=  1.9e-09\nqc_a_r = -4.1e-15 from= 1 to= 2\n";
    let found = ch::parse_log(log, &["d_0_0_0_r".to_string(), "qc_A_r".to_string()]).unwrap();
    assert_eq!(found["d_0_0_0_r"], 1.234e-11);
    assert_eq!(found["qc_A_r"], -4.1e-15);
}

#[test]
fn a_truncated_log_fails() {
    let expected = vec!["d_0_0_0_r".to_string(), "d_0_0_0_f".to_string()];
    let error = ch::parse_log("d_0_0_0_r = 1.2e-11 targ= 1 trig= 1\nd_0_0", &expected).unwrap_err();
    assert!(error.contains("measurement d_0_0_0_f is missing"), "{error}");
}

#[test]
fn a_failed_measurement_fails() {
    let error = ch::parse_log("d_0_0_0_r = failed\n", &["d_0_0_0_r".to_string()]).unwrap_err();
    assert!(error.contains("measurement d_0_0_0_r failed"), "{error}");
    let error = ch::parse_log("Error: measure  d_0_0_0_r  :  out of interval\n", &["d_0_0_0_r".to_string()]).unwrap_err();
    assert!(error.contains("out of interval"), "{error}");
    let error = ch::parse_log("d_0_0_0_r = nan\n", &["d_0_0_0_r".to_string()]).unwrap_err();
    assert!(error.contains("NaN"), "{error}");
    let error = ch::parse_log("d_0_0_0_r = 1e-11\nd_0_0_0_r = 2e-11\n", &["d_0_0_0_r".to_string()]).unwrap_err();
    assert!(error.contains("twice"), "{error}");
}

#[test]
fn an_unknown_model_fails() {
    let log = "Error on line 12 :\n  x0 a y 0 0 vdd0 vdd0 nokit_nfet w=0.42 l=0.15\n  could not find a valid modelname\n";
    let error = ch::parse_log(log, &["d_0_0_0_r".to_string()]).unwrap_err();
    assert!(error.contains("model") || error.contains("Error"), "{error}");
}

#[test]
fn a_missing_run_folder_fails() {
    let job = Job { cell: "INV_1".into(), corner: "tt".into(), folder: scratch("missing").join("not_there"), deck: deck_of(&["d_0_0_0_r"]) };
    let error = ch::read_run(&job).unwrap_err().0;
    assert!(error.starts_with("INV_1 at tt: cannot read"), "{error}");
}

#[test]
fn a_failed_measurement_in_a_run_names_what_it_was() {
    let folder = scratch("named");
    std::fs::write(folder.join("run.log"), "d_0_0_0_r = failed\n").unwrap();
    let job = Job { cell: "INV_1".into(), corner: "ss".into(), folder, deck: deck_of(&["d_0_0_0_r"]) };
    let error = ch::read_run(&job).unwrap_err().0;
    assert!(error.starts_with("INV_1 at ss: measurement d_0_0_0_r failed, the figure d_0_0_0_r"), "{error}");
}

#[test]
fn ngspice_that_cannot_run_fails() {
    let job = Job { cell: "INV_1".into(), corner: "tt".into(), folder: scratch("nospice"), deck: deck_of(&["x"]) };
    let error = ch::run_job(&job, Path::new("/nonexistent/ngspice")).unwrap_err().0;
    assert!(error.contains("cannot run /nonexistent/ngspice"), "{error}");
}

// settings and specs

#[test]
fn the_settings_refuse_a_grid_that_does_not_increase() {
    let dir = scratch("settings");
    let text = std::fs::read_to_string(root().join("tech/characterisation.toml")).unwrap().replace("load_pf = [0.0005, 0.0013352", "load_pf = [0.0013352, 0.0005");
    let path = dir.join("bad.toml");
    std::fs::write(&path, text).unwrap();
    let error = ch::read_settings(&path).unwrap_err().0;
    assert!(error.contains("grid.load_pf"), "{error}");
    assert!(ch::read_settings(&dir.join("absent.toml")).is_err());
}

#[test]
fn a_cell_without_an_entry_or_with_a_stranger_pin_is_refused() {
    let dir = scratch("functions");
    let netlist = read_cdl(&root().join("cells/INV_1.cdl")).unwrap();
    let path = dir.join("functions.toml");
    std::fs::write(&path, "[INV_1]\nfunction = { Y = \"!B\" }\n").unwrap();
    assert!(ch::cell_spec(&path, &netlist).unwrap_err().0.contains("reads B, which is no input"));
    std::fs::write(&path, "[FILL_1]\nphysical = \"fill\"\n").unwrap();
    assert!(ch::cell_spec(&path, &netlist).unwrap_err().0.contains("INV_1 has no entry"));
    std::fs::write(&path, "[INV_1]\nfunction = { Z = \"!A\" }\n").unwrap();
    assert!(ch::cell_spec(&path, &netlist).unwrap_err().0.contains("output Z of INV_1 is no port"));
}

// a second simulation of one committed figure

#[test]
fn inv1_delay_at_tt_agrees_with_a_deck_written_by_hand() {
    let output = Command::new("bash").arg(root().join("scripts/inv1_fo4.sh")).current_dir(root()).output().expect("bash runs");
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{text}");
    let value = |name: &str| -> f64 {
        let line = text.lines().find(|l| l.trim_start().starts_with(name)).unwrap_or_else(|| panic!("no {name} in {text}"));
        line.split('=').nth(1).unwrap().split_whitespace().next().unwrap().parse().unwrap()
    };
    let (hand_rise, hand_fall) = (value("tpd_rise_ns"), value("tpd_fall_ns"));
    let liberty = std::fs::read_to_string(root().join("lib/ritile__tt_025C_1v80.lib")).unwrap();
    let tables = read_tables(&liberty, "INV_1").unwrap();
    let at = |kind: &str| interpolate(tables.iter().find(|t| t.kind == kind).unwrap(), 0.1224745, 0.0095206);
    let (rise, fall) = (at("cell_rise"), at("cell_fall"));
    // within 2%, which a swapped edge (about 10% apart here) or a factor of 2 would break
    assert!((rise - hand_rise).abs() <= 0.02 * hand_rise, "cell_rise {rise} ns against {hand_rise} ns by hand");
    assert!((fall - hand_fall).abs() <= 0.02 * hand_fall, "cell_fall {fall} ns against {hand_fall} ns by hand");
    assert!((rise - hand_fall).abs() > 0.02 * hand_fall, "the two edges are too close to tell apart");
}

#[test]
fn the_committed_verilog_compiles() {
    let dir = scratch("verilog");
    for cell in ["INV_1", "C2_1", "TAP", "FILL_1"] {
        let file = root().join(format!("verilog/{cell}.v"));
        for define in [None, Some("-DUSE_POWER_PINS")] {
            let mut command = Command::new("iverilog");
            command.arg("-o").arg(dir.join(format!("{cell}.vvp")));
            if let Some(d) = define {
                command.arg(d);
            }
            let output = command.arg(&file).output().expect("iverilog runs");
            assert!(output.status.success(), "{cell}: {}", String::from_utf8_lossy(&output.stderr));
        }
    }
}

// the C-element

fn c_element() -> CellSpec {
    let netlist = read_cdl(&root().join("cells/C2_1.cdl")).unwrap();
    ch::cell_spec(&root().join("cells/functions.toml"), &netlist).unwrap()
}

/// Y's level at a state, or None where it floats.
fn c_output(spec: &CellSpec, a: bool, b: bool) -> Option<bool> {
    let state: BTreeMap<String, bool> = [("A".to_string(), a), ("B".to_string(), b)].into();
    let (_, function, _) = &spec.outputs[0];
    let (floats, _) = &spec.three_state["Y"];
    if floats.eval(&state).unwrap() {
        None
    } else {
        Some(function.eval(&state).unwrap())
    }
}

#[test]
fn the_c_element_inverts_when_its_inputs_agree_and_floats_otherwise() {
    let spec = c_element();
    assert_eq!(c_output(&spec, true, true), Some(false));
    assert_eq!(c_output(&spec, false, false), Some(true));
    assert_eq!(c_output(&spec, true, false), None);
    assert_eq!(c_output(&spec, false, true), None);
}

#[test]
fn the_c_element_inputs_are_interchangeable() {
    let spec = c_element();
    for (a, b) in [(false, false), (false, true), (true, false), (true, true)] {
        assert_eq!(c_output(&spec, a, b), c_output(&spec, b, a));
    }
    // every edge of A has its twin on B, with the same effect and level
    let edges = ch::transitions(&spec).unwrap();
    let of = |pin: &str| {
        let mut list: Vec<(ch::Effect, bool, bool)> = edges.iter().filter(|t| t.related == pin).map(|t| (t.effect, t.input_rises, t.level)).collect();
        list.sort();
        list
    };
    assert_eq!(of("A"), of("B"));
    assert_eq!(of("A").len(), 4);
    assert!(edges.iter().all(|t| t.effect != ch::Effect::Combinational), "a C-element never flips between driven levels on one input");
}

#[test]
fn three_state_arcs_take_their_sense_towards_the_enable() {
    // A rises to enable when B is high and falls to enable when B is low, so the enable arc is non-unate
    let spec = c_element();
    let edges = ch::transitions(&spec).unwrap();
    let enabling: Vec<bool> = edges.iter().filter(|t| t.related == "A" && t.effect == ch::Effect::Enable).map(|t| t.input_rises).collect();
    assert!(enabling.contains(&true) && enabling.contains(&false));
}
