use std::collections::HashMap;
use std::process::Output;

mod common;
use common::{root, transcript};

fn require_extracted() {
    common::require_extracted(&["C2_1", "INV_1"], "C2_1 loop");
}

fn require_ngspice() {
    common::require_ngspice("C2_1 loop");
}

fn run_script(deck: Option<&str>) -> Output {
    common::run_script("c2_loop.sh", deck)
}

/// `name = value` lines of one corner's result file.
fn results(name: &str, corner: &str) -> HashMap<String, String> {
    let path = root().join(format!("build/bench/{name}_{corner}.txt"));
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()));
    text.lines()
        .filter_map(|line| line.split_once(" = "))
        .map(|(key, value)| (key.trim().to_string(), value.trim().to_string()))
        .collect()
}

fn number(found: &HashMap<String, String>, key: &str, corner: &str) -> f64 {
    let value = found.get(key).unwrap_or_else(|| panic!("no '{key}' line at {corner}"));
    let parsed: f64 = value.parse().unwrap_or_else(|_| panic!("'{key} = {value}' at {corner} is no number"));
    assert!(parsed.is_finite(), "'{key} = {value}' at {corner}");
    parsed
}

#[test]
fn bench_oscillates_at_tt_and_ss() {
    require_ngspice();
    require_extracted();

    let output = run_script(None);
    let text = transcript(&output);
    assert!(output.status.success(), "scripts/c2_loop.sh failed:\n{text}");

    let stdout = String::from_utf8_lossy(&output.stdout);
    for corner in ["tt", "ss"] {
        let prefix = format!("loop {corner}: oscillates, T0 = ");
        let line = stdout
            .lines()
            .find(|line| line.starts_with(&prefix))
            .unwrap_or_else(|| panic!("no '{prefix}' line:\n{text}"));
        let printed = line[prefix.len()..].strip_suffix(" ns").unwrap_or_else(|| panic!("no unit in '{line}'"));
        let printed: f64 = printed.parse().unwrap_or_else(|_| panic!("T0 in '{line}' is no number"));
        assert!(printed > 0.0, "{line}");

        let found = results("c2_loop", corner);
        let edges = number(&found, "pd_edges", corner);
        assert!(edges >= 10.0, "{edges} rising PD edges in the late window at {corner}");
        let t0 = number(&found, "t0_ns", corner);
        let high = number(&found, "t_high_ns", corner);
        let low = number(&found, "t_low_ns", corner);
        assert_eq!(t0, printed, "T0 printed and T0 in the result file at {corner}");
        assert!(high > 0.0 && low > 0.0, "half periods {high} and {low} ns at {corner}");
        assert!((high + low - t0).abs() < 1e-3 * t0, "{high} + {low} ns is not T0 = {t0} ns at {corner}");
    }
}

#[test]
fn loop_with_an_inverter_after_mcswap_is_reported_latched() {
    require_ngspice();
    require_extracted();

    let output = run_script(Some("tests/cases/loop/c2_loop_inverted.sp"));
    let text = transcript(&output);
    assert!(!output.status.success(), "a latched loop must fail:\n{text}");
    let stdout = String::from_utf8_lossy(&output.stdout);
    for corner in ["tt", "ss"] {
        assert!(stdout.lines().any(|line| line == format!("loop {corner}: latched")), "{corner} not latched:\n{text}");
        let found = results("c2_loop_inverted", corner);
        assert_eq!(found.get("pd_edges").map(String::as_str), Some("0"), "PD edges at {corner}:\n{text}");
    }
    assert!(!stdout.contains("oscillates"), "{text}");
}

#[test]
fn unparsable_and_missing_result_lines_fail() {
    require_ngspice();

    let deck = root().join("build/bench/c2_loop_garbled.sp");
    std::fs::create_dir_all(deck.parent().unwrap()).expect("cannot create build/bench");
    std::fs::write(
        &deck,
        "* loop deck with a garbled period and no low half period\n\
         vpd pd 0 0\n\
         rpd pd 0 1k\n\
         .control\n\
         op\n\
         echo \"pd_edges = 40\"\n\
         echo \"t0_ns = fast\"\n\
         echo \"t_high_ns = 0.2\"\n\
         .endc\n\
         .end\n",
    )
    .expect("cannot write the garbled deck");

    let output = run_script(Some("build/bench/c2_loop_garbled.sp"));
    let text = transcript(&output);
    assert!(!output.status.success(), "garbled results must fail:\n{text}");
    assert!(text.contains("no single numeric t0_ns line"), "{text}");
    assert!(text.contains("no single numeric t_low_ns line"), "{text}");
    assert!(!String::from_utf8_lossy(&output.stdout).contains("loop "), "{text}");
}

#[test]
fn missing_ngspice_fails() {
    common::assert_fails_without_ngspice("c2_loop.sh", None);
}
