// Cut report cases from tests/cases/cuts, each written as a GDS cell.

use crate::common;

use std::fs;

use common::{case_cells, inputs, scratch, write_cell};
use ritile_check::cuts::{cell_sites, cut_report, report_text};
use ritile_check::Cell;

/// The cell of a case, with its lines drawn in the given order.
fn cell(case: &str, reversed: bool) -> Cell {
    let (rules, _) = inputs();
    let dir = scratch(case);
    let cells = case_cells("cuts", case);
    let path = write_cell(case, &cells[0], reversed, &rules, &dir);
    let loaded = Cell::load(&path).unwrap_or_else(|e| panic!("{case}: {e}"));
    let _ = fs::remove_dir_all(&dir);
    loaded
}

fn errors(case: &str) -> Vec<String> {
    let (rules, _) = inputs();
    let first = cut_report(&[cell(case, false)], &rules).errors;
    let second = cut_report(&[cell(case, true)], &rules).errors;
    assert_eq!(first, second, "{case}: the drawing order changed the result");
    first
}

#[test]
fn a_diffusion_of_exactly_two_licons_with_two_is_accepted() {
    assert!(errors("diff_two_at_rule").is_empty());
    let (rules, _) = inputs();
    let sites = cell_sites(&cell("diff_two_at_rule", false), &rules).unwrap();
    assert_eq!(sites.len(), 1);
    assert_eq!(sites[0].cuts, 2);
}

#[test]
fn a_diffusion_of_exactly_two_licons_with_one_is_rejected() {
    let found = errors("diff_one_at_rule");
    assert_eq!(found.len(), 1, "{found:?}");
    assert!(found[0].contains("licon1 over diff and li1 at (0.48, 0.805) um on unnamed has one cut where the room takes two"), "{}", found[0]);
}

#[test]
fn one_grid_step_narrower_one_licon_is_correct_and_listed() {
    assert!(errors("diff_one_below").is_empty());
    let (rules, _) = inputs();
    let report = cut_report(&[cell("diff_one_below", false)], &rules);
    let text = report_text(&report);
    assert!(text.contains("CUTS licon1 diff li1 unnamed (0.48, 0.805) room 0.645 need 0.65"), "{text}");
    assert!(text.contains("summary CUTS: 0 of 1 sites doubled (0.0%)"), "{text}");
}

#[test]
fn an_mcon_pair_at_the_rule_and_one_short_of_it() {
    assert!(errors("mcon_two_at_rule").is_empty());
    let found = errors("mcon_one_at_rule");
    assert_eq!(found.len(), 1, "{found:?}");
    assert!(found[0].contains("mcon over li1 and met1"), "{}", found[0]);
    assert!(errors("mcon_one_below").is_empty());
}

#[test]
fn a_cut_that_joins_no_upper_shape_fails() {
    let found = errors("no_upper");
    assert_eq!(found.len(), 1, "{found:?}");
    assert!(found[0].contains("a licon1 cut at (0.48, 0.805) um joins no li1 shape"), "{}", found[0]);
}

#[test]
fn a_cell_with_no_cut_fails() {
    let found = errors("no_cut");
    assert_eq!(found, ["CUTS: the cell has no licon1 or mcon cut"]);
}

#[test]
fn a_garbled_gds_fails() {
    let dir = scratch("garbled");
    let path = dir.join("GARBLED.gds");
    fs::write(&path, b"this is no GDS stream").unwrap();
    assert!(Cell::load(&path).is_err());
    let _ = fs::remove_dir_all(&dir);
}

#[test]
fn sites_are_named_by_their_labels_and_sorted_whatever_the_order() {
    let (rules, _) = inputs();
    let sites = cut_report(&[cell("two_sites", false)], &rules);
    let nets: Vec<&str> = sites.sites.iter().map(|s| s.net.as_str()).collect();
    assert_eq!(nets, ["A", "B"]);
    let forward = report_text(&cut_report(&[cell("two_sites", false), cell("diff_one_below", false)], &rules));
    let backward = report_text(&cut_report(&[cell("diff_one_below", true), cell("two_sites", true)], &rules));
    assert_eq!(forward, backward);
    assert!(forward.contains("summary all: 0 of 3 sites doubled (0.0%)"), "{forward}");
    let mixed = report_text(&cut_report(&[cell("diff_two_at_rule", false), cell("diff_one_below", false)], &rules));
    assert!(mixed.contains("summary all: 1 of 2 sites doubled (50.0%)"), "{mixed}");
}
