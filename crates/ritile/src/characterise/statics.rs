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

/// Times of the capacitance runs, ns: a first pulse sets the cell's state, and the second, which rises at
/// `rise` and falls at `fall`, is measured until `stop`. A run that starts a floating output at a rail by an
/// initial condition measures its first pulse.
pub struct PulseTimes {
    pub rise: f64,
    pub fall: f64,
    pub stop: f64,
}

pub fn pulse_times(s: &Settings, first_pulse: bool) -> PulseTimes {
    let step = ramp_ns(s.capacitance_slew, s) + settle_ns(s, 0.0);
    let rise = if first_pulse { s.lead } else { s.lead + 2.0 * step };
    PulseTimes { rise, fall: rise + step, stop: rise + 2.0 * step }
}

/// The runs of a cell's pin capacitance, each with its part and the suffix of its figures. A three-state
/// output holds whatever level it had when it floats, and an input's edge that drives it from the other rail
/// takes the most charge, so such a cell has one run with its outputs starting low and one starting high.
pub fn capacitance_runs(cell: &CellSpec) -> Vec<(&'static str, &'static str, Option<bool>)> {
    if cell.three_state.is_empty() {
        vec![("capacitance", "", None)]
    } else {
        vec![("capacitance_low", "_l", Some(false)), ("capacitance_high", "_h", Some(true))]
    }
}

/// The decks of pin capacitance: each input pulses with no load on the outputs, at every state of the other
/// inputs, and the charge that its source delivers over the measured pulse's edges is read.
pub fn capacitance_decks(cell: &CellSpec, corner: &Corner, s: &Settings, netlist: &Path, models: &Path) -> Vec<(String, Deck)> {
    capacitance_runs(cell)
        .into_iter()
        .map(|(part, suffix, start)| (part.to_string(), capacitance_deck(cell, corner, s, netlist, models, suffix, start)))
        .collect()
}

fn capacitance_deck(cell: &CellSpec, corner: &Corner, s: &Settings, netlist: &Path, models: &Path, suffix: &str, start: Option<bool>) -> Deck {
    let vdd = corner.vdd;
    let mut circuit = header(&format!("{} pin capacitance", cell.name), corner, s, netlist, models);
    circuit.push_str(&copy(cell, vdd, &BTreeMap::new(), &BTreeMap::new()));
    if let Some(high) = start {
        for (o, _, _) in &cell.outputs {
            writeln!(circuit, ".ic v({}) = {}", deck::output_node(o), if high { vdd } else { 0.0 }).unwrap();
        }
    }
    let ramp = ramp_ns(s.capacitance_slew, s);
    let t = pulse_times(s, start.is_some());
    let first = s.lead;
    let first_fall = first + ramp + settle_ns(s, 0.0);
    let mut script = Script::default();
    for pin in &cell.inputs {
        for (k, state) in other_states(cell, pin).iter().enumerate() {
            for (other, high) in state {
                script.push(&alter_pwl(&source(other), &level(*high, vdd)));
            }
            let mut pulses = vec![(0.0, 0.0)];
            if start.is_none() {
                pulses.extend([(first, 0.0), (first + ramp, vdd), (first_fall, vdd), (first_fall + ramp, 0.0)]);
            }
            pulses.extend([(t.rise, 0.0), (t.rise + ramp, vdd), (t.fall, vdd), (t.fall + ramp, 0.0)]);
            script.push(&alter_pwl(&source(pin), &pulses));
            script.push(&deck::transient(t.stop));
            let mut others = if state.is_empty() { "alone".to_string() } else { format!("with {}", condition(state)) };
            if let Some(high) = start {
                others.push_str(if high { ", outputs starting high" } else { ", outputs starting low" });
            }
            for (edge, from, to) in [("r", t.rise - 0.5, t.fall - 0.5), ("f", t.fall - 0.5, t.stop)] {
                let key = format!("qc_{}_{}{}_{}", pin, k, suffix, edge);
                let what = format!("input charge of {} {} {}", pin, if edge == "r" { "rising" } else { "falling" }, others);
                script.measure(&key, &format!("integ i({}) from={:e} to={:e}", source(pin), from * 1e-9, to * 1e-9), what);
            }
            script.end_point();
        }
    }
    script.deck(circuit)
}

/// Each input's (rise, fall) capacitance in pF, the greatest of each over the states of the other inputs, and
/// for a three-state cell over the starting levels of its outputs.
pub fn read_capacitance(cell: &CellSpec, corner: &Corner, figures: &BTreeMap<String, f64>) -> Result<BTreeMap<String, (f64, f64)>, CharError> {
    let name = format!("{} at {}", cell.name, corner.name);
    let get = |key: &str| figures.get(key).copied().ok_or_else(|| CharError(format!("{}: measurement {} is missing", name, key)));
    let vdd = corner.vdd;
    let mut out = BTreeMap::new();
    for pin in &cell.inputs {
        let mut states = Vec::new();
        for (k, state) in other_states(cell, pin).iter().enumerate() {
            for (_, suffix, _) in capacitance_runs(cell) {
                let rise = -get(&format!("qc_{}_{}{}_r", pin, k, suffix))? / vdd * 1e12;
                let fall = get(&format!("qc_{}_{}{}_f", pin, k, suffix))? / vdd * 1e12;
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
