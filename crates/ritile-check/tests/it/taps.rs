// Tap reach cases from tests/cases/taps: DEF placements of the case cells.

use crate::common;

use std::fs;

use common::{case_cells, inputs, root, scratch, write_cell};
use ritile_check::taps::{check_taps, read_def, Placed};
use ritile_check::Cell;

fn cells() -> Vec<Cell> {
    let (rules, _) = inputs();
    let dir = scratch("taps");
    let out = case_cells("taps", "cells")
        .iter()
        .map(|lines| Cell::load(&write_cell("cells", lines, false, &rules, &dir)).unwrap())
        .collect();
    let _ = fs::remove_dir_all(&dir);
    out
}

fn placed(case: &str) -> Result<Vec<Placed>, String> {
    read_def(&fs::read_to_string(root().join("tests/cases/taps").join(format!("{case}.def"))).unwrap())
}

/// Findings of a case, the same with its components in either order.
fn findings(case: &str) -> Result<Vec<String>, String> {
    let (rules, template) = inputs();
    let library = cells();
    let mut forward = placed(case)?;
    let first = check_taps(&forward, &library, &rules, &template)?;
    forward.reverse();
    let mut second = check_taps(&forward, &library, &rules, &template)?;
    let mut sorted = first.clone();
    sorted.sort();
    second.sort();
    assert_eq!(sorted, second, "{case}: the order of the components changed the result");
    Ok(first)
}

/// Findings about the reach alone; the reach cases also break the pitch, which taps at the reach must.
fn reach(case: &str) -> Vec<String> {
    findings(case).unwrap().into_iter().filter(|f| f.contains("reach")).collect()
}

#[test]
fn diffusion_exactly_at_the_reach_passes_and_a_step_past_fails() {
    assert_eq!(reach("reach_at_rule"), Vec::<String>::new());
    assert_eq!(reach("reach_past"), ["u1 (INVX) in the row at y = 0 um has diffusion 14.505 um from the nearest TAP, beyond the reach of 14.5 um"]);
}

#[test]
fn a_mirrored_cell_is_measured_from_its_mirrored_diffusion() {
    let found = reach("mirrored");
    assert_eq!(found.len(), 1, "{found:?}");
    assert!(found[0].contains("14.56 um"), "{}", found[0]);
}

#[test]
fn taps_at_the_pitch_pass_and_a_step_further_fail() {
    assert!(findings("pitch_at_rule").unwrap().is_empty());
    assert_eq!(
        findings("pitch_past").unwrap(),
        ["taps at x = 0.48 and 27.365 um in the row at y = 0 um stand 26.885 um apart, more than the pitch of 26.88 um"]
    );
}

#[test]
fn a_row_must_start_and_end_with_a_tap() {
    let found = findings("ends").unwrap();
    assert_eq!(
        found,
        [
            "the row at y = 0 um ends with f0 (FILLX), not with a TAP",
            "the row at y = 0 um ends with u1 (INVX), not with a TAP"
        ]
    );
}

#[test]
fn between_two_taps_the_farthest_point_is_halfway() {
    assert!(reach("two_taps").is_empty());
    // taps 29.6 um apart: the cell's diffusion ends lie within reach of one tap or the other, and only the
    // point halfway between them lies beyond both
    let past = reach("halfway_past");
    assert_eq!(past.len(), 1, "{past:?}");
    assert!(past[0].starts_with("u1 (INVX)"), "{past:?}");
}

#[test]
fn a_def_without_units_fails() {
    assert!(placed("no_units").unwrap_err().contains("no UNITS"));
}

#[test]
fn a_block_without_a_tap_or_a_row_without_one_fails() {
    assert_eq!(findings("no_tap").unwrap_err(), "the block has no TAP at all");
    let found = findings("row_without_tap").unwrap();
    assert!(found.contains(&"u1 (INVX) in the row at y = 3.33 um has no TAP in its row".to_string()), "{found:?}");
}

#[test]
fn a_garbled_def_or_an_unknown_cell_fails() {
    assert!(findings("garbled").unwrap_err().contains("u1"));
    assert!(read_def("DESIGN x ;\nUNITS DISTANCE MICRONS 1000 ;\n").unwrap_err().contains("no COMPONENTS"));
    let (rules, template) = inputs();
    let stranger = vec![Placed { name: "u9".into(), cell: "NOKIT_1".into(), x: 0, y: 0, mirror_x: false }, Placed { name: "t".into(), cell: "TAP".into(), x: 0, y: 0, mirror_x: false }];
    let error = check_taps(&stranger, &cells(), &rules, &template).unwrap_err();
    assert!(error.contains("NOKIT_1"), "{error}");
}
