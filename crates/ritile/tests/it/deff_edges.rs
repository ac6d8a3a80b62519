use crate::common;
use common::transcript;

#[test]
fn missing_netlist_fails() {
    let output = common::run_script("deff_edges.sh", Some("build/extracted/DEFF_1_absent.spice"));
    let text = transcript(&output);
    assert!(!output.status.success(), "a missing netlist must fail:\n{text}");
    assert!(text.contains("DEFF_1_absent.spice is missing"), "{text}");
    assert!(!text.contains("edges_captured"), "{text}");
}

#[test]
fn missing_ngspice_fails() {
    common::assert_fails_without_ngspice("deff_edges.sh", Some("tests/cases/deff_edges/DEFF_1_rising_only.spice"));
}
