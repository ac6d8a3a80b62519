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
        constraints: Vec::new(),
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

/// Made-up figures of every measurement of INV_1's deck, with Y at `low_input_level` while A is low.
fn inverter_figures(spec: &CellSpec, corner: &Corner, s: &Settings, low_input_level: f64) -> BTreeMap<String, f64> {
    let deck = ch::combinational::build_deck(spec, corner, s, Path::new("INV_1.spice"), Path::new("models.lib")).unwrap();
    let mut figures: BTreeMap<String, f64> = deck.expected.iter().map(|k| (k.clone(), 1e-10)).collect();
    figures.insert("lk_0".into(), -1e-12);
    figures.insert("lk_1".into(), -1e-10);
    figures.insert("lv_0_Y".into(), low_input_level);
    figures.insert("lv_1_Y".into(), 0.0);
    figures.insert("qc_A_r".into(), -4e-15);
    figures.insert("qc_A_f".into(), 4e-15);
    figures
}

#[test]
fn a_missing_measurement_fails_with_cell_corner_and_arc() {
    let s = settings();
    let spec = inverter();
    let corner = &corners()[0];
    let mut figures = inverter_figures(&spec, corner, &s, 1.8);
    assert!(ch::run::collect(&spec, corner, &s, &figures).is_ok());
    figures.remove("d_0_3_4_f");
    let error = ch::run::collect(&spec, corner, &s, &figures).unwrap_err().0;
    assert!(error.starts_with("INV_1 at tt: measurement d_0_3_4_f is missing"), "{error}");
    assert!(error.contains("A to Y, A falling"), "{error}");
}

#[test]
fn a_level_that_contradicts_the_function_fails() {
    let s = settings();
    let spec = inverter();
    let corner = &corners()[0];
    let figures = inverter_figures(&spec, corner, &s, 0.0);
    let error = ch::run::collect(&spec, corner, &s, &figures).unwrap_err().0;
    assert!(error.contains("Y is 0.000 V at state !A, but its function !A gives 1"), "{error}");
}

// the measurement parser

fn deck_of(names: &[&str]) -> Deck {
    Deck {
        text: String::new(),
        expected: names.iter().map(|n| n.to_string()).collect(),
        meaning: names.iter().map(|n| (n.to_string(), format!("figure {}", n))).collect(),
        may_fail: Vec::new(),
    }
}

#[test]
fn only_a_measurement_that_may_fail_is_left_out() {
    let expected = vec!["c_1".to_string(), "l_1".to_string()];
    let log = "Error: measure  c_1  trig(TARG) : out of interval\n meas tran c_1 trig v(a) failed!\nl_1 = 1.8\n";
    let found = ch::parse_log_with(log, &expected, &["c_1".to_string()]).unwrap();
    assert_eq!(found.len(), 1);
    assert!(ch::parse_log_with(log, &expected, &[]).unwrap_err().contains("ngspice said"));
    // one that may fail must still be a number when it is there, and the others must all be there
    assert!(ch::parse_log_with("c_1 = nan\nl_1 = 1.8\n", &expected, &["c_1".to_string()]).is_err());
    assert!(ch::parse_log_with("c_1 = 1e-10\n", &expected, &["c_1".to_string()]).unwrap_err().contains("l_1 is missing"));
    assert!(ch::parse_log_with("c_1 = failed\nl_1 = 1.8\n", &expected, &["c_1".to_string()]).is_ok());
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

/// Runs scripts/hand_deck.sh with `args` and returns its `name = value` results; a failed run fails the test.
fn hand_deck(args: &[&str]) -> BTreeMap<String, f64> {
    let output = Command::new("bash").arg(root().join("scripts/hand_deck.sh")).args(args).current_dir(root()).output().expect("bash runs");
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{text}");
    let mut found = BTreeMap::new();
    for name in &args[2..] {
        let line = text.lines().find(|l| l.split('=').next().map(str::trim) == Some(*name)).unwrap_or_else(|| panic!("no {name} in {text}"));
        let value: f64 = line.split('=').nth(1).unwrap().trim().parse().unwrap_or_else(|_| panic!("{line} is no number"));
        found.insert(name.to_string(), value);
    }
    found
}

#[test]
fn the_hand_deck_runner_fails_on_a_missing_deck_or_result() {
    let missing = Command::new("bash").arg(root().join("scripts/hand_deck.sh")).args(["nodeck", "INV_1", "x"]).current_dir(root()).output().unwrap();
    assert!(!missing.status.success());
    assert!(String::from_utf8_lossy(&missing.stderr).contains("benches/nodeck.sp is missing"));
    let unknown = Command::new("bash").arg(root().join("scripts/hand_deck.sh")).args(["inv1_fo4", "INV_1", "tpd_fall_ns", "tpd_both_ns"]).current_dir(root()).output().unwrap();
    assert!(!unknown.status.success());
    assert!(String::from_utf8_lossy(&unknown.stderr).contains("0 numeric tpd_both_ns lines"));
    let wrong_cell = Command::new("bash").arg(root().join("scripts/hand_deck.sh")).args(["inv1_fo4", "DEFF_1", "tpd_fall_ns"]).current_dir(root()).output().unwrap();
    assert!(!wrong_cell.status.success());
    assert!(String::from_utf8_lossy(&wrong_cell.stderr).contains("does not include build/extracted/DEFF_1.spice"));
    let bare = Command::new("bash").arg(root().join("scripts/hand_deck.sh")).args(["inv1_fo4", "INV_1"]).current_dir(root()).output().unwrap();
    assert_eq!(bare.status.code(), Some(2));
}

#[test]
fn deff1_clock_to_q_at_tt_agrees_with_a_deck_written_by_hand() {
    let found = hand_deck(&[
        "deff1_clkq",
        "DEFF_1",
        "tcq_rising_edge_q_rise_ns",
        "tcq_rising_edge_q_fall_ns",
        "tcq_falling_edge_q_rise_ns",
        "tcq_falling_edge_q_fall_ns",
    ]);
    let liberty = std::fs::read_to_string(root().join("lib/ritile__tt_025C_1v80.lib")).unwrap();
    let tables = read_tables(&liberty, "DEFF_1").unwrap();
    let at = |timing_type: &str, kind: &str| {
        let found: Vec<_> = tables.iter().filter(|t| t.timing_type == timing_type && t.kind == kind).collect();
        assert_eq!(found.len(), 1, "{timing_type} {kind}");
        interpolate(found[0], 0.1224745, 0.0095206)
    };
    for (timing_type, kind, hand) in [
        ("rising_edge", "cell_rise", "tcq_rising_edge_q_rise_ns"),
        ("rising_edge", "cell_fall", "tcq_rising_edge_q_fall_ns"),
        ("falling_edge", "cell_rise", "tcq_falling_edge_q_rise_ns"),
        ("falling_edge", "cell_fall", "tcq_falling_edge_q_fall_ns"),
    ] {
        let (table, hand) = (at(timing_type, kind), found[hand]);
        // within 1%: the two edges' Q-fall delays are 37% apart and their Q-rise delays 2% apart, so a swapped
        // edge, a swapped rise and fall or a factor of 2 would each break it
        assert!((table - hand).abs() <= 0.01 * hand, "{timing_type} {kind}: {table} ns against {hand} ns by hand");
    }
    let (rise_r, rise_f) = (found["tcq_rising_edge_q_rise_ns"], found["tcq_falling_edge_q_rise_ns"]);
    assert!((rise_r - rise_f).abs() > 0.01 * rise_f.min(rise_r), "the Q-rise delays of the two edges are too close to tell apart");
}

#[test]
fn inv1_delay_at_tt_agrees_with_a_deck_written_by_hand() {
    let found = hand_deck(&["inv1_fo4", "INV_1", "tpd_fall_ns", "tpd_rise_ns"]);
    let (hand_rise, hand_fall) = (found["tpd_rise_ns"], found["tpd_fall_ns"]);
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

// the dual-edge flip-flop

fn flop() -> CellSpec {
    let netlist = read_cdl(&root().join("cells/DEFF_1.cdl")).unwrap();
    ch::cell_spec(&root().join("cells/functions.toml"), &netlist).unwrap()
}

fn flop_decks() -> Vec<(String, Deck)> {
    ch::flipflop::build_decks(&flop(), &corners()[0], &settings(), Path::new("DEFF_1.spice"), Path::new("models.lib")).unwrap()
}

/// A full set of made-up figures for the flop's decks: every delay 0.3 ns, every rising-edge copy's supply
/// charge `rising` and every falling-edge copy's `falling` (in C), and Q at D's level at every static state.
fn flop_figures(rising: f64, falling: f64) -> BTreeMap<String, f64> {
    let mut figures = BTreeMap::new();
    for (_, deck) in flop_decks() {
        for key in &deck.expected {
            let value = match &key[..2] {
                "d_" => 3e-10,
                "t_" => 1e-10,
                "q_" if key.starts_with("q_r") => rising,
                "q_" => falling,
                "lk" => -4e-11,
                // states 1 and 3 have D high
                "lv" => if key.ends_with('1') || key.ends_with('3') { 1.8 } else { 0.0 },
                // D is larger with CLK high, where the larger latch is open
                "qc" if key == "qc_D_hi_r" => -2e-14,
                "qc" if key == "qc_D_hi_f" => 2e-14,
                "qc" if key.ends_with("_r") => -1e-14,
                "qc" => 1e-14,
                other => panic!("no made-up figure for {other}: {key}"),
            };
            figures.insert(key.clone(), value);
        }
    }
    figures
}

#[test]
fn the_flop_decks_cover_both_edges_and_both_directions() {
    let decks = flop_decks();
    let parts: Vec<&str> = decks.iter().map(|(p, _)| p.as_str()).collect();
    assert_eq!(parts, ["rr", "rf", "fr", "ff", "static"]);
    let (_, stat) = &decks[4];
    // the clock sweeps up for the states that end high and down for those that end low, before the transient
    let up = stat.text.find("dc vckdc 0 1.8 0.01").expect("a rising sweep");
    let down = stat.text.find("dc vckdc 1.8 0 -0.01").expect("a falling sweep");
    let tran = stat.text.find("\ntran ").expect("a transient");
    assert!(up < down && down < tran);
    assert!(stat.text[up..down].contains("meas dc lk_2 find i(vs4) at=1.8"));
    assert!(stat.text[down..tran].contains("meas dc lk_0 find i(vs2) at=0"));
}

#[test]
fn flop_figures_make_one_edge_arc_each() {
    let s = settings();
    let data = ch::flipflop::collect(&flop(), &corners()[0], &s, &flop_figures(-1e-13, -1e-13)).unwrap();
    let effects: Vec<ch::Effect> = data.arcs.iter().map(|a| a.effect).collect();
    assert_eq!(effects, [ch::Effect::RisingEdge, ch::Effect::FallingEdge]);
    assert_eq!(data.leakage.len(), 4);
}

#[test]
fn a_missing_flop_measurement_fails_with_cell_and_corner() {
    let mut figures = flop_figures(-1e-13, -1e-13);
    figures.remove("d_fr_0_0");
    let error = ch::flipflop::collect(&flop(), &corners()[0], &settings(), &figures).unwrap_err().0;
    assert!(error.contains("DEFF_1 at tt: measurement d_fr_0_0 is missing"), "{error}");
}

#[test]
fn a_static_state_whose_q_is_not_d_fails() {
    let mut figures = flop_figures(-1e-13, -1e-13);
    figures.insert("lv_3".into(), 0.9);
    let error = ch::flipflop::collect(&flop(), &corners()[0], &settings(), &figures).unwrap_err().0;
    assert!(error.contains("not D's level"), "{error}");
    let mut figures = flop_figures(-1e-13, -1e-13);
    figures.insert("lv_0".into(), 1.8);
    assert!(ch::flipflop::collect(&flop(), &corners()[0], &settings(), &figures).is_err());
}

#[test]
fn a_flop_writes_one_internal_power_group_with_the_mean_of_its_edges() {
    let s = settings();
    let spec = flop();
    let energy = |text: &str| -> Vec<f64> {
        let at = text.find("internal_power ()").unwrap();
        assert_eq!(text.matches("internal_power ()").count(), 1, "one group for Q");
        let rise = &text[at..][text[at..].find("rise_power").unwrap()..];
        let values = &rise[rise.find("values (").unwrap() + 8..];
        values[..values.find(");").unwrap()].replace(['"', '\\', '\n', ' '], "").split(',').map(|v| v.parse().unwrap()).collect()
    };
    // unequal edges in both orders give the same mean
    let mut means = Vec::new();
    for (rising, falling) in [(-1e-13, -3e-13), (-3e-13, -1e-13)] {
        let data = ch::flipflop::collect(&spec, &corners()[0], &s, &flop_figures(rising, falling)).unwrap();
        let text = write_library("x", &corners()[0], &s, &[LibCell { spec: &spec, area_um2: 51.149, data: Some(&data) }]).unwrap();
        assert!(text.contains("clocked_on : \"CLK\";") && text.contains("clocked_on_also : \"!CLK\";"));
        assert_eq!(text.matches("timing_type : rising_edge;").count(), 1);
        assert_eq!(text.matches("timing_type : falling_edge;").count(), 1);
        let rise = energy(&text);
        let (r, f) = (&data.arcs[0].rise_energy.values[0][0], &data.arcs[1].rise_energy.values[0][0]);
        assert!((rise[0] - (r + f) / 2.0).abs() < 1e-6, "{} against the mean of {r} and {f}", rise[0]);
        means.push(rise);
    }
    assert_eq!(means[0], means[1]);
}

#[test]
fn tables_read_back_with_their_timing_type() {
    let s = settings();
    let spec = flop();
    let data = ch::flipflop::collect(&spec, &corners()[0], &s, &flop_figures(-1e-13, -1e-13)).unwrap();
    let text = write_library("x", &corners()[0], &s, &[LibCell { spec: &spec, area_um2: 51.149, data: Some(&data) }]).unwrap();
    let tables = read_tables(&text, "DEFF_1").unwrap();
    assert_eq!(tables.iter().filter(|t| t.timing_type == "rising_edge").count(), 4);
    assert_eq!(tables.iter().filter(|t| t.timing_type == "falling_edge").count(), 4);
    let garbled = text.replace("timing_type : falling_edge;", "timing_type : falling edge;");
    assert!(read_tables(&garbled, "DEFF_1").unwrap_err().contains("unreadable timing_type"));
}

#[test]
fn the_greatest_capacitance_is_picked_in_either_order() {
    let (small, large) = ((0.008, 0.0085), (0.0105, 0.0106));
    assert_eq!(ch::greatest_capacitance(&[small, large]), large);
    assert_eq!(ch::greatest_capacitance(&[large, small]), large);
    let data = ch::flipflop::collect(&flop(), &corners()[0], &settings(), &flop_figures(-1e-13, -1e-13)).unwrap();
    let (rise, _) = data.capacitance["D"];
    assert!((rise - 2e-14 / 1.8 * 1e12).abs() < 1e-9, "D takes the state with CLK high: {rise}");
}

#[test]
fn the_committed_verilog_follows_the_committed_tt_liberty() {
    let s = settings();
    let liberty = std::fs::read_to_string(root().join("lib/ritile__tt_025C_1v80.lib")).unwrap();
    for cell in ["INV_1", "C2_1", "DEFF_1"] {
        let netlist = read_cdl(&root().join(format!("cells/{cell}.cdl"))).unwrap();
        let spec = ch::cell_spec(&root().join("cells/functions.toml"), &netlist).unwrap();
        let written = ritile::verilog::write_cell(&spec, &liberty, "lib/ritile__tt_025C_1v80.lib", s.sheet_slew, s.sheet_load).unwrap();
        let committed = std::fs::read_to_string(root().join(format!("verilog/{cell}.v"))).unwrap();
        assert_eq!(written, committed, "{cell}");
    }
    // a flop whose Liberty has lost its constraints gets no Verilog
    let netlist = read_cdl(&root().join("cells/DEFF_1.cdl")).unwrap();
    let spec = ch::cell_spec(&root().join("cells/functions.toml"), &netlist).unwrap();
    let bare = liberty.replace("timing_type : hold_falling;", "timing_type : combinational;");
    let error = ritile::verilog::write_cell(&spec, &bare, "x", s.sheet_slew, s.sheet_load).unwrap_err();
    assert!(error.contains("hold_falling"), "{error}");
}
