// What the characteriser measured, as the Liberty, Verilog and datasheet writers take it.

use std::collections::BTreeMap;

use super::spec::{Effect, Settings};

/// A two-dimensional table of slews by loads.
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub values: Vec<Vec<f64>>,
}

/// One timing arc as it goes into the Liberty, already the slowest over its side states.
#[derive(Clone, Debug, PartialEq)]
pub struct ArcTables {
    pub output: String,
    pub related: String,
    pub positive: bool,
    /// a three-state arc's sense towards the enable (or, for a disable arc, towards floating): Some(true) when
    /// only a rising input enables (disables), Some(false) when only a falling one does, None when both do
    pub enable_sense: Option<bool>,
    pub effect: Effect,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
    pub rise_energy: Table,
    pub fall_energy: Table,
}

/// Everything that the characteriser measured of one cell at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Characterised {
    pub cell: String,
    pub corner: String,
    /// pin -> (rise, fall) capacitance in pF
    pub capacitance: BTreeMap<String, (f64, f64)>,
    /// (input state as a Liberty condition, leakage in nW)
    pub leakage: Vec<(String, f64)>,
    pub arcs: Vec<ArcTables>,
    /// a three-state output's capacitance with its driver off, pF
    pub output_capacitance: BTreeMap<String, f64>,
    /// setup and hold of a flip-flop
    pub constraints: Vec<ConstraintTables>,
    /// internal energy of input edges that move no output, such as a flip-flop's clock with Q held
    pub pin_power: Vec<PinPower>,
}

/// Bilinear interpolation in a table, on the settings' grids; outside the grid the nearest edge cell extends.
pub fn lookup(table: &Table, s: &Settings, slew: f64, load: f64) -> f64 {
    let locate = |index: &[f64], x: f64| -> (usize, f64) {
        let n = index.len();
        if n == 1 {
            return (0, 0.0);
        }
        let mut k = 0;
        while k + 2 < n && x > index[k + 1] {
            k += 1;
        }
        (k, (x - index[k]) / (index[k + 1] - index[k]))
    };
    let (i, u) = locate(&s.slews, slew);
    let (j, v) = locate(&s.loads, load);
    let at = |a: usize, b: usize| table.values[a.min(table.values.len() - 1)][b.min(table.values[0].len() - 1)];
    let (i1, j1) = ((i + 1).min(s.slews.len() - 1), (j + 1).min(s.loads.len() - 1));
    at(i, j) * (1.0 - u) * (1.0 - v) + at(i1, j) * u * (1.0 - v) + at(i, j1) * (1.0 - u) * v + at(i1, j1) * u * v
}

/// The greatest rise and the greatest fall capacitance over a pin's states, which a driver must be sized for.
pub fn greatest_capacitance(states: &[(f64, f64)]) -> (f64, f64) {
    states.iter().fold((f64::NEG_INFINITY, f64::NEG_INFINITY), |best, state| (best.0.max(state.0), best.1.max(state.1)))
}

/// A constraint's two tables, for D rising and falling; rows follow D's slews and columns the clock's, ns.
#[derive(Clone, Debug, PartialEq)]
pub struct ConstraintTables {
    pub pin: String,
    pub related: String,
    pub timing_type: String,
    pub d_slews: Vec<f64>,
    pub clock_slews: Vec<f64>,
    pub rise: Vec<Vec<f64>>,
    pub fall: Vec<Vec<f64>>,
}

/// Checks that an output and the supply have settled at a reading: the output within settle_pct of its rail,
/// and the supply current within settle_current_na of `leak_current`, the cell's largest leakage current (A).
pub fn check_settled(level: f64, high: bool, current: f64, leak_current: f64, vdd: f64, s: &Settings) -> Result<(), String> {
    let rail = if high { vdd } else { 0.0 };
    let at_rail = (level - rail).abs() <= s.settle_pct / 100.0 * vdd;
    if !at_rail {
        return Err(format!("the output is {:.5} V, not within {}% of {} V", level, s.settle_pct, rail));
    }
    let limit = leak_current + s.settle_current_na * 1e-9;
    let quiet = current.abs() <= limit;
    if !quiet {
        return Err(format!("the supply still carries {:.4e} A, over {:.4e} A", current.abs(), limit));
    }
    Ok(())
}

/// The largest leakage current of a cell's states, A, from their power in nW.
pub fn largest_leak_current(leakage: &[(String, f64)], vdd: f64) -> f64 {
    leakage.iter().map(|l| l.1 * 1e-9 / vdd).fold(0.0, f64::max)
}

/// Internal energy of an input pin's edges that move no output, per slew of the grid, pJ; `when` is the state
/// of the other inputs, as a Liberty condition.
#[derive(Clone, Debug, PartialEq)]
pub struct PinPower {
    pub pin: String,
    pub when: String,
    pub rise: Vec<f64>,
    pub fall: Vec<f64>,
}
