use std::path::PathBuf;
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

#[test]
fn a_netlist_with_a_cell_missing_from_the_lef_stops_the_block_with_its_name() {
    let output = Command::new("bash")
        .arg("scripts/block.sh")
        .arg("tests/cases/block/missing_cell.v")
        .current_dir(root())
        .env("RITILE_BLOCK_DIR", "build/block_missing_cell")
        .output()
        .expect("bash runs");
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(!output.status.success(), "the run must stop: {text}");
    assert!(text.contains("NOKIT_1"), "the message must name the cell: {text}");
    assert!(!root().join("build/block_missing_cell/final.odb").exists(), "no database may be written: {text}");
}
