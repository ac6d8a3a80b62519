use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use ritile::gds::write_gds;
use ritile::layout::{CellClass, CellLayout, Label, Rect, Shape};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn scratch(test: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("mag").join(test);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// Runs scripts/mag.tcl; Magic and the kit's magicrc must be there, or the test fails.
fn run_mag(gds: &Path, cell: &str, folder: &Path) -> Output {
    let pdk = std::env::var_os("PDK_ROOT").expect("PDK_ROOT is not set, so Magic has no sky130A magicrc");
    let rc = PathBuf::from(pdk).join("sky130A/libs.tech/magic/sky130A.magicrc");
    assert!(rc.is_file(), "no magicrc at {}", rc.display());
    Command::new("magic")
        .args(["-dnull", "-noconsole", "-rcfile"])
        .arg(&rc)
        .arg(root().join("scripts/mag.tcl"))
        .env("RITILE_GDS", gds)
        .env("RITILE_CELL", cell)
        .env("RITILE_MAG_DIR", folder)
        .stdin(std::process::Stdio::null())
        .output()
        .unwrap_or_else(|e| panic!("cannot run magic: {e}"))
}

fn shape(layer: &str, rect: Rect) -> Shape {
    Shape { layer: layer.into(), rect, net: None }
}

#[test]
fn magic_view_of_written_gds() {
    let folder = scratch("magic_view_of_written_gds");
    let layers: HashMap<String, (i16, i16)> =
        [("li1", (67, 20)), ("met1", (68, 20)), ("li1_label", (67, 5)), ("met1_label", (68, 5))]
            .into_iter()
            .map(|(name, pair)| (name.to_string(), pair))
            .collect();
    let cell = CellLayout {
        name: "FILL_1".into(),
        class: CellClass::Spacer,
        width: 480,
        height: 3330,
        shapes: vec![
            shape("met1", Rect::new(0, -240, 480, 240)),
            shape("met1", Rect::new(0, 3090, 480, 3570)),
            shape("li1", Rect::new(0, -85, 480, 85)),
        ],
        labels: vec![
            Label { layer: "met1_label".into(), text: "VGND".into(), x: 240, y: 0 },
            Label { layer: "li1_label".into(), text: "VGND".into(), x: 240, y: 0 },
        ],
        pins: Vec::new(),
        obstructions: Vec::new(),
    };
    let gds = folder.join("FILL_1.gds");
    write_gds(&cell, &layers, &gds).unwrap();

    let output = run_mag(&gds, "FILL_1", &folder);
    let words = String::from_utf8_lossy(&output.stderr).into_owned() + &String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "mag.tcl failed: {words}");
    let mag = std::fs::read_to_string(folder.join("FILL_1.mag")).unwrap();
    assert!(mag.starts_with("magic\ntech sky130A\n"), "{mag}");
    assert!(mag.contains("timestamp 946684800\n"), "the GDS date must set the timestamp: {mag}");
    for line in
        ["<< metal1 >>", "rect 0 -48 96 48", "rect 0 618 96 714", "<< locali >>", "rlabel metal1 s 48 0 48 0 4 VGND"]
    {
        assert!(mag.lines().any(|l| l == line), "missing '{line}' in\n{mag}");
    }
}

#[test]
fn magic_fails_on_missing_and_garbled_gds() {
    let folder = scratch("magic_fails_on_missing_and_garbled_gds");
    let output = run_mag(&folder.join("absent.gds"), "INV_1", &folder);
    assert_eq!(output.status.code(), Some(1));
    assert!(String::from_utf8_lossy(&output.stderr).contains("absent.gds: no such file"));

    let garbled = folder.join("garbled.gds");
    std::fs::write(&garbled, "not a stream file").unwrap();
    let output = run_mag(&garbled, "INV_1", &folder);
    assert_eq!(output.status.code(), Some(1));
    assert!(String::from_utf8_lossy(&output.stderr).contains("garbled.gds: holds no cell INV_1"));
    assert!(!folder.join("INV_1.mag").exists());
}
