use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::process::Command;

use ritile::models::{cell_devices, corner_processes, kit_cell_devices, trim, ModelError, Trimmed};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn kit() -> PathBuf {
    root().join("tests/cases/models/kit")
}

fn devices(names: &[&str]) -> BTreeSet<String> {
    names.iter().map(|n| n.to_string()).collect()
}

fn sections(names: &[&str]) -> Vec<String> {
    names.iter().map(|n| n.to_string()).collect()
}

fn trim_kit(names: &[&str], wanted: &[&str]) -> Result<Trimmed, ModelError> {
    trim(&kit().join("sky130.lib.spice"), &kit(), &sections(names), &devices(wanted))
}

/// The text between `.lib NAME` and `.endl NAME`.
fn section<'a>(text: &'a str, name: &str) -> &'a str {
    let start = text.find(&format!("\n.lib {}\n", name)).unwrap_or_else(|| panic!("no section {name}:\n{text}"));
    let end = text.find(&format!("\n.endl {}\n", name)).unwrap_or_else(|| panic!("section {name} has no .endl:\n{text}"));
    &text[start..end]
}

#[test]
fn keeps_the_named_devices_and_what_they_read() {
    let trimmed = trim_kit(&["tt", "ss"], &["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"]).unwrap();
    let text = &trimmed.text;
    assert!(text.find("\n.lib tt\n").unwrap() < text.find("\n.lib ss\n").unwrap(), "sections in the order asked:\n{text}");
    for name in ["tt", "ss"] {
        let body = section(text, name);
        for kept in [
            ".subckt sky130_fd_pr__nfet_01v8 ",
            ".subckt sky130_fd_pr__pfet_01v8 ",
            ".model nfet_model.1 nmos",
            ".option scale=1.0u",
            ".param corner_factor=1",
            ".param mismatch_factor=1",
            "+ sw_tox = {sw_tox_nom*1.0}",
            ".param sw_vth0_nfet",
            ".param sw_vth0_pfet",
            "* from models/devices.spice",
        ] {
            assert!(body.contains(kept), "section {name} lacks {kept:?}:\n{body}");
        }
        for dropped in ["esd", "sw_unused"] {
            assert!(!body.contains(dropped), "section {name} keeps {dropped}:\n{body}");
        }
    }
    assert!(section(text, "tt").contains("corner_factor*0.0}"));
    assert!(section(text, "ss").contains("corner_factor*0.015}"));
    assert!(!text.contains(kit().to_str().unwrap()) && !text.contains("/tests/cases"), "a path of this machine in the text:\n{text}");

    let tt = &trimmed.sections[0];
    assert_eq!((tt.name.as_str(), tt.parameters, tt.parameters_kept), ("tt", 7, 5));
    assert_eq!(tt.kept, ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"]);
}

/// Checks that trimming fails and that the message holds every one of `words`.
fn refused(result: Result<Trimmed, ModelError>, words: &[&str]) {
    let message = match result {
        Ok(trimmed) => panic!("trimming must fail, and wrote:\n{}", trimmed.text),
        Err(e) => e.to_string(),
    };
    for word in words {
        assert!(message.contains(word), "the message must say {word:?}: {message}");
    }
}

#[test]
fn refuses_a_missing_kit_file() {
    let missing = kit().join("no_such.lib.spice");
    refused(trim(&missing, &kit(), &sections(&["tt"]), &devices(&["sky130_fd_pr__nfet_01v8"])), &["cannot read the kit file", "no_such.lib.spice"]);
}

#[test]
fn refuses_a_missing_include() {
    refused(trim_kit(&["broken"], &["sky130_fd_pr__nfet_01v8"]), &["sky130.lib.spice:24", "cannot read the kit file", "ff.spice"]);
}

#[test]
fn refuses_an_unknown_corner() {
    refused(trim_kit(&["tt", "ff"], &["sky130_fd_pr__nfet_01v8"]), &["sky130.lib.spice", "no section .lib ff"]);
}

#[test]
fn refuses_an_unknown_device() {
    refused(trim_kit(&["tt"], &["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_05v0_nvt"]), &["section tt has no .subckt sky130_fd_pr__nfet_05v0_nvt"]);
}

#[test]
fn refuses_a_device_defined_twice() {
    refused(trim_kit(&["twice"], &["sky130_fd_pr__nfet_01v8"]), &["section twice defines .subckt sky130_fd_pr__nfet_01v8 2 times"]);
}

#[test]
fn devices_of_the_cells() {
    let found = cell_devices(&root().join("cells")).unwrap();
    let expected = devices(&["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]);
    assert_eq!(found, expected);
}

#[test]
fn devices_of_kit_cells() {
    let netlist = kit().join("cells.spice");
    let cells = ["sky130_fd_sc_hd__inv_1".to_string(), "sky130_fd_sc_hd__latch".to_string()];
    let found = kit_cell_devices(&netlist, &cells).unwrap();
    assert_eq!(found, devices(&["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__special_nfet_01v8"]));

    let error = kit_cell_devices(&netlist, &["sky130_fd_sc_hd__nand2_1".to_string()]).unwrap_err().to_string();
    assert!(error.contains("no .subckt sky130_fd_sc_hd__nand2_1"), "{error}");
}

#[test]
fn sections_of_the_corners() {
    assert_eq!(corner_processes(&root().join("signoff/ritile.limits.toml")).unwrap(), ["tt", "ss"]);
}

/// Runs `ritile models` in the project with PDK_ROOT as given (None leaves it unset); returns its exit
/// success and its error output.
fn command(pdk_root: Option<&Path>) -> (bool, String) {
    let mut run = Command::new(env!("CARGO_BIN_EXE_ritile"));
    run.arg("models").current_dir(root()).env_remove("PDK_ROOT");
    if let Some(pdk_root) = pdk_root {
        run.env("PDK_ROOT", pdk_root);
    }
    let output = run.output().unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stderr).to_string())
}

#[test]
fn command_refuses_without_the_kit() {
    let (passed, error) = command(None);
    assert!(!passed && error.contains("PDK_ROOT is not set"), "{error}");

    let (passed, error) = command(Some(&kit()));
    assert!(!passed && error.contains("cannot read the kit file") && error.contains("sky130A/libs.tech/combined/sky130.lib.spice"), "{error}");
}
