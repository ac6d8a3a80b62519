// Cells with three-state outputs: enable, release and combinational edges, and the output's capacitance
// with its driver off.

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use super::deck::{capacitance_copies, instance, static_copies, tied, Deck, DeckParts};
use super::figures::{ArcTables, Characterised, Table};
use super::spec::{condition, fail, ramp_ns, transitions, CellSpec, CharError, Corner, Effect, Settings, Transition};
use crate::boolean;


fn edge_tag(t: &Transition) -> String {
    let side: String = t.side.iter().map(|(p, v)| format!("{}{}", p, *v as u8)).collect();
    format!("{}_{}_{}{}", t.output, t.related, side, if t.input_rises { "r" } else { "f" })
}

/// The deck of a cell with three-state outputs. Every input edge that drives, floats or flips an output is a
/// copy of its own at every grid point. An enabled output starts at the other rail; a disabled one is held
/// at mid supply by a source whose current, once the driver turns off, falls to half its value, which marks
/// the disable delay, so that it does not hang on the load.
pub fn build_deck(cell: &CellSpec, corner: &Corner, s: &Settings, netlist: &Path, models: &Path) -> Result<Deck, CharError> {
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
pub fn collect(cell: &CellSpec, corner: &Corner, s: &Settings, figures: &BTreeMap<String, f64>) -> Result<Characterised, CharError> {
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
