// Corners, settings and the cells' roles, as the characteriser reads them.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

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
    /// the start of a point's first edge, ns
    pub lead: f64,
    /// the wait after an edge's ramp for the output and supply to settle: settle + settle_per_pf x load, ns
    pub settle: f64,
    pub settle_per_pf: f64,
    /// how near its rail an output must be, and how far the supply current may lie above the cell's largest
    /// leakage current, once settled
    pub settle_pct: f64,
    pub settle_current_na: f64,
    /// the `.option` line of every deck, and gmin of the static runs
    pub options: String,
    pub leakage_gmin: f64,
    pub capacitance_slew: f64,
    pub sheet_slew: f64,
    pub sheet_load: f64,
}

pub fn read_settings(path: &Path) -> Result<Settings, CharError> {
    let doc = toml_file(path)?;
    let get = |table: &str, key: &str| number(doc.get(table).and_then(|t| t.get(key)), &format!("{}.{}", table, key), path);
    let positive = |table: &str, key: &str| -> Result<f64, CharError> {
        let value = get(table, key)?;
        if !(value.is_finite() && value > 0.0) {
            return fail(format!("{}: {}.{} must be positive, not {}", path.display(), table, key, value));
        }
        Ok(value)
    };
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
        lead: positive("transient", "lead_ns")?,
        settle: positive("transient", "settle_ns")?,
        settle_per_pf: positive("transient", "settle_ns_per_pf")?,
        settle_pct: positive("transient", "settle_pct")?,
        settle_current_na: positive("transient", "settle_current_na")?,
        options: doc
            .get("simulation")
            .and_then(|t| t.get("options"))
            .and_then(|v| v.as_str())
            .map(String::from)
            .ok_or_else(|| CharError(format!("{}: simulation.options is missing", path.display())))?,
        leakage_gmin: positive("simulation", "leakage_gmin")?,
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


pub(crate) fn ramp_ns(slew: f64, s: &Settings) -> f64 {
    slew / ((s.slew_upper_pct - s.slew_lower_pct) / 100.0)
}

/// The supply's mean current over the last 2 ns before a reading is what the settling check takes: at a single
/// time point it rings by a hundred nanoamperes from step to step once the circuit is quiet.
pub const TAIL_NS: f64 = 2.0;

/// The wait after an edge's ramp for an output with this load to settle, and the tail that the settling check
/// reads after it, ns.
pub fn settle_ns(s: &Settings, load: f64) -> f64 {
    s.settle + s.settle_per_pf * load + TAIL_NS
}

pub(crate) fn condition(state: &BTreeMap<String, bool>) -> String {
    state.iter().map(|(p, v)| if *v { p.clone() } else { format!("!{}", p) }).collect::<Vec<_>>().join("&")
}
