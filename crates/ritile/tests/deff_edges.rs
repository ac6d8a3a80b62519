use std::process::Output;

mod common;
use common::{root, transcript};

fn require_extracted() {
    common::require_extracted(&["DEFF_1"], "deff_edges");
}

fn require_ngspice() {
    common::require_ngspice("deff_edges");
}

fn run_script(netlist: Option<&str>) -> Output {
    common::run_script("deff_edges.sh", netlist)
}

/// The figure of a successful run.
fn edges_captured(output: &Output) -> f64 {
    let text = transcript(output);
    assert!(output.status.success(), "scripts/deff_edges.sh failed:\n{text}");
    let stdout = String::from_utf8_lossy(&output.stdout);
    let lines: Vec<&str> = stdout.lines().filter(|line| line.starts_with("edges_captured = ")).collect();
    assert_eq!(lines.len(), 1, "wanted one edges_captured line:\n{text}");
    let value = &lines[0]["edges_captured = ".len()..];
    value.parse().unwrap_or_else(|_| panic!("'{}' is no number:\n{text}", lines[0]))
}

#[test]
fn extracted_cell_captures_at_both_edges() {
    require_ngspice();
    require_extracted();

    let output = run_script(None);
    assert_eq!(edges_captured(&output), 2.0, "{}", transcript(&output));
}

#[test]
fn rising_only_cell_scores_one() {
    require_ngspice();

    let output = run_script(Some("tests/cases/deff_edges/DEFF_1_rising_only.spice"));
    assert_eq!(edges_captured(&output), 1.0, "{}", transcript(&output));
}

#[test]
fn missing_netlist_fails() {
    let output = run_script(Some("build/extracted/DEFF_1_absent.spice"));
    let text = transcript(&output);
    assert!(!output.status.success(), "a missing netlist must fail:\n{text}");
    assert!(text.contains("DEFF_1_absent.spice is missing"), "{text}");
    assert!(!text.contains("edges_captured"), "{text}");
}

#[test]
fn netlist_without_the_cell_fails() {
    require_ngspice();

    let netlist = root().join("build/bench/deff_edges_cases/no_deff.spice");
    std::fs::create_dir_all(netlist.parent().unwrap()).expect("cannot create build/bench/deff_edges_cases");
    std::fs::write(&netlist, "* a netlist without DEFF_1\n.subckt OTHER A B\nr1 A B 1k\n.ends\n")
        .expect("cannot write the netlist without DEFF_1");

    let output = run_script(Some("build/bench/deff_edges_cases/no_deff.spice"));
    let text = transcript(&output);
    assert!(!output.status.success(), "an ngspice error must fail the run:\n{text}");
    assert!(text.contains("ngspice failed"), "{text}");
    assert!(!String::from_utf8_lossy(&output.stdout).contains("edges_captured"), "{text}");
}

#[test]
fn missing_ngspice_fails() {
    common::assert_fails_without_ngspice("deff_edges.sh", Some("tests/cases/deff_edges/DEFF_1_rising_only.spice"));
}
