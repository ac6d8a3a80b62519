use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use ritile::cdl::read_cdl;
use ritile::characterise::{self as ch, CellSpec, Corner, Deck};
use ritile::characterise::constraint::{self as cn, ConstraintSettings, Kind, Search};
use ritile::edgecheck::{self as ec, CheckDeck, EdgeTables};
use ritile::liberty::ReadTable;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn constraint_settings() -> ConstraintSettings {
    cn::read_constraint_settings(&root().join("tech/characterisation.toml")).unwrap()
}

fn corner() -> Corner {
    ch::read_corners(&root().join("signoff/ritile.limits.toml")).unwrap()[0].clone()
}

fn flop() -> CellSpec {
    let netlist = read_cdl(&root().join("cells/DEFF_1.cdl")).unwrap();
    ch::cell_spec(&root().join("cells/functions.toml"), &netlist).unwrap()
}

fn flat(value: f64, timing_type: &str, kind: &str) -> ReadTable {
    ReadTable {
        output: "Q".into(),
        related: "CLK".into(),
        kind: kind.into(),
        timing_type: timing_type.into(),
        index_1: vec![0.01, 1.0],
        index_2: vec![0.0005, 0.2],
        values: vec![vec![value; 2]; 2],
    }
}

/// Clock-to-Q tables of each edge and direction of Q, ns.
fn delays(rising: (f64, f64), falling: (f64, f64)) -> EdgeTables {
    let mut delays = BTreeMap::new();
    for (edge, (r, f)) in [("rising_edge", rising), ("falling_edge", falling)] {
        delays.insert((edge.to_string(), "cell_rise".to_string()), flat(r, edge, "cell_rise"));
        delays.insert((edge.to_string(), "cell_fall".to_string()), flat(f, edge, "cell_fall"));
    }
    EdgeTables { delays, constraints: BTreeMap::new() }
}

/// A check deck of every search at table value `value` (ns), with made-up runs in which a capture passes
/// from `boundary` on; the setup references give the clock-to-Q of each edge and direction of Q.
fn runs(value: f64, boundary: f64, rising: (f64, f64), falling: (f64, f64)) -> (Vec<CheckDeck>, Vec<BTreeMap<String, f64>>) {
    let spec = flop();
    let mut decks = Vec::new();
    let mut figures = Vec::new();
    for search in cn::searches(spec.flip_flop.as_ref().unwrap()) {
        let offsets = vec![value - ec::shift(value), value];
        let reference = match (search.clock_rises, search.q_rises()) {
            (true, true) => rising.0,
            (true, false) => rising.1,
            (false, true) => falling.0,
            (false, false) => falling.1,
        };
        let stored = if search.q_rises() { 1.8 } else { 0.0 };
        let mut f = BTreeMap::from([("c_0".to_string(), reference * 1e-9), ("l_0".to_string(), stored)]);
        for (k, o) in offsets.iter().enumerate() {
            let pass = *o >= boundary;
            if pass {
                f.insert(format!("c_{}", k + 1), reference * 1e-9);
            }
            f.insert(format!("l_{}", k + 1), if pass { stored } else { 1.8 - stored });
        }
        decks.push(CheckDeck { search, value, offsets });
        figures.push(f);
    }
    (decks, figures)
}

const RISING: (f64, f64) = (0.3778, 0.3007);
const FALLING: (f64, f64) = (0.3704, 0.4118);

fn failures(value: f64, boundary: f64) -> Vec<String> {
    let (decks, figures) = runs(value, boundary, RISING, FALLING);
    ec::evaluate(&corner(), &constraint_settings(), &delays(RISING, FALLING), &decks, &figures).unwrap().1
}

// the move past a table value

#[test]
fn the_move_is_thirty_percent_or_ten_picoseconds() {
    assert!((ec::shift(-0.08) - 0.024).abs() < 1e-12);
    assert!((ec::shift(0.0) - 0.010).abs() < 1e-12);
    assert!((ec::shift(0.02) - 0.010).abs() < 1e-12);
    assert!((ec::shift(0.05) - 0.015).abs() < 1e-12);
    // the two rules meet at a third of 100 ps
    assert!((ec::shift(0.0333) - 0.010).abs() < 1e-12);
    assert!((ec::shift(0.0334) - 0.01002).abs() < 1e-9);
}

#[test]
fn negative_zero_and_positive_constraints_pass_inside_and_fail_past_their_limits() {
    for value in [-0.08, 0.0, 0.125] {
        let moved = value - ec::shift(value);
        // the true boundary just inside the table value, and just above the moved offset
        assert!(failures(value, value - 0.0005).is_empty(), "{value}");
        assert!(failures(value, moved + 0.0005).is_empty(), "{value}");
        // just past the table value: the capture fails there
        let past = failures(value, value + 0.0005);
        assert_eq!(past.len(), 8, "{value}: {past:?}");
        assert!(past[0].contains("fails at the table value"), "{past:?}");
        // just below the moved offset: the moved capture still passes
        let still = failures(value, moved - 0.0005);
        assert_eq!(still.len(), 8, "{value}: {still:?}");
        assert!(still[0].contains("still passes"), "{still:?}");
    }
}

// the edges

#[test]
fn a_table_must_lie_nearer_its_own_edge_in_either_order() {
    assert!(ec::nearer_own(0.3779, 0.3778, 0.3704));
    assert!(!ec::nearer_own(0.3704, 0.3778, 0.3704));
    assert!(ec::nearer_own(0.3704, 0.3704, 0.3778));
    assert!(!ec::nearer_own(0.3778, 0.3704, 0.3778));
    // edges that the simulation cannot tell apart pass
    assert!(ec::nearer_own(0.3, 0.3704, 0.3704));
}

#[test]
fn exchanged_edge_tables_fail() {
    let (decks, figures) = runs(0.1, 0.08, RISING, FALLING);
    let (cs, corner) = (constraint_settings(), corner());
    assert!(ec::evaluate(&corner, &cs, &delays(RISING, FALLING), &decks, &figures).unwrap().1.is_empty());
    let swapped = ec::evaluate(&corner, &cs, &delays(FALLING, RISING), &decks, &figures).unwrap().1;
    assert_eq!(swapped.len(), 4, "{swapped:?}");
    assert!(swapped.iter().any(|f| f.starts_with("rising_edge cell_fall") && f.contains("nearer the falling_edge simulation")));
}

#[test]
fn runs_that_do_not_match_the_decks_fail() {
    let (decks, mut figures) = runs(0.1, 0.08, RISING, FALLING);
    figures.pop();
    assert!(ec::evaluate(&corner(), &constraint_settings(), &delays(RISING, FALLING), &decks, &figures).is_err());
    let (decks, mut figures) = runs(0.1, 0.08, RISING, FALLING);
    figures[0].remove("c_0");
    assert!(ec::evaluate(&corner(), &constraint_settings(), &delays(RISING, FALLING), &decks, &figures).is_err());
}

// reading the Liberty

fn committed_tt() -> String {
    std::fs::read_to_string(root().join("lib/ritile__tt_025C_1v80.lib")).unwrap()
}

#[test]
fn the_committed_liberty_has_every_edge_and_constraint() {
    let spec = flop();
    let tables = ec::read_edge_tables(&committed_tt(), &spec, spec.flip_flop.as_ref().unwrap()).unwrap();
    assert_eq!(tables.delays.len(), 4);
    assert_eq!(tables.constraints.len(), 8);
}

#[test]
fn a_liberty_without_a_falling_edge_or_with_a_garbled_table_fails() {
    let spec = flop();
    let ff = spec.flip_flop.as_ref().unwrap();
    let text = committed_tt();
    let no_falling = text.replace("timing_type : falling_edge;", "timing_type : rising_edge;");
    let error = ec::read_edge_tables(&no_falling, &spec, ff).unwrap_err();
    assert!(error.contains("2 cell_rise tables of rising_edge") || error.contains("no falling_edge arc"), "{error}");
    let no_hold = text.replace("timing_type : hold_falling;", "timing_type : combinational;");
    assert!(ec::read_edge_tables(&no_hold, &spec, ff).unwrap_err().contains("no hold_falling arc"));
    // a constraint table with a value missing from a row
    let start = text.find("rise_constraint").unwrap();
    let values = start + text[start..].find("values (\"").unwrap() + 9;
    let comma = values + text[values..].find(", ").unwrap();
    let garbled = format!("{}{}", &text[..values], &text[comma + 2..]);
    assert!(ec::read_edge_tables(&garbled, &spec, ff).unwrap_err().contains("does not fit its indices"));
}

#[test]
fn a_missing_run_folder_or_liberty_fails() {
    let job = ch::Job {
        cell: "DEFF_1".into(),
        corner: "tt".into(),
        part: "setup_rising_r".into(),
        folder: PathBuf::from("/nonexistent/edge"),
        work: ch::Work::Batch(Deck { text: String::new(), expected: vec!["c_0".into()], meaning: BTreeMap::new(), may_fail: Vec::new() }),
    };
    assert!(ch::read_run(&job).unwrap_err().0.contains("cannot read"));
    let output = Command::new(root().join("target/release/ritile"))
        .args(["edge-check", "--lib-dir", "/nonexistent/lib", "DEFF_1"])
        .current_dir(root())
        .output()
        .expect("the ritile binary is built by cargo test --release");
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("/nonexistent/lib"));
    let output = Command::new(root().join("target/release/ritile")).args(["edge-check", "INV_1"]).current_dir(root()).output().unwrap();
    assert!(String::from_utf8_lossy(&output.stderr).contains("not a flip-flop"));
    let output = Command::new(root().join("target/release/ritile")).args(["edge-check", "--jobs", "0", "DEFF_1"]).current_dir(root()).output().unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("--jobs 0 runs nothing"));
    let _ = Path::new("");
    let _ = Search { kind: Kind::Setup, clock_rises: true, d_rises: true };
}
