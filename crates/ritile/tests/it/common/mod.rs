// Helpers of the tests that run a bench script on extracted cells.
#![allow(dead_code)]

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

/// The benches run on extracted cells, so a missing netlist fails the test rather than skipping it.
pub fn require_extracted(cells: &[&str], bench: &str) {
    for cell in cells {
        let path = root().join(format!("build/extracted/{cell}.spice"));
        assert!(
            path.is_file(),
            "{} is missing: the {bench} bench runs on extracted cells, so build the layouts and run \
             `signoff extract signoff/ritile.toml` (make extract) first",
            path.display()
        );
    }
}

pub fn require_ngspice(bench: &str) {
    let version = Command::new("ngspice").arg("-v").output();
    assert!(version.is_ok_and(|o| o.status.success()), "ngspice must be on PATH for the {bench} bench");
}

/// Runs a script of scripts/ from the project's root, with one argument or none.
pub fn run_script(script: &str, argument: Option<&str>) -> Output {
    let mut command = Command::new("bash");
    command.arg(root().join("scripts").join(script)).current_dir(root());
    if let Some(argument) = argument {
        command.arg(argument);
    }
    command.output().expect("cannot start bash")
}

pub fn transcript(output: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

fn on_path(program: &str, path: &str) -> Option<PathBuf> {
    path.split(':').map(|folder| Path::new(folder).join(program)).find(|file| file.is_file())
}

/// Runs a script with ngspice taken off PATH; the run must fail and say so.
pub fn assert_fails_without_ngspice(script: &str, argument: Option<&str>) {
    let full = std::env::var("PATH").unwrap_or_default();
    let bash = on_path("bash", &full).expect("bash is not on PATH");
    let kept: Vec<&str> = full.split(':').filter(|folder| on_path("ngspice", folder).is_none()).collect();
    let path = kept.join(":");
    assert!(on_path("ngspice", &path).is_none(), "ngspice is still on {path}");

    let mut command = Command::new(bash);
    command.arg(root().join("scripts").join(script)).current_dir(root()).env("PATH", &path);
    if let Some(argument) = argument {
        command.arg(argument);
    }
    let output = command.output().expect("cannot start bash");
    let text = transcript(&output);
    assert!(!output.status.success(), "the run must fail without ngspice:\n{text}");
    assert!(text.contains("ngspice is not on PATH"), "{text}");
}
