// Independent checker of ritile cells against the relaxed rule table and the
// row template. It reads only the GDS, the rule table and the template.

pub mod check;
pub mod cuts;
pub mod gds;
pub mod geom;
pub mod junction;
pub mod rules;
pub mod taps;
pub mod template;

use std::fmt;
use std::path::Path;

pub use check::{check_cell, check_rules};
pub use gds::Cell;
pub use junction::{check_junctions, Junctions};
pub use rules::RuleTable;
pub use template::Template;

/// Converts micrometres to whole nanometres.
pub fn nm(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}

/// Nanometres as micrometres, without trailing zeros.
pub fn um(nm: i64) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    let text = format!("{sign}{}.{:03}", nm.abs() / 1000, nm.abs() % 1000);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// An input that cannot be read, with the file (and line) in the message.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct InputError {
    pub message: String,
}

impl InputError {
    pub fn new(path: &Path, message: impl Into<String>) -> InputError {
        InputError {
            message: format!("{}: {}", path.display(), message.into()),
        }
    }

    pub fn at(path: &Path, line: usize, message: impl Into<String>) -> InputError {
        InputError {
            message: format!("{}:{}: {}", path.display(), line, message.into()),
        }
    }
}

impl fmt::Display for InputError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.message)
    }
}

impl std::error::Error for InputError {}

/// One rule broken at one place of a cell.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Violation {
    pub cell: String,
    pub rule: String,
    pub message: String,
    /// Location in nanometres
    pub x: i64,
    pub y: i64,
}

impl fmt::Display for Violation {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(
            f,
            "{}: {}: {} at ({}, {}) um",
            self.cell,
            self.rule,
            self.message,
            um(self.x),
            um(self.y)
        )
    }
}

/// Reads one GDS file and checks its cell.
pub fn check_gds(
    path: &Path,
    rules: &RuleTable,
    template: &Template,
) -> Result<Vec<Violation>, InputError> {
    let cell = Cell::load(path)?;
    Ok(check_cell(&cell, rules, template))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn micrometre_text() {
        assert_eq!(um(190), "0.19");
        assert_eq!(um(-240), "-0.24");
        assert_eq!(um(3330), "3.33");
        assert_eq!(um(0), "0");
        assert_eq!(um(1005), "1.005");
    }
}
