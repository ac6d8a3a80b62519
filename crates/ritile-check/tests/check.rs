// Checker cases from tests/cases/check, each turned into a GDS in a temporary
// folder. A case file holds `cell NAME WIDTH` (which also draws the boundary),
// `LAYER x0 y0 x1 y1` rectangles and `label LAYER TEXT x y` lines, in um.

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem};
use ritile_check::rules::Kind;
use ritile_check::{check_gds, nm, RuleTable, Template, Violation};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn rules_path() -> PathBuf {
    root().join("tech/sky130A_rules.toml")
}

fn template_path() -> PathBuf {
    root().join("tech/template.toml")
}

fn inputs() -> (RuleTable, Template) {
    let rules = RuleTable::load(&rules_path()).expect("rule table");
    let template = Template::load(&template_path()).expect("template");
    (rules, template)
}

/// A fresh temporary folder for one test.
fn scratch(test: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("ritile-check-{}-{test}", std::process::id()));
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).expect("temporary folder");
    dir
}

fn rectangle(layer: (i16, i16), x0: i64, y0: i64, x1: i64, y1: i64) -> GdsElement {
    let xy = GdsPoint::vec(&[
        (x0 as i32, y0 as i32),
        (x0 as i32, y1 as i32),
        (x1 as i32, y1 as i32),
        (x1 as i32, y0 as i32),
        (x0 as i32, y0 as i32),
    ]);
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy,
        ..Default::default()
    })
}

/// Writes the GDS of a case into the folder, with its lines in the given
/// order, and returns its path.
fn write_case(case: &str, reversed: bool, rules: &RuleTable, dir: &Path) -> PathBuf {
    let file = root().join("tests/cases/check").join(format!("{case}.txt"));
    let text = fs::read_to_string(&file).unwrap_or_else(|e| panic!("{}: {e}", file.display()));
    let mut lines: Vec<&str> = text
        .lines()
        .map(str::trim)
        .filter(|l| !l.is_empty() && !l.starts_with('#'))
        .collect();
    if reversed {
        lines.reverse();
    }
    let layer = |name: &str| {
        *rules
            .layers
            .get(name)
            .unwrap_or_else(|| panic!("{case}: unknown layer {name}"))
    };
    let number = |word: &str| {
        nm(word
            .parse::<f64>()
            .unwrap_or_else(|_| panic!("{case}: bad number {word}")))
    };

    let mut name = String::new();
    let mut elements = Vec::new();
    for line in lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["cell", cell, width] => {
                name = cell.to_string();
                elements.push(rectangle(layer("boundary"), 0, 0, number(width), 3330));
            }
            ["label", on, text, x, y] => elements.push(GdsElement::GdsTextElem(GdsTextElem {
                string: text.to_string(),
                layer: layer(on).0,
                texttype: layer(on).1,
                xy: GdsPoint::new(number(x) as i32, number(y) as i32),
                ..Default::default()
            })),
            [on, x0, y0, x1, y1] => elements.push(rectangle(
                layer(on),
                number(x0),
                number(y0),
                number(x1),
                number(y1),
            )),
            _ => panic!("{case}: cannot read line \"{line}\""),
        }
    }
    assert!(!name.is_empty(), "{case}: no cell line");

    let mut library = GdsLibrary::new("cases");
    let mut cell = GdsStruct::new(name.clone());
    cell.elems = elements;
    library.structs.push(cell);
    let path = dir.join(format!("{name}.gds"));
    library.save(&path).expect("write GDS");
    path
}

/// Violations of a case, the same whichever order its lines are drawn in.
fn run_case(case: &str) -> Vec<Violation> {
    let (rules, template) = inputs();
    let dir = scratch(case);
    let mut runs = Vec::new();
    for reversed in [false, true] {
        let path = write_case(case, reversed, &rules, &dir);
        let mut found =
            check_gds(&path, &rules, &template).unwrap_or_else(|e| panic!("{case}: {e}"));
        found.sort_by_key(|v| v.to_string());
        runs.push(found);
        fs::remove_file(&path).expect("remove GDS");
    }
    let _ = fs::remove_dir_all(&dir);
    assert_eq!(
        runs[0], runs[1],
        "{case}: the drawing order changed the result"
    );
    runs.remove(0)
}

fn assert_clean(case: &str) {
    let found = run_case(case);
    let lines: Vec<String> = found.iter().map(Violation::to_string).collect();
    assert!(
        found.is_empty(),
        "{case}: expected no violation, got\n{}",
        lines.join("\n")
    );
}

/// Exactly one violation, of the given rule, whose message holds the text.
fn assert_one(case: &str, rule: &str, text: &str) -> Violation {
    let mut found = run_case(case);
    let lines: Vec<String> = found.iter().map(Violation::to_string).collect();
    assert_eq!(
        found.len(),
        1,
        "{case}: expected one {rule} violation, got\n{}",
        lines.join("\n")
    );
    assert_eq!(found[0].rule, rule, "{case}: {}", lines[0]);
    assert!(
        found[0].message.contains(text),
        "{case}: \"{text}\" not in {}",
        lines[0]
    );
    found.remove(0)
}

// relaxed spacings

#[test]
fn li1_spacing_at_the_relaxed_rule_passes() {
    assert_clean("li1_spacing_at_rule");
}

#[test]
fn li1_spacing_one_step_below_fails() {
    let v = assert_one(
        "li1_spacing_below",
        "li.3",
        "spacing 0.185 um is below 0.19 um",
    );
    assert_eq!((v.x, v.y), (762, 1300));
    assert_eq!(
        v.to_string(),
        "LI1SP: li.3: li1 spacing 0.185 um is below 0.19 um at (0.762, 1.3) um"
    );
}

#[test]
fn li1_spacing_takes_the_least_of_unequal_gaps() {
    assert_one("li1_spacing_least", "li.3", "spacing 0.18 um");
}

#[test]
fn li1_corner_spacing_is_euclidean() {
    assert_clean("li1_corner_at_rule");
    assert_one("li1_corner_below", "li.3", "spacing 0.184 um");
}

#[test]
fn li1_notch_is_a_spacing() {
    assert_clean("li1_notch_at_rule");
    assert_one("li1_notch_below", "li.3", "notch narrower than 0.19 um");
}

#[test]
fn li1_diagonal_gap_within_one_polygon_is_a_spacing() {
    assert_clean("li1_staircase_at_rule");
    let v = assert_one(
        "li1_staircase_below",
        "li.3",
        "notch narrower than 0.19 um, 0.185 um across",
    );
    assert_eq!((v.x, v.y), (412, 970));
}

#[test]
fn poly_pad_above_its_own_gate_diffusion_is_measured() {
    assert_clean("poly_pad_at_rule");
    let v = assert_one(
        "poly_pad_below",
        "poly.4",
        "poly_wire to difftap spacing 0.07 um is below 0.095 um",
    );
    assert_eq!((v.x, v.y), (537, 1135));
}

#[test]
fn licon_spacing_at_and_below_the_relaxed_rule() {
    assert_clean("licon_spacing_at_rule");
    assert_one(
        "licon_spacing_below",
        "licon.2",
        "spacing 0.185 um is below 0.19 um",
    );
}

#[test]
fn met1_spacing_at_and_below_the_relaxed_rule() {
    assert_clean("met1_spacing_at_rule");
    assert_one(
        "met1_spacing_below",
        "m1.2",
        "spacing 0.155 um is below 0.16 um",
    );
}

// relaxed enclosures

#[test]
fn mcon_enclosure_at_and_below_the_relaxed_rule() {
    assert_clean("mcon_enclosure_at_rule");
    assert_one(
        "mcon_enclosure_below",
        "m1.4",
        "mcon not enclosed by met1 by 0.05 um on every side",
    );
}

#[test]
fn diff_licon_opposite_enclosure_along_either_axis() {
    assert_clean("diff_licon_enclosure_x");
    assert_clean("diff_licon_enclosure_y");
    assert_one(
        "diff_licon_enclosure_below",
        "licon.5c",
        "by 0.08 um on both sides along x or along y",
    );
}

// widths and areas

#[test]
fn li1_width_at_and_below_the_rule() {
    assert_clean("li1_width_at_rule");
    assert_one("li1_width_below", "li.1", "li1 narrower than 0.17 um");
}

#[test]
fn li1_area_at_and_below_the_rule() {
    assert_clean("li1_area_at_rule");
    assert_one(
        "li1_area_below",
        "li.6",
        "area 0.05525 um2 is below 0.0561 um2",
    );
}

// row template

#[test]
fn clean_cell_passes() {
    assert_clean("clean_cell");
}

#[test]
fn pin_off_a_track_centre_fails() {
    assert_one("pin_off_track", "template.pin", "centred at x = 0.245 um");
}

#[test]
fn width_of_a_fraction_of_sites_fails() {
    assert_one(
        "width_not_sites",
        "template.width",
        "1.2 um is not a whole number of 0.48 um sites",
    );
}

#[test]
fn rail_at_a_wrong_height_fails() {
    assert_one(
        "rail_raised",
        "template.rail",
        "met1 VGND rail spans y -0.2 to 0.28 um, not -0.24 to 0.24 um",
    );
}

#[test]
fn lvtn_outside_its_band_fails() {
    assert_one(
        "lvtn_outside_band",
        "template.lvtn",
        "outside its band y 0 to 1.46 um",
    );
}

#[test]
fn hvtp_short_of_the_cell_width_fails() {
    assert_one(
        "hvtp_narrow",
        "template.hvtp",
        "must span the cell width 0 to 0.96 um",
    );
}

#[test]
fn edge_keep_out_at_and_below_half_the_spacing() {
    assert_clean("edge_at_rule");
    assert_one(
        "edge_below",
        "template.edge",
        "li1 within 0.095 um of the left cell edge",
    );
}

#[test]
fn label_off_its_layer_fails() {
    assert_one(
        "label_outside",
        "template.label",
        "label A lies outside li1",
    );
}

#[test]
fn vertex_off_the_grid_fails() {
    assert_one("off_grid", "template.grid", "off the 0.005 um grid");
}

#[test]
fn nwell_without_its_overhang_fails() {
    assert_one(
        "nwell_short",
        "template.nwell",
        "nwell must be exactly (-0.19, 1.66) to (1.15, 3.52) um",
    );
}

#[test]
fn nsdm_above_the_split_fails() {
    assert_one(
        "nsdm_above_split",
        "template.implant",
        "nsdm above y = 1.66 um",
    );
}

#[test]
fn reversed_implant_islands_only_in_the_tap_cell() {
    assert_clean("tap_islands");
    assert_one(
        "tap_islands_elsewhere",
        "template.implant",
        "psdm below y = 1.66 um",
    );
}

// unreadable inputs

#[test]
fn missing_gds_names_the_file() {
    let (rules, template) = inputs();
    let path = scratch("missing").join("NOCELL.gds");
    let error = check_gds(&path, &rules, &template).expect_err("a missing GDS must fail");
    let _ = fs::remove_dir_all(path.parent().expect("scratch folder"));
    assert!(
        error.message.contains(&path.display().to_string()),
        "{error}"
    );
}

#[test]
fn garbled_gds_names_the_file() {
    let (rules, template) = inputs();
    let path = scratch("garbled").join("INV_1.gds");
    fs::write(&path, b"not a GDS stream\n").expect("write garbled GDS");
    let error = check_gds(&path, &rules, &template).expect_err("a garbled GDS must fail");
    let _ = fs::remove_dir_all(path.parent().expect("scratch folder"));
    assert!(
        error.message.starts_with(&path.display().to_string()),
        "{error}"
    );
    assert!(error.message.contains("cannot read the GDS"), "{error}");
}

/// The real rule table with one line replaced, read from a temporary folder.
fn garbled_rules(test: &str, from: &str, to: &str) -> (String, usize, String) {
    let text = fs::read_to_string(rules_path()).expect("rule table");
    let line = text
        .lines()
        .position(|l| l == from)
        .expect("line to garble")
        + 1;
    let garbled: Vec<&str> = text
        .lines()
        .map(|l| if l == from { to } else { l })
        .collect();
    let path = scratch(test).join("sky130A_rules.toml");
    fs::write(&path, garbled.join("\n")).expect("write rule table");
    let error = RuleTable::load(&path).expect_err("a garbled rule table must fail");
    let _ = fs::remove_dir_all(path.parent().expect("scratch folder"));
    (error.message, line, path.display().to_string())
}

#[test]
fn garbled_rule_table_names_the_file_and_line() {
    let (message, line, path) = garbled_rules("syntax", "name = \"li.3\"", "name = \"li.3");
    assert!(message.starts_with(&format!("{path}:{line}:")), "{message}");

    let (message, line, path) = garbled_rules("kind", "kind = \"area\"", "kind = \"areas\"");
    assert!(message.starts_with(&path), "{message}");
    assert!(message.contains("unknown kind \"areas\""), "{message}");
    assert!(line > 0);

    let (message, _, path) = garbled_rules("layer", "layer = \"li1\"", "layer = \"li2\"");
    assert!(
        message.starts_with(&path) && message.contains("unknown layer li2"),
        "{message}"
    );

    let (message, line, path) = garbled_rules(
        "derived",
        "gate = \"poly & diff\"",
        "gate = \"poly ^ diff\"",
    );
    assert!(message.starts_with(&format!("{path}:{line}:")), "{message}");
    assert!(
        message.contains("derived layer gate must be one operation"),
        "{message}"
    );

    let (message, _, path) = garbled_rules("field", "sides = \"all\"", "");
    assert!(
        message.starts_with(&path) && message.contains("missing field sides"),
        "{message}"
    );
}

#[test]
fn rule_table_relaxes_spacing_and_enclosure_only() {
    let (rules, _) = inputs();
    let value = |name: &str| {
        let rule = rules.rules.iter().find(|r| r.name == name).expect("rule");
        match &rule.kind {
            Kind::Width { value, .. } => *value,
            Kind::Spacing { value, .. } => *value,
            Kind::Enclosure { value, .. } => *value,
            Kind::Size { value, .. } => *value,
            Kind::Area { value_nm2, .. } => *value_nm2,
        }
    };
    assert_eq!(rules.margin, 20);
    assert_eq!(value("li.1"), 170);
    assert_eq!(value("licon.1"), 170);
    assert_eq!(value("li.6"), 56100);
    assert_eq!(value("li.3"), 190);
    assert_eq!(value("licon.2"), 190);
    assert_eq!(value("m1.2"), 160);
    assert_eq!(value("m1.4"), 50);
    assert_eq!(value("licon.5c"), 80);
}

#[test]
fn template_without_a_key_names_the_file_and_key() {
    let text = fs::read_to_string(template_path()).expect("template");
    let cut: Vec<&str> = text
        .lines()
        .filter(|l| !l.starts_with("vpwr_y_um"))
        .collect();
    let path = scratch("template").join("template.toml");
    fs::write(&path, cut.join("\n")).expect("write template");
    let error = Template::load(&path).expect_err("a template without a key must fail");
    let _ = fs::remove_dir_all(path.parent().expect("scratch folder"));
    assert!(
        error.message.starts_with(&path.display().to_string()),
        "{error}"
    );
    assert!(
        error.message.contains("missing key rails.vpwr_y_um"),
        "{error}"
    );
}

// the binary's exit status

#[test]
fn binary_exit_status() {
    let (rules, _) = inputs();
    let dir = scratch("binary");
    let clean = write_case("clean_cell", false, &rules, &dir);
    let run = |gds: &Path| {
        Command::new(env!("CARGO_BIN_EXE_ritile-check"))
            .arg("--rules")
            .arg(rules_path())
            .arg("--template")
            .arg(template_path())
            .arg(gds)
            .output()
            .expect("run ritile-check")
    };

    let output = run(&clean);
    assert_eq!(
        output.status.code(),
        Some(0),
        "{}",
        String::from_utf8_lossy(&output.stdout)
    );

    let failing = write_case("li1_spacing_below", false, &rules, &dir);
    let output = run(&failing);
    assert_eq!(output.status.code(), Some(1));
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert_eq!(
        stdout.trim(),
        "LI1SP: li.3: li1 spacing 0.185 um is below 0.19 um at (0.762, 1.3) um"
    );

    let output = run(&dir.join("NOCELL.gds"));
    assert_eq!(output.status.code(), Some(2));
    assert!(String::from_utf8_lossy(&output.stderr).contains("NOCELL.gds: no such GDS file"));
    let _ = fs::remove_dir_all(&dir);
}

// threshold bands across an abutment: the template's lvtn and hvtp bands meet lvtn.9 corner to corner

fn band_spacing(case: &str) -> Vec<Violation> {
    run_case(case)
        .into_iter()
        .filter(|v| v.rule == "lvtn.9")
        .collect()
}

#[test]
fn abutted_threshold_bands_at_the_relaxed_spacing_pass() {
    let found = band_spacing("band_abutment_at_rule");
    assert!(found.is_empty(), "{:?}", found);
}

#[test]
fn abutted_threshold_bands_one_step_closer_fail() {
    let found = band_spacing("band_abutment_below");
    assert_eq!(found.len(), 1, "{:?}", found);
    assert!(found[0].message.contains("0.395"), "{}", found[0]);
}
