// Checker cases from tests/cases/check and tests/cases/junction, each cell
// turned into a GDS in a temporary folder. A case file holds `cell NAME WIDTH`
// (which also draws the boundary), `LAYER x0 y0 x1 y1` rectangles and
// `label LAYER TEXT x y` lines, in um; a junction case may hold several cells,
// each from its `cell` line to the next. A fragment drawn to test rules of the
// table carries a `rules only` line and is checked alone against the rule
// table only, while a whole cell meets the row template as well.

use crate::common;

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use common::{case_cells, inputs, rules_only, rules_path, scratch, template_path, write_cell};
use ritile_check::gds::Shape;
use ritile_check::geom::{Rect, Region};
use ritile_check::rules::Kind;
use ritile_check::{
    check_cell, check_gds, check_junctions, check_rules, Cell, Junctions, RuleTable, Template,
    Violation,
};

/// Writes the GDS of a one-cell case from tests/cases/check.
fn write_case(case: &str, reversed: bool, rules: &RuleTable, dir: &Path) -> PathBuf {
    let cells = case_cells("check", case);
    assert_eq!(cells.len(), 1, "{case}: a check case holds one cell");
    write_cell(case, &cells[0], reversed, rules, dir)
}

/// Violations of a case, the same whichever order its lines are drawn in: a
/// fragment against the rule table alone, a whole cell against the row template too.
fn run_case(case: &str) -> Vec<Violation> {
    run_case_as(case, !rules_only("check", case))
}

fn run_case_as(case: &str, whole: bool) -> Vec<Violation> {
    let (rules, template) = inputs();
    let dir = scratch(case);
    let mut runs = Vec::new();
    for reversed in [false, true] {
        let path = write_case(case, reversed, &rules, &dir);
        let mut found = if whole {
            check_gds(&path, &rules, &template)
        } else {
            Cell::load(&path).map(|cell| check_rules(&cell, &rules, &template))
        }
        .unwrap_or_else(|e| panic!("{case}: {e}"));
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
        "spacing 0.07 um is below 0.095 um",
    );
    assert_eq!((v.x, v.y), (537, 1135));
}

#[test]
fn poly_to_tap_and_poly_to_diff_at_and_below_their_rules() {
    assert_clean("poly_tap_at_rule");
    assert_one(
        "poly_tap_below",
        "poly.5",
        "spacing 0.07 um is below 0.075 um",
    );
    assert_one(
        "poly_diff_below",
        "poly.4",
        "spacing 0.09 um is below 0.095 um",
    );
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
fn li1_over_mcon_at_and_below_the_margin_of_a_zero_rule() {
    assert_clean("ct4_enclosure_at_rule");
    assert_one(
        "ct4_enclosure_below",
        "ct.4",
        "mcon not enclosed by li1 by 0.02 um on every side",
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

// channel width

#[test]
fn channel_width_at_and_below_the_rule() {
    assert_clean("channel_at_rule");
    let v = assert_one(
        "channel_below",
        "difftap.2",
        "gate channel width 0.415 um is below 0.42 um",
    );
    assert_eq!((v.x, v.y), (625, 500));
}

#[test]
fn gate_whose_poly_ends_inside_the_diffusion_cannot_be_measured() {
    let found = run_case("channel_unmeasured");
    let lines: Vec<String> = found.iter().map(Violation::to_string).collect();
    let channel: Vec<&Violation> = found.iter().filter(|v| v.rule == "difftap.2").collect();
    assert_eq!(channel.len(), 1, "{}", lines.join("\n"));
    assert!(
        channel[0]
            .message
            .contains("cannot be measured: poly runs past it along neither x nor y"),
        "{}",
        channel[0]
    );
    // the poly endcap is short as well
    let rules: Vec<&str> = found.iter().map(|v| v.rule.as_str()).collect();
    assert_eq!(rules, ["difftap.2", "poly.8"], "{}", lines.join("\n"));
}

// coverage and exclusion rows

/// Rules broken by a case, one name a violation, in order.
fn rule_names(case: &str) -> Vec<String> {
    let mut names: Vec<String> = run_case(case).into_iter().map(|v| v.rule).collect();
    names.sort();
    names
}

/// Violations of one rule name in a case.
fn violations_of(case: &str, rule: &str) -> Vec<Violation> {
    run_case(case)
        .into_iter()
        .filter(|v| v.rule == rule)
        .collect()
}

#[test]
fn licon_inside_its_li1_and_outside_by_a_grid_step() {
    assert_clean("licon_in_li1");
    // li.5 cannot hold a licon that sticks out of its li1 either
    assert_eq!(rule_names("licon_out_of_li1"), ["li.5", "licon.4"]);
    let v = violations_of("licon_out_of_li1", "licon.4");
    assert_eq!(v[0].message, "licon1 not wholly inside li1");
    assert_eq!((v[0].x, v[0].y), (800, 1200));
}

#[test]
fn tap_licon_inside_and_across_the_tap_edge() {
    assert_clean("tap_licon_inside");
    assert_clean("tap_islands");
    // the part outside the tap lands on no diffusion; the part inside keeps licon.7 along y
    assert_eq!(rule_names("tap_licon_across_edge"), ["licon.4", "licon.6"]);
    let v = violations_of("tap_licon_across_edge", "licon.6");
    assert_eq!(
        v[0].to_string(),
        "TAP: licon.6: licon1 lies partly inside tap and partly outside at (0.2, 0.765) um"
    );
}

#[test]
fn tap_without_a_licon_fails() {
    let v = assert_one("tap_without_licon", "licon.16", "tap holds no licon1");
    assert_eq!((v.x, v.y), (300, 600));
}

#[test]
fn poly_licon_beside_and_over_a_diffusion() {
    assert_clean("poly_licon_beside_diff");
    // a poly licon over diffusion lies on a gate, under npc, and is a diff licon too
    assert_eq!(
        rule_names("poly_licon_over_diff"),
        [
            "difftap.2",
            "licon.13",
            "licon.17",
            "licon.5a",
            "licon.5c",
            "npc.4",
            "poly.7",
            "poly.8"
        ]
    );
    let v = violations_of("poly_licon_over_diff", "licon.17");
    assert_eq!(
        v[0].message,
        "poly_licon_on_difftap (poly_licon & difftap) must be empty"
    );
    assert_eq!((v[0].x, v[0].y), (800, 1360));
}

#[test]
fn implants_abutting_and_both_over_a_tap() {
    assert_clean("tap_islands");
    // under nsdm the tap is also an ntap, which the nwell does not enclose
    assert_eq!(
        rule_names("implants_both_over_tap"),
        ["difftap.10", "nsd.8"]
    );
    let v = violations_of("implants_both_over_tap", "nsd.8");
    assert_eq!(
        v[0].to_string(),
        "TAP: nsd.8: difftap_both_implants (difftap & both_implants) must be empty at (0.145, 0.55) um"
    );
}

#[test]
fn diffusion_under_nsdm_and_outside_every_implant() {
    assert_clean("diff_in_nsdm");
    let v = assert_one(
        "diff_outside_implants",
        "nsd.9",
        "difftap_no_implant (difftap - implants) must be empty",
    );
    assert_eq!((v.x, v.y), (1250, 500));
}

#[test]
fn poly_beside_and_over_a_tap() {
    assert_clean("poly_tap_at_rule");
    assert_one(
        "poly_over_tap",
        "poly.12",
        "poly_on_tap (poly & tap) must be empty",
    );
}

#[test]
fn lvtn_up_to_and_into_the_nwell() {
    // lvtn cannot reach the nwell inside its band, so both cases also leave the band
    assert_eq!(rule_names("lvtn_at_nwell"), ["template.lvtn"]);
    assert_eq!(rule_names("lvtn_over_nwell"), ["lvtn.10", "template.lvtn"]);
    let v = violations_of("lvtn_over_nwell", "lvtn.10");
    assert_eq!(
        v[0].to_string(),
        "LVTN: lvtn.10: lvtn_on_nwell (lvtn & nwell) must be empty at (0, 1.66) um"
    );
}

#[test]
fn pin_inside_and_past_its_li1() {
    assert_clean("label_on_track");
    let v = assert_one("pin_past_li1", "x.5", "li1_pin not wholly inside li1");
    assert_eq!((v.x, v.y), (155, 1000));
}

/// The one violation of a rule in a case, from its no-overlap row.
fn assert_overlap(case: &str, rule: &str, layer: &str) {
    let found = violations_of(case, rule);
    assert_eq!(found.len(), 1, "{case}: {found:?}");
    assert!(
        found[0].message.starts_with(layer) && found[0].message.ends_with("must be empty"),
        "{case}: {}",
        found[0]
    );
}

/// Messages of the template's implant split for a fragment checked as a
/// whole cell, which breaks the row's other items as well.
fn split_messages(case: &str) -> Vec<String> {
    run_case_as(case, true)
        .into_iter()
        .filter(|v| v.rule == "template.implant" && v.message.contains(" y = 1.66 um"))
        .map(|v| v.message)
        .collect()
}

#[test]
fn ndiff_at_the_relaxed_spacing_from_nwell_and_over_it() {
    assert_clean("ndiff_nwell_at_rule");
    assert_eq!(rule_names("ndiff_over_nwell"), ["difftap.9"]);
    assert_overlap("ndiff_over_nwell", "difftap.9", "ndiff_on_nwell");
    // nsdm over an ndiff inside the nwell reaches above the split
    assert!(split_messages("ndiff_nwell_at_rule").is_empty());
    assert_eq!(
        split_messages("ndiff_over_nwell"),
        ["nsdm above y = 1.66 um"]
    );
}

#[test]
fn ptap_at_the_relaxed_spacing_from_nwell_and_over_it() {
    assert_clean("ptap_nwell_at_rule");
    assert_eq!(rule_names("ptap_over_nwell"), ["difftap.11"]);
    assert_overlap("ptap_over_nwell", "difftap.11", "ptap_on_nwell");
    assert!(split_messages("ptap_nwell_at_rule").is_empty());
    assert_eq!(
        split_messages("ptap_over_nwell"),
        ["psdm below y = 1.66 um is not an island around a tap"]
    );
}

#[test]
fn poly_licon_at_the_relaxed_spacing_from_psdm_and_under_it() {
    assert_clean("poly_licon_psdm_at_rule");
    assert_eq!(rule_names("poly_licon_under_psdm"), ["licon.9"]);
    assert_overlap("poly_licon_under_psdm", "licon.9", "poly_licon_on_psdm");
    // psdm over a poly licon of the gate band reaches below the split
    assert!(split_messages("poly_licon_psdm_at_rule").is_empty());
    assert_eq!(
        split_messages("poly_licon_under_psdm"),
        ["psdm below y = 1.66 um"]
    );
}

#[test]
fn diff_licon_at_the_relaxed_spacing_from_npc_and_under_it() {
    assert_clean("diff_licon_npc_at_rule");
    assert_one(
        "diff_licon_under_npc",
        "licon.13",
        "difftap_licon_on_npc (difftap_licon & npc) must be empty",
    );
}

#[test]
fn lvtn_at_the_relaxed_spacing_from_hvtp_and_over_it() {
    assert!(band_spacing("band_abutment_at_rule").is_empty());
    assert_overlap("band_overlap", "lvtn.9", "lvtn_on_hvtp");
}

#[test]
fn npc_at_the_relaxed_spacing_from_a_gate_and_over_it() {
    assert_clean("npc_gate_at_rule");
    assert_one(
        "npc_over_gate",
        "npc.4",
        "npc_on_gate (npc & gate) must be empty",
    );
}

// touching layers and inner corners

#[test]
fn stepped_diffusion_clear_of_the_next_poly_passes() {
    assert_clean("stepped_diff_at_rule");
}

#[test]
fn stepped_diffusion_ending_at_the_next_poly_fails_poly10_and_poly4() {
    let found = run_case("stepped_diff_at_poly");
    let lines: Vec<String> = found.iter().map(Violation::to_string).collect();
    assert_eq!(
        lines,
        [
            "STEP: poly.10: poly over an inner corner of diff at (1.2, 0.72) um",
            "STEP: poly.4: poly to diff spacing 0 um is below 0.095 um at (1.2, 0.795) um"
        ],
        "{}",
        lines.join("\n")
    );
}

#[test]
fn poly_touching_a_diffusion_edge_fails_poly4() {
    let v = assert_one(
        "poly_diff_touching",
        "poly.4",
        "poly to diff spacing 0 um is below 0.095 um",
    );
    assert_eq!((v.x, v.y), (950, 850));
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

#[test]
fn met1_hole_at_and_below_the_least_area() {
    assert_clean("met1_hole_at_rule");
    let v = assert_one(
        "met1_hole_below",
        "m1.7",
        "met1 hole of 0.138 um2 is below 0.14 um2",
    );
    assert_eq!((v.x, v.y), (540, 1095));
}

#[test]
fn nsdm_hole_at_and_below_the_least_area() {
    assert_clean("nsdm_hole_at_rule");
    assert_one(
        "nsdm_hole_below",
        "nsd.11",
        "nsdm hole of 0.2625 um2 is below 0.265 um2",
    );
}

/// Violations of nwell.1 in a case, whose cell is only nwell and so fails the row template as well.
fn nwell_width(case: &str) -> Vec<String> {
    violations_of(case, "nwell.1")
        .iter()
        .map(Violation::to_string)
        .collect()
}

#[test]
fn nwell_neck_between_squares_overlapping_at_a_corner() {
    assert_eq!(
        nwell_width("nwell_neck_diagonal"),
        ["NECK: nwell.1: nwell narrower than 0.84 um, a neck 0.537 um across between inner corners at (1.01, 1.31) um"]
    );
    assert!(nwell_width("nwell_neck_wide").is_empty());
    assert!(nwell_width("nwell_neck_at_rule").is_empty());
    assert_eq!(
        nwell_width("nwell_neck_below"),
        ["NECK: nwell.1: nwell narrower than 0.84 um, a neck 0.834 um across between inner corners at (0.905, 1.205) um"]
    );
}

#[test]
fn nwell_inner_corner_over_an_edge_is_a_narrow_shelf() {
    assert!(nwell_width("nwell_shelf_at_rule").is_empty());
    assert_eq!(
        nwell_width("nwell_shelf_below"),
        ["SHELF: nwell.1: nwell narrower than 0.84 um at (1.2, 0.5) um"]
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
fn label_off_a_track_centre_fails() {
    assert_clean("label_on_track");
    assert_one(
        "label_off_track",
        "template.pin",
        "label A at x = 0.245 um, off the li1 tracks",
    );
    assert_one(
        "pin_text_off_track",
        "template.pin",
        "label A at x = 0.235 um, off the li1 tracks",
    );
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
        "outside its band y 0.2 to 1.46 um",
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

#[test]
fn cell_on_every_track_column_and_band_passes() {
    assert_clean("row_cell");
}

#[test]
fn implants_short_of_or_past_their_overhang_fail() {
    assert_one(
        "implant_edge_short",
        "template.implant",
        "no nsdm or psdm over (0, -0.19) to (1.44, -0.185) um; the two must cover exactly (0, -0.19) to (1.44, 3.52) um",
    );
    assert_one(
        "implant_edge_past",
        "template.implant",
        "nsdm or psdm over (0, 3.52) to (1.44, 3.525) um, past the (0, -0.19) to (1.44, 3.52) um",
    );
}

#[test]
fn gap_between_the_implants_at_the_split_fails() {
    let v = assert_one(
        "implant_split_gap",
        "template.implant",
        "no nsdm or psdm over (0, 1.655) to (1.44, 1.66) um",
    );
    assert_eq!((v.x, v.y), (0, 1655));
}

#[test]
fn met1_off_its_track_fails() {
    assert_one(
        "met1_off_track",
        "template.met1_track",
        "met1 over x 0.3 to 1.14 um centred at y = 1.3 um, not on the nearest signal track at y = 1.295 um",
    );
    // the pad alone would still centre the polygon's bounding box on the track
    assert_one(
        "met1_wire_off_pad",
        "template.met1_track",
        "met1 over x 0.6 to 1.14 um centred at y = 1.3 um",
    );
}

#[test]
fn gate_off_its_column_fails() {
    let found = run_case("gate_off_column");
    let lines: Vec<String> = found.iter().map(Violation::to_string).collect();
    assert_eq!(
        lines,
        [
            "ROW: template.gate_column: gate over y 0.265 to 1.13 um centred at x = 0.725 um, not on the nearest gate column at x = 0.72 um at (0.65, 0.265) um",
            "ROW: template.gate_column: gate over y 1.86 to 3.065 um centred at x = 0.725 um, not on the nearest gate column at x = 0.72 um at (0.65, 1.86) um"
        ],
        "{}",
        lines.join("\n")
    );
}

#[test]
fn diffusion_past_its_band_fails() {
    let v = assert_one(
        "ndiff_tab_above",
        "template.diffusion",
        "n diffusion spans y 0.265 to 1.135 um, outside its band y 0.265 to 1.13 um",
    );
    assert_eq!((v.x, v.y), (315, 1130));
    assert_one(
        "ndiff_below_band",
        "template.diffusion",
        "n diffusion spans y 0.26 to 1.13 um, outside its band y 0.265 to 1.13 um",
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

/// Whether the message names the file and a line of the rule row that ends at or after the line.
fn names_the_row(message: &str, path: &str, line: usize) -> bool {
    let Some(rest) = message.strip_prefix(&format!("{path}:")) else {
        return false;
    };
    let at: usize = rest
        .split(':')
        .next()
        .and_then(|n| n.parse().ok())
        .unwrap_or(0);
    at > 0 && at <= line && line - at < 10
}

#[test]
fn garbled_channel_row_names_the_file_and_line() {
    let (message, line, path) = garbled_rules("channel_other", "other = \"poly\"", "");
    assert!(names_the_row(&message, &path, line), "{message}");
    assert!(
        message.contains("rule difftap.2: missing field other"),
        "{message}"
    );

    let (message, line, path) =
        garbled_rules("channel_layer", "other = \"poly\"", "other = \"poyl\"");
    assert!(names_the_row(&message, &path, line), "{message}");
    assert!(message.contains("unknown layer poyl in other"), "{message}");

    let (message, line, path) =
        garbled_rules("channel_value", "value_um = 0.42", "value_um = 0.42x");
    assert!(message.starts_with(&format!("{path}:{line}:")), "{message}");

    let (message, line, path) = garbled_rules("channel_zero", "value_um = 0.42", "value_um = 0.0");
    assert!(names_the_row(&message, &path, line), "{message}");
    assert!(
        message.contains("rule difftap.2: value_um = 0 is not a positive whole number"),
        "{message}"
    );
}

#[test]
fn coverage_rows_take_no_value_and_need_their_layers() {
    let (message, line, path) = garbled_rules(
        "none_value",
        "layer = \"poly_on_tap\"",
        "layer = \"poly_on_tap\"\nvalue_um = 0.055",
    );
    assert!(names_the_row(&message, &path, line), "{message}");
    assert!(
        message.contains("rule poly.12: kind \"none\" takes no field value_um"),
        "{message}"
    );

    let (message, line, path) = garbled_rules(
        "inside_value",
        "other = \"contacted\"",
        "other = \"contacted\"\nvalue_um = 0.0",
    );
    assert!(names_the_row(&message, &path, line), "{message}");
    assert!(
        message.contains("rule licon.4: kind \"inside\" takes no field value_um"),
        "{message}"
    );

    let (message, line, path) = garbled_rules(
        "none_other",
        "layer = \"npc_on_gate\"",
        "layer = \"npc_on_gate\"\nother = \"npc\"",
    );
    assert!(names_the_row(&message, &path, line), "{message}");
    assert!(
        message.contains("rule npc.4: kind \"none\" takes no field other"),
        "{message}"
    );

    let (message, line, path) = garbled_rules("holds_other", "other = \"licon1\"", "");
    assert!(names_the_row(&message, &path, line), "{message}");
    assert!(
        message.contains("rule licon.16: missing field other"),
        "{message}"
    );

    let (message, line, path) = garbled_rules("none_layer", "layer = \"difftap_no_implant\"", "");
    assert!(names_the_row(&message, &path, line), "{message}");
    assert!(
        message.contains("rule nsd.9: missing field layer"),
        "{message}"
    );

    let (message, line, path) =
        garbled_rules("corner_kind", "kind = \"corner\"", "kind = \"corners\"");
    assert!(names_the_row(&message, &path, line), "{message}");
    assert!(message.contains("unknown kind \"corners\""), "{message}");
}

#[test]
fn coverage_rows_are_read_as_their_kinds() {
    let (rules, _) = inputs();
    let kinds = |name: &str| -> Vec<Kind> {
        rules
            .rules
            .iter()
            .filter(|r| r.name == name)
            .map(|r| r.kind.clone())
            .collect()
    };
    assert!(kinds("licon.4").contains(&Kind::Inside {
        layer: "licon1".into(),
        other: "contacted".into()
    }));
    assert!(kinds("licon.6").contains(&Kind::Straddle {
        layer: "licon1".into(),
        other: "tap".into()
    }));
    assert!(kinds("licon.16").contains(&Kind::Holds {
        layer: "tap".into(),
        other: "licon1".into()
    }));
    assert!(kinds("poly.10").contains(&Kind::Corner {
        layer: "diff".into(),
        other: "poly".into()
    }));
    // the no-overlap row of npc.4 beside its spacing row, which keeps its margin
    assert_eq!(
        kinds("npc.4"),
        [
            Kind::Spacing {
                layer: "npc".into(),
                other: Some("gate".into()),
                value: 110
            },
            Kind::Empty {
                layer: "npc_on_gate".into()
            }
        ]
    );
}

#[test]
fn zero_kit_value_only_for_spacing_and_enclosure() {
    let (rules, _) = inputs();
    assert!(rules.rules.iter().any(|r| r.name == "ct.4"));

    let (message, line, path) = garbled_rules("zero_width", "value_um = 0.84", "value_um = 0.0");
    assert!(names_the_row(&message, &path, line), "{message}");
    assert!(
        message.contains("rule nwell.1: value_um = 0 is not a positive whole number"),
        "{message}"
    );

    let (message, line, path) = garbled_rules("negative", "value_um = 0.0", "value_um = -0.005");
    assert!(names_the_row(&message, &path, line), "{message}");
    assert!(
        message.contains("rule ct.4: value_um = -0.005 is not a whole number of nanometres"),
        "{message}"
    );

    let (message, line, path) = garbled_rules("fraction", "value_um = 0.0", "value_um = 0.0005");
    assert!(names_the_row(&message, &path, line), "{message}");
    assert!(
        message.contains("rule ct.4: value_um = 0.0005"),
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
            Kind::Hole { value_nm2, .. } => *value_nm2,
            Kind::Channel { value, .. } => *value,
            other => panic!("{name} measures nothing: {other:?}"),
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
    assert_eq!(value("ct.4"), 20);
    assert_eq!(value("difftap.2"), 420);
    assert_eq!(value("m1.7"), 140_000);
    assert_eq!(value("nsd.11"), 265_000);
}

#[test]
fn hole_rows_are_read_for_every_banded_and_implant_layer() {
    let (rules, _) = inputs();
    let holes: Vec<(&str, Kind)> = rules
        .rules
        .iter()
        .filter(|r| matches!(r.kind, Kind::Hole { .. }))
        .map(|r| (r.name.as_str(), r.kind.clone()))
        .collect();
    let hole = |layer: &str, value_nm2: i64| Kind::Hole {
        layer: layer.into(),
        value_nm2,
    };
    assert_eq!(
        holes,
        [
            ("m1.7", hole("met1", 140_000)),
            ("nsd.11", hole("nsdm", 265_000)),
            ("psd.11", hole("psdm", 265_000)),
            ("lvtn.14", hole("lvtn", 265_000)),
            ("hvtp.6", hole("hvtp", 265_000))
        ]
    );
}

#[test]
fn garbled_hole_row_names_the_file_and_line() {
    let (message, line, path) = garbled_rules("hole_kind", "kind = \"hole\"", "kind = \"holes\"");
    assert!(names_the_row(&message, &path, line), "{message}");
    assert!(message.contains("rule m1.7: unknown kind \"holes\""), "{message}");

    let (message, line, path) = garbled_rules("hole_value", "value_um2 = 0.14", "");
    assert!(names_the_row(&message, &path, line), "{message}");
    assert!(
        message.contains("rule m1.7: missing field value_um2"),
        "{message}"
    );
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

/// The real template with one line replaced, and why it cannot be read.
fn garbled_template(test: &str, from: &str, to: &str) -> String {
    let text = fs::read_to_string(template_path()).expect("template");
    assert_eq!(
        text.lines().filter(|l| *l == from).count(),
        1,
        "{from} must be one line of the template"
    );
    let garbled: Vec<&str> = text
        .lines()
        .map(|l| if l == from { to } else { l })
        .collect();
    let path = scratch(test).join("template.toml");
    fs::write(&path, garbled.join("\n")).expect("write template");
    let error = Template::load(&path).expect_err("a garbled template must fail");
    let _ = fs::remove_dir_all(path.parent().expect("scratch folder"));
    assert!(
        error.message.starts_with(&path.display().to_string()),
        "{error}"
    );
    error.message
}

#[test]
fn template_keys_of_tracks_columns_bands_and_overhang_are_required() {
    let message = garbled_template("overhang", "edge_overhang_um = 0.19", "");
    assert!(
        message.contains("missing key implants.edge_overhang_um"),
        "{message}"
    );
    let message = garbled_template(
        "overhang_negative",
        "edge_overhang_um = 0.19",
        "edge_overhang_um = -0.19",
    );
    assert!(
        message.contains("key implants.edge_overhang_um must not be negative"),
        "{message}"
    );
    let message = garbled_template(
        "column",
        "gate_offset_um = 0.24",
        "gate_offset_um = \"0.24\"",
    );
    assert!(
        message.contains("key columns.gate_offset_um is not a number"),
        "{message}"
    );
    let message = garbled_template("track_first", "first_um = 0.185", "");
    assert!(
        message.contains("missing key met1_tracks.first_um"),
        "{message}"
    );
    let message = garbled_template("track_last", "signal_last = 7", "signal_last = 9");
    assert!(
        message.contains("met1_tracks.signal_first = 1 and signal_last = 9 must lie in order"),
        "{message}"
    );
    let message = garbled_template("band", "ndiff_top_um = 1.13", "ndiff_top_um = 0.2");
    assert!(
        message.contains(
            "key diffusion.ndiff_bottom_min_um must lie below key diffusion.ndiff_top_um"
        ),
        "{message}"
    );
    let message = garbled_template(
        "band_grid",
        "pdiff_top_max_um = 3.065",
        "pdiff_top_max_um = 3.0655",
    );
    assert!(
        message.contains(
            "key diffusion.pdiff_top_max_um = 3.0655 is not a whole number of nanometres"
        ),
        "{message}"
    );
}

#[test]
fn template_without_a_filler_names_the_file_and_key() {
    let text = fs::read_to_string(template_path()).expect("template");
    let cut: Vec<&str> = text.lines().filter(|l| *l != "cell = \"FILL_1\"").collect();
    assert_eq!(cut.len() + 1, text.lines().count());
    let path = scratch("template-fill").join("template.toml");
    fs::write(&path, cut.join("\n")).expect("write template");
    let error = Template::load(&path).expect_err("a template without fill.cell must fail");
    let _ = fs::remove_dir_all(path.parent().expect("scratch folder"));
    assert!(
        error.message.starts_with(&path.display().to_string()),
        "{error}"
    );
    assert!(error.message.contains("missing key fill.cell"), "{error}");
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

// junctions

/// The filler cases that complete the rows of the other junction cases:
/// the generator's FILL_1, and one of rails only for cells drawn without wells.
const FILLER: &str = "fill1_rebuilt";
const RAILS: &str = "fill1_rails";

/// The cells of some junction cases together, written as GDS in the given
/// orders and read back.
fn junction_library(
    cases: &[&str],
    cells_reversed: bool,
    lines_reversed: bool,
    dir: &Path,
) -> Vec<Cell> {
    let (rules, _) = inputs();
    let mut cells: Vec<(&str, Vec<String>)> = cases
        .iter()
        .flat_map(|case| {
            case_cells("junction", case)
                .into_iter()
                .map(move |lines| (*case, lines))
        })
        .collect();
    if cells_reversed {
        cells.reverse();
    }
    cells
        .iter()
        .map(|(case, lines)| {
            let path = write_cell(case, lines, lines_reversed, &rules, dir);
            Cell::load(&path).unwrap_or_else(|e| panic!("{case}: {e}"))
        })
        .collect()
}

/// Junctions of some cases together, or why they cannot be checked, the
/// same whichever order their cells and lines are given in.
fn try_junctions(cases: &[&str]) -> Result<Junctions, String> {
    let (rules, template) = inputs();
    let mut runs = Vec::new();
    for (cells_reversed, lines_reversed) in
        [(false, false), (true, false), (false, true), (true, true)]
    {
        let dir = scratch(&format!(
            "{}-{cells_reversed}-{lines_reversed}",
            cases.join("-")
        ));
        let library = junction_library(cases, cells_reversed, lines_reversed, &dir);
        runs.push(check_junctions(&library, &rules, &template).map_err(|e| e.message));
        let _ = fs::remove_dir_all(&dir);
    }
    for run in &runs[1..] {
        assert_eq!(
            run, &runs[0],
            "{cases:?}: the order of cells or lines changed the junctions"
        );
    }
    runs.remove(0)
}

/// Junctions of some cases together, which must be checked.
fn run_junctions(cases: &[&str]) -> Junctions {
    try_junctions(cases).unwrap_or_else(|e| panic!("{cases:?}: {e}"))
}

/// Single-cell violations of every cell of some junction cases: a fragment's
/// against the rule table alone, a whole cell's against the row template too.
fn lone_violations(cases: &[&str]) -> Vec<String> {
    let (rules, template) = inputs();
    let dir = scratch(&format!("{}-lone", cases.join("-")));
    let mut found = Vec::new();
    for case in cases {
        for cell in junction_library(&[case], false, false, &dir) {
            let violations = if rules_only("junction", case) {
                check_rules(&cell, &rules, &template)
            } else {
                check_cell(&cell, &rules, &template)
            };
            found.extend(violations.iter().map(Violation::to_string));
        }
    }
    let _ = fs::remove_dir_all(&dir);
    found
}

fn assert_alone_clean(cases: &[&str]) {
    let found = lone_violations(cases);
    assert!(found.is_empty(), "{cases:?}:\n{}", found.join("\n"));
}

fn lines(junctions: &Junctions) -> Vec<String> {
    junctions
        .violations
        .iter()
        .map(Violation::to_string)
        .collect()
}

/// Whether a placement name is a row placement with B at one cell width to the left or right.
fn diagonal(placement: &str, width: &str) -> bool {
    placement.ends_with(&format!("B at x = {width} um"))
        || placement.ends_with(&format!("B at x = -{width} um"))
}

#[test]
fn rebuilt_inv1_and_fill1_pass_every_junction() {
    assert_alone_clean(&["inv1_rebuilt", FILLER]);
    let found = run_junctions(&["inv1_rebuilt", FILLER]);
    // INV_1 and FILL_1 with themselves and each other, side by side and at every site in the rows
    assert_eq!(found.placements, 60 + 2 * 44 + 28);
    assert!(found.filler_sites > 0);
    assert!(found.violations.is_empty(), "{}", lines(&found).join("\n"));
}

/// Filler sites of every row placement of a pair of cells, widths in sites:
/// at each offset both rows are filled over the span of the two cells, in
/// four orientations of the pair and in the rows above and below.
fn filled_sites(a: i64, b: i64) -> usize {
    let sites: i64 = (-b..=a)
        .map(|dx| {
            let span = a.max(dx + b) - dx.min(0);
            2 * span - a - b
        })
        .sum();
    (4 * 2 * sites) as usize
}

#[test]
fn filler_fills_both_rows_over_the_span_of_the_pair() {
    // FILL_1 with itself: only the diagonals leave a site of each row to fill
    let found = run_junctions(&[FILLER]);
    assert_eq!(found.placements, 4 * (1 + 2 * 3));
    assert_eq!(found.filler_sites, 4 * 2 * 2 * 2);
    assert_eq!(filled_sites(1, 1), found.filler_sites);

    // INV_1, three sites, with itself, with FILL_1 and FILL_1 with it
    let found = run_junctions(&["inv1_rebuilt", FILLER]);
    assert_eq!(
        found.filler_sites,
        filled_sites(3, 3) + 2 * filled_sites(3, 1) + filled_sites(1, 1)
    );
    assert_eq!(found.filler_sites, 448);
}

/// A cell of a junction case and its copy in the row above or below, mirrored
/// about the shared rail, corner to corner with nothing else around them.
fn open_diagonal(case: &str, above: bool) -> Cell {
    let (rules, template) = inputs();
    let dir = scratch(&format!("{case}-open"));
    let cell = junction_library(&[case], false, false, &dir).remove(0);
    let _ = fs::remove_dir_all(&dir);
    let width = cell
        .shapes
        .iter()
        .find(|s| s.layer == rules.layers["boundary"])
        .and_then(|s| s.region.bbox())
        .expect("boundary")
        .x1;
    let height = template.height;
    let mirror = |x: i64, y: i64| {
        let y = if above { 2 * height - y } else { -y };
        (x + width, y)
    };
    let mut merged = cell.clone();
    merged.labels.clear();
    merged.shapes.extend(cell.shapes.iter().map(|shape| {
        let rects: Vec<Rect> = shape
            .region
            .rects()
            .iter()
            .map(|r| {
                let (xa, ya) = mirror(r.x0, r.y0);
                let (xb, yb) = mirror(r.x1, r.y1);
                Rect::new(xa, ya, xb, yb)
            })
            .collect();
        Shape {
            layer: shape.layer,
            vertices: shape.vertices.iter().map(|v| mirror(v.0, v.1)).collect(),
            region: Region::from_rects(&rects),
            defect: None,
        }
    }));
    merged
}

/// Rule violations of a merged cell, as text.
fn rule_lines(cell: &Cell) -> Vec<String> {
    let (rules, template) = inputs();
    check_rules(cell, &rules, &template)
        .iter()
        .map(Violation::to_string)
        .collect()
}

#[test]
fn diagonal_nwell_neck_needs_the_filler() {
    // INV_1 N and INV_1 in the row above, corner to corner across VPWR
    let open = rule_lines(&open_diagonal("inv1_rebuilt", true));
    assert_eq!(
        open,
        ["INV_1: nwell.1: nwell narrower than 0.84 um, a neck 0.537 um across between inner corners at (1.44, 3.33) um"]
    );

    // so rows are never left open: without the filler the junctions are not checked
    let error = try_junctions(&["inv1_rebuilt"]).expect_err("junctions without the filler");
    assert!(
        error.starts_with(&template_path().display().to_string())
            && error.contains("filler cell FILL_1 of fill.cell is not given"),
        "{error}"
    );
    let found = run_junctions(&["inv1_rebuilt", FILLER]);
    assert!(found.violations.is_empty(), "{}", lines(&found).join("\n"));
}

#[test]
fn filler_without_a_boundary_or_wider_than_a_site_stops_the_check() {
    let (rules, template) = inputs();
    let dir = scratch("filler-faults");
    let library = junction_library(&["inv1_rebuilt", FILLER], false, false, &dir);
    let _ = fs::remove_dir_all(&dir);

    let mut unbounded = library.clone();
    for cell in unbounded.iter_mut().filter(|c| c.name == "FILL_1") {
        cell.shapes.retain(|s| s.layer != rules.layers["boundary"]);
    }
    let error =
        check_junctions(&unbounded, &rules, &template).expect_err("filler without a boundary");
    assert!(
        error
            .message
            .contains("filler cell FILL_1 of fill.cell has no usable boundary"),
        "{error}"
    );

    let mut wide = template.clone();
    wide.fill_cell = "INV_1".into();
    let error = check_junctions(&library, &rules, &wide).expect_err("filler wider than a site");
    assert!(
        error
            .message
            .contains("filler cell INV_1 of fill.cell is 1.44 um wide, not one 0.48 um site"),
        "{error}"
    );
}

#[test]
fn first_release_inv1_in_filled_rows_meets_itself_corner_to_corner_across_vgnd() {
    let found = run_junctions(&["inv1_first_release", FILLER]);
    assert_eq!(found.placements, 60 + 2 * 44 + 28);
    let all = lines(&found);
    assert_eq!(all.len(), 8, "{}", all.join("\n"));
    assert!(
        all.contains(&"INV_1 FN below INV_1 N sharing VGND, B at x = 1.44 um: lvtn.2: lvtn polygons meet at a corner at (1.44, 0) um".to_string()),
        "{}",
        all.join("\n")
    );
    let lvtn: Vec<&Violation> = found
        .violations
        .iter()
        .filter(|v| v.rule.starts_with("lvtn"))
        .collect();
    assert_eq!(lvtn.len(), 8, "{}", all.join("\n"));
    for v in lvtn {
        assert!(
            v.cell.contains("sharing VGND") && diagonal(&v.cell, "1.44"),
            "{v}"
        );
        assert_eq!(v.rule, "lvtn.2", "{v}");
        assert_eq!(v.message, "lvtn polygons meet at a corner", "{v}");
    }
}

#[test]
fn inv1_with_its_lvtn_band_inset_passes_every_junction_in_filled_rows() {
    assert_alone_clean(&["inv1_lvtn_inset", FILLER]);
    // as a whole cell it misses the template's implant overhang at both row edges
    let (rules, template) = inputs();
    let dir = scratch("inv1_lvtn_inset-whole");
    let cell = junction_library(&["inv1_lvtn_inset"], false, false, &dir).remove(0);
    let _ = fs::remove_dir_all(&dir);
    let whole: Vec<String> = check_cell(&cell, &rules, &template)
        .iter()
        .map(Violation::to_string)
        .collect();
    assert_eq!(
        whole,
        [
            "INV_1: template.implant: no nsdm or psdm over (0, -0.19) to (1.44, 0) um; the two must cover exactly (0, -0.19) to (1.44, 3.52) um at (0, -0.19) um",
            "INV_1: template.implant: no nsdm or psdm over (0, 3.33) to (1.44, 3.52) um; the two must cover exactly (0, -0.19) to (1.44, 3.52) um at (0, 3.33) um"
        ]
    );
    // nsdm and psdm end at the row edges, so two cells alone meet them corner to corner
    assert_eq!(
        rule_lines(&open_diagonal("inv1_lvtn_inset", false)),
        ["INV_1: nsd.2: nsdm polygons meet at a corner at (1.44, 0) um"]
    );
    assert_eq!(
        rule_lines(&open_diagonal("inv1_lvtn_inset", true)),
        [
            "INV_1: nwell.1: nwell narrower than 0.84 um, a neck 0.537 um across between inner corners at (1.44, 3.33) um",
            "INV_1: psd.2: psdm polygons meet at a corner at (1.44, 3.33) um"
        ]
    );
    // in filled rows the fillers carry both rows' implants on to one shared edge
    let found = run_junctions(&["inv1_lvtn_inset", FILLER]);
    assert_eq!(found.placements, 60 + 2 * 44 + 28);
    assert!(found.violations.is_empty(), "{}", lines(&found).join("\n"));
}

#[test]
fn inv1_with_implants_past_the_row_edges_passes_every_junction() {
    assert_alone_clean(&["inv1_implants_past_edges", FILLER]);
    let found = run_junctions(&["inv1_implants_past_edges", FILLER]);
    assert_eq!(found.placements, 60 + 2 * 44 + 28);
    assert!(found.violations.is_empty(), "{}", lines(&found).join("\n"));
}

#[test]
fn svt_gate_beside_an_lvt_cell_at_and_below_the_relaxed_rule() {
    assert_alone_clean(&["side_svt_gate_at_rule", RAILS]);
    let found = run_junctions(&["side_svt_gate_at_rule", RAILS]);
    assert!(found.violations.is_empty(), "{}", lines(&found).join("\n"));

    let found = run_junctions(&["side_svt_gate_below", RAILS]);
    let all = lines(&found);
    // the lvt cell in either orientation against the gate's near edge, SVT N on the right or SVT FN on the left
    assert_eq!(all.len(), 4, "{}", all.join("\n"));
    assert!(
        found.violations.iter().all(|v| v.rule == "lvtn.3a"
            && v.cell.ends_with("side by side")
            && v.message.ends_with("spacing 0.195 um is below 0.2 um")),
        "{}",
        all.join("\n")
    );
    assert_eq!(
        all[0],
        "LVT N | SVT N side by side: lvtn.3a: lvtn to svt_gate spacing 0.195 um is below 0.2 um at (1.057, 0.675) um"
    );
}

#[test]
fn hvtp_bands_across_vpwr_at_and_below_the_relaxed_rule() {
    assert_alone_clean(&["rows_hvtp_at_rule", RAILS]);
    let found = run_junctions(&["rows_hvtp_at_rule", RAILS]);
    assert!(found.violations.is_empty(), "{}", lines(&found).join("\n"));

    let found = run_junctions(&["rows_hvtp_below", RAILS]);
    let all = lines(&found);
    assert!(!all.is_empty());
    assert!(
        found
            .violations
            .iter()
            .all(|v| v.rule == "hvtp.2" && v.cell.contains("above")),
        "{}",
        all.join("\n")
    );
    assert!(
        all.contains(&"HVT N above HVT_HIGH N sharing VPWR, B at x = 0 um: hvtp.2: hvtp spacing 0.395 um is below 0.4 um at (0.48, 3.332) um".to_string()),
        "{}",
        all.join("\n")
    );
    for v in &found.violations {
        let own = v.cell.matches("HVT_HIGH").count() == 2;
        let spacing = if own { "0.39 um" } else { "0.395 um" };
        assert!(v.message.contains(spacing), "{v}");
    }
}

#[test]
fn unequal_faults_give_one_report_in_either_cell_order() {
    let found = run_junctions(&["unequal_faults", RAILS]);
    let all = lines(&found);
    let count = |spacing: &str| all.iter().filter(|l| l.contains(spacing)).count();
    assert_eq!(
        (count("spacing 0.185 um"), count("spacing 0.19 um")),
        (4, 4),
        "{}",
        all.join("\n")
    );
    assert_eq!(all.len(), 8, "{}", all.join("\n"));
}

#[test]
fn fault_between_a_filler_and_a_cell_counts() {
    assert_alone_clean(&["fill1_lvt"]);
    // at 0.20 um from the svt gate the filler lvtn keeps lvtn.3a
    let found = run_junctions(&["side_svt_gate_at_rule", "fill1_lvt"]);
    assert!(found.violations.is_empty(), "{}", lines(&found).join("\n"));

    // at 0.195 um it does not, wherever a filler completes the row on the gate's near side
    let found = run_junctions(&["side_svt_gate_below", "fill1_lvt"]);
    let all = lines(&found);
    let rows: Vec<&Violation> = found
        .violations
        .iter()
        .filter(|v| !v.cell.ends_with("side by side"))
        .collect();
    assert!(!rows.is_empty(), "{}", all.join("\n"));
    for v in &rows {
        assert_eq!(v.rule, "lvtn.3a", "{v}");
        assert!(
            v.message.ends_with("spacing 0.195 um is below 0.2 um"),
            "{v}"
        );
    }
    // SVT N in the first row, B in the row above from one site to its left: a filler at -0.48 um
    assert!(
        all.contains(&"LVT N above SVT N sharing VPWR, B at x = -0.48 um: lvtn.3a: lvtn to svt_gate spacing 0.195 um is below 0.2 um at (0.097, 0.675) um".to_string()),
        "{}",
        all.join("\n")
    );
}

#[test]
fn cell_without_a_boundary_fails_its_junctions() {
    let (rules, template) = inputs();
    let dir = scratch("no-boundary");
    let mut library = junction_library(&["side_svt_gate_at_rule", RAILS], false, false, &dir);
    let _ = fs::remove_dir_all(&dir);
    library[1]
        .shapes
        .retain(|s| s.layer != rules.layers["boundary"]);
    let found = check_junctions(&library, &rules, &template).expect("junctions");
    let all = lines(&found);
    // LVT and FILL_1 with themselves and each other
    assert_eq!(found.placements, 44 + 2 * 36 + 28, "{}", all.join("\n"));
    assert!(
        all[0].starts_with("SVT: junction.boundary: no boundary rectangle"),
        "{}",
        all.join("\n")
    );
}

#[test]
fn junctions_from_the_command_line() {
    let dir = scratch("binary-junctions");
    junction_library(&["inv1_first_release", FILLER], false, false, &dir);
    let (inv1, fill1) = (dir.join("INV_1.gds"), dir.join("FILL_1.gds"));
    let run = |gds: &[&PathBuf]| {
        Command::new(env!("CARGO_BIN_EXE_ritile-check"))
            .arg("--rules")
            .arg(rules_path())
            .arg("--template")
            .arg(template_path())
            .arg("--junctions")
            .args(gds)
            .output()
            .expect("run ritile-check")
    };

    // a library of one cell and the filler, each checked against itself and the other
    let output = run(&[&inv1, &fill1]);
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{stderr}");
    assert!(stdout.contains("INV_1 FN below INV_1 N sharing VGND, B at x = 1.44 um: lvtn.2: lvtn polygons meet at a corner at (1.44, 0) um"), "{stdout}");
    assert!(
        stderr.contains("ritile-check: 176 junction placements of 2 cells with "),
        "{stderr}"
    );

    // without the filler the rows cannot be filled
    let output = run(&[&inv1]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(2), "{stderr}");
    assert!(
        stderr.contains("junctions not checked")
            && stderr.contains("filler cell FILL_1 of fill.cell is not given"),
        "{stderr}"
    );

    // a clean library passes
    let clean_dir = dir.join("clean");
    fs::create_dir_all(&clean_dir).expect("folder");
    junction_library(
        &["inv1_implants_past_edges", FILLER],
        false,
        false,
        &clean_dir,
    );
    let clean = [clean_dir.join("INV_1.gds"), clean_dir.join("FILL_1.gds")];
    let output = run(&[&clean[0], &clean[1]]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(
        output.status.code(),
        Some(0),
        "{stderr}{}",
        String::from_utf8_lossy(&output.stdout)
    );
    assert!(
        stderr.contains("176 junction placements of 2 cells with ")
            && stderr.contains(" filler sites, 0 junction violations"),
        "{stderr}"
    );

    // a missing or garbled cell stops the junction check
    let output = run(&[&clean[0], &clean[1], &dir.join("NOCELL.gds")]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(2), "{stderr}");
    assert!(
        stderr.contains("NOCELL.gds: no such GDS file") && stderr.contains("junctions not checked"),
        "{stderr}"
    );
    let garbled = dir.join("TAP.gds");
    fs::write(&garbled, b"not a GDS stream\n").expect("write garbled GDS");
    let output = run(&[&clean[0], &clean[1], &garbled]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(2), "{stderr}");
    assert!(
        stderr.contains("cannot read the GDS") && stderr.contains("junctions not checked"),
        "{stderr}"
    );
    let _ = fs::remove_dir_all(&dir);
}
