use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use crate::common;
use common::{root, transcript};

fn scratch(test: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("bench").join(test);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn program(name: &str) -> PathBuf {
    let path = std::env::var("PATH").unwrap_or_default();
    path.split(':')
        .map(|folder| Path::new(folder).join(name))
        .find(|file| file.is_file())
        .unwrap_or_else(|| panic!("{name} is not on PATH"))
}

fn table(budget: &Path, bench: &Path) -> Output {
    Command::new(root().join("scripts/bench_table.py"))
        .arg("--budget")
        .arg(budget)
        .arg("--bench")
        .arg(bench)
        .current_dir(root())
        .output()
        .expect("cannot start scripts/bench_table.py")
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/bench").join(name)
}

/// The rows of a printed table that name a budget line, by name.
fn rows(stdout: &str) -> BTreeMap<String, String> {
    ["build", "simulation", "total"]
        .iter()
        .map(|name| {
            let row = stdout
                .lines()
                .find(|line| line.split_whitespace().next() == Some(name))
                .unwrap_or_else(|| panic!("no row '{name}' in\n{stdout}"));
            (name.to_string(), row.to_string())
        })
        .collect()
}

fn refused(output: &Output, says: &str) {
    let text = transcript(output);
    assert!(!output.status.success(), "the table must fail:\n{text}");
    assert!(String::from_utf8_lossy(&output.stderr).contains(says), "{text}");
    assert!(output.stdout.is_empty(), "a refused table prints nothing:\n{text}");
}

// the table printer

#[test]
fn lines_at_their_budget_are_not_over() {
    let output = table(&case("budget.toml"), &case("at_line.txt"));
    let text = transcript(&output);
    assert!(output.status.success(), "{text}");
    let found = rows(&String::from_utf8_lossy(&output.stdout));
    assert_eq!(found["build"].split_whitespace().collect::<Vec<_>>(), ["build", "1", "60", "60.0", "2"]);
    assert_eq!(
        found["simulation"].split_whitespace().collect::<Vec<_>>(),
        ["simulation", "2", "120", "120.0", "2", "and", "8"]
    );
    assert!(found["total"].contains(" 180.0 "), "{text}");
    assert!(!text.contains("OVER"), "{text}");
}

#[test]
fn a_line_just_past_its_budget_is_over() {
    let output = table(&case("budget.toml"), &case("past_line.txt"));
    let text = transcript(&output);
    assert!(output.status.success(), "an exceeded line is reported, not refused:\n{text}");
    let found = rows(&String::from_utf8_lossy(&output.stdout));
    assert!(found["build"].ends_with("OVER") && found["build"].contains(" 60.1 "), "{text}");
    assert!(!found["simulation"].contains("OVER"), "{text}");
    assert!(found["total"].ends_with("OVER") && found["total"].contains(" 180.1 "), "{text}");
    assert_eq!(text.matches("OVER").count(), 2, "{text}");
}

#[test]
fn a_missing_or_garbled_budget_fails() {
    let bench = case("at_line.txt");
    refused(&table(&case("absent.toml"), &bench), "budget file");
    refused(&table(&case("garbled.toml"), &bench), "garbled.toml is no TOML");
    refused(&table(&case("total_mismatch.toml"), &bench), "gives a total of 4 minutes, its lines add up to 3");
    refused(&table(&case("shared_step.toml"), &bench), "step 'bench b' counts against both 'build' and 'simulation'");
}

#[test]
fn a_step_without_a_line_or_a_line_without_its_step_fails() {
    let budget = case("budget.toml");
    refused(&table(&budget, &case("unknown_step.txt")), "step 'bench c' counts against no line");
    refused(&table(&budget, &case("unmeasured_step.txt")), "step 'bench b' of the line 'simulation' was not measured");
}

#[test]
fn a_garbled_missing_or_repeated_step_time_fails() {
    let budget = case("budget.toml");
    refused(&table(&budget, &case("garbled_step.txt")), "garbled_step.txt:2 is no step line");
    refused(&table(&budget, &case("absent.txt")), "absent.txt is missing");
    refused(&table(&budget, &case("twice.txt")), "holds step 'compile' twice");
}

// the committed budget against the Makefile's steps

/// Labels of the timed steps in the Makefile's `steps` target.
fn makefile_steps() -> Vec<String> {
    let text = std::fs::read_to_string(root().join("Makefile")).expect("cannot read the Makefile");
    let recipe: Vec<&str> = text
        .lines()
        .skip_while(|line| !line.starts_with("steps:"))
        .skip(1)
        .take_while(|line| line.starts_with('\t'))
        .collect();
    assert!(!recipe.is_empty(), "the Makefile has no steps target");
    recipe
        .iter()
        .map(|line| {
            assert!(line.trim_start().starts_with("scripts/timed.sh "), "an untimed line in steps: {line}");
            line.split('"').nth(1).unwrap_or_else(|| panic!("no quoted label in {line}")).to_string()
        })
        .collect()
}

fn budget() -> toml::Value {
    let text = std::fs::read_to_string(root().join("tech/budget.toml")).expect("cannot read tech/budget.toml");
    text.parse().expect("tech/budget.toml is no TOML")
}

#[test]
fn every_step_counts_against_exactly_one_line() {
    let steps = makefile_steps();
    let budget = budget();
    let mut owners: BTreeMap<String, Vec<String>> = BTreeMap::new();
    for line in budget["line"].as_array().expect("no [[line]] in tech/budget.toml") {
        for step in line["steps"].as_array().unwrap() {
            owners.entry(step.as_str().unwrap().to_string()).or_default().push(line["name"].to_string());
        }
    }
    for step in &steps {
        assert_eq!(steps.iter().filter(|other| *other == step).count(), 1, "step '{step}' is timed twice");
        let lines = owners.get(step).unwrap_or_else(|| panic!("step '{step}' has no line in tech/budget.toml"));
        assert_eq!(lines.len(), 1, "step '{step}' counts against {lines:?}");
    }
    for step in owners.keys() {
        assert!(steps.contains(step), "tech/budget.toml counts '{step}', which the Makefile does not time");
    }
}

#[test]
fn the_committed_budget_prints_the_architectures_lines() {
    let folder = scratch("the_committed_budget_prints_the_architectures_lines");
    let bench = folder.join("bench.txt");
    let text: String =
        makefile_steps().iter().map(|step| format!("step {step:<24} {:>8.1} s {:>3} cores\n", 1.0, 2)).collect();
    std::fs::write(&bench, text).unwrap();

    let output = table(&root().join("tech/budget.toml"), &bench);
    let text = transcript(&output);
    assert!(output.status.success(), "{text}");
    for (line, minutes) in [
        ("Rust build and tests", 4),
        ("layouts, one sat question a cell", 4),
        ("extraction", 1),
        ("characterisation at two corners", 18),
        ("routed block", 5),
        ("tile and macro", 4),
        ("signoff run with its faults", 22),
        ("total", 58),
    ] {
        let row = text
            .lines()
            .find(|row| row.starts_with(line) && row[line.len()..].starts_with("  "))
            .unwrap_or_else(|| panic!("no row '{line}' in\n{text}"));
        let words: Vec<&str> = row[line.len()..].split_whitespace().collect();
        let (minutes, seconds) = (minutes.to_string(), (minutes * 60).to_string());
        assert_eq!(words[..2], [minutes.as_str(), seconds.as_str()], "{row}");
    }
    assert!(!text.contains("OVER"), "{text}");
}

// timed steps

#[test]
fn a_timed_step_records_its_time_and_cores_and_keeps_its_status() {
    let folder = scratch("a_timed_step_records_its_time_and_cores_and_keeps_its_status");
    let timed = root().join("scripts/timed.sh");
    let passed = Command::new(&timed).args(["first step", "true"]).current_dir(&folder).output().unwrap();
    assert!(passed.status.success(), "{}", transcript(&passed));
    let failed = Command::new(&timed).args(["second step", "false"]).current_dir(&folder).output().unwrap();
    assert_eq!(failed.status.code(), Some(1), "{}", transcript(&failed));

    let cores = String::from_utf8_lossy(&Command::new("nproc").output().unwrap().stdout).trim().to_string();
    let text = std::fs::read_to_string(folder.join("build/bench.txt")).unwrap();
    let lines: Vec<Vec<&str>> = text.lines().map(|line| line.split_whitespace().collect()).collect();
    assert_eq!(lines.len(), 2, "{text}");
    for (words, label) in lines.iter().zip(["first step", "second step"]) {
        assert_eq!(words[..3].join(" "), format!("step {label}"), "{text}");
        assert_eq!(words[4..], ["s", cores.as_str(), "cores"], "{text}");
    }
}

#[test]
fn a_step_held_to_two_cores_records_two() {
    let folder = scratch("a_step_held_to_two_cores_records_two");
    let output = Command::new(root().join("scripts/timed.sh"))
        .args(["--cores", "0,1", "pinned", "nproc"])
        .current_dir(&folder)
        .output()
        .unwrap();
    let text = transcript(&output);
    assert!(output.status.success(), "{text}");
    assert!(text.lines().next() == Some("2"), "the step must see two cores:\n{text}");
    let recorded = std::fs::read_to_string(folder.join("build/bench.txt")).unwrap();
    assert!(recorded.trim_end().ends_with(" 2 cores"), "{recorded}");
}

#[test]
fn two_cores_without_taskset_fail() {
    let folder = scratch("two_cores_without_taskset_fail");
    let empty = folder.join("empty");
    std::fs::create_dir_all(&empty).unwrap();

    let timed = Command::new(program("bash"))
        .arg(root().join("scripts/timed.sh"))
        .args(["--cores", "0,1", "pinned", "true"])
        .current_dir(&folder)
        .env("PATH", &empty)
        .output()
        .unwrap();
    assert!(!timed.status.success(), "{}", transcript(&timed));
    assert!(String::from_utf8_lossy(&timed.stderr).contains("taskset is not on PATH"), "{}", transcript(&timed));
    assert!(!folder.join("build/bench.txt").exists());

    let make = Command::new(program("make"))
        .args(["--no-print-directory", "bench-2core"])
        .current_dir(root())
        .env("PATH", &empty)
        .output()
        .unwrap();
    assert!(!make.status.success(), "{}", transcript(&make));
    assert!(
        String::from_utf8_lossy(&make.stderr).contains("bench-2core: taskset is not on PATH"),
        "{}",
        transcript(&make)
    );
}

// cases of known outcome

fn expect(args: &[&str]) -> Output {
    Command::new(root().join("scripts/expect.sh")).args(args).current_dir(root()).output().unwrap()
}

#[test]
fn an_outcome_as_expected_passes() {
    for args in [
        &["pass", "--line", "edges = 2", "--not", "error", "--", "echo", "edges = 2"][..],
        &["fail", "--says", "no single", "--", "bash", "-c", "echo 'has no single line' >&2; exit 1"][..],
    ] {
        let output = expect(args);
        assert!(output.status.success(), "{args:?}:\n{}", transcript(&output));
    }
}

#[test]
fn a_wrong_outcome_or_output_fails() {
    for (args, says) in [
        (&["pass", "--", "false"][..], "failed with status 1"),
        (&["fail", "--", "true"][..], "true passed"),
        (&["pass", "--line", "edges = 2", "--", "echo", "edges = 21"][..], "printed no line 'edges = 2'"),
        (&["fail", "--says", "latched", "--", "bash", "-c", "echo stuck; exit 1"][..], "did not say 'latched'"),
        (&["pass", "--not", "oscillates", "--", "echo", "loop oscillates"][..], "said 'oscillates'"),
        (&["pass", "--line", "edges = 2"][..], "no command after --"),
        (&["maybe", "--", "true"][..], "must be pass or fail"),
        (&["pass", "--loud", "x", "--", "true"][..], "unknown option --loud"),
    ] {
        let output = expect(args);
        assert!(!output.status.success(), "{args:?}:\n{}", transcript(&output));
        assert!(String::from_utf8_lossy(&output.stderr).contains(says), "{args:?}:\n{}", transcript(&output));
    }
}
