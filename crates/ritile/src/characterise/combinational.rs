// Combinational cells: delay, slew and energy tables of every arc, pin capacitance and leakage.

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use super::deck::{capacitance_copies, instance, static_copies, tied, Deck, DeckParts};
use super::figures::{ArcTables, Characterised, Table};
use super::spec::{arcs, condition, fail, ramp_ns, CellSpec, CharError, Corner, Effect, Settings};
use crate::boolean;


/// The deck of one cell at one corner.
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



/// Turns one run's figures into tables, checking the cell's function at every static state on the way.
pub fn collect(cell: &CellSpec, corner: &Corner, s: &Settings, figures: &BTreeMap<String, f64>) -> Result<Characterised, CharError> {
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

