//! DEFF_1's Verilog model against the reference sequence in tests/cases/verilog/deff1_tb.v (Icarus).

use std::path::PathBuf;
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

/// Compiles `model` with the reference bench and runs it, returning what the bench printed. A missing tool,
/// a compile error or a run that prints neither verdict fails the test.
fn simulate(model: &str, folder: &str) -> String {
    let out = root().join("build/verilog_test").join(folder);
    std::fs::create_dir_all(&out).unwrap();
    let image = out.join("deff1_tb.vvp");
    let compile = Command::new("iverilog")
        .args(["-o"])
        .arg(&image)
        .arg(root().join(model))
        .arg(root().join("tests/cases/verilog/deff1_tb.v"))
        .output()
        .expect("iverilog must be on PATH for the DEFF_1 model test");
    assert!(compile.status.success(), "iverilog failed on {}: {}", model, String::from_utf8_lossy(&compile.stderr));
    let run = Command::new("vvp").arg("-n").arg(&image).output().expect("vvp must be on PATH for the DEFF_1 model test");
    assert!(run.status.success(), "vvp failed on {}: {}", model, String::from_utf8_lossy(&run.stderr));
    let text = String::from_utf8_lossy(&run.stdout).to_string();
    assert!(
        text.lines().any(|l| l.starts_with("PASS ") || l.starts_with("FAIL ")),
        "the bench printed no verdict for {}:\n{}",
        model,
        text
    );
    text
}

#[test]
fn model_captures_on_both_edges() {
    let text = simulate("verilog/DEFF_1.v", "model");
    assert!(text.lines().any(|l| l == "PASS 16 edges"), "verilog/DEFF_1.v against the reference sequence:\n{}", text);
    assert!(!text.contains("FAIL"), "{}", text);
}

#[test]
fn a_rising_only_model_fails_the_sequence() {
    let text = simulate("tests/cases/verilog/deff1_rising_only.v", "rising_only");
    assert!(text.lines().any(|l| l.starts_with("FAIL ") && l.contains("falling edge")), "{}", text);
    assert!(!text.contains("PASS"), "{}", text);
}
