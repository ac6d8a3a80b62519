// Deck text shared by the cell kinds, and the reader of ngspice's logs.
//
// A deck holds one copy of the cell, every signal input driven by a PWL source of its own and every output
// loaded by a capacitor of its own. Its control script runs the points of a table in turn, changing the sources
// and the loads with `alter` between transients, so the models are read once a run.

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use super::spec::{CellSpec, Corner, Settings, TAIL_NS};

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

/// The title line and the lines that every deck starts with: models, netlist, temperature and options.
pub fn header(title: &str, corner: &Corner, s: &Settings, netlist: &Path, models: &Path) -> String {
    let mut text = String::new();
    writeln!(text, "* {} at {}, {} V, {} C", title, corner.name, corner.vdd, corner.temp).unwrap();
    writeln!(text, ".lib {} {}", models.display(), corner.process).unwrap();
    writeln!(text, ".include {}", netlist.display()).unwrap();
    writeln!(text, ".temp {}", corner.temp).unwrap();
    writeln!(text, ".option {}", s.options).unwrap();
    text
}

/// The source of an input pin and its node.
pub fn source(pin: &str) -> String {
    format!("v_{}", pin)
}

pub fn input_node(pin: &str) -> String {
    format!("in_{}", pin)
}

pub fn output_node(pin: &str) -> String {
    format!("out_{}", pin)
}

pub fn load(pin: &str) -> String {
    format!("cl_{}", pin)
}

/// The copy of the cell: its supply source vs, wells on the rails, each input on its own node and each output on
/// its own node. `drive` gives each input's first waveform and `loads` each loaded output's capacitor, pF.
pub fn copy(cell: &CellSpec, vdd: f64, drive: &BTreeMap<String, Vec<(f64, f64)>>, loads: &BTreeMap<String, f64>) -> String {
    let mut text = String::new();
    let nodes: Vec<String> = cell
        .ports
        .iter()
        .map(|p| match p.as_str() {
            "VPWR" | "VPB" => "vdd".to_string(),
            "VGND" | "VNB" => "0".to_string(),
            p if cell.inputs.iter().any(|i| i == p) => input_node(p),
            p => output_node(p),
        })
        .collect();
    writeln!(text, "vs vdd 0 {}", vdd).unwrap();
    writeln!(text, "x0 {} {}", nodes.join(" "), cell.name).unwrap();
    for pin in &cell.inputs {
        let points = drive.get(pin).cloned().unwrap_or_else(|| vec![(0.0, 0.0)]);
        writeln!(text, "{} {} 0 pwl({})", source(pin), input_node(pin), pwl_text(&points)).unwrap();
    }
    for (pin, c) in loads {
        writeln!(text, "{} {} 0 {}p", load(pin), output_node(pin), c).unwrap();
    }
    text
}

fn seconds(ns: f64) -> String {
    format!("{:e}", ns * 1e-9)
}

/// PWL points (ns, V) as a source's text. A single level is held from 0 to 1 s.
fn pwl_text(points: &[(f64, f64)]) -> String {
    let held;
    let points = if points.len() == 1 {
        held = [(0.0, points[0].1), (1e9, points[0].1)];
        &held[..]
    } else {
        points
    };
    points.iter().map(|(t, v)| format!("{} {}", seconds(*t), v)).collect::<Vec<_>>().join(" ")
}

/// The control line that gives a PWL source new points (ns, V).
pub fn alter_pwl(source: &str, points: &[(f64, f64)]) -> String {
    format!("alter @{}[pwl] = [ {} ]\n", source, pwl_text(points))
}

pub fn alter_load(capacitor: &str, pf: f64) -> String {
    format!("alter {} = {:e}\n", capacitor, pf * 1e-12)
}

/// A held level or one edge: `level` until `start`, then a ramp of `ramp` ns to the other rail.
pub fn edge(start: f64, ramp: f64, rises: bool, vdd: f64) -> Vec<(f64, f64)> {
    let (from, to) = if rises { (0.0, vdd) } else { (vdd, 0.0) };
    vec![(0.0, from), (start, from), (start + ramp, to)]
}

/// A level held from the start.
pub fn level(high: bool, vdd: f64) -> Vec<(f64, f64)> {
    vec![(0.0, if high { vdd } else { 0.0 })]
}

/// The transient of one point to `stop` ns. The run goes a little past the last reading, which ngspice refuses
/// at the final time point, and its largest step is a hundredth of the run: accuracy comes from the tolerances.
pub fn transient(stop: f64) -> String {
    let end = stop + 0.1;
    format!("tran {} {}\n", seconds(end / 100.0), seconds(end))
}

/// The measurement of the supply's charge over the tail before `end`, ns.
pub fn supply_tail(end: f64) -> String {
    format!("integ i(vs) from={:e} to={:e}", (end - TAIL_NS) * 1e-9, end * 1e-9)
}

/// The mean current of a tail's charge, A.
pub fn tail_current(charge: f64) -> f64 {
    charge / (TAIL_NS * 1e-9)
}

/// The figures that a deck's control script asks for, with their meaning.
#[derive(Default)]
pub struct Script {
    pub control: String,
    pub expected: Vec<String>,
    pub meaning: BTreeMap<String, String>,
}

impl Script {
    /// A measurement line and what it stands for.
    pub fn measure(&mut self, key: &str, line: &str, what: String) {
        writeln!(self.control, "meas tran {} {}", key, line).unwrap();
        self.expect(key, what);
    }

    pub fn expect(&mut self, key: &str, what: String) {
        self.meaning.insert(key.to_string(), what);
        self.expected.push(key.to_string());
    }

    pub fn push(&mut self, line: &str) {
        self.control.push_str(line);
    }

    /// Drops the point's vectors, so that no later command can read them.
    pub fn end_point(&mut self) {
        self.control.push_str("destroy all\n");
    }

    /// The deck: the circuit, then the control script.
    pub fn deck(self, circuit: String) -> Deck {
        let mut text = circuit;
        writeln!(text, ".control").unwrap();
        text.push_str(&self.control);
        writeln!(text, ".endc").unwrap();
        writeln!(text, ".end").unwrap();
        Deck { text, expected: self.expected, meaning: self.meaning, may_fail: Vec::new() }
    }
}

/// Reads `name = value` lines from an ngspice log. Every expected name must appear once with a finite number,
/// and the log must hold no error and no failed measurement.
pub fn parse_log(log: &str, expected: &[String]) -> Result<BTreeMap<String, f64>, String> {
    parse_log_with(log, expected, &[])
}

/// Lines of ngspice that mean an analysis did not converge or could not run. A failed gmin stepping alone is
/// not one, since source stepping may still find the operating point.
pub fn failed_analysis(line: &str) -> bool {
    let lower = line.to_ascii_lowercase();
    ["timestep too small", "simulation(s) aborted", "no convergence", "iteration limit reached", "singular matrix"]
        .iter()
        .any(|m| lower.contains(m))
}

/// As parse_log, where the measurements named in `may_fail` may fail and are then left out.
pub fn parse_log_with(log: &str, expected: &[String], may_fail: &[String]) -> Result<BTreeMap<String, f64>, String> {
    let allowed = |name: &str| may_fail.iter().any(|m| m.eq_ignore_ascii_case(name));
    for line in log.lines() {
        let lower = line.to_ascii_lowercase();
        if lower.contains("could not find a valid modelname") || lower.contains("unknown model") {
            return Err(format!("ngspice cannot find a model: {}", line.trim()));
        }
        if failed_analysis(line) {
            return Err(format!("ngspice did not converge: {}", line.trim()));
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
