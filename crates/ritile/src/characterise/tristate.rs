// Cells with three-state outputs: enable, release and combinational edges, and the output's capacitance
// with its driver off.

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use super::deck::{self, alter_load, alter_pwl, copy, header, level, source, Deck, Script};
use super::figures::{check_settled, largest_leak_current, ArcTables, Characterised, Table};
use super::spec::{fail, ramp_ns, settle_ns, transitions, CellSpec, CharError, Corner, Effect, Settings, Transition};
use super::statics;
use crate::boolean;

fn edge_tag(t: &Transition) -> String {
    let side: String = t.side.iter().map(|(p, v)| format!("{}{}", p, *v as u8)).collect();
    format!("{}_{}_{}{}", t.output, t.related, side, if t.input_rises { "r" } else { "f" })
}

/// A run of driven edges: its part, and which edges it takes.
type Family = (&'static str, fn(&Transition) -> bool);

/// The end of a single edge's energy window, ns: the edge starts at the lead time.
fn window_end(s: &Settings, slew: f64, load: f64) -> f64 {
    s.lead + ramp_ns(slew, s) + settle_ns(s, load)
}

/// The decks of a cell with three-state outputs. Every input edge that drives, floats or flips an output runs at
/// every grid point, one edge a transient. An enabled output starts at the other rail, so the enables of each
/// level share a deck of their own. A released output is held at mid supply by a source whose current, once the
/// driver turns off, falls to half its value, which marks the release delay, so that it does not hang on the
/// load; the same deck ramps the floating output for its capacitance.
pub fn build_decks(cell: &CellSpec, corner: &Corner, s: &Settings, netlist: &Path, models: &Path) -> Result<Vec<(String, Deck)>, CharError> {
    let vdd = corner.vdd;
    let mid = vdd * s.delay_pct / 100.0;
    let lo = vdd * s.slew_lower_pct / 100.0;
    let hi = vdd * s.slew_upper_pct / 100.0;
    let all = transitions(cell)?;
    let mut decks = Vec::new();

    // driven edges: enables of each level, and edges between driven levels
    let families: [Family; 3] = [
        ("enable_rise", |t| t.effect == Effect::Enable && t.level),
        ("enable_fall", |t| t.effect == Effect::Enable && !t.level),
        ("switch", |t| t.effect == Effect::Combinational),
    ];
    for (part, member) in &families {
        let members: Vec<&Transition> = all.iter().filter(|t| member(t)).collect();
        if members.is_empty() {
            continue;
        }
        let loads: BTreeMap<String, f64> = cell.outputs.iter().map(|(o, _, _)| (o.clone(), s.loads[0])).collect();
        let mut circuit = header(&format!("{} {}", cell.name, part.replace('_', " ")), corner, s, netlist, models);
        circuit.push_str(&copy(cell, vdd, &BTreeMap::new(), &loads));
        if part.starts_with("enable") {
            let start = if *part == "enable_rise" { 0.0 } else { vdd };
            for (o, _, _) in &cell.outputs {
                writeln!(circuit, ".ic v({}) = {}", deck::output_node(o), start).unwrap();
            }
        }
        let mut script = Script::default();
        for t in members {
            let tag = edge_tag(t);
            let ins = if t.input_rises { "rise" } else { "fall" };
            let outs = if t.level { "rise" } else { "fall" };
            let what = format!("{} to {} with {} {}", t.related, t.output, t.related, if t.input_rises { "rising" } else { "falling" });
            let out = format!("v({})", deck::output_node(&t.output));
            let input = format!("v({})", deck::input_node(&t.related));
            for (pin, high) in &t.side {
                script.push(&alter_pwl(&source(pin), &level(*high, vdd)));
            }
            for (i, &slew) in s.slews.iter().enumerate() {
                for (j, &load) in s.loads.iter().enumerate() {
                    let key = format!("{}_{}_{}", tag, i, j);
                    let end = window_end(s, slew, load);
                    script.push(&alter_pwl(&source(&t.related), &deck::edge(s.lead, ramp_ns(slew, s), t.input_rises, vdd)));
                    script.push(&alter_load(&deck::load(&t.output), load));
                    script.push(&deck::transient(end));
                    let td = (s.lead - 0.5) * 1e-9;
                    let point = format!("{}, slew {} ns, load {} pF", what, slew, load);
                    script.measure(&format!("d_{}", key), &format!("trig {input} val={mid} {ins}=1 td={td:e} targ {out} val={mid} {outs}=1 td={td:e}"), format!("delay of {}", point));
                    let (from, to) = if t.level { (lo, hi) } else { (hi, lo) };
                    script.measure(&format!("t_{}", key), &format!("trig {out} val={from} {outs}=1 td={td:e} targ {out} val={to} {outs}=1 td={td:e}"), format!("slew of {}", point));
                    script.measure(&format!("q_{}", key), &format!("integ i(vs) from={td:e} to={:e}", end * 1e-9), format!("supply charge of {}", point));
                    script.measure(&format!("sv_{}", key), &format!("find {out} at={:e}", end * 1e-9), format!("output level at the end of {}", point));
                    script.measure(&format!("si_{}", key), &deck::supply_tail(end), format!("supply charge in the tail at the end of {}", point));
                    script.end_point();
                }
            }
        }
        decks.push((part.to_string(), script.deck(circuit)));
    }

    // released edges, then the floating output's capacitance
    let mut circuit = header(&format!("{} release and output capacitance", cell.name), corner, s, netlist, models);
    circuit.push_str(&copy(cell, vdd, &BTreeMap::new(), &BTreeMap::new()));
    for (o, _, _) in &cell.outputs {
        writeln!(circuit, "vo_{o} {} 0 pwl(0 {mid} 1 {mid})", deck::output_node(o)).unwrap();
    }
    let mut script = Script::default();
    for t in all.iter().filter(|t| t.effect == Effect::Disable) {
        let tag = edge_tag(t);
        let ins = if t.input_rises { "rise" } else { "fall" };
        let what = format!("{} to {} with {} {}", t.related, t.output, t.related, if t.input_rises { "rising" } else { "falling" });
        for (pin, high) in &t.side {
            script.push(&alter_pwl(&source(pin), &level(*high, vdd)));
        }
        script.push(&alter_pwl(&format!("vo_{}", t.output), &[(0.0, mid)]));
        for (i, &slew) in s.slews.iter().enumerate() {
            let key = format!("{}_{}_0", tag, i);
            let end = window_end(s, slew, 0.0);
            script.push(&alter_pwl(&source(&t.related), &deck::edge(s.lead, ramp_ns(slew, s), t.input_rises, vdd)));
            script.push(&deck::transient(end));
            let vo = format!("i(vo_{})", t.output);
            script.push(&format!("meas tran i0_{key} find {vo} at={:e}
let ih_{key} = i0_{key} / 2
", (s.lead - 0.1) * 1e-9));
            script.measure(
                &format!("z_{}", key),
                &format!("trig v({}) val={mid} {ins}=1 targ {vo} val=$&ih_{key} cross=1 td={:e}", deck::input_node(&t.related), s.lead * 1e-9),
                format!("release delay of {}, slew {} ns", what, slew),
            );
            script.end_point();
        }
    }
    for (o, _, _) in &cell.outputs {
        let Some((floats, _)) = cell.three_state.get(o) else { continue };
        let state = boolean::assignments(&cell.inputs)
            .into_iter()
            .find(|st| floats.eval(st).unwrap_or(false))
            .ok_or_else(|| CharError(format!("{}: output {} never floats", cell.name, o)))?;
        for (pin, high) in &state {
            script.push(&alter_pwl(&source(pin), &level(*high, vdd)));
        }
        let ramp = ramp_ns(s.capacitance_slew, s);
        let end = window_end(s, s.capacitance_slew, 0.0);
        script.push(&alter_pwl(&format!("vo_{}", o), &deck::edge(s.lead, ramp, true, vdd)));
        script.push(&deck::transient(end));
        script.measure(&format!("qo_{}", o), &format!("integ i(vo_{}) from={:e} to={:e}", o, (s.lead - 0.5) * 1e-9, end * 1e-9), format!("charge into {} with its driver off", o));
        script.end_point();
    }
    decks.push(("release".to_string(), script.deck(circuit)));
    decks.push(("static".to_string(), statics::leakage_deck(cell, corner, s, netlist, models)));
    decks.extend(statics::capacitance_decks(cell, corner, s, netlist, models));
    Ok(decks)
}

/// Tables of a cell with three-state outputs: enable and combinational edges give delay, slew and energy
/// tables, disable edges give delays that do not hang on the load.
pub fn collect(cell: &CellSpec, corner: &Corner, s: &Settings, figures: &BTreeMap<String, f64>) -> Result<Characterised, CharError> {
    let name = format!("{} at {}", cell.name, corner.name);
    let get = |key: &str| figures.get(key).copied().ok_or_else(|| CharError(format!("{}: measurement {} is missing", name, key)));
    let vdd = corner.vdd;
    let leakage = statics::read_leakage(cell, corner, figures)?;
    let mean_leak_w = leakage.iter().map(|l| l.1).sum::<f64>() / leakage.len().max(1) as f64 * 1e-9;
    let leak_current = largest_leak_current(&leakage, vdd);
    let capacitance = statics::read_capacitance(cell, corner, figures)?;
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
                        let end = window_end(s, s.slews[i], load);
                        if let Err(e) = check_settled(get(&format!("sv_{}", key))?, t.level, deck::tail_current(get(&format!("si_{}", key))?), leak_current, vdd, s) {
                            return fail(format!("{}: {} from {} at slew {} ns and load {} pF has not settled at the end of its window: {}", name, output, related, s.slews[i], load, e));
                        }
                        let window = (end - s.lead + 0.5) * 1e-9;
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
    Ok(Characterised { cell: cell.name.clone(), corner: corner.name.clone(), capacitance, leakage, arcs, output_capacitance, constraints: Vec::new(), pin_power: Vec::new() })
}
