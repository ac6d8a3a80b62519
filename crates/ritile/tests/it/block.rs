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

/// Runs scripts/routed_loop.sh on the block folder given.
fn routed_loop(block_dir: &str) -> (bool, String) {
    let output = Command::new("bash")
        .arg("scripts/routed_loop.sh")
        .current_dir(root())
        .env("RITILE_BLOCK_DIR", block_dir)
        .output()
        .expect("bash runs");
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output.status.success(), text)
}

#[test]
fn the_routed_loop_without_a_routed_block_stops() {
    let folder = root().join("build/block_none");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).expect("scratch folder");
    let (passed, text) = routed_loop("build/block_none");
    assert!(!passed, "the run must stop: {text}");
    assert!(text.contains("build/block_none/final.def is missing"), "{text}");
    assert!(!text.contains("oscillates"), "{text}");
}

#[test]
fn the_routed_loop_on_a_garbled_block_stops() {
    // the DEF lists two components and places one
    let folder = root().join("build/block_garbled");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).expect("scratch folder");
    std::fs::copy(root().join("tests/cases/block/garbled.def"), folder.join("final.def")).expect("copy the DEF");
    let (passed, text) = routed_loop("build/block_garbled");
    assert!(!passed, "the run must stop: {text}");
    assert!(text.contains("routed_loop: the labelled stream failed"), "{text}");
    assert!(!text.contains("oscillates"), "{text}");
}
