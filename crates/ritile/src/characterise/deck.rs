// Deck text shared by the cell kinds, and the reader of ngspice's logs.

use std::collections::BTreeMap;
use std::fmt::Write;

use super::spec::{ramp_ns, condition, CellSpec, Settings};
use crate::boolean;

/// A deck and the figures that its log must hold.
#[derive(Clone, Debug)]
pub struct Deck {
    pub text: String,
    pub expected: Vec<String>,
    /// what each expected figure is, for messages
    pub meaning: BTreeMap<String, String>,
    /// expected figures whose measurement may fail, such as the crossing of an output that a search expects
    /// not to move; they are left out of the figures
    pub may_fail: Vec<String>,
}


/// The parts of a deck that its copies add to.
pub(crate) struct DeckParts<'a> {
    pub(crate) text: &'a mut String,
    pub(crate) measures: &'a mut String,
    pub(crate) expected: &'a mut Vec<String>,
    pub(crate) meaning: &'a mut BTreeMap<String, String>,
    pub(crate) copy: &'a mut usize,
}

impl DeckParts<'_> {
    pub(crate) fn next(&mut self) -> usize {
        *self.copy += 1;
        *self.copy - 1
    }

    pub(crate) fn expect(&mut self, key: String, what: String) {
        self.meaning.insert(key.clone(), what);
        self.expected.push(key);
    }
}

/// One copy of a cell with its own supply source: wells on the rails, pins on the nodes of `pins`, and any
/// other pin open.
pub(crate) fn instance(text: &mut String, cell: &CellSpec, vdd: f64, k: usize, pins: &BTreeMap<String, String>) {
    let nodes: Vec<String> = cell
        .ports
        .iter()
        .map(|p| match p.as_str() {
            "VPWR" | "VPB" => format!("vdd{}", k),
            "VGND" | "VNB" => "0".to_string(),
            other => pins.get(other).cloned().unwrap_or_else(|| format!("open{}_{}", k, other)),
        })
        .collect();
    writeln!(text, "vs{} vdd{} 0 {}", k, k, vdd).unwrap();
    writeln!(text, "x{} {} {}", k, nodes.join(" "), cell.name).unwrap();
}

/// Pins tied to copy k's supply or to ground.
pub(crate) fn tied(k: usize, state: &BTreeMap<String, bool>) -> BTreeMap<String, String> {
    state.iter().map(|(p, v)| (p.clone(), if *v { format!("vdd{}", k) } else { "0".into() })).collect()
}

/// Pin capacitance: each input ramps up at `times.0` and down at `times.1`, with no load on the outputs and
/// the other inputs in `sides`, a state that passes it on; the charge is read until `times.2`.
pub(crate) fn capacitance_copies(d: &mut DeckParts, cell: &CellSpec, vdd: f64, s: &Settings, sides: &[(String, BTreeMap<String, bool>)], times: (f64, f64, f64)) {
    let (t1, t2, stop) = times;
    for (pin, side) in sides {
        let k = d.next();
        let mut pins = tied(k, side);
        pins.insert(pin.clone(), format!("in{}", k));
        instance(d.text, cell, vdd, k, &pins);
        let ramp = ramp_ns(s.capacitance_slew, s);
        writeln!(d.text, "vi{} in{} 0 pwl(0 0 {}n 0 {}n {} {}n {} {}n 0)", k, k, t1, t1 + ramp, vdd, t2, vdd, t2 + ramp).unwrap();
        for (edge, start, end) in [("r", t1, t2 - 0.5), ("f", t2, stop)] {
            writeln!(d.measures, "meas tran qc_{}_{} integ i(vi{}) from={}n to={}n", pin, edge, k, start - 0.5, end).unwrap();
            d.expect(format!("qc_{}_{}", pin, edge), format!("input charge of {} {}", pin, if edge == "r" { "rising" } else { "falling" }));
        }
    }
}

/// Leakage and output levels of every input state, read at the transient's first point, the operating point.
pub(crate) fn static_copies(d: &mut DeckParts, cell: &CellSpec, vdd: f64) {
    for (v, state) in boolean::assignments(&cell.inputs).iter().enumerate() {
        let k = d.next();
        let mut pins = tied(k, state);
        for (o, _, _) in &cell.outputs {
            pins.insert(o.clone(), format!("out{}_{}", k, o));
        }
        instance(d.text, cell, vdd, k, &pins);
        writeln!(d.measures, "meas tran lk_{} find i(vs{}) at=0", v, k).unwrap();
        d.expect(format!("lk_{}", v), format!("leakage at {}", condition(state)));
        for (o, _, _) in &cell.outputs {
            writeln!(d.measures, "meas tran lv_{}_{} find v(out{}_{}) at=0", v, o, k, o).unwrap();
            d.expect(format!("lv_{}_{}", v, o), format!("level of {} at {}", o, condition(state)));
        }
    }
}

/// and the log must hold no error and no failed measurement.
pub fn parse_log(log: &str, expected: &[String]) -> Result<BTreeMap<String, f64>, String> {
    parse_log_with(log, expected, &[])
}

/// As parse_log, where the measurements named in `may_fail` may fail and are then left out.
pub fn parse_log_with(log: &str, expected: &[String], may_fail: &[String]) -> Result<BTreeMap<String, f64>, String> {
    let allowed = |name: &str| may_fail.iter().any(|m| m.eq_ignore_ascii_case(name));
    for line in log.lines() {
        let lower = line.to_ascii_lowercase();
        if lower.contains("could not find a valid modelname") || lower.contains("unknown model") {
            return Err(format!("ngspice cannot find a model: {}", line.trim()));
        }
        // a measurement that may fail reports "Error: measure  NAME  ..."
        if let Some(rest) = lower.strip_prefix("error: measure") {
            if rest.split_whitespace().next().is_some_and(allowed) {
                continue;
            }
        }
        if lower.starts_with("error") || lower.contains("fatal") {
            return Err(format!("ngspice said: {}", line.trim()));
        }
    }
    let mut found: BTreeMap<String, f64> = BTreeMap::new();
    for line in log.lines() {
        let Some((name, rest)) = line.split_once('=') else { continue };
        // ngspice writes measurement names in lower case
        let name = name.trim();
        let Some(name) = expected.iter().find(|e| e.eq_ignore_ascii_case(name)) else {
            continue;
        };
        let name = name.as_str();
        let word = rest.split_whitespace().next().unwrap_or("");
        if word.eq_ignore_ascii_case("failed") {
            if allowed(name) {
                continue;
            }
            return Err(format!("measurement {} failed", name));
        }
        let value: f64 = word.parse().map_err(|_| format!("measurement {} reads \"{}\", not a number", name, word))?;
        if !value.is_finite() {
            return Err(format!("measurement {} is {}", name, value));
        }
        if found.insert(name.to_string(), value).is_some() {
            return Err(format!("measurement {} appears twice", name));
        }
    }
    if let Some(missing) = expected.iter().find(|e| !found.contains_key(*e) && !allowed(e)) {
        return Err(format!("measurement {} is missing from the log", missing));
    }
    Ok(found)
}

