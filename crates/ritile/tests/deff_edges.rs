use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

/// The bench runs on the extracted cell, so a missing netlist fails the test rather than skipping it.
fn require_extracted() {
    let path = root().join("build/extracted/DEFF_1.spice");
    assert!(
        path.is_file(),
        "{} is missing: the deff_edges bench runs on the extracted cell, so build the layouts and run \
         `signoff extract signoff/ritile.toml` (make extract) first",
        path.display()
    );
}

fn require_ngspice() {
    let version = Command::new("ngspice").arg("-v").output();
    assert!(version.is_ok_and(|o| o.status.success()), "ngspice must be on PATH for the deff_edges bench");
}

fn run_script(netlist: Option<&str>) -> Output {
    let mut command = Command::new("bash");
    command.arg(root().join("scripts/deff_edges.sh")).current_dir(root());
    if let Some(netlist) = netlist {
        command.arg(netlist);
    }
    command.output().expect("cannot start bash")
}

fn transcript(output: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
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

fn on_path(program: &str, path: &str) -> Option<PathBuf> {
    path.split(':').map(|folder| Path::new(folder).join(program)).find(|file| file.is_file())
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
    let full = std::env::var("PATH").unwrap_or_default();
    let bash = on_path("bash", &full).expect("bash is not on PATH");
    let kept: Vec<&str> = full.split(':').filter(|folder| on_path("ngspice", folder).is_none()).collect();
    let path = kept.join(":");
    assert!(on_path("ngspice", &path).is_none(), "ngspice is still on {path}");

    let output = Command::new(bash)
        .arg(root().join("scripts/deff_edges.sh"))
        .arg("tests/cases/deff_edges/DEFF_1_rising_only.spice")
        .current_dir(root())
        .env("PATH", &path)
        .output()
        .expect("cannot start bash");
    let text = transcript(&output);
    assert!(!output.status.success(), "the run must fail without ngspice:\n{text}");
    assert!(text.contains("ngspice is not on PATH"), "{text}");
}
