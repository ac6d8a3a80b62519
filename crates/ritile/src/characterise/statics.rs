// Leakage, output levels and pin capacitance, which every logic cell shares.

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use super::deck::{self, alter_pwl, copy, header, level, source, Deck, Script};
use super::figures::greatest_capacitance;
use super::spec::{condition, fail, ramp_ns, settle_ns, CellSpec, CharError, Corner, Settings};
use crate::boolean;

/// The deck of the operating point of every input state at the leakage gmin. Each state's figures are read
/// from a plot of their own, so an operating point that does not converge leaves them missing.
pub fn leakage_deck(cell: &CellSpec, corner: &Corner, s: &Settings, netlist: &Path, models: &Path) -> Deck {
    let vdd = corner.vdd;
    let mut circuit = header(&format!("{} leakage and levels", cell.name), corner, s, netlist, models);
    writeln!(circuit, ".option gmin={:e}", s.leakage_gmin).unwrap();
    circuit.push_str(&copy(cell, vdd, &BTreeMap::new(), &BTreeMap::new()));
    let mut script = Script::default();
    for (v, state) in boolean::assignments(&cell.inputs).iter().enumerate() {
        for (pin, high) in state {
            script.push(&alter_pwl(&source(pin), &level(*high, vdd)));
        }
        script.push("op\n");
        let at = condition(state);
        script.push(&format!("let lk_{v} = i(vs)\nprint lk_{v}\n"));
        script.expect(&format!("lk_{v}"), format!("leakage at {}", at));
        for (o, _, _) in &cell.outputs {
            script.push(&format!("let lv_{v}_{o} = v({})\nprint lv_{v}_{o}\n", deck::output_node(o)));
            script.expect(&format!("lv_{v}_{o}"), format!("level of {} at {}", o, at));
        }
        script.end_point();
    }
    script.deck(circuit)
}

/// Leakage power (nW) of every input state, checking each output against its function where it is driven.
pub fn read_leakage(cell: &CellSpec, corner: &Corner, figures: &BTreeMap<String, f64>) -> Result<Vec<(String, f64)>, CharError> {
    let name = format!("{} at {}", cell.name, corner.name);
    let get = |key: &str| figures.get(key).copied().ok_or_else(|| CharError(format!("{}: measurement {} is missing", name, key)));
    let vdd = corner.vdd;
    let mut leakage = Vec::new();
    for (v, state) in boolean::assignments(&cell.inputs).iter().enumerate() {
        let current = get(&format!("lk_{}", v))?;
        let power_nw = -current * vdd * 1e9;
        if power_nw < 0.0 {
            return fail(format!("{}: the supply takes in {:.3e} A at state {}, which is no leakage", name, current, condition(state)));
        }
        for (o, expr, text) in &cell.outputs {
            if let Some((floats, _)) = cell.three_state.get(o) {
                if floats.eval(state).map_err(|e| CharError(format!("{}: {}", name, e)))? {
                    continue;
                }
            }
            let level = get(&format!("lv_{}_{}", v, o))?;
            let want = expr.eval(state).map_err(|e| CharError(format!("{}: {}", name, e)))?;
            let ok = if want { level > 0.9 * vdd } else { level < 0.1 * vdd };
            if !ok {
                return fail(format!("{}: {} is {:.3} V at state {}, but its function {} gives {}", name, o, level, condition(state), text, want as u8));
            }
        }
        leakage.push((condition(state), power_nw));
    }
    Ok(leakage)
}

/// The states of the other inputs of a pin, in a fixed order.
fn other_states(cell: &CellSpec, pin: &str) -> Vec<BTreeMap<String, bool>> {
    let others: Vec<String> = cell.inputs.iter().filter(|p| *p != pin).cloned().collect();
    boolean::assignments(&others)
}

/// Times of the capacitance runs, ns: a first pulse sets the cell's state, and the second, whose edges are at
/// `first` and `second`, is measured until `stop`. A run that starts a floating output at a rail by an initial
/// condition measures its first pulse.
pub struct PulseTimes {
    pub first: f64,
    pub second: f64,
    pub stop: f64,
}

pub fn pulse_times(s: &Settings, first_pulse: bool) -> PulseTimes {
    let step = ramp_ns(s.capacitance_slew, s) + settle_ns(s, 0.0);
    let first = if first_pulse { s.lead } else { s.lead + 2.0 * step };
    PulseTimes { first, second: first + step, stop: first + 2.0 * step }
}

/// One run of a cell's pin capacitance: its part, the suffix of its figures, the rail at which an initial
/// condition starts the outputs, and whether the measured pulse falls first.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CapacitanceRun {
    pub part: &'static str,
    pub suffix: &'static str,
    pub start: Option<bool>,
    pub falls_first: bool,
}

/// The runs of a cell's pin capacitance. A three-state output holds whatever level it had when it floats, and
/// an input's edge that drives it from the other rail takes the most charge. Such an edge can be either edge
/// of the input and either rail of the output, so a three-state cell has a run for each starting rail of its
/// outputs with the measured pulse rising first, and one for each with it falling first.
pub fn capacitance_runs(cell: &CellSpec) -> Vec<CapacitanceRun> {
    let run = |part, suffix, start, falls_first| CapacitanceRun { part, suffix, start, falls_first };
    if cell.three_state.is_empty() {
        vec![run("capacitance", "", None, false)]
    } else {
        vec![
            run("capacitance_low", "_l", Some(false), false),
            run("capacitance_high", "_h", Some(true), false),
            run("capacitance_low_fall", "_lf", Some(false), true),
            run("capacitance_high_fall", "_hf", Some(true), true),
        ]
    }
}

/// The decks of pin capacitance: each input pulses with no load on the outputs, at every state of the other
/// inputs, and the charge that its source delivers over the measured pulse's edges is read.
pub fn capacitance_decks(cell: &CellSpec, corner: &Corner, s: &Settings, netlist: &Path, models: &Path) -> Vec<(String, Deck)> {
    capacitance_runs(cell)
        .into_iter()
        .map(|run| (run.part.to_string(), capacitance_deck(cell, corner, s, netlist, models, run)))
        .collect()
}

fn capacitance_deck(cell: &CellSpec, corner: &Corner, s: &Settings, netlist: &Path, models: &Path, run: CapacitanceRun) -> Deck {
    let vdd = corner.vdd;
    let mut circuit = header(&format!("{} pin capacitance", cell.name), corner, s, netlist, models);
    circuit.push_str(&copy(cell, vdd, &BTreeMap::new(), &BTreeMap::new()));
    if let Some(high) = run.start {
        for (o, _, _) in &cell.outputs {
            writeln!(circuit, ".ic v({}) = {}", deck::output_node(o), if high { vdd } else { 0.0 }).unwrap();
        }
    }
    let ramp = ramp_ns(s.capacitance_slew, s);
    let t = pulse_times(s, run.start.is_some());
    let first = s.lead;
    let first_fall = first + ramp + settle_ns(s, 0.0);
    // the measured pulse's levels: before it, between its edges and after it
    let (rest, top) = if run.falls_first { (vdd, 0.0) } else { (0.0, vdd) };
    let mut script = Script::default();
    for pin in &cell.inputs {
        for (k, state) in other_states(cell, pin).iter().enumerate() {
            for (other, high) in state {
                script.push(&alter_pwl(&source(other), &level(*high, vdd)));
            }
            let mut pulses = vec![(0.0, rest)];
            if run.start.is_none() {
                pulses.extend([(first, 0.0), (first + ramp, vdd), (first_fall, vdd), (first_fall + ramp, 0.0)]);
            }
            pulses.extend([(t.first, rest), (t.first + ramp, top), (t.second, top), (t.second + ramp, rest)]);
            script.push(&alter_pwl(&source(pin), &pulses));
            script.push(&deck::transient(t.stop));
            let mut others = if state.is_empty() { "alone".to_string() } else { format!("with {}", condition(state)) };
            if let Some(high) = run.start {
                others.push_str(if high { ", outputs starting high" } else { ", outputs starting low" });
            }
            if run.falls_first {
                others.push_str(", falling first");
            }
            let windows = [(t.first - 0.5, t.second - 0.5), (t.second - 0.5, t.stop)];
            let (rise, fall) = if run.falls_first { (windows[1], windows[0]) } else { (windows[0], windows[1]) };
            for (edge, (from, to)) in [("r", rise), ("f", fall)] {
                let key = format!("qc_{}_{}{}_{}", pin, k, run.suffix, edge);
                let what = format!("input charge of {} {} {}", pin, if edge == "r" { "rising" } else { "falling" }, others);
                script.measure(&key, &format!("integ i({}) from={:e} to={:e}", source(pin), from * 1e-9, to * 1e-9), what);
            }
            script.end_point();
        }
    }
    script.deck(circuit)
}

/// Each input's (rise, fall) capacitance in pF, the greatest of each over the states of the other inputs, and
/// for a three-state cell over the starting rails of its outputs and the order of the measured pulse's edges.
pub fn read_capacitance(cell: &CellSpec, corner: &Corner, figures: &BTreeMap<String, f64>) -> Result<BTreeMap<String, (f64, f64)>, CharError> {
    let name = format!("{} at {}", cell.name, corner.name);
    let get = |key: &str| figures.get(key).copied().ok_or_else(|| CharError(format!("{}: measurement {} is missing", name, key)));
    let vdd = corner.vdd;
    let mut out = BTreeMap::new();
    for pin in &cell.inputs {
        let mut states = Vec::new();
        for (k, state) in other_states(cell, pin).iter().enumerate() {
            for run in capacitance_runs(cell) {
                let rise = -get(&format!("qc_{}_{}{}_r", pin, k, run.suffix))? / vdd * 1e12;
                let fall = get(&format!("qc_{}_{}{}_f", pin, k, run.suffix))? / vdd * 1e12;
                if rise <= 0.0 || fall <= 0.0 {
                    return fail(format!("{}: pin {} with {} gives a capacitance of {:.4} pF rising and {:.4} pF falling", name, pin, condition(state), rise, fall));
                }
                states.push((rise, fall));
            }
        }
        out.insert(pin.clone(), greatest_capacitance(&states));
    }
    Ok(out)
}
