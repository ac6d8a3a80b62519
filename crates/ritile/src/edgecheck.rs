// The edge check of a dual-edge flip-flop's Liberty, which signoff does not simulate.
//
// At one grid point, every setup and hold of both clock edges is simulated at its table value, where the
// capture must pass, and moved towards less margin by the larger of 30% of the value and 10 ps, where it must
// fail. The clock-to-Q tables of each edge must lie nearer that edge's simulation than the other edge's.

use std::collections::BTreeMap;
use std::path::Path;

use crate::characterise::constraint::{self, ConstraintSettings, Point, Search};
use crate::characterise::{CellSpec, Corner, FlipFlop, Settings};
use crate::liberty::{interpolate, read_tables, ReadTable};

/// How far D moves towards less margin past a table value, ns.
pub fn shift(value: f64) -> f64 {
    (0.3 * value.abs()).max(0.010)
}

/// Whether a table value lies at least as near its own edge's simulation as the other edge's.
pub fn nearer_own(table: f64, own: f64, other: f64) -> bool {
    (table - own).abs() <= (table - other).abs()
}

/// The tables that the check reads from one cell of a Liberty.
#[derive(Clone, Debug)]
pub struct EdgeTables {
    /// (timing_type, cell_rise or cell_fall) -> table of Q from the clock
    pub delays: BTreeMap<(String, String), ReadTable>,
    /// (timing_type, rise_constraint or fall_constraint) -> table of D to the clock
    pub constraints: BTreeMap<(String, String), ReadTable>,
}

/// Reads a flip-flop's delay and constraint tables; a missing edge, constraint or table fails.
pub fn read_edge_tables(text: &str, cell: &CellSpec, ff: &FlipFlop) -> Result<EdgeTables, String> {
    let tables = read_tables(text, &cell.name)?;
    let edges: &[(&str, bool)] = if ff.both_edges { &[("rising_edge", true), ("falling_edge", false)] } else { &[("rising_edge", true)] };
    let pick = |pin: &str, related: &str, timing_type: &str, kind: &str| -> Result<ReadTable, String> {
        let found: Vec<&ReadTable> = tables.iter().filter(|t| t.output == pin && t.related == related && t.timing_type == timing_type && t.kind == kind).collect();
        match found.as_slice() {
            [one] => Ok((*one).clone()),
            [] => Err(format!("{}: no {} arc with a {} table from {} to {}", cell.name, timing_type, kind, related, pin)),
            _ => Err(format!("{}: {} {} tables of {} from {} to {}", cell.name, found.len(), kind, timing_type, related, pin)),
        }
    };
    let mut delays = BTreeMap::new();
    let mut constraints = BTreeMap::new();
    for (edge, _) in edges {
        for kind in ["cell_rise", "cell_fall"] {
            delays.insert((edge.to_string(), kind.to_string()), pick(&ff.output, &ff.clock, edge, kind)?);
        }
    }
    for search in constraint::searches(ff) {
        let kind = if search.d_rises { "rise_constraint" } else { "fall_constraint" };
        constraints.insert((search.timing_type().to_string(), kind.to_string()), pick(&ff.data, &ff.clock, search.timing_type(), kind)?);
    }
    Ok(EdgeTables { delays, constraints })
}

/// One search of the check: a trial moved past the table value, and one at it.
#[derive(Clone, Debug)]
pub struct CheckDeck {
    pub search: Search,
    pub value: f64,
    pub offsets: Vec<f64>,
}

/// The check's searches at the middle point of the constraint grid, each with the session that runs its
/// reference and its two trials.
#[allow(clippy::too_many_arguments)]
pub fn build_check_decks(
    cell: &CellSpec,
    corner: &Corner,
    s: &Settings,
    cs: &ConstraintSettings,
    tables: &EdgeTables,
    netlist: &Path,
    models: &Path,
) -> Result<Vec<(CheckDeck, Point)>, String> {
    let ff = cell.flip_flop.as_ref().ok_or_else(|| format!("{}: no flip-flop in the functions file", cell.name))?;
    let (d_slew, clock_slew) = point(cs);
    let mut out = Vec::new();
    for search in constraint::searches(ff) {
        let kind = if search.d_rises { "rise_constraint" } else { "fall_constraint" };
        let table = &tables.constraints[&(search.timing_type().to_string(), kind.to_string())];
        let value = interpolate(table, d_slew, clock_slew);
        if !value.is_finite() {
            return Err(format!("{}: {} {} is not a number at the check's point", cell.name, search.timing_type(), kind));
        }
        let offsets = vec![value - shift(value), value];
        let mut point = Point::new(cell, corner, s, cs, search, d_slew, clock_slew, netlist, models).map_err(|e| e.0)?;
        point.fixed = Some(offsets.clone());
        out.push((CheckDeck { search, value, offsets }, point));
    }
    Ok(out)
}

/// The middle point of the constraint grid: D's slew and the clock's, ns.
pub fn point(cs: &ConstraintSettings) -> (f64, f64) {
    (cs.d_slews[cs.d_slews.len() / 2], cs.clock_slews[cs.clock_slews.len() / 2])
}

/// Judges the check's runs, returning one line a finding and the failures among them.
pub fn evaluate(
    corner: &Corner,
    cs: &ConstraintSettings,
    tables: &EdgeTables,
    decks: &[CheckDeck],
    figures: &[BTreeMap<String, f64>],
) -> Result<(Vec<String>, Vec<String>), String> {
    if decks.len() != figures.len() {
        return Err(format!("{} decks and {} runs", decks.len(), figures.len()));
    }
    let mut lines = Vec::new();
    let mut failures = Vec::new();
    // clock-to-Q of each edge and direction of Q, from the setup references
    let mut references: BTreeMap<(bool, bool), f64> = BTreeMap::new();
    for (d, f) in decks.iter().zip(figures) {
        let (reference, verdicts) = constraint::judge(&d.search, corner, cs, d.offsets.len(), f)?;
        if d.search.kind == constraint::Kind::Setup {
            references.insert((d.search.clock_rises, d.search.q_rises()), reference);
        }
        let what = format!("{} D {} at {}", d.search.timing_type(), if d.search.d_rises { "rising" } else { "falling" }, corner.name);
        let line = format!("{}: table {:.1} ps passes: {}; {:.1} ps fails: {}", what, d.value * 1e3, verdicts[1], d.offsets[0] * 1e3, !verdicts[0]);
        if !verdicts[1] {
            failures.push(format!("{}: the capture fails at the table value, {:.1} ps", what, d.value * 1e3));
        }
        if verdicts[0] {
            failures.push(format!("{}: the capture still passes at {:.1} ps, past the table value {:.1} ps", what, d.offsets[0] * 1e3, d.value * 1e3));
        }
        lines.push(line);
    }
    let (_, clock_slew) = point(cs);
    let edges: Vec<bool> = references.keys().map(|k| k.0).collect::<std::collections::BTreeSet<_>>().into_iter().collect();
    for &clock_rises in &edges {
        let (name, other_name) = if clock_rises { ("rising_edge", "falling_edge") } else { ("falling_edge", "rising_edge") };
        for q_rises in [true, false] {
            let kind = if q_rises { "cell_rise" } else { "cell_fall" };
            let table = tables.delays.get(&(name.to_string(), kind.to_string())).ok_or_else(|| format!("no {} {} table", name, kind))?;
            let value = interpolate(table, clock_slew, cs.load);
            let own = references.get(&(clock_rises, q_rises)).copied().ok_or_else(|| format!("no simulation of {} with Q {}", name, kind))?;
            let line = match references.get(&(!clock_rises, q_rises)) {
                Some(&other) => {
                    if !nearer_own(value, own, other) {
                        failures.push(format!(
                            "{} {} at {}: the table's {:.1} ps lies nearer the {} simulation, {:.1} ps, than its own, {:.1} ps",
                            name,
                            kind,
                            corner.name,
                            value * 1e3,
                            other_name,
                            other * 1e3,
                            own * 1e3
                        ));
                    }
                    format!("{} {} at {}: table {:.1} ps, simulated {:.1} ps, {} {:.1} ps", name, kind, corner.name, value * 1e3, own * 1e3, other_name, other * 1e3)
                }
                None => format!("{} {} at {}: table {:.1} ps, simulated {:.1} ps", name, kind, corner.name, value * 1e3, own * 1e3),
            };
            lines.push(line);
        }
    }
    Ok((lines, failures))
}
