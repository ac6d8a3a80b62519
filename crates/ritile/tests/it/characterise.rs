use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use ritile::cdl::read_cdl;
use ritile::characterise::{self as ch, CellSpec, Characterised, Corner, Deck, Job, Settings, Table};
use ritile::liberty::{read_tables, write_library, LibCell};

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
        pin_power: Vec::new(),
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
    let decks = ch::combinational::build_decks(spec, corner, s, Path::new("INV_1.spice"), Path::new("models.lib")).unwrap();
    let mut figures: BTreeMap<String, f64> = BTreeMap::new();
    for (_, deck) in decks {
        for key in deck.expected {
            // the output settles low after A rises and high after A falls, and the supply carries nothing
            let value = match &key[..3] {
                "sv_" => if key.ends_with('f') { corner.vdd } else { 0.0 },
                "si_" => 0.0,
                _ => 1e-10,
            };
            figures.insert(key, value);
        }
    }
    figures.insert("lk_0".into(), -1e-12);
    figures.insert("lk_1".into(), -1e-10);
    figures.insert("lv_0_Y".into(), low_input_level);
    figures.insert("lv_1_Y".into(), 0.0);
    figures.insert("qc_A_0_r".into(), -4e-15);
    figures.insert("qc_A_0_f".into(), 4e-15);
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

// settling

#[test]
fn an_output_or_supply_just_past_its_settling_limit_fails() {
    let s = settings();
    let vdd = 1.8;
    let band = s.settle_pct / 100.0 * vdd;
    let leak = 2e-9;
    let current = leak + s.settle_current_na * 1e-9;
    assert!(ch::check_settled(vdd - 0.99 * band, true, 0.99 * current, leak, vdd, &s).is_ok());
    assert!(ch::check_settled(vdd - 1.01 * band, true, 0.0, leak, vdd, &s).unwrap_err().contains("not within"));
    assert!(ch::check_settled(1.01 * band, false, 0.0, leak, vdd, &s).is_err());
    assert!(ch::check_settled(0.99 * band, false, -0.99 * current, leak, vdd, &s).is_ok());
    assert!(ch::check_settled(0.0, false, 1.01 * current, leak, vdd, &s).unwrap_err().contains("still carries"));
    assert!(ch::check_settled(0.0, false, -1.01 * current, leak, vdd, &s).is_err());
    assert!(ch::check_settled(f64::NAN, false, 0.0, leak, vdd, &s).is_err());
}

#[test]
fn a_point_that_has_not_settled_at_the_end_of_its_window_fails() {
    let s = settings();
    let spec = inverter();
    let corner = &corners()[1];
    let mut figures = inverter_figures(&spec, corner, &s, corner.vdd);
    figures.insert("sv_0_6_6_f".into(), 0.95 * corner.vdd);
    let error = ch::run::collect(&spec, corner, &s, &figures).unwrap_err().0;
    assert!(error.contains("INV_1 at ss: A to Y with A falling at slew 1.5 ns and load 0.1812843 pF has not settled"), "{error}");
    let mut figures = inverter_figures(&spec, corner, &s, corner.vdd);
    figures.insert("si_0_6_6_r".into(), -1e-6 * ch::spec::TAIL_NS * 1e-9);
    assert!(ch::run::collect(&spec, corner, &s, &figures).unwrap_err().0.contains("still carries"));
}

#[test]
fn every_window_leaves_room_for_the_largest_load_to_settle() {
    let s = settings();
    let last = *s.loads.last().unwrap();
    let t = ch::combinational::point_times(&s, 1.5, last);
    assert!(t.fall - t.rise >= 1.5 / 0.6 + ch::spec::settle_ns(&s, last));
    assert!(ch::spec::settle_ns(&s, last) > ch::spec::settle_ns(&s, s.loads[0]));
    let f = ch::flipflop::flop_times(&s, 1.5, last);
    assert!(f.data - (f.first + 1.5 / 0.6) >= ch::spec::settle_ns(&s, last) - 1e-9);
    assert!(f.end - (f.edge + 1.5 / 0.6) >= ch::spec::settle_ns(&s, last) - 1e-9);
}

// pin capacitance

/// C2_1's capacitance from made-up charges (C). `a[k][run]` is A's charge on both edges with B low (k = 0) or
/// high (k = 1) in each run: outputs starting low and high with the pulse rising first, then the same falling
/// first. B's charges are all equal.
fn c_element_capacitance(a: [[f64; 4]; 2]) -> BTreeMap<String, (f64, f64)> {
    let spec = c_element();
    let corner = &corners()[0];
    let mut figures = BTreeMap::new();
    for (k, runs) in a.iter().enumerate() {
        for (suffix, charge) in ["_l", "_h", "_lf", "_hf"].iter().zip(runs) {
            figures.insert(format!("qc_A_{k}{suffix}_r"), -charge);
            figures.insert(format!("qc_A_{k}{suffix}_f"), *charge);
            figures.insert(format!("qc_B_{k}{suffix}_r"), -3e-15);
            figures.insert(format!("qc_B_{k}{suffix}_f"), 3e-15);
        }
    }
    ch::statics::read_capacitance(&spec, corner, &figures).unwrap()
}

#[test]
fn each_pin_takes_the_greatest_capacitance_over_the_other_inputs_states_in_either_order() {
    let (small, large) = (1.81e-15 * 1.8, 2.35e-15 * 1.8);
    let one = c_element_capacitance([[small; 4], [small, large, small, small]]);
    let other = c_element_capacitance([[large, small, small, small], [small; 4]]);
    let third = c_element_capacitance([[small; 4], [large, small, small, small]]);
    assert!((one["A"].0 - 0.00235).abs() < 1e-9, "{:?}", one["A"]);
    assert_eq!(one["A"], other["A"]);
    assert_eq!(one["A"], third["A"]);
    assert!((one["B"].1 - 3e-15 / 1.8 * 1e12).abs() < 1e-12);
}

#[test]
fn a_falling_first_run_gives_the_greatest_capacitance_in_either_order() {
    let (small, large) = (1.86e-15 * 1.8, 2.27e-15 * 1.8);
    for run in 0..4 {
        let mut low = [[small; 4]; 2];
        low[0][run] = large;
        let mut high = [[large; 4]; 2];
        high[0][run] = small;
        assert!((c_element_capacitance(low)["A"].1 - 0.00227).abs() < 1e-9, "run {run}");
        assert!((c_element_capacitance(high)["A"].1 - 0.00227).abs() < 1e-9, "run {run}");
    }
}

#[test]
fn a_capacitance_run_covers_every_state_of_the_other_inputs_and_a_missing_one_fails() {
    let decks = ch::statics::capacitance_decks(&c_element(), &corners()[0], &settings(), Path::new("C2_1.spice"), Path::new("m.lib"));
    let parts: Vec<&str> = decks.iter().map(|(p, _)| p.as_str()).collect();
    assert_eq!(parts, ["capacitance_low", "capacitance_high", "capacitance_low_fall", "capacitance_high_fall"]);
    let (_, high) = &decks[1];
    assert!(high.text.contains(".ic v(out_Y) = 1.8"));
    for key in ["qc_A_0_h_r", "qc_A_1_h_f", "qc_B_0_h_f", "qc_B_1_h_r"] {
        assert!(high.expected.contains(&key.to_string()), "{key}");
    }
    assert!(high.meaning["qc_A_1_h_r"].contains("with B, outputs starting high"), "{}", high.meaning["qc_A_1_h_r"]);
    // a combinational cell's input pulses twice in one run, the first pulse setting its state
    let decks = ch::statics::capacitance_decks(&inverter(), &corners()[0], &settings(), Path::new("INV_1.spice"), Path::new("m.lib"));
    assert_eq!(decks.len(), 1);
    assert!(!decks[0].1.text.contains(".ic"));
    let mut figures = BTreeMap::from([("qc_A_0_r".to_string(), -4e-15), ("qc_A_0_f".to_string(), 4e-15)]);
    assert!(ch::statics::read_capacitance(&inverter(), &corners()[0], &figures).is_ok());
    figures.remove("qc_A_0_f");
    assert!(ch::statics::read_capacitance(&inverter(), &corners()[0], &figures).unwrap_err().0.contains("qc_A_0_f is missing"));
}

/// The window of a measured charge, s, from the deck's meas line.
fn window(deck: &Deck, key: &str) -> (f64, f64) {
    let line = deck.text.lines().find(|l| l.starts_with(&format!("meas tran {key} "))).unwrap_or_else(|| panic!("no {key}"));
    let value = |name: &str| line.split_whitespace().find_map(|w| w.strip_prefix(name)).unwrap().parse::<f64>().unwrap();
    (value("from="), value("to="))
}

#[test]
fn a_three_state_input_is_measured_on_a_falling_edge_that_drives_its_output_from_either_rail() {
    let decks = ch::statics::capacitance_decks(&c_element(), &corners()[0], &settings(), Path::new("C2_1.spice"), Path::new("m.lib"));
    let (_, low_fall) = &decks[2];
    let (_, high_fall) = &decks[3];
    assert!(low_fall.text.contains(".ic v(out_Y) = 0"));
    assert!(high_fall.text.contains(".ic v(out_Y) = 1.8"));
    // A starts high and its falling edge comes first, B low (k = 0) and high (k = 1)
    for (deck, suffix) in [(low_fall, "lf"), (high_fall, "hf")] {
        assert!(deck.text.contains("alter @v_A[pwl] = [ 0e0 1.8 1e-9 1.8 "), "{}", deck.text);
        for k in 0..2 {
            let (fall, rise) = (window(deck, &format!("qc_A_{k}_{suffix}_f")), window(deck, &format!("qc_A_{k}_{suffix}_r")));
            assert!((fall.0 - 0.5e-9).abs() < 1e-15 && fall.1 <= rise.0 + 1e-15, "{fall:?} {rise:?}");
        }
    }
    assert!(low_fall.meaning["qc_A_0_lf_f"].contains("A falling with !B, outputs starting low, falling first"), "{}", low_fall.meaning["qc_A_0_lf_f"]);
    // the rising-first runs keep A low until their first edge, which rises
    assert!(decks[0].1.text.contains("alter @v_A[pwl] = [ 0e0 0 1e-9 0 "), "{}", decks[0].1.text);
    assert!((window(&decks[0].1, "qc_A_0_l_r").0 - 0.5e-9).abs() < 1e-15);
}

// leakage

#[test]
fn every_static_run_is_at_the_leakage_gmin() {
    let s = settings();
    assert_eq!(s.leakage_gmin, 1e-15);
    let corner = &corners()[0];
    let decks = [
        ("INV_1", ch::run::build_decks(&inverter(), corner, &s, Path::new("n"), Path::new("m")).unwrap()),
        ("C2_1", ch::run::build_decks(&c_element(), corner, &s, Path::new("n"), Path::new("m")).unwrap()),
        ("DEFF_1", ch::run::build_decks(&flop(), corner, &s, Path::new("n"), Path::new("m")).unwrap()),
    ];
    for (cell, list) in decks {
        let (_, deck) = list.iter().find(|(p, _)| p == "static").unwrap_or_else(|| panic!("{cell} has no static run"));
        assert!(deck.text.contains(".option gmin=1e-15"), "{cell}");
        // the other runs keep ngspice's gmin
        for (part, other) in list.iter().filter(|(p, _)| p != "static") {
            assert!(!other.text.contains("gmin"), "{cell} {part}");
        }
    }
}

#[test]
fn a_static_run_that_does_not_converge_fails() {
    let expected = vec!["lk_0".to_string(), "lk_1".to_string()];
    let aborted = "lk_0 = -1e-12\nWarning: Dynamic gmin stepping failed\nWarning: source stepping failed\nnote: simulation interrupted\nop simulation(s) aborted\nlk_1 = -1e-12\n";
    assert!(ch::parse_log(aborted, &expected).unwrap_err().contains("did not converge"));
    let limit = "doAnalyses: iteration limit reached\n";
    assert!(ch::parse_log(limit, &expected).unwrap_err().contains("did not converge"));
    // a state whose operating point left no plot reads nothing, and so is missing
    let missing = "lk_0 = -1e-12\nError: no such vector i(vs)\n";
    assert!(ch::parse_log(missing, &expected).is_err());
}

#[test]
fn a_static_run_reads_each_state_from_a_plot_of_its_own() {
    let deck = ch::statics::leakage_deck(&c_element(), &corners()[0], &settings(), Path::new("n"), Path::new("m"));
    let control = &deck.text[deck.text.find(".control").unwrap()..];
    assert_eq!(control.matches("\nop\n").count(), 4);
    assert_eq!(control.matches("destroy all").count(), 4);
    // every reading lies between its own operating point and the plot's end
    for (k, part) in control.split("\nop\n").skip(1).enumerate() {
        let end = part.find("destroy all").unwrap();
        assert!(part[..end].contains(&format!("let lk_{k} = i(vs)")), "{part}");
    }
}

// the pool and the command

#[test]
fn a_progress_line_names_cell_corner_part_count_and_cpu() {
    let job = ch::Job { cell: "DEFF_1".into(), corner: "ss".into(), part: "hold_rising_f_2_1".into(), folder: PathBuf::from("x"), work: ch::Work::Batch(deck_of(&[])) };
    assert_eq!(ch::progress_line(&job, 17, 290, 3.44), "characterise DEFF_1 ss hold_rising_f_2_1: 17 of 290 jobs, 3.4 s CPU");
}

#[test]
fn a_pool_prints_a_line_as_each_job_ends() {
    let folder = scratch("pool");
    let jobs: Vec<ch::Job> = (0..3)
        .map(|k| ch::Job { cell: "INV_1".into(), corner: "tt".into(), part: format!("part{k}"), folder: folder.join(format!("p{k}")), work: ch::Work::Batch(deck_of(&["x"])) })
        .collect();
    // ngspice that cannot start fails each job, which still ends and is counted
    let results = ch::run_pool(&jobs, Path::new("/nonexistent/ngspice"), 2);
    assert_eq!(results.len(), 3);
    assert!(results.iter().all(|(r, _)| r.as_ref().unwrap_err().0.contains("cannot run")));
}

#[test]
fn jobs_zero_is_refused() {
    assert!(ch::run::check_jobs(0).unwrap_err().contains("--jobs 0"));
    assert!(ch::run::check_jobs(1).is_ok());
    let output = Command::new(root().join("target/release/ritile")).args(["characterise", "--jobs", "0", "INV_1"]).current_dir(root()).output().expect("the ritile binary is built by cargo test --release");
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("--jobs 0 runs nothing"), "{}", String::from_utf8_lossy(&output.stderr));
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
    let job = Job { cell: "INV_1".into(), corner: "tt".into(), part: "A_Y".into(), folder: scratch("missing").join("not_there"), work: ch::Work::Batch(deck_of(&["d_0_0_0_r"])) };
    let error = ch::read_run(&job).unwrap_err().0;
    assert!(error.starts_with("INV_1 at tt: cannot read"), "{error}");
}

#[test]
fn a_failed_measurement_in_a_run_names_what_it_was() {
    let folder = scratch("named");
    std::fs::write(folder.join("run.log"), "d_0_0_0_r = failed\n").unwrap();
    let job = Job { cell: "INV_1".into(), corner: "ss".into(), part: "A_Y".into(), folder, work: ch::Work::Batch(deck_of(&["d_0_0_0_r"])) };
    let error = ch::read_run(&job).unwrap_err().0;
    assert!(error.starts_with("INV_1 at ss: measurement d_0_0_0_r failed, the figure d_0_0_0_r"), "{error}");
}

#[test]
fn ngspice_that_cannot_run_fails() {
    let job = Job { cell: "INV_1".into(), corner: "tt".into(), part: "A_Y".into(), folder: scratch("nospice"), work: ch::Work::Batch(deck_of(&["x"])) };
    let error = ch::run_job(&job, Path::new("/nonexistent/ngspice")).0.unwrap_err().0;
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

// the runner of decks written by hand

/// The pin form of scripts/liberty_point.py on tests/cases/liberty/pins.lib, with its status and what it said.
fn liberty_pin(args: &[&str]) -> (Option<i32>, String) {
    let output = Command::new("python3").arg(root().join("scripts/liberty_point.py")).arg("tests/cases/liberty/pins.lib").args(args).current_dir(root()).output().unwrap();
    (output.status.code(), format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr)))
}

#[test]
fn a_pin_attribute_agrees_within_its_tolerance_and_fails_just_past_it() {
    // A's fall_capacitance is 0.0018581 pF: 5% of 0.00195 pF is 0.0000975 pF
    let (inside, said) = liberty_pin(&["C2_1", "A", "fall_capacitance", "0.00195", "5%"]);
    assert_eq!(inside, Some(0), "{said}");
    assert!(said.contains("agrees within 5%"), "{said}");
    let (past, said) = liberty_pin(&["C2_1", "A", "fall_capacitance", "0.00196", "5%"]);
    assert_eq!(past, Some(1), "{said}");
    assert!(said.contains("differs within 5%"), "{said}");
    // below the Liberty's value as well as above it
    assert_eq!(liberty_pin(&["C2_1", "A", "fall_capacitance", "0.00177", "5%"]).0, Some(0));
    assert_eq!(liberty_pin(&["C2_1", "A", "fall_capacitance", "0.00176", "5%"]).0, Some(1));
    // C2_1's A falling into Y rising from low, as a hand deck gives it, against that value
    assert_eq!(liberty_pin(&["C2_1", "A", "fall_capacitance", "0.00227", "5%"]).0, Some(1));
}

#[test]
fn a_missing_twice_given_or_garbled_pin_attribute_fails() {
    for (args, says) in [
        (&["NOCELL", "A", "fall_capacitance", "0.00186", "5%"][..], "no cell NOCELL"),
        (&["C2_1", "Q", "fall_capacitance", "0.00186", "5%"], "C2_1 has no pin Q"),
        (&["C2_1", "A", "max_transition", "0.00186", "5%"], "0 max_transition attributes in C2_1.A"),
        (&["C2_1", "B", "fall_capacitance", "0.0019", "5%"], "2 fall_capacitance attributes in C2_1.B"),
        (&["C2_1", "Y", "capacitance", "0.003", "5%"], "is '0.00x3', not a number"),
        (&["C2_1", "A", "fall_capacitance", "two", "5%"], "'two' is not a number"),
        (&["C2_1", "A", "fall_capacitance", "0.00186", "0.001ns"], "is not a percentage"),
        (&["C2_1", "A", "fall_capacitance", "0.00186"], "usage"),
    ] {
        let (status, said) = liberty_pin(args);
        assert_eq!(status, Some(1), "{args:?}: {said}");
        assert!(said.contains(says), "{args:?}: {said}");
    }
    let output = Command::new("python3").arg(root().join("scripts/liberty_point.py")).args(["tests/cases/liberty/none.lib", "C2_1", "A", "fall_capacitance", "0.00186", "5%"]).current_dir(root()).output().unwrap();
    assert_eq!(output.status.code(), Some(1));
    assert!(String::from_utf8_lossy(&output.stderr).contains("No such file"));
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

/// A full set of made-up figures for the flop's decks: every delay 0.3 ns, every rising-edge point's supply
/// charge `rising` and every falling-edge point's `falling` (in C), Q settled before and after every edge, and Q
/// at D's level at every static state.
fn flop_figures(rising: f64, falling: f64) -> BTreeMap<String, f64> {
    let mut figures = BTreeMap::new();
    for (_, deck) in flop_decks() {
        for key in &deck.expected {
            // the part's second letter is the direction of Q, and pv_ keys begin with D's level
            let q_rises = key.as_bytes().get(4) == Some(&b'r');
            let value = match &key[..3] {
                "d_r" | "d_f" => 3e-10,
                "t_r" | "t_f" => 1e-10,
                "q_r" => rising,
                "q_f" => falling,
                "sb_" => if q_rises { 0.0 } else { 1.8 },
                "sv_" => if q_rises { 1.8 } else { 0.0 },
                "pv_" => if key.starts_with("pv_1") { 1.8 } else { 0.0 },
                "ib_" | "si_" | "pi_" => 0.0,
                "pc_" => -2e-14,
                "lk_" => -4e-11,
                // states 1 and 3 have D high
                "lv_" => if key.ends_with('1') || key.ends_with('3') { 1.8 } else { 0.0 },
                // D is larger with CLK high (state 1), where the larger latch is open
                "qc_" if key == "qc_D_1_r" => -2e-14,
                "qc_" if key == "qc_D_1_f" => 2e-14,
                "qc_" if key.ends_with("_r") => -1e-14,
                "qc_" => 1e-14,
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
    assert_eq!(parts, ["rr", "rf", "fr", "ff", "clock", "static", "capacitance"]);
    let (_, stat) = &decks[5];
    // the clock sweeps up for the states that end high and down for those that end low, one state a sweep
    assert_eq!(stat.text.matches("dc v_CLK 0 1.8 0.01").count(), 2);
    assert_eq!(stat.text.matches("dc v_CLK 1.8 0 -0.01").count(), 2);
    assert!(stat.text.contains("meas dc lk_2 find i(vs) at=1.8"));
    assert!(stat.text.contains("meas dc lk_0 find i(vs) at=0"));
    // one copy of the cell in every deck
    for (part, deck) in &decks {
        assert_eq!(deck.text.lines().filter(|l| l.starts_with("x")).count(), 1, "{part}");
    }
}

#[test]
fn a_flop_whose_q_has_not_settled_before_the_measured_edge_fails() {
    let mut figures = flop_figures(-1e-13, -1e-13);
    figures.insert("sb_ff_3_6".into(), 1.0);
    let error = ch::flipflop::collect(&flop(), &corners()[0], &settings(), &figures).unwrap_err().0;
    assert!(error.contains("CLK falling to Q falling at slew 0.1224745 ns and load 0.1812843 pF: Q has not settled before the measured edge"), "{error}");
    let mut figures = flop_figures(-1e-13, -1e-13);
    figures.insert("ib_rr_0_0".into(), -1e-6 * ch::spec::TAIL_NS * 1e-9);
    assert!(ch::flipflop::collect(&flop(), &corners()[0], &settings(), &figures).unwrap_err().0.contains("before the measured edge"));
    let mut figures = flop_figures(-1e-13, -1e-13);
    figures.insert("sv_rf_6_6".into(), 0.01);
    assert!(ch::flipflop::collect(&flop(), &corners()[0], &settings(), &figures).unwrap_err().0.contains("at the end of the energy window"));
    let mut figures = flop_figures(-1e-13, -1e-13);
    figures.insert("pv_1_2_f".into(), 1.5);
    assert!(ch::flipflop::collect(&flop(), &corners()[0], &settings(), &figures).unwrap_err().0.contains("with Q held"));
}

#[test]
fn the_clock_has_internal_power_of_its_own_for_each_level_of_d() {
    let s = settings();
    let spec = flop();
    let data = ch::flipflop::collect(&spec, &corners()[0], &s, &flop_figures(-1e-13, -1e-13)).unwrap();
    let whens: Vec<&str> = data.pin_power.iter().map(|p| p.when.as_str()).collect();
    assert_eq!(whens, ["!D", "D"]);
    // a supply charge of 20 fC at 1.8 V, less the leakage over the window
    let energy = data.pin_power[0].rise[0];
    assert!(energy > 0.0359 && energy < 0.036, "{energy}");
    let text = write_library("x", &corners()[0], &s, &[LibCell { spec: &spec, area_um2: 51.149, data: Some(&data) }]).unwrap();
    let clock = &text[text.find("pin (\"CLK\")").unwrap()..text.find("pin (\"D\")").unwrap()];
    assert_eq!(clock.matches("internal_power ()").count(), 2);
    assert!(clock.contains("when : \"!D\";") && clock.contains("rise_power (\"power_inputs_7\")"));
    assert!(text.contains("power_lut_template (\"power_inputs_7\")"));
    let mut broken = data.clone();
    broken.pin_power[1].fall.pop();
    assert!(write_library("x", &corners()[0], &s, &[LibCell { spec: &spec, area_um2: 51.149, data: Some(&broken) }]).unwrap_err().contains("fall_power of pin CLK when D"));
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
        let q = &text[text.find("pin (\"Q\")").unwrap()..];
        let at = text.len() - q.len() + q.find("internal_power ()").unwrap();
        assert_eq!(q.matches("internal_power ()").count(), 1, "one group for Q");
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
    // the greatest rise and the greatest fall may come from different states
    assert_eq!(ch::greatest_capacitance(&[(0.002, 0.001), (0.001, 0.003)]), (0.002, 0.003));
    assert_eq!(ch::greatest_capacitance(&[(0.001, 0.003), (0.002, 0.001)]), (0.002, 0.003));
    let data = ch::flipflop::collect(&flop(), &corners()[0], &settings(), &flop_figures(-1e-13, -1e-13)).unwrap();
    let (rise, _) = data.capacitance["D"];
    assert!((rise - 2e-14 / 1.8 * 1e12).abs() < 1e-9, "D takes the state with CLK high: {rise}");
    // and in the other order, CLK high first
    let mut figures = flop_figures(-1e-13, -1e-13);
    for (edge, sign) in [("r", -1.0), ("f", 1.0)] {
        let (low, high) = (figures[&format!("qc_D_0_{edge}")], figures[&format!("qc_D_1_{edge}")]);
        figures.insert(format!("qc_D_0_{edge}"), high);
        figures.insert(format!("qc_D_1_{edge}"), low);
        assert!(sign * high > sign * low);
    }
    let swapped = ch::flipflop::collect(&flop(), &corners()[0], &settings(), &figures).unwrap();
    assert_eq!(swapped.capacitance["D"], data.capacitance["D"]);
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
