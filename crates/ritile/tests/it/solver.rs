use std::path::{Path, PathBuf};

use ritile::solver::{answer_path, parse_answer, solve};

const RLIMIT: u64 = 1_000_000;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

/// The z3 of RITILE_Z3, else the pinned one in build/venv; a test that needs it fails without it.
fn z3() -> PathBuf {
    if let Some(path) = std::env::var_os("RITILE_Z3") {
        let path = PathBuf::from(path);
        assert!(path.is_file(), "RITILE_Z3 names {}, which does not exist", path.display());
        return path;
    }
    let path = root().join("build/venv/bin/z3");
    assert!(
        path.is_file(),
        "no z3: set RITILE_Z3 or install z3-solver==4.13.3.0 into build/venv (missing {})",
        path.display()
    );
    path
}

/// Copies a model case into its own scratch folder, so that the answer is written there.
fn scratch_model(case: &str, test: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("solver").join(test);
    std::fs::create_dir_all(&folder).unwrap();
    let model = folder.join(case);
    std::fs::copy(root().join("tests/cases/solver").join(case), &model).unwrap();
    let _ = std::fs::remove_file(answer_path(&model));
    model
}

#[test]
fn sat_model() {
    let model = scratch_model("sat.smt2", "sat_model");
    let values = solve(&z3(), &model, "INV_1", RLIMIT, 1).unwrap_or_else(|e| panic!("{e}"));
    assert_eq!(values.len(), 5);
    assert_eq!((values["x0"], values["x1"], values["left"]), (0, 1, -480));
    assert_eq!((values["flipped"], values["shared"]), (0, 1));

    let saved = std::fs::read_to_string(model.with_extension("answer")).unwrap();
    assert!(saved.starts_with("sat\n"), "{saved}");
    assert!(saved.contains("(define-fun left () Int"), "{saved}");
}

#[test]
fn sat_model_repeats() {
    let model = scratch_model("sat.smt2", "sat_model_repeats");
    solve(&z3(), &model, "INV_1", RLIMIT, 1).unwrap();
    let first = std::fs::read(answer_path(&model)).unwrap();
    solve(&z3(), &model, "INV_1", RLIMIT, 1).unwrap();
    assert_eq!(first, std::fs::read(answer_path(&model)).unwrap());
}

#[test]
fn unsat_model() {
    let model = scratch_model("unsat.smt2", "unsat_model");
    let error = solve(&z3(), &model, "C2_1", RLIMIT, 1).expect_err("unsat must stop");
    let text = error.to_string();
    assert!(text.starts_with("C2_1: z3 answered unsat"), "{text}");
    assert!(text.contains("unsat_model/unsat.answer"), "{text}");
    assert!(std::fs::read_to_string(answer_path(&model)).unwrap().starts_with("unsat"));
}

#[test]
fn unknown_under_small_rlimit() {
    let model = scratch_model("pigeonhole.smt2", "unknown_under_small_rlimit");
    let error = solve(&z3(), &model, "DEFF_1", 1000, 1).expect_err("unknown must stop");
    assert_eq!(error.cell, "DEFF_1");
    assert!(error.message.starts_with("z3 answered unknown (max. resource limit exceeded)"), "{error}");
}

#[test]
fn error_in_model() {
    let model = scratch_model("error.smt2", "error_in_model");
    let error = solve(&z3(), &model, "INV_1", RLIMIT, 1).expect_err("an error line must stop");
    assert!(error.message.contains("unknown constant y"), "{error}");
}

#[test]
fn missing_binary() {
    let model = scratch_model("sat.smt2", "missing_binary");
    let absent = Path::new("/nonexistent/z3");
    let error = solve(absent, &model, "INV_1", RLIMIT, 1).expect_err("a missing z3 must stop");
    assert!(error.to_string().starts_with("INV_1: cannot run z3 at /nonexistent/z3"), "{error}");
}

#[test]
fn missing_model() {
    let absent = root().join("tests/cases/solver/absent.smt2");
    let error = solve(&z3(), &absent, "INV_1", RLIMIT, 1).expect_err("a missing model must stop");
    assert!(error.message.contains("absent.smt2 does not exist"), "{error}");
}

#[cfg(unix)]
#[test]
fn non_zero_exit() {
    use std::os::unix::fs::PermissionsExt;

    let model = scratch_model("sat.smt2", "non_zero_exit");
    let fake = model.with_file_name("z3");
    std::fs::write(&fake, "#!/bin/sh\necho sat\necho '((x 1))'\necho 'out of memory' >&2\nexit 3\n").unwrap();
    std::fs::set_permissions(&fake, std::fs::Permissions::from_mode(0o755)).unwrap();
    let error = solve(&fake, &model, "INV_1", RLIMIT, 1).expect_err("a non-zero exit must stop");
    assert!(error.message.contains("exit status: 3"), "{error}");
    assert!(error.message.contains("out of memory"), "{error}");
}

#[test]
fn garbled_answers() {
    let cases = [
        ("", "empty answer"),
        ("sat\n((define-fun x () Int 1)\n", "no ) after it"),
        ("sat\n(define-fun x () Int 1))\n", "no ( before it"),
        ("sat\n", "gave no model"),
        ("sat\n(:name \"Z3\")\n", "gave no model"),
        ("sta\n((x 1))\n", "\"sta\""),
        ("sat\nunsupported\n((x 1))\n", "then said \"unsupported\""),
        ("sat\n(error \"line 9 column 2: invalid command\")\n", "invalid command"),
        ("(error \"line 1 column 1: bad\")\n", "z3 stopped with (error"),
        ("sat\n((define-fun r () Real 1.5))\n", "sort Real"),
        ("sat\n((x 1.5))\n", "value of x"),
        ("sat\n((x 1) (x 2))\n", "both 1 and 2"),
        ("sat\n(\"x\" 1)\n", "unexpected"),
        ("sat\n((x \"one", "closing quote"),
        ("unknown\n(:reason-unknown \"canceled\")\n", "answered unknown (canceled)"),
    ];
    for (answer, words) in cases {
        let error = parse_answer("TAP", answer).expect_err(&format!("must fail: {answer:?}"));
        let text = error.to_string();
        assert!(text.starts_with("TAP: "), "{text}");
        assert!(text.contains(words), "'{words}' missing in '{text}' for {answer:?}");
    }
}

#[test]
fn empty_model() {
    let values = parse_answer("FILL_1", "sat\n(:name \"Z3\")\n(\n)\n").unwrap();
    assert!(values.is_empty());
}

#[test]
fn parsed_answer() {
    let answer = "sat\n(:reason-unknown \"\")\n((a 3) (b true))\n(\n  (define-fun a () Int\n    3)\n  (define-fun c () Int\n    (- 12))\n)\n";
    let values = parse_answer("TAP", answer).unwrap();
    let mut pairs: Vec<(String, i64)> = values.into_iter().collect();
    pairs.sort();
    assert_eq!(pairs, [("a".into(), 3), ("b".into(), 1), ("c".into(), -12)]);
}
