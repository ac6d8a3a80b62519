// Characterisation of the extracted cells with ngspice.
//
// A cell at a corner is one ngspice run in a folder of its own. Every point of the delay tables is a copy of the
// cell with its own input ramp, load and supply, so one transient gives the whole table together with the
// switching energy; copies with no load give the pin capacitance, and an operating point before the transient
// gives the leakage of every input state. The runs go through a pool with one ngspice thread each, and every
// figure that a deck asks for must come back as a finite number.

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::{Arc, Mutex};

use crate::boolean::{self, Expr};
use crate::cdl::Netlist;

#[derive(Clone, Debug)]
pub struct CharError(pub String);

impl std::fmt::Display for CharError {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for CharError {}

pub(crate) fn fail<T>(message: String) -> Result<T, CharError> {
    Err(CharError(message))
}

#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    /// the Liberty file of the corner, relative to the project
    pub lib: PathBuf,
}

pub(crate) fn toml_file(path: &Path) -> Result<toml::Value, CharError> {
    let text = std::fs::read_to_string(path).map_err(|e| CharError(format!("{}: {}", path.display(), e)))?;
    text.parse::<toml::Value>().map_err(|e| CharError(format!("{}: {}", path.display(), e)))
}

pub(crate) fn number(v: Option<&toml::Value>, what: &str, path: &Path) -> Result<f64, CharError> {
    match v {
        Some(toml::Value::Float(f)) => Ok(*f),
        Some(toml::Value::Integer(i)) => Ok(*i as f64),
        _ => fail(format!("{}: {} is missing or not a number", path.display(), what)),
    }
}

/// The corners of the specification's limits file, each with one Liberty file.
pub fn read_corners(path: &Path) -> Result<Vec<Corner>, CharError> {
    let doc = toml_file(path)?;
    let Some(toml::Value::Array(list)) = doc.get("corner") else {
        return fail(format!("{}: no [[corner]]", path.display()));
    };
    let mut out = Vec::new();
    for c in list {
        let text = |key: &str| c.get(key).and_then(|v| v.as_str()).map(String::from).ok_or_else(|| CharError(format!("{}: a corner has no {}", path.display(), key)));
        let name = text("name")?;
        let libs = c.get("lib").and_then(|v| v.as_array()).ok_or_else(|| CharError(format!("{}: corner {} has no lib", path.display(), name)))?;
        let [lib] = libs.as_slice() else {
            return fail(format!("{}: corner {} has {} lib files, and the characteriser writes one", path.display(), name, libs.len()));
        };
        out.push(Corner {
            process: text("process")?,
            vdd: number(c.get("vdd"), &format!("vdd of corner {}", name), path)?,
            temp: number(c.get("temp"), &format!("temp of corner {}", name), path)?,
            lib: PathBuf::from(lib.as_str().ok_or_else(|| CharError(format!("{}: lib of {} is no text", path.display(), name)))?),
            name,
        });
    }
    Ok(out)
}

#[derive(Clone, Debug, PartialEq)]
pub struct Settings {
    pub delay_pct: f64,
    pub slew_lower_pct: f64,
    pub slew_upper_pct: f64,
    /// ns and pF
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub first_edge: f64,
    pub second_edge: f64,
    pub stop: f64,
    pub capacitance_slew: f64,
    pub sheet_slew: f64,
    pub sheet_load: f64,
}

pub fn read_settings(path: &Path) -> Result<Settings, CharError> {
    let doc = toml_file(path)?;
    let get = |table: &str, key: &str| number(doc.get(table).and_then(|t| t.get(key)), &format!("{}.{}", table, key), path);
    let list = |key: &str| -> Result<Vec<f64>, CharError> {
        let values = doc.get("grid").and_then(|t| t.get(key)).and_then(|v| v.as_array()).ok_or_else(|| CharError(format!("{}: grid.{} is missing", path.display(), key)))?;
        let out: Vec<f64> = values.iter().map(|v| number(Some(v), &format!("grid.{}", key), path)).collect::<Result<_, _>>()?;
        check_index(&out).map_err(|e| CharError(format!("{}: grid.{}: {}", path.display(), key, e)))?;
        Ok(out)
    };
    Ok(Settings {
        delay_pct: get("thresholds", "delay_pct")?,
        slew_lower_pct: get("thresholds", "slew_lower_pct")?,
        slew_upper_pct: get("thresholds", "slew_upper_pct")?,
        slews: list("slew_ns")?,
        loads: list("load_pf")?,
        first_edge: get("transient", "first_edge_ns")?,
        second_edge: get("transient", "second_edge_ns")?,
        stop: get("transient", "stop_ns")?,
        capacitance_slew: get("transient", "capacitance_slew_ns")?,
        sheet_slew: get("transient", "datasheet_slew_ns")?,
        sheet_load: get("transient", "datasheet_load_pf")?,
    })
}

/// An index must be positive, finite and strictly increasing.
pub fn check_index(values: &[f64]) -> Result<(), String> {
    if values.is_empty() {
        return Err("the index is empty".into());
    }
    for (i, v) in values.iter().enumerate() {
        if !v.is_finite() || *v <= 0.0 {
            return Err(format!("index value {} is not a positive number", v));
        }
        if i > 0 && *v <= values[i - 1] {
            return Err(format!("index value {} does not increase on {}", v, values[i - 1]));
        }
    }
    Ok(())
}

/// What a cell is: logic with a function for each output, or a tap or filler with none.
#[derive(Clone, Debug, PartialEq)]
pub enum Role {
    Logic(Vec<(String, String)>),
    Tap,
    Fill,
}

#[derive(Clone, Debug)]
pub struct CellSpec {
    pub name: String,
    /// the extracted subcircuit's ports, in order
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub outputs: Vec<(String, Expr, String)>,
    /// for a three-state output, the condition under which it floats, and its text
    pub three_state: BTreeMap<String, (Expr, String)>,
    pub role: Role,
    /// the functions file's words on the cell's design, for its datasheet
    pub note: Option<String>,
    /// a flip-flop's clock pin and whether it takes D at both edges
    pub flip_flop: Option<FlipFlop>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct FlipFlop {
    pub clock: String,
    pub data: String,
    pub output: String,
    pub both_edges: bool,
}

pub const SUPPLIES: [&str; 4] = ["VGND", "VNB", "VPB", "VPWR"];

/// A cell's role from the functions file, checked against its netlist's ports.
pub fn cell_spec(functions: &Path, netlist: &Netlist) -> Result<CellSpec, CharError> {
    let doc = toml_file(functions)?;
    let cell = &netlist.name;
    let Some(entry) = doc.get(cell) else {
        return fail(format!("{}: {} has no entry", functions.display(), cell));
    };
    let role = if let Some(kind) = entry.get("physical") {
        match kind.as_str() {
            Some("tap") => Role::Tap,
            Some("fill") => Role::Fill,
            _ => return fail(format!("{}: {} is physical {:?}, neither tap nor fill", functions.display(), cell, kind)),
        }
    } else if let Some(toml::Value::Table(ff)) = entry.get("flip_flop") {
        let field = |key: &str| {
            ff.get(key).and_then(|v| v.as_str()).map(String::from).ok_or_else(|| CharError(format!("{}: {}.flip_flop has no {}", functions.display(), cell, key)))
        };
        Role::Logic(vec![(field("output")?, field("next_state")?)])
    } else if let Some(toml::Value::Table(map)) = entry.get("function") {
        let mut outs = Vec::new();
        for (pin, f) in map {
            let text = f.as_str().ok_or_else(|| CharError(format!("{}: {}.{} is no text", functions.display(), cell, pin)))?;
            outs.push((pin.clone(), text.to_string()));
        }
        Role::Logic(outs)
    } else {
        return fail(format!("{}: {} has neither a function nor a physical role", functions.display(), cell));
    };
    let signals: Vec<String> = netlist.ports.iter().filter(|p| !SUPPLIES.contains(&p.as_str())).cloned().collect();
    let mut outputs = Vec::new();
    if let Role::Logic(list) = &role {
        for (pin, text) in list {
            if !signals.contains(pin) {
                return fail(format!("{}: output {} of {} is no port of its netlist", functions.display(), pin, cell));
            }
            let expr = boolean::parse(text).map_err(|e| CharError(format!("{}: {}.{}: {}", functions.display(), cell, pin, e)))?;
            outputs.push((pin.clone(), expr, text.clone()));
        }
    }
    let inputs: Vec<String> = signals.iter().filter(|p| !outputs.iter().any(|(o, _, _)| o == *p)).cloned().collect();
    for (pin, expr, _) in &outputs {
        if let Some(stranger) = expr.pins().into_iter().find(|p| !inputs.contains(p)) {
            return fail(format!("{}: the function of {}.{} reads {}, which is no input", functions.display(), cell, pin, stranger));
        }
    }
    if matches!(role, Role::Tap | Role::Fill) && !signals.is_empty() {
        return fail(format!("{}: {} is {:?} but has signal ports {:?}", functions.display(), cell, role, signals));
    }
    let mut three_state = BTreeMap::new();
    if let Some(toml::Value::Table(map)) = entry.get("three_state") {
        for (pin, f) in map {
            let text = f.as_str().ok_or_else(|| CharError(format!("{}: {}.three_state.{} is no text", functions.display(), cell, pin)))?;
            if !outputs.iter().any(|(o, _, _)| o == pin) {
                return fail(format!("{}: three_state of {} names {}, which is no output", functions.display(), cell, pin));
            }
            let expr = boolean::parse(text).map_err(|e| CharError(format!("{}: {}.three_state.{}: {}", functions.display(), cell, pin, e)))?;
            if let Some(stranger) = expr.pins().into_iter().find(|p| !inputs.contains(p)) {
                return fail(format!("{}: the three_state of {}.{} reads {}, which is no input", functions.display(), cell, pin, stranger));
            }
            three_state.insert(pin.clone(), (expr, text.to_string()));
        }
    }
    let note = entry.get("note").and_then(|v| v.as_str()).map(String::from);
    let flip_flop = match entry.get("flip_flop") {
        Some(toml::Value::Table(ff)) => {
            let text = |key: &str| ff.get(key).and_then(|v| v.as_str()).unwrap_or("").to_string();
            let clock = text("clock");
            let edges = text("edges");
            if !inputs.contains(&clock) {
                return fail(format!("{}: the clock {} of {} is no input", functions.display(), clock, cell));
            }
            if edges != "both" && edges != "rising" {
                return fail(format!("{}: {}.flip_flop.edges is {:?}, not both or rising", functions.display(), cell, edges));
            }
            let data = text("next_state");
            Some(FlipFlop { clock, data, output: text("output"), both_edges: edges == "both" })
        }
        _ => None,
    };
    Ok(CellSpec { name: cell.clone(), ports: netlist.ports.clone(), inputs, outputs, three_state, role, note, flip_flop })
}

/// One arc: the output, the related input, the side state and whether the output follows the input's sense.
#[derive(Clone, Debug, PartialEq)]
pub struct ArcSpec {
    pub output: String,
    pub related: String,
    pub side: BTreeMap<String, bool>,
    pub positive: bool,
}

/// What an input edge does to a three-state output.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Effect {
    /// from one driven level to the other
    Combinational,
    /// from floating to driven
    Enable,
    /// from driven to floating
    Disable,
    /// a flip-flop's output after a rising clock edge
    RisingEdge,
    /// a flip-flop's output after a falling clock edge
    FallingEdge,
}

/// One input edge of a cell with three-state outputs, with the side state that makes it count.
#[derive(Clone, Debug, PartialEq)]
pub struct Transition {
    pub output: String,
    pub related: String,
    pub side: BTreeMap<String, bool>,
    pub input_rises: bool,
    pub effect: Effect,
    /// the output's level after the edge (enable, combinational) or before it (disable)
    pub level: bool,
}

/// Every input edge that moves a three-state output between its levels and the floating state.
pub fn transitions(cell: &CellSpec) -> Result<Vec<Transition>, CharError> {
    let err = |e: String| CharError(format!("{}: {}", cell.name, e));
    let mut out = Vec::new();
    for (output, expr, _) in &cell.outputs {
        let floats = cell.three_state.get(output).map(|t| &t.0);
        for related in &cell.inputs {
            let others: Vec<String> = cell.inputs.iter().filter(|p| *p != related).cloned().collect();
            for side in boolean::assignments(&others) {
                for input_rises in [true, false] {
                    let mut before = side.clone();
                    before.insert(related.clone(), !input_rises);
                    let mut after = side.clone();
                    after.insert(related.clone(), input_rises);
                    let z = |state: &BTreeMap<String, bool>| -> Result<bool, CharError> {
                        match floats {
                            Some(f) => f.eval(state).map_err(err),
                            None => Ok(false),
                        }
                    };
                    let (zb, za) = (z(&before)?, z(&after)?);
                    let (fb, fa) = (expr.eval(&before).map_err(err)?, expr.eval(&after).map_err(err)?);
                    let (effect, level) = match (zb, za) {
                        (false, false) if fb != fa => (Effect::Combinational, fa),
                        (true, false) => (Effect::Enable, fa),
                        (false, true) => (Effect::Disable, fb),
                        _ => continue,
                    };
                    out.push(Transition { output: output.clone(), related: related.clone(), side: side.clone(), input_rises, effect, level });
                }
            }
        }
    }
    Ok(out)
}

pub fn arcs(cell: &CellSpec) -> Result<Vec<ArcSpec>, CharError> {
    let mut out = Vec::new();
    for (output, expr, _) in &cell.outputs {
        for related in &cell.inputs {
            let states = boolean::side_states(expr, &cell.inputs, related).map_err(|e| CharError(format!("{}: {}", cell.name, e)))?;
            for (side, positive) in states {
                out.push(ArcSpec { output: output.clone(), related: related.clone(), side, positive });
            }
        }
    }
    Ok(out)
}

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

pub(crate) fn ramp_ns(slew: f64, s: &Settings) -> f64 {
    slew / ((s.slew_upper_pct - s.slew_lower_pct) / 100.0)
}

/// The decks of one cell at one corner, each with the name of its part.
pub fn build_decks(cell: &CellSpec, corner: &Corner, s: &Settings, netlist: &Path, models: &Path) -> Result<Vec<(String, Deck)>, CharError> {
    if cell.flip_flop.is_some() {
        return build_flop_decks(cell, corner, s, netlist, models);
    }
    Ok(vec![("all".to_string(), build_deck(cell, corner, s, netlist, models)?)])
}

/// The parts of a deck that its copies add to.
struct DeckParts<'a> {
    text: &'a mut String,
    measures: &'a mut String,
    expected: &'a mut Vec<String>,
    meaning: &'a mut BTreeMap<String, String>,
    copy: &'a mut usize,
}

impl DeckParts<'_> {
    fn next(&mut self) -> usize {
        *self.copy += 1;
        *self.copy - 1
    }

    fn expect(&mut self, key: String, what: String) {
        self.meaning.insert(key.clone(), what);
        self.expected.push(key);
    }
}

/// One copy of a cell with its own supply source: wells on the rails, pins on the nodes of `pins`, and any
/// other pin open.
fn instance(text: &mut String, cell: &CellSpec, vdd: f64, k: usize, pins: &BTreeMap<String, String>) {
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
fn tied(k: usize, state: &BTreeMap<String, bool>) -> BTreeMap<String, String> {
    state.iter().map(|(p, v)| (p.clone(), if *v { format!("vdd{}", k) } else { "0".into() })).collect()
}

/// Pin capacitance: each input ramps up at `times.0` and down at `times.1`, with no load on the outputs and
/// the other inputs in `sides`, a state that passes it on; the charge is read until `times.2`.
fn capacitance_copies(d: &mut DeckParts, cell: &CellSpec, vdd: f64, s: &Settings, sides: &[(String, BTreeMap<String, bool>)], times: (f64, f64, f64)) {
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
fn static_copies(d: &mut DeckParts, cell: &CellSpec, vdd: f64) {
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

/// The deck of one cell at one corner.
pub fn build_deck(cell: &CellSpec, corner: &Corner, s: &Settings, netlist: &Path, models: &Path) -> Result<Deck, CharError> {
    if !cell.three_state.is_empty() {
        return build_tristate_deck(cell, corner, s, netlist, models);
    }
    let vdd = corner.vdd;
    let mut text = String::new();
    let mut measures = String::new();
    let mut expected = Vec::new();
    let mut meaning = BTreeMap::new();
    writeln!(text, "* {} characterisation at {}, {} V, {} C", cell.name, corner.name, vdd, corner.temp).unwrap();
    writeln!(text, ".lib {} {}", models.display(), corner.process).unwrap();
    writeln!(text, ".include {}", netlist.display()).unwrap();
    writeln!(text, ".temp {}", corner.temp).unwrap();
    writeln!(text, ".options savecurrents=0").unwrap();
    let arcs = arcs(cell)?;
    let mut copy = 0usize;
    let instance = |text: &mut String, k: usize, pins: &BTreeMap<String, String>| instance(text, cell, vdd, k, pins);
    let t1 = s.first_edge;
    let t2 = s.second_edge;
    let mid = vdd * s.delay_pct / 100.0;
    let lo = vdd * s.slew_lower_pct / 100.0;
    let hi = vdd * s.slew_upper_pct / 100.0;

    // delay, slew and energy copies
    writeln!(text, "* table copies").unwrap();
    for (a, arc) in arcs.iter().enumerate() {
        for (i, &slew) in s.slews.iter().enumerate() {
            for (j, &load) in s.loads.iter().enumerate() {
                let k = copy;
                copy += 1;
                let ramp = ramp_ns(slew, s);
                let mut pins = tied(k, &arc.side);
                pins.insert(arc.related.clone(), format!("in{}", k));
                for (o, _, _) in &cell.outputs {
                    pins.insert(o.clone(), format!("out{}_{}", k, o));
                }
                instance(&mut text, k, &pins);
                writeln!(text, "vi{} in{} 0 pwl(0 0 {}n 0 {}n {} {}n {} {}n 0)", k, k, t1, t1 + ramp, vdd, t2, vdd, t2 + ramp).unwrap();
                writeln!(text, "cl{} out{}_{} 0 {}p", k, k, arc.output, load).unwrap();
                let out = format!("v(out{}_{})", k, arc.output);
                for (edge, start) in [("r", t1), ("f", t2)] {
                    let input_rise = edge == "r";
                    let output_rise = input_rise == arc.positive;
                    let (ins, outs) = (if input_rise { "rise" } else { "fall" }, if output_rise { "rise" } else { "fall" });
                    let tag = format!("{}_{}_{}_{}", a, i, j, edge);
                    writeln!(measures, "meas tran d_{} trig v(in{}) val={} {}=1 td={}n targ {} val={} {}=1 td={}n", tag, k, mid, ins, start - 0.5, out, mid, outs, start - 0.5).unwrap();
                    let (from, to) = if output_rise { (lo, hi) } else { (hi, lo) };
                    writeln!(measures, "meas tran t_{} trig {} val={} {}=1 td={}n targ {} val={} {}=1 td={}n", tag, out, from, outs, start - 0.5, out, to, outs, start - 0.5).unwrap();
                    let end = if input_rise { t2 - 0.5 } else { s.stop };
                    writeln!(measures, "meas tran q_{} integ i(vs{}) from={}n to={}n", tag, k, start - 0.5, end).unwrap();
                    let arc_text = format!("{} to {} with {} {}, slew {} ns, load {} pF", arc.related, arc.output, arc.related, if input_rise { "rising" } else { "falling" }, slew, load);
                    for (prefix, what) in [("d", "delay"), ("t", "slew"), ("q", "supply charge")] {
                        let key = format!("{}_{}", prefix, tag);
                        meaning.insert(key.clone(), format!("{} of {}", what, arc_text));
                        expected.push(key);
                    }
                }
            }
        }
    }

    // pin capacitance: each input ramps with no load on the outputs, the others in a state that passes it on
    writeln!(text, "* capacitance copies").unwrap();
    let sides: Vec<(String, BTreeMap<String, bool>)> = cell.inputs.iter().map(|pin| (pin.clone(), arcs.iter().find(|a| &a.related == pin).map(|a| a.side.clone()).unwrap_or_default())).collect();
    let mut parts = DeckParts { text: &mut text, measures: &mut measures, expected: &mut expected, meaning: &mut meaning, copy: &mut copy };
    capacitance_copies(&mut parts, cell, vdd, s, &sides, (t1, t2, s.stop));

    // leakage and levels of every input state, at the operating point
    writeln!(text, "* static copies").unwrap();
    let mut parts = DeckParts { text: &mut text, measures: &mut measures, expected: &mut expected, meaning: &mut meaning, copy: &mut copy };
    static_copies(&mut parts, cell, vdd);

    // keep only the vectors that the measurements read, which saves most of the run's memory and time
    let mut saves = Vec::new();
    for k in 0..copy {
        saves.push(format!("i(vs{})", k));
    }
    for line in measures.lines() {
        for word in line.split_whitespace() {
            if word.starts_with("v(") || word.starts_with("i(vi") {
                saves.push(word.to_string());
            }
        }
    }
    saves.sort();
    saves.dedup();
    writeln!(text, ".control").unwrap();
    writeln!(text, "set num_threads=1").unwrap();
    writeln!(text, "save {}", saves.join(" ")).unwrap();
    // a 2 ps step at most, so that the fastest slews keep within a picosecond of a finer run
    writeln!(text, "tran 2p {}n 0 2p", s.stop).unwrap();
    text.push_str(&measures);
    writeln!(text, ".endc").unwrap();
    writeln!(text, ".end").unwrap();
    Ok(Deck { text, expected, meaning, may_fail: Vec::new() })
}

/// Reads `name = value` lines from an ngspice log. Every expected name must appear once with a finite number,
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

/// A job: one deck in its own folder.
#[derive(Clone, Debug)]
pub struct Job {
    pub cell: String,
    pub corner: String,
    pub folder: PathBuf,
    pub deck: Deck,
}

/// Runs ngspice on one job's deck; the log is kept beside it.
pub fn run_job(job: &Job, ngspice: &Path) -> Result<BTreeMap<String, f64>, CharError> {
    let name = format!("{} at {}", job.cell, job.corner);
    std::fs::create_dir_all(&job.folder).map_err(|e| CharError(format!("{}: cannot make {}: {}", name, job.folder.display(), e)))?;
    let deck = job.folder.join("deck.sp");
    std::fs::write(&deck, &job.deck.text).map_err(|e| CharError(format!("{}: {}", name, e)))?;
    let output = Command::new(ngspice)
        .arg("-b")
        .arg("deck.sp")
        .current_dir(&job.folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|e| CharError(format!("{}: cannot run {}: {}", name, ngspice.display(), e)))?;
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    std::fs::write(job.folder.join("run.log"), &log).map_err(|e| CharError(format!("{}: {}", name, e)))?;
    if !output.status.success() {
        return fail(format!("{}: ngspice exited with {} (log in {})", name, output.status, job.folder.join("run.log").display()));
    }
    read_run(job)
}

/// Reads a finished job's log from its run folder.
pub fn read_run(job: &Job) -> Result<BTreeMap<String, f64>, CharError> {
    let name = format!("{} at {}", job.cell, job.corner);
    let path = job.folder.join("run.log");
    let log = std::fs::read_to_string(&path).map_err(|e| CharError(format!("{}: cannot read {}: {}", name, path.display(), e)))?;
    parse_log_with(&log, &job.deck.expected, &job.deck.may_fail).map_err(|e| {
        // name the arc or state that a measurement stands for
        let said = job.deck.meaning.iter().find(|(key, _)| e.contains(&format!("measurement {} ", key))).map(|(_, m)| format!(", the {}", m)).unwrap_or_default();
        CharError(format!("{}: {}{} (log in {})", name, e, said, path.display()))
    })
}

/// The figures of one run, or what stopped it.
pub type JobResult = Result<BTreeMap<String, f64>, CharError>;

/// Runs every job, as many at once as `workers`, and returns the results in the jobs' order, each with the
/// seconds that its run took.
pub fn run_pool(jobs: &[Job], ngspice: &Path, workers: usize) -> Vec<(JobResult, f64)> {
    let next = Arc::new(Mutex::new(0usize));
    type Slot = Option<(JobResult, f64)>;
    let results: Arc<Mutex<Vec<Slot>>> = Arc::new(Mutex::new(vec![None; jobs.len()]));
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1) {
            let next = Arc::clone(&next);
            let results = Arc::clone(&results);
            scope.spawn(move || loop {
                let k = {
                    let mut n = next.lock().unwrap();
                    let k = *n;
                    *n += 1;
                    k
                };
                if k >= jobs.len() {
                    break;
                }
                let start = std::time::Instant::now();
                let r = run_job(&jobs[k], ngspice);
                results.lock().unwrap()[k] = Some((r, start.elapsed().as_secs_f64()));
            });
        }
    });
    let results = Arc::try_unwrap(results).unwrap().into_inner().unwrap();
    results.into_iter().map(|r| r.unwrap_or_else(|| (fail("a job did not run".into()), 0.0))).collect()
}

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
    pub constraints: Vec<crate::constraint::ConstraintTables>,
}

fn condition(state: &BTreeMap<String, bool>) -> String {
    state.iter().map(|(p, v)| if *v { p.clone() } else { format!("!{}", p) }).collect::<Vec<_>>().join("&")
}

/// Turns one run's figures into tables, checking the cell's function at every static state on the way.
pub fn collect(cell: &CellSpec, corner: &Corner, s: &Settings, figures: &BTreeMap<String, f64>) -> Result<Characterised, CharError> {
    if cell.flip_flop.is_some() {
        return collect_flop(cell, corner, s, figures);
    }
    if !cell.three_state.is_empty() {
        return collect_tristate(cell, corner, s, figures);
    }
    let name = format!("{} at {}", cell.name, corner.name);
    let get = |key: &str| figures.get(key).copied().ok_or_else(|| CharError(format!("{}: measurement {} is missing", name, key)));
    let vdd = corner.vdd;
    let arcs = arcs(cell)?;

    // levels and leakage
    let mut leakage = Vec::new();
    let mut leak_by_state: Vec<f64> = Vec::new();
    for (v, state) in boolean::assignments(&cell.inputs).iter().enumerate() {
        let current = get(&format!("lk_{}", v))?;
        let power_nw = -current * vdd * 1e9;
        if power_nw < 0.0 {
            return fail(format!("{}: the supply takes in {:.3e} A at state {}, which is no leakage", name, current, condition(state)));
        }
        for (o, expr, _) in &cell.outputs {
            let level = get(&format!("lv_{}_{}", v, o))?;
            let want = expr.eval(state).map_err(|e| CharError(format!("{}: {}", name, e)))?;
            let ok = if want { level > 0.9 * vdd } else { level < 0.1 * vdd };
            if !ok {
                return fail(format!("{}: {} is {:.3} V at state {}, but its function {} gives {}", name, o, level, condition(state), cell.outputs.iter().find(|x| &x.0 == o).unwrap().2, want as u8));
            }
        }
        leak_by_state.push(power_nw);
        leakage.push((condition(state), power_nw));
    }
    let mean_leak_w = leak_by_state.iter().sum::<f64>() / leak_by_state.len().max(1) as f64 * 1e-9;

    // capacitance
    let mut capacitance = BTreeMap::new();
    for pin in &cell.inputs {
        let rise = -get(&format!("qc_{}_r", pin))? / vdd * 1e12;
        let fall = get(&format!("qc_{}_f", pin))? / vdd * 1e12;
        if rise <= 0.0 || fall <= 0.0 {
            return fail(format!("{}: pin {} gives a capacitance of {:.4} pF rising and {:.4} pF falling", name, pin, rise, fall));
        }
        capacitance.insert(pin.clone(), (rise, fall));
    }

    // tables of every side state, then the slowest of them point by point
    let mut groups: BTreeMap<(String, String, bool), Vec<usize>> = BTreeMap::new();
    for (a, arc) in arcs.iter().enumerate() {
        groups.entry((arc.output.clone(), arc.related.clone(), arc.positive)).or_default().push(a);
    }
    let mut out_arcs = Vec::new();
    for ((output, related, positive), members) in groups {
        let mut tables: Vec<[Vec<Vec<f64>>; 6]> = Vec::new();
        for &a in &members {
            let mut t: [Vec<Vec<f64>>; 6] = Default::default();
            for i in 0..s.slews.len() {
                let mut rows: [Vec<f64>; 6] = Default::default();
                for (j, &load) in s.loads.iter().enumerate() {
                    for edge in ["r", "f"] {
                        let tag = format!("{}_{}_{}_{}", a, i, j, edge);
                        let arc_get = |key: String| {
                            get(&key).map_err(|e| CharError(format!("{} ({} to {}, {} {}, slew {} ns, load {} pF)", e.0, related, output, related, if edge == "r" { "rising" } else { "falling" }, s.slews[i], load)))
                        };
                        let delay = arc_get(format!("d_{}", tag))? * 1e9;
                        let slew_out = arc_get(format!("t_{}", tag))? * 1e9;
                        let q = arc_get(format!("q_{}", tag))?;
                        let window = if edge == "r" { s.second_edge - s.first_edge } else { s.stop - s.second_edge + 0.5 } * 1e-9;
                        let input_rise = edge == "r";
                        let output_rise = input_rise == positive;
                        // supply energy, less leakage and, where the supply charges the load, the load's CV2
                        let mut energy = -q * vdd - mean_leak_w * window;
                        if output_rise {
                            energy -= load * 1e-12 * vdd * vdd;
                        }
                        let energy_pj = energy * 1e12;
                        // a delay may be negative where a slow input passes the switching point before its
                        // midpoint, but an output slew never is
                        if slew_out <= 0.0 {
                            return fail(format!("{}: slew of {} at slew {} ns and load {} pF from {} is {} ns", name, output, s.slews[i], load, related, slew_out));
                        }
                        let (d, tr, e) = if output_rise { (0, 2, 4) } else { (1, 3, 5) };
                        rows[d].push(delay);
                        rows[tr].push(slew_out);
                        rows[e].push(energy_pj);
                    }
                }
                for (k, row) in rows.into_iter().enumerate() {
                    t[k].push(row);
                }
            }
            tables.push(t);
        }
        // pick, at each point and each output edge, the side state with the longest delay
        let mut chosen: [Vec<Vec<f64>>; 6] = std::array::from_fn(|_| vec![vec![0.0; s.loads.len()]; s.slews.len()]);
        for i in 0..s.slews.len() {
            for j in 0..s.loads.len() {
                for (delay, pair) in [(0usize, [0usize, 2, 4]), (1, [1, 3, 5])] {
                    let delays: Vec<f64> = tables.iter().map(|t| t[delay][i][j]).collect();
                    let pick = boolean::slowest(&delays).map_err(|e| CharError(format!("{}: {}", name, e)))?;
                    for k in pair {
                        chosen[k][i][j] = tables[pick][k][i][j];
                    }
                }
            }
        }
        let [cr, cf, rt, ft, re, fe] = chosen;
        out_arcs.push(ArcTables {
            output,
            related,
            positive,
            enable_sense: None,
            effect: Effect::Combinational,
            cell_rise: Table { values: cr },
            cell_fall: Table { values: cf },
            rise_transition: Table { values: rt },
            fall_transition: Table { values: ft },
            rise_energy: Table { values: re },
            fall_energy: Table { values: fe },
        });
    }
    Ok(Characterised { cell: cell.name.clone(), corner: corner.name.clone(), capacitance, leakage, arcs: out_arcs, output_capacitance: BTreeMap::new(), constraints: Vec::new() })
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

fn edge_tag(t: &Transition) -> String {
    let side: String = t.side.iter().map(|(p, v)| format!("{}{}", p, *v as u8)).collect();
    format!("{}_{}_{}{}", t.output, t.related, side, if t.input_rises { "r" } else { "f" })
}

/// The deck of a cell with three-state outputs. Every input edge that drives, floats or flips an output is a
/// copy of its own at every grid point. An enabled output starts at the other rail; a disabled one is held
/// at mid supply by a source whose current, once the driver turns off, falls to half its value, which marks
/// the disable delay, so that it does not hang on the load.
fn build_tristate_deck(cell: &CellSpec, corner: &Corner, s: &Settings, netlist: &Path, models: &Path) -> Result<Deck, CharError> {
    let vdd = corner.vdd;
    let mut text = String::new();
    let mut measures = String::new();
    let mut expected = Vec::new();
    let mut meaning = BTreeMap::new();
    writeln!(text, "* {} characterisation at {}, {} V, {} C", cell.name, corner.name, vdd, corner.temp).unwrap();
    writeln!(text, ".lib {} {}", models.display(), corner.process).unwrap();
    writeln!(text, ".include {}", netlist.display()).unwrap();
    writeln!(text, ".temp {}", corner.temp).unwrap();
    let mut copy = 0usize;
    let instance = |text: &mut String, k: usize, pins: &BTreeMap<String, String>| instance(text, cell, vdd, k, pins);
    // one edge a copy, so the run ends at the combinational decks' second edge
    let t1 = s.first_edge;
    let stop = s.second_edge;
    let mid = vdd * s.delay_pct / 100.0;
    let lo = vdd * s.slew_lower_pct / 100.0;
    let hi = vdd * s.slew_upper_pct / 100.0;
    let mut controls = String::new();

    writeln!(text, "* edge copies").unwrap();
    for t in transitions(cell)? {
        let tag = edge_tag(&t);
        let (v0, v1) = if t.input_rises { (0.0, vdd) } else { (vdd, 0.0) };
        let ins = if t.input_rises { "rise" } else { "fall" };
        let what = format!("{} to {} with {} {}", t.related, t.output, t.related, ins.replace("rise", "rising").replace("fall", "falling"));
        for (i, &slew) in s.slews.iter().enumerate() {
            let loads: Vec<(usize, f64)> = if t.effect == Effect::Disable { vec![(0, s.loads[0])] } else { s.loads.iter().copied().enumerate().collect() };
            for (j, load) in loads {
                let k = copy;
                copy += 1;
                let ramp = ramp_ns(slew, s);
                let mut pins = tied(k, &t.side);
                pins.insert(t.related.clone(), format!("in{}", k));
                for (o, _, _) in &cell.outputs {
                    pins.insert(o.clone(), format!("out{}_{}", k, o));
                }
                instance(&mut text, k, &pins);
                writeln!(text, "vi{} in{} 0 pwl(0 {} {}n {} {}n {})", k, k, v0, t1, v0, t1 + ramp, v1).unwrap();
                let out = format!("out{}_{}", k, t.output);
                let key = format!("{}_{}_{}", tag, i, j);
                match t.effect {
                    Effect::Disable => {
                        writeln!(text, "vo{} {} 0 {}", k, out, mid).unwrap();
                        writeln!(controls, "meas tran i0_{} find i(vo{}) at={}n", key, k, t1 - 0.1).unwrap();
                        writeln!(controls, "let ih_{} = i0_{} / 2", key, key).unwrap();
                        writeln!(controls, "meas tran z_{} trig v(in{}) val={} {}=1 targ i(vo{}) val=$&ih_{} cross=1 td={}n", key, k, mid, ins, k, key, t1).unwrap();
                        meaning.insert(format!("z_{}", key), format!("disable delay of {}, slew {} ns", what, slew));
                        expected.push(format!("z_{}", key));
                    }
                    _ => {
                        writeln!(text, "cl{} {} 0 {}p", k, out, load).unwrap();
                        if t.effect == Effect::Enable {
                            writeln!(text, ".ic v({}) = {}", out, if t.level { 0.0 } else { vdd }).unwrap();
                        }
                        let outs = if t.level { "rise" } else { "fall" };
                        let (from, to) = if t.level { (lo, hi) } else { (hi, lo) };
                        writeln!(measures, "meas tran d_{} trig v(in{}) val={} {}=1 td={}n targ v({}) val={} {}=1 td={}n", key, k, mid, ins, t1 - 0.5, out, mid, outs, t1 - 0.5).unwrap();
                        writeln!(measures, "meas tran t_{} trig v({}) val={} {}=1 td={}n targ v({}) val={} {}=1 td={}n", key, out, from, outs, t1 - 0.5, out, to, outs, t1 - 0.5).unwrap();
                        writeln!(measures, "meas tran q_{} integ i(vs{}) from={}n to={}n", key, k, t1 - 0.5, stop).unwrap();
                        for (prefix, name) in [("d", "delay"), ("t", "slew"), ("q", "supply charge")] {
                            meaning.insert(format!("{}_{}", prefix, key), format!("{} of {}, slew {} ns, load {} pF", name, what, slew, load));
                            expected.push(format!("{}_{}", prefix, key));
                        }
                    }
                }
            }
        }
    }

    // input capacitance: each input ramps with the others in a state where the output follows it
    writeln!(text, "* capacitance copies").unwrap();
    let all = transitions(cell)?;
    let sides: Vec<(String, BTreeMap<String, bool>)> = cell.inputs.iter().map(|pin| (pin.clone(), all.iter().find(|t| &t.related == pin).map(|t| t.side.clone()).unwrap_or_default())).collect();
    let mut parts = DeckParts { text: &mut text, measures: &mut measures, expected: &mut expected, meaning: &mut meaning, copy: &mut copy };
    capacitance_copies(&mut parts, cell, vdd, s, &sides, (t1, (t1 + stop) / 2.0, stop));

    // output capacitance with the driver off: the output ramps while the inputs float it
    for (o, _, _) in &cell.outputs {
        let Some((floats, _)) = cell.three_state.get(o) else { continue };
        let state = boolean::assignments(&cell.inputs)
            .into_iter()
            .find(|st| floats.eval(st).unwrap_or(false))
            .ok_or_else(|| CharError(format!("{}: output {} never floats", cell.name, o)))?;
        let k = copy;
        copy += 1;
        let mut pins = tied(k, &state);
        pins.insert(o.clone(), format!("out{}_{}", k, o));
        instance(&mut text, k, &pins);
        let ramp = ramp_ns(s.capacitance_slew, s);
        writeln!(text, "vo{} out{}_{} 0 pwl(0 0 {}n 0 {}n {})", k, k, o, t1, t1 + ramp, vdd).unwrap();
        writeln!(measures, "meas tran qo_{} integ i(vo{}) from={}n to={}n", o, k, t1 - 0.5, t1 + ramp + 2.0).unwrap();
        meaning.insert(format!("qo_{}", o), format!("charge into {} with its driver off", o));
        expected.push(format!("qo_{}", o));
    }

    // leakage and levels of every input state
    writeln!(text, "* static copies").unwrap();
    let mut parts = DeckParts { text: &mut text, measures: &mut measures, expected: &mut expected, meaning: &mut meaning, copy: &mut copy };
    static_copies(&mut parts, cell, vdd);

    let mut saves = Vec::new();
    for k in 0..copy {
        saves.push(format!("i(vs{})", k));
    }
    for line in measures.lines().chain(controls.lines()) {
        for word in line.split_whitespace() {
            let word = word.trim_start_matches("val=");
            if word.starts_with("v(") || word.starts_with("i(vi") || word.starts_with("i(vo") {
                saves.push(word.to_string());
            }
        }
    }
    saves.sort();
    saves.dedup();
    writeln!(text, ".control").unwrap();
    writeln!(text, "set num_threads=1").unwrap();
    writeln!(text, "save {}", saves.join(" ")).unwrap();
    writeln!(text, "tran 2p {}n 0 2p", stop).unwrap();
    text.push_str(&measures);
    text.push_str(&controls);
    writeln!(text, ".endc").unwrap();
    writeln!(text, ".end").unwrap();
    Ok(Deck { text, expected, meaning, may_fail: Vec::new() })
}

/// Tables of a cell with three-state outputs: enable and combinational edges give delay, slew and energy
/// tables, disable edges give delays that do not hang on the load.
fn collect_tristate(cell: &CellSpec, corner: &Corner, s: &Settings, figures: &BTreeMap<String, f64>) -> Result<Characterised, CharError> {
    let name = format!("{} at {}", cell.name, corner.name);
    let get = |key: &str| figures.get(key).copied().ok_or_else(|| CharError(format!("{}: measurement {} is missing", name, key)));
    let vdd = corner.vdd;

    // levels and leakage; a floating output has no level to check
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
    let mean_leak_w = leakage.iter().map(|l| l.1).sum::<f64>() / leakage.len().max(1) as f64 * 1e-9;

    let mut capacitance = BTreeMap::new();
    for pin in &cell.inputs {
        let rise = -get(&format!("qc_{}_r", pin))? / vdd * 1e12;
        let fall = get(&format!("qc_{}_f", pin))? / vdd * 1e12;
        if rise <= 0.0 || fall <= 0.0 {
            return fail(format!("{}: pin {} gives a capacitance of {:.4} pF rising and {:.4} pF falling", name, pin, rise, fall));
        }
        capacitance.insert(pin.clone(), (rise, fall));
    }
    let mut output_capacitance = BTreeMap::new();
    for (o, _, _) in &cell.outputs {
        if cell.three_state.contains_key(o) {
            let c = -get(&format!("qo_{}", o))? / vdd * 1e12;
            if c <= 0.0 {
                return fail(format!("{}: output {} with its driver off gives {:.4} pF", name, o, c));
            }
            output_capacitance.insert(o.clone(), c);
        }
    }

    // per output, related pin and effect: the slowest side state at each point, for each output edge
    let all = transitions(cell)?;
    let mut groups: BTreeMap<(String, String, Effect), Vec<&Transition>> = BTreeMap::new();
    for t in &all {
        groups.entry((t.output.clone(), t.related.clone(), t.effect)).or_default().push(t);
    }
    let mut arcs = Vec::new();
    for ((output, related, effect), members) in groups {
        let empty = || Table { values: vec![vec![0.0; s.loads.len()]; s.slews.len()] };
        let (mut cr, mut cf, mut rt, mut ft, mut re, mut fe) = (empty(), empty(), empty(), empty(), empty(), empty());
        let mut positive = None;
        for level in [true, false] {
            let of_level: Vec<&&Transition> = members.iter().filter(|t| t.level == level).collect();
            if of_level.is_empty() {
                continue;
            }
            // an output that stops driving a low level counts as rising (0 to Z), a high one as falling
            let out_rises = if effect == Effect::Disable { !level } else { level };
            let sense = of_level[0].input_rises == out_rises;
            positive = Some(positive.unwrap_or(sense));
            for i in 0..s.slews.len() {
                for (j, &load) in s.loads.iter().enumerate() {
                    let mut delays = Vec::new();
                    let mut rest = Vec::new();
                    for t in &of_level {
                        let key = format!("{}_{}_{}", edge_tag(t), i, if effect == Effect::Disable { 0 } else { j });
                        if effect == Effect::Disable {
                            delays.push(get(&format!("z_{}", key))? * 1e9);
                            rest.push((0.0, 0.0));
                            continue;
                        }
                        let delay = get(&format!("d_{}", key))? * 1e9;
                        let slew_out = get(&format!("t_{}", key))? * 1e9;
                        if slew_out <= 0.0 {
                            return fail(format!("{}: slew of {} from {} at slew {} ns and load {} pF is {} ns", name, output, related, s.slews[i], load, slew_out));
                        }
                        let q = get(&format!("q_{}", key))?;
                        let window = (s.second_edge - s.first_edge + 0.5) * 1e-9;
                        let mut energy = -q * vdd - mean_leak_w * window;
                        if level {
                            energy -= load * 1e-12 * vdd * vdd;
                        }
                        delays.push(delay);
                        rest.push((slew_out, energy * 1e12));
                    }
                    let pick = boolean::slowest(&delays).map_err(|e| CharError(format!("{}: {}", name, e)))?;
                    let (d, (tr, e)) = (delays[pick], rest[pick]);
                    if out_rises {
                        cr.values[i][j] = d;
                        rt.values[i][j] = tr;
                        re.values[i][j] = e;
                    } else {
                        cf.values[i][j] = d;
                        ft.values[i][j] = tr;
                        fe.values[i][j] = e;
                    }
                }
            }
        }
        let rising: Vec<bool> = members.iter().map(|t| t.input_rises).collect();
        let enable_sense = if rising.iter().all(|r| *r) {
            Some(true)
        } else if rising.iter().all(|r| !*r) {
            Some(false)
        } else {
            None
        };
        arcs.push(ArcTables {
            output,
            related,
            positive: positive.unwrap_or(false),
            enable_sense,
            effect,
            cell_rise: cr,
            cell_fall: cf,
            rise_transition: rt,
            fall_transition: ft,
            rise_energy: re,
            fall_energy: fe,
        });
    }
    Ok(Characterised { cell: cell.name.clone(), corner: corner.name.clone(), capacitance, leakage, arcs, output_capacitance, constraints: Vec::new() })
}

/// Times of a flip-flop copy, in ns: two clock edges that set the state, the data edge, the measured clock
/// edge and the end of the run, far enough apart for the slowest clock ramp of the grid.
struct FlopTimes {
    first: f64,
    second: f64,
    data: f64,
    edge: f64,
    stop: f64,
}

fn flop_times(s: &Settings) -> FlopTimes {
    let ramp = ramp_ns(*s.slews.last().unwrap_or(&1.0), s);
    let first = s.first_edge;
    let edge = first + ramp + 2.5;
    FlopTimes { first, second: first + ramp + 1.0, data: edge - 1.5, edge, stop: edge + ramp + 4.0 }
}

/// The decks of a flip-flop at one corner: one for each clock edge and output direction, with a copy at every
/// point of the grid, and one for pin capacitance and leakage. Each copy sets its state with two clock edges,
/// changes D well before the measured edge, and the measured edge then moves Q.
pub fn build_flop_decks(cell: &CellSpec, corner: &Corner, s: &Settings, netlist: &Path, models: &Path) -> Result<Vec<(String, Deck)>, CharError> {
    let ff = cell.flip_flop.as_ref().ok_or_else(|| CharError(format!("{}: no flip-flop in the functions file", cell.name)))?;
    let vdd = corner.vdd;
    let mid = vdd * s.delay_pct / 100.0;
    let lo = vdd * s.slew_lower_pct / 100.0;
    let hi = vdd * s.slew_upper_pct / 100.0;
    let t = flop_times(s);
    let header = |text: &mut String, part: &str| {
        writeln!(text, "* {} characterisation at {}, {} V, {} C: {}", cell.name, corner.name, vdd, corner.temp, part).unwrap();
        writeln!(text, ".lib {} {}", models.display(), corner.process).unwrap();
        writeln!(text, ".include {}", netlist.display()).unwrap();
        writeln!(text, ".temp {}", corner.temp).unwrap();
    };
    let instance = |text: &mut String, k: usize, clock: &str, data: &str| {
        let pins = BTreeMap::from([(ff.clock.clone(), clock.to_string()), (ff.data.clone(), data.to_string()), (ff.output.clone(), format!("q{}", k))]);
        instance(text, cell, vdd, k, &pins);
    };
    // `before` holds analyses and measures that run ahead of the transient
    let finish = |text: &mut String, before: &str, measures: &str, stop: f64| {
        let mut saves = Vec::new();
        for line in before.lines().chain(measures.lines()) {
            for word in line.split_whitespace() {
                if word.starts_with("v(") || word.starts_with("i(") {
                    saves.push(word.to_string());
                }
            }
        }
        saves.sort();
        saves.dedup();
        writeln!(text, ".control").unwrap();
        writeln!(text, "set num_threads=1").unwrap();
        writeln!(text, "save {}", saves.join(" ")).unwrap();
        text.push_str(before);
        writeln!(text, "tran 2p {}n 0 2p", stop).unwrap();
        text.push_str(measures);
        writeln!(text, ".endc").unwrap();
        writeln!(text, ".end").unwrap();
    };
    let edges: Vec<bool> = if ff.both_edges { vec![true, false] } else { vec![true] };
    let data_ramp = ramp_ns(s.slews[0], s);
    let mut decks = Vec::new();
    for &clock_rises in &edges {
        for q_rises in [true, false] {
            let part = format!("{}{}", if clock_rises { "r" } else { "f" }, if q_rises { "r" } else { "f" });
            let mut text = String::new();
            let mut measures = String::new();
            let mut expected = Vec::new();
            let mut meaning = BTreeMap::new();
            header(&mut text, &part);
            let mut k = 0;
            for (i, &slew) in s.slews.iter().enumerate() {
                for (j, &load) in s.loads.iter().enumerate() {
                    let ramp = ramp_ns(slew, s);
                    // the clock starts at the measured edge's far level, so that its first edge, the other kind,
                    // sets Q from the first D
                    let (c0, c1) = if clock_rises { (0.0, vdd) } else { (vdd, 0.0) };
                    let (d0, d1) = if q_rises { (0.0, vdd) } else { (vdd, 0.0) };
                    instance(&mut text, k, &format!("ck{}", k), &format!("d{}", k));
                    writeln!(
                        text,
                        "vc{} ck{} 0 pwl(0 {} {}n {} {}n {} {}n {} {}n {})",
                        k, k, c1, t.first, c1, t.first + ramp, c0, t.edge, c0, t.edge + ramp, c1
                    )
                    .unwrap();
                    writeln!(text, "vd{} d{} 0 pwl(0 {} {}n {} {}n {})", k, k, d0, t.data, d0, t.data + data_ramp, d1).unwrap();
                    writeln!(text, "cl{} q{} 0 {}p", k, k, load).unwrap();
                    let (cks, qs) = (if clock_rises { "rise" } else { "fall" }, if q_rises { "rise" } else { "fall" });
                    let key = format!("{}_{}_{}", part, i, j);
                    let td = t.edge - 0.5;
                    writeln!(measures, "meas tran d_{} trig v(ck{}) val={} {}=1 td={}n targ v(q{}) val={} {}=1 td={}n", key, k, mid, cks, td, k, mid, qs, td).unwrap();
                    let (from, to) = if q_rises { (lo, hi) } else { (hi, lo) };
                    writeln!(measures, "meas tran t_{} trig v(q{}) val={} {}=1 td={}n targ v(q{}) val={} {}=1 td={}n", key, k, from, qs, td, k, to, qs, td).unwrap();
                    writeln!(measures, "meas tran q_{} integ i(vs{}) from={}n to={}n", key, k, td, t.stop).unwrap();
                    let what = format!("CLK {} to Q {}, slew {} ns, load {} pF", cks, qs, slew, load);
                    for (prefix, name) in [("d", "delay"), ("t", "slew"), ("q", "supply charge")] {
                        meaning.insert(format!("{}_{}", prefix, key), format!("{} of {}", name, what));
                        expected.push(format!("{}_{}", prefix, key));
                    }
                    k += 1;
                }
            }
            finish(&mut text, "", &measures, t.stop);
            decks.push((part, Deck { text, expected, meaning, may_fail: Vec::new() }));
        }
    }

    // pin capacitance and leakage
    let mut text = String::new();
    let mut measures = String::new();
    let mut expected = Vec::new();
    let mut meaning = BTreeMap::new();
    header(&mut text, "capacitance and leakage");
    let ramp = ramp_ns(s.capacitance_slew, s);
    // each input with the other one low and high: D sees the latch that is open, which the clock chooses
    let copies = [(0, &ff.clock, "lo"), (1, &ff.data, "lo"), (6, &ff.clock, "hi"), (7, &ff.data, "hi")];
    for (k, pin, other) in copies {
        let level = if other == "hi" { "vdd_d".to_string() } else { "0".to_string() };
        let (clock, data) = if pin == &ff.clock { (format!("in{}", k), level) } else { (level, format!("in{}", k)) };
        instance(&mut text, k, &clock, &data);
        writeln!(text, "vi{} in{} 0 pwl(0 0 {}n 0 {}n {} {}n {} {}n 0)", k, k, t.first, t.first + ramp, vdd, t.second, vdd, t.second + ramp).unwrap();
        for (edge, start, end) in [("r", t.first, t.second - 0.5), ("f", t.second, t.edge)] {
            let key = format!("qc_{}_{}_{}", pin, other, edge);
            writeln!(measures, "meas tran {} integ i(vi{}) from={}n to={}n", key, k, start - 0.5, end).unwrap();
            let state = if other == "hi" { "high" } else { "low" };
            meaning.insert(key.clone(), format!("input charge of {} {} with the other input {}", pin, if edge == "r" { "rising" } else { "falling" }, state));
            expected.push(key);
        }
    }
    // Leakage at the operating point, where every node has settled: the stack nodes between a clocked and a
    // data device would still drift by leakage nanoseconds after a transient edge. A flop has no unique
    // operating point, so the clock moves through a fine DC sweep, each point starting from the last: the latch
    // that is open at the start follows D, holds it as the clock passes, and Q ends at D's level.
    let mut dc = String::new();
    for clock_ends_high in [true, false] {
        let (from, to, step) = if clock_ends_high { (0.0, vdd, 0.01) } else { (vdd, 0.0, -0.01) };
        writeln!(dc, "dc vckdc {} {} {}", from, to, step).unwrap();
        for (v, c) in [false, false, true, true].iter().enumerate() {
            if *c != clock_ends_high {
                continue;
            }
            let k = 2 + v;
            writeln!(dc, "meas dc lk_{} find i(vs{}) at={}", v, k, to).unwrap();
            writeln!(dc, "meas dc lv_{} find v(q{}) at={}", v, k, to).unwrap();
        }
    }
    for (v, (c, d)) in [(false, false), (false, true), (true, false), (true, true)].iter().enumerate() {
        let k = 2 + v;
        instance(&mut text, k, "ckdc", if *d { "vdd_d" } else { "0" });
        let state = format!("{}{}&{}{}", if *c { "" } else { "!" }, ff.clock, if *d { "" } else { "!" }, ff.data);
        meaning.insert(format!("lk_{}", v), format!("leakage at {}", state));
        meaning.insert(format!("lv_{}", v), format!("level of Q at {}", state));
        expected.push(format!("lk_{}", v));
        expected.push(format!("lv_{}", v));
    }
    writeln!(text, "vdd_d vdd_d 0 {}", vdd).unwrap();
    writeln!(text, "vckdc ckdc 0 0").unwrap();
    // the operating points come first, then the transient of the capacitance copies
    finish(&mut text, &dc, &measures, t.edge + 0.5);
    decks.push(("static".to_string(), Deck { text, expected, meaning, may_fail: Vec::new() }));
    Ok(decks)
}

/// The (rise, fall) pin capacitance of the state whose mean is the greatest, which a driver must be sized for;
/// of equal means, the first.
pub fn greatest_capacitance(states: &[(f64, f64)]) -> (f64, f64) {
    let mut best = states[0];
    for &state in &states[1..] {
        if state.0 + state.1 > best.0 + best.1 {
            best = state;
        }
    }
    best
}

/// Tables of a flip-flop from its decks' figures, merged into one map.
pub fn collect_flop(cell: &CellSpec, corner: &Corner, s: &Settings, figures: &BTreeMap<String, f64>) -> Result<Characterised, CharError> {
    let ff = cell.flip_flop.as_ref().ok_or_else(|| CharError(format!("{}: no flip-flop in the functions file", cell.name)))?;
    let name = format!("{} at {}", cell.name, corner.name);
    let get = |key: &str| figures.get(key).copied().ok_or_else(|| CharError(format!("{}: measurement {} is missing", name, key)));
    let vdd = corner.vdd;
    let t = flop_times(s);

    let mut leakage = Vec::new();
    for (v, (c, d)) in [(false, false), (false, true), (true, false), (true, true)].iter().enumerate() {
        let current = get(&format!("lk_{}", v))?;
        let power_nw = -current * vdd * 1e9;
        let state = format!("{}{}&{}{}", if *c { "" } else { "!" }, ff.clock, if *d { "" } else { "!" }, ff.data);
        if power_nw < 0.0 {
            return fail(format!("{}: the supply takes in {:.3e} A at state {}, which is no leakage", name, current, state));
        }
        // after the quasi-static clock edge Q holds D
        let level = get(&format!("lv_{}", v))?;
        let wanted = if *d { vdd } else { 0.0 };
        if (level - wanted).abs() > 0.1 * vdd {
            return fail(format!("{}: Q is {:.3} V at the operating point of state {}, not D's level", name, level, state));
        }
        leakage.push((state, power_nw));
    }
    let mean_leak_w = leakage.iter().map(|l| l.1).sum::<f64>() / leakage.len() as f64 * 1e-9;

    let mut capacitance = BTreeMap::new();
    for pin in [&ff.clock, &ff.data] {
        let mut states = Vec::new();
        for other in ["lo", "hi"] {
            let rise = -get(&format!("qc_{}_{}_r", pin, other))? / vdd * 1e12;
            let fall = get(&format!("qc_{}_{}_f", pin, other))? / vdd * 1e12;
            if rise <= 0.0 || fall <= 0.0 {
                return fail(format!("{}: pin {} gives a capacitance of {:.4} pF rising and {:.4} pF falling", name, pin, rise, fall));
            }
            states.push((rise, fall));
        }
        capacitance.insert(pin.clone(), greatest_capacitance(&states));
    }

    let edges: Vec<bool> = if ff.both_edges { vec![true, false] } else { vec![true] };
    let mut arcs = Vec::new();
    for clock_rises in edges {
        let empty = || Table { values: vec![vec![0.0; s.loads.len()]; s.slews.len()] };
        let (mut cr, mut cf, mut rt, mut ft, mut re, mut fe) = (empty(), empty(), empty(), empty(), empty(), empty());
        for q_rises in [true, false] {
            let part = format!("{}{}", if clock_rises { "r" } else { "f" }, if q_rises { "r" } else { "f" });
            for i in 0..s.slews.len() {
                for (j, &load) in s.loads.iter().enumerate() {
                    let key = format!("{}_{}_{}", part, i, j);
                    let delay = get(&format!("d_{}", key))? * 1e9;
                    let slew_out = get(&format!("t_{}", key))? * 1e9;
                    if slew_out <= 0.0 || delay <= 0.0 {
                        return fail(format!("{}: CLK to Q at slew {} ns and load {} pF gives delay {} ns and slew {} ns", name, s.slews[i], load, delay, slew_out));
                    }
                    let q = get(&format!("q_{}", key))?;
                    let window = (t.stop - t.edge + 0.5) * 1e-9;
                    let mut energy = -q * vdd - mean_leak_w * window;
                    if q_rises {
                        energy -= load * 1e-12 * vdd * vdd;
                    }
                    let (d, tr, e) = if q_rises { (&mut cr, &mut rt, &mut re) } else { (&mut cf, &mut ft, &mut fe) };
                    d.values[i][j] = delay;
                    tr.values[i][j] = slew_out;
                    e.values[i][j] = energy * 1e12;
                }
            }
        }
        arcs.push(ArcTables {
            output: ff.output.clone(),
            related: ff.clock.clone(),
            positive: true,
            enable_sense: None,
            effect: if clock_rises { Effect::RisingEdge } else { Effect::FallingEdge },
            cell_rise: cr,
            cell_fall: cf,
            rise_transition: rt,
            fall_transition: ft,
            rise_energy: re,
            fall_energy: fe,
        });
    }
    Ok(Characterised { cell: cell.name.clone(), corner: corner.name.clone(), capacitance, leakage, arcs, output_capacitance: BTreeMap::new(), constraints: Vec::new() })
}
