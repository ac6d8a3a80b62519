use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use ritile::cdl::read_cdl;
use ritile::characterise::{self as ch, CellSpec, Corner, Settings};
use ritile::characterise::constraint::{self as cn, ConstraintSettings, Kind, Search};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn settings() -> Settings {
    ch::read_settings(&root().join("tech/characterisation.toml")).unwrap()
}

fn constraint_settings() -> ConstraintSettings {
    cn::read_constraint_settings(&root().join("tech/characterisation.toml")).unwrap()
}

fn corners() -> Vec<Corner> {
    ch::read_corners(&root().join("signoff/ritile.limits.toml")).unwrap()
}

fn flop() -> CellSpec {
    let netlist = read_cdl(&root().join("cells/DEFF_1.cdl")).unwrap();
    ch::cell_spec(&root().join("cells/functions.toml"), &netlist).unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("constraint").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// Both rounds of one search at the middle grid point, on the extracted cell; returns the first round's
/// bracket and the constraint.
fn search_at_middle(search: Search, folder: &str) -> ((f64, f64), f64) {
    search_at(search, 1, 1, folder)
}

fn search_at(search: Search, i: usize, j: usize, folder: &str) -> ((f64, f64), f64) {
    let netlist = root().join("build/extracted/DEFF_1.spice");
    assert!(netlist.is_file(), "{} is missing: run `make extract` first", netlist.display());
    let models = Path::new(&std::env::var("PDK_ROOT").unwrap_or("/opt/pdk".into())).join("sky130A/libs.tech/combined/sky130.lib.spice");
    let (s, cs, corner) = (settings(), constraint_settings(), corners()[0].clone());
    let (d_slew, clock_slew) = (cs.d_slews[i], cs.clock_slews[j]);
    let run = |offsets: &[f64], round: &str| -> BTreeMap<String, f64> {
        let deck = cn::build_point_deck(&flop(), &corner, &s, &cs, &search, d_slew, clock_slew, offsets, &netlist, &models).unwrap();
        let job = ch::Job { cell: "DEFF_1".into(), corner: "tt".into(), folder: scratch(&format!("{folder}_{round}")), deck };
        ch::run_job(&job, Path::new("ngspice")).unwrap()
    };
    let first = cn::first_offsets(&cs, cn::span(&cs, &s, d_slew, clock_slew));
    let (_, passes) = cn::judge(&search, &corner, &cs, first.len(), &run(&first, "1")).unwrap();
    let bracket = cn::first_bracket(&first, &passes).unwrap();
    let second = cn::second_offsets(&cs, bracket.0, bracket.1);
    let (_, passes) = cn::judge(&search, &corner, &cs, second.len(), &run(&second, "2")).unwrap();
    (bracket, cn::second_value(bracket, &second, &passes).unwrap())
}

#[test]
fn a_setup_search_brackets_and_refines() {
    let search = Search { kind: Kind::Setup, clock_rises: true, d_rises: true };
    let (bracket, value) = search_at_middle(search, "setup_rising_r");
    println!("setup_rising, D rising, tt: bracket {:?}, value {value} ns", bracket);
    assert!(value > bracket.0 && value <= bracket.1);
}

// offsets and brackets

#[test]
fn the_rounds_spread_their_copies_over_the_span_and_inside_the_bracket() {
    let cs = constraint_settings();
    let first = cn::first_offsets(&cs, (-0.5, 0.5));
    assert_eq!(first.len(), cs.copies);
    assert_eq!((first[0], first[cs.copies - 1]), (-0.5, 0.5));
    let second = cn::second_offsets(&cs, 0.1, 0.2);
    assert_eq!(second.len(), cs.copies);
    assert!(second.iter().all(|o| *o > 0.1 && *o < 0.2));
}

#[test]
fn the_least_passing_offset_lies_above_the_last_failure() {
    let offsets = [0.0, 0.1, 0.2, 0.3];
    assert_eq!(cn::least_passing(&offsets, &[false, false, true, true]).unwrap(), Some(2));
    // a pass below a failure does not count
    assert_eq!(cn::least_passing(&offsets, &[true, false, true, true]).unwrap(), Some(2));
    assert_eq!(cn::least_passing(&offsets, &[false, true, true, false]).unwrap(), None);
    assert_eq!(cn::least_passing(&offsets, &[true, true, true, true]).unwrap(), Some(0));
    assert!(cn::least_passing(&offsets, &[true, true]).is_err());
    assert!(cn::least_passing(&[0.0, 0.2, 0.1], &[false, true, true]).is_err());
    assert!(cn::least_passing(&[], &[]).is_err());
}

#[test]
fn a_first_round_must_bracket_the_boundary() {
    let offsets = [0.0, 0.1, 0.2, 0.3];
    assert_eq!(cn::first_bracket(&offsets, &[false, false, true, true]).unwrap(), (0.1, 0.2));
    assert!(cn::first_bracket(&offsets, &[true; 4]).unwrap_err().contains("every capture passes"));
    assert!(cn::first_bracket(&offsets, &[false; 4]).unwrap_err().contains("no capture passes"));
}

#[test]
fn the_second_round_gives_its_least_pass_or_the_bracket_end() {
    let bracket = (0.1, 0.2);
    let offsets = [0.125, 0.15, 0.175];
    assert_eq!(cn::second_value(bracket, &offsets, &[false, true, true]).unwrap(), 0.15);
    assert_eq!(cn::second_value(bracket, &offsets, &[false, false, false]).unwrap(), 0.2);
    assert_eq!(cn::second_value(bracket, &offsets, &[true, true, true]).unwrap(), 0.125);
    assert!(cn::second_value(bracket, &[0.1, 0.15], &[false, true]).is_err());
}

// verdicts

fn figures(pairs: &[(&str, f64)]) -> BTreeMap<String, f64> {
    pairs.iter().map(|(k, v)| (k.to_string(), *v)).collect()
}

#[test]
fn a_capture_passes_up_to_the_push_out_and_a_tenth_of_the_supply() {
    let (cs, corner) = (constraint_settings(), corners()[0].clone());
    let setup = Search { kind: Kind::Setup, clock_rises: true, d_rises: true };
    let reference = 0.4e-9;
    let limit = reference * (1.0 + cs.pushout_pct / 100.0);
    let f = figures(&[
        ("c_0", reference),
        ("l_0", 1.8),
        ("c_1", limit * 0.999),
        ("l_1", 1.8),
        ("c_2", limit * 1.001),
        ("l_2", 1.8),
        ("c_3", 0.4e-9),
        ("l_3", 0.9 * 1.8 + 0.001),
        ("c_4", 0.4e-9),
        ("l_4", 0.9 * 1.8 - 0.001),
        // c_5 failed: Q never crossed
        ("l_5", 0.0),
    ]);
    let (found, verdicts) = cn::judge(&setup, &corner, &cs, 5, &f).unwrap();
    assert!((found - 0.4).abs() < 1e-12);
    assert_eq!(verdicts, [true, false, true, false, false]);
    // a hold search stores the value opposite to D's late move
    let hold = Search { kind: Kind::Hold, clock_rises: true, d_rises: true };
    let f = figures(&[("c_0", reference), ("l_0", 0.0), ("c_1", reference), ("l_1", 0.0), ("c_2", reference), ("l_2", 1.8)]);
    assert_eq!(cn::judge(&hold, &corner, &cs, 2, &f).unwrap().1, [true, false]);
}

#[test]
fn a_missing_reference_or_level_fails() {
    let (cs, corner) = (constraint_settings(), corners()[0].clone());
    let setup = Search { kind: Kind::Setup, clock_rises: false, d_rises: false };
    assert!(cn::judge(&setup, &corner, &cs, 1, &figures(&[("l_0", 0.0), ("c_1", 1e-10), ("l_1", 0.0)])).is_err());
    assert!(cn::judge(&setup, &corner, &cs, 1, &figures(&[("c_0", 1e-10), ("l_0", 0.0), ("c_1", 1e-10)])).unwrap_err().contains("copy 1"));
    // a reference that stores the wrong value
    assert!(cn::judge(&setup, &corner, &cs, 1, &figures(&[("c_0", 1e-10), ("l_0", 1.8), ("c_1", 1e-10), ("l_1", 0.0)])).is_err());
}

// decks and settings

#[test]
fn a_point_deck_lets_only_the_searching_copies_fail() {
    let (s, cs, corner) = (settings(), constraint_settings(), corners()[1].clone());
    let search = Search { kind: Kind::Hold, clock_rises: false, d_rises: true };
    let span = cn::span(&cs, &s, cs.d_slews[0], cs.clock_slews[2]);
    let offsets = cn::first_offsets(&cs, span);
    let deck = cn::build_point_deck(&flop(), &corner, &s, &cs, &search, cs.d_slews[0], cs.clock_slews[2], &offsets, Path::new("n.spice"), Path::new("m.lib")).unwrap();
    assert_eq!(deck.expected.len(), 2 * (cs.copies + 1));
    assert_eq!(deck.may_fail.len(), cs.copies);
    assert!(!deck.may_fail.contains(&"c_0".to_string()));
    assert!(deck.text.contains(".lib m.lib ss"));
    // the reference of a hold search has no late move
    let reference = deck.text.lines().find(|l| l.starts_with("vd0 ")).unwrap();
    assert_eq!(reference.matches('n').count(), 2, "{reference}");
    let outside = [span.1 + 0.01];
    assert!(cn::build_point_deck(&flop(), &corner, &s, &cs, &search, cs.d_slews[0], cs.clock_slews[2], &outside, Path::new("n"), Path::new("m")).is_err());
}

#[test]
fn the_constraint_settings_refuse_too_few_copies_or_a_missing_key() {
    let dir = scratch("settings");
    let text = std::fs::read_to_string(root().join("tech/characterisation.toml")).unwrap();
    let path = dir.join("few.toml");
    std::fs::write(&path, text.replace("copies = 16", "copies = 2")).unwrap();
    assert!(cn::read_constraint_settings(&path).unwrap_err().0.contains("copies"));
    std::fs::write(&path, text.replace("pushout_pct = 10.0\n", "")).unwrap();
    assert!(cn::read_constraint_settings(&path).unwrap_err().0.contains("pushout_pct"));
    std::fs::write(&path, text.replace("d_slew_ns = [0.01, 0.1224745, 0.6507428]", "d_slew_ns = [0.1224745, 0.01, 0.6507428]")).unwrap();
    assert!(cn::read_constraint_settings(&path).unwrap_err().0.contains("d_slew_ns"));
}

#[test]
fn every_edge_direction_and_kind_is_searched() {
    let spec = flop();
    let searches = cn::searches(spec.flip_flop.as_ref().unwrap());
    assert_eq!(searches.len(), 8);
    let types: std::collections::BTreeSet<&str> = searches.iter().map(|s| s.timing_type()).collect();
    assert_eq!(types.into_iter().collect::<Vec<_>>(), ["hold_falling", "hold_rising", "setup_falling", "setup_rising"]);
}

// a second simulation of one committed figure

#[test]
fn deff1_setup_at_tt_agrees_with_a_bisection_by_hand() {
    let output = std::process::Command::new("bash").arg(root().join("scripts/deff1_setup_bisect.sh")).current_dir(root()).output().expect("bash runs");
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{text}");
    let line = text.lines().find(|l| l.starts_with("setup_ns = ")).unwrap_or_else(|| panic!("no setup_ns in {text}"));
    let hand: f64 = line["setup_ns = ".len()..].trim().parse().unwrap();

    let liberty = std::fs::read_to_string(root().join("lib/ritile__tt_025C_1v80.lib")).unwrap();
    let tables = ritile::liberty::read_tables(&liberty, "DEFF_1").unwrap();
    let table = tables.iter().find(|t| t.timing_type == "setup_rising" && t.kind == "rise_constraint").expect("a setup_rising table for D rising");
    let (s, cs) = (settings(), constraint_settings());
    let (d_slew, clock_slew) = (cs.d_slews[1], cs.clock_slews[1]);
    let value = ritile::liberty::interpolate(table, d_slew, clock_slew);
    // one step of the second round: the first round's step shared among the copies and the two ends
    let span = cn::span(&cs, &s, d_slew, clock_slew);
    let step = (span.1 - span.0) / (cs.copies - 1) as f64 / (cs.copies + 1) as f64;
    assert!((value - hand).abs() <= step, "setup_rising of D rising: {value} ns in the Liberty against {hand} ns by bisection, step {step} ns");
    // the search's value is a passing offset, so it lies at or above the bisection's
    assert!(value >= hand - 0.0005, "{value} against {hand}");
}
