use std::path::PathBuf;
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

#[test]
fn the_kit_extraction_refuses_a_cell_that_the_kit_does_not_hold() {
    let output = Command::new(root().join("scripts/kit_extract.py")).arg("nokit_inv_1").current_dir(root()).output().expect("python3 runs");
    assert!(!output.status.success());
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    assert!(text.contains("holds no cell nokit_inv_1"), "{text}");
}

#[test]
fn the_kit_comparison_fails_without_the_kit() {
    let output = Command::new(root().join("scripts/kit_compare.py")).env("PDK_ROOT", "/nonexistent").current_dir(root()).output().expect("python3 runs");
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("missing: /nonexistent/"), "{}", String::from_utf8_lossy(&output.stderr));
}
