// Helpers shared by the checker's tests: case files turned into GDS cells in
// temporary folders.

#![allow(dead_code)]

use std::fs;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem};
use ritile_check::{nm, RuleTable, Template};

pub fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

pub fn rules_path() -> PathBuf {
    root().join("tech/sky130A_rules.toml")
}

pub fn template_path() -> PathBuf {
    root().join("tech/template.toml")
}

pub fn inputs() -> (RuleTable, Template) {
    let rules = RuleTable::load(&rules_path()).expect("rule table");
    let template = Template::load(&template_path()).expect("template");
    (rules, template)
}

/// A fresh temporary folder for one use. Tests run in parallel and some
/// share a case, so every folder takes a number of its own.
pub fn scratch(test: &str) -> PathBuf {
    static NEXT: AtomicUsize = AtomicUsize::new(0);
    let number = NEXT.fetch_add(1, Ordering::Relaxed);
    let dir = std::env::temp_dir().join(format!(
        "ritile-check-{}-{number}-{test}",
        std::process::id()
    ));
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).expect("temporary folder");
    dir
}

pub fn rectangle(layer: (i16, i16), x0: i64, y0: i64, x1: i64, y1: i64) -> GdsElement {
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

/// The line that marks a case as a fragment drawn to test rules of the
/// table, checked against the rule table alone; every other case is a whole
/// cell and meets the row template as well.
pub const RULES_ONLY: &str = "rules only";

/// Lines of a case file other than blanks and comments.
fn case_lines(folder: &str, case: &str) -> Vec<String> {
    let file = root()
        .join("tests/cases")
        .join(folder)
        .join(format!("{case}.txt"));
    let text = fs::read_to_string(&file).unwrap_or_else(|e| panic!("{}: {e}", file.display()));
    text.lines()
        .map(str::trim)
        .filter(|l| !l.is_empty() && !l.starts_with('#'))
        .map(str::to_string)
        .collect()
}

/// Whether a case file is marked as a fragment, checked against the rule table alone.
pub fn rules_only(folder: &str, case: &str) -> bool {
    case_lines(folder, case).iter().any(|l| l == RULES_ONLY)
}

/// Cells of a case file, each its `cell` line and the lines after it.
pub fn case_cells(folder: &str, case: &str) -> Vec<Vec<String>> {
    let mut cells: Vec<Vec<String>> = Vec::new();
    for line in case_lines(folder, case)
        .into_iter()
        .filter(|l| l != RULES_ONLY)
    {
        match cells.last_mut() {
            Some(cell) if !line.starts_with("cell ") => cell.push(line),
            _ => cells.push(vec![line]),
        }
    }
    assert!(
        cells.iter().all(|c| c[0].starts_with("cell ")),
        "{case}: a line before the first cell line"
    );
    cells
}

/// Writes the GDS of one cell into the folder, with its lines in the given
/// order, and returns its path.
pub fn write_cell(
    case: &str,
    lines: &[String],
    reversed: bool,
    rules: &RuleTable,
    dir: &Path,
) -> PathBuf {
    let mut lines: Vec<&String> = lines.iter().collect();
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

