// Combinational cells: delay, slew and energy tables of every arc.

use std::collections::BTreeMap;
use std::path::Path;

use super::deck::{self, alter_load, alter_pwl, copy, header, level, source, Deck, Script};
use super::figures::{check_settled, largest_leak_current, ArcTables, Characterised, Table};
use super::spec::{arcs, fail, ramp_ns, settle_ns, ArcSpec, CellSpec, CharError, Corner, Effect, Settings};
use super::statics;
use crate::boolean;

/// Times of one table point, ns: the related input rises at `rise` and falls at `fall`, and each edge's energy
/// window ends once the output has had its settling time.
pub struct PointTimes {
    pub rise: f64,
    pub rise_end: f64,
    pub fall: f64,
    pub stop: f64,
}

pub fn point_times(s: &Settings, slew: f64, load: f64) -> PointTimes {
    let wait = ramp_ns(slew, s) + settle_ns(s, load);
    let rise = s.lead;
    let fall = rise + wait + 0.5;
    PointTimes { rise, rise_end: rise + wait, fall, stop: fall + wait }
}

/// The name of an arc's run: its related pin and output, and the side state where there is one.
pub fn arc_part(arc: &ArcSpec) -> String {
    let side: String = arc.side.iter().map(|(p, v)| format!("_{}{}", p, *v as u8)).collect();
    format!("{}_{}{}", arc.related, arc.output, side)
}

/// The decks of a combinational cell at one corner, each with its part: one a timing arc, running the 7 by 7
/// points in turn with both edges of the related input, then leakage and pin capacitance.
pub fn build_decks(cell: &CellSpec, corner: &Corner, s: &Settings, netlist: &Path, models: &Path) -> Result<Vec<(String, Deck)>, CharError> {
    let vdd = corner.vdd;
    let mid = vdd * s.delay_pct / 100.0;
    let lo = vdd * s.slew_lower_pct / 100.0;
    let hi = vdd * s.slew_upper_pct / 100.0;
    let mut decks = Vec::new();
    for (a, arc) in arcs(cell)?.iter().enumerate() {
        let mut drive = BTreeMap::new();
        for (pin, high) in &arc.side {
            drive.insert(pin.clone(), level(*high, vdd));
        }
        let loads: BTreeMap<String, f64> = cell.outputs.iter().map(|(o, _, _)| (o.clone(), s.loads[0])).collect();
        let mut circuit = header(&format!("{} arc {} to {}", cell.name, arc.related, arc.output), corner, s, netlist, models);
        circuit.push_str(&copy(cell, vdd, &drive, &loads));
        let mut script = Script::default();
        let out = format!("v({})", deck::output_node(&arc.output));
        let input = format!("v({})", deck::input_node(&arc.related));
        for (i, &slew) in s.slews.iter().enumerate() {
            for (j, &load) in s.loads.iter().enumerate() {
                let ramp = ramp_ns(slew, s);
                let t = point_times(s, slew, load);
                let wave = [(0.0, 0.0), (t.rise, 0.0), (t.rise + ramp, vdd), (t.fall, vdd), (t.fall + ramp, 0.0)];
                script.push(&alter_pwl(&source(&arc.related), &wave));
                script.push(&alter_load(&deck::load(&arc.output), load));
                script.push(&deck::transient(t.stop));
                for (edge, start, end) in [("r", t.rise, t.rise_end), ("f", t.fall, t.stop)] {
                    let input_rise = edge == "r";
                    let output_rise = input_rise == arc.positive;
                    let (ins, outs) = (if input_rise { "rise" } else { "fall" }, if output_rise { "rise" } else { "fall" });
                    let tag = format!("{}_{}_{}_{}", a, i, j, edge);
                    let td = (start - 0.5) * 1e-9;
                    let what = format!("{} to {} with {} {}, slew {} ns, load {} pF", arc.related, arc.output, arc.related, if input_rise { "rising" } else { "falling" }, slew, load);
                    script.measure(&format!("d_{}", tag), &format!("trig {input} val={mid} {ins}=1 td={td:e} targ {out} val={mid} {outs}=1 td={td:e}"), format!("delay of {}", what));
                    let (from, to) = if output_rise { (lo, hi) } else { (hi, lo) };
                    script.measure(&format!("t_{}", tag), &format!("trig {out} val={from} {outs}=1 td={td:e} targ {out} val={to} {outs}=1 td={td:e}"), format!("slew of {}", what));
                    script.measure(&format!("q_{}", tag), &format!("integ i(vs) from={td:e} to={:e}", end * 1e-9), format!("supply charge of {}", what));
                    script.measure(&format!("sv_{}", tag), &format!("find {out} at={:e}", end * 1e-9), format!("output level at the end of {}", what));
                    script.measure(&format!("si_{}", tag), &deck::supply_tail(end), format!("supply charge in the tail at the end of {}", what));
                }
                script.end_point();
            }
        }
        decks.push((arc_part(arc), script.deck(circuit)));
    }
    decks.push(("static".to_string(), statics::leakage_deck(cell, corner, s, netlist, models)));
    decks.extend(statics::capacitance_decks(cell, corner, s, netlist, models));
    Ok(decks)
}

/// Turns a cell's figures into tables, checking its function at every static state and the settling of every
/// point on the way.
pub fn collect(cell: &CellSpec, corner: &Corner, s: &Settings, figures: &BTreeMap<String, f64>) -> Result<Characterised, CharError> {
    let name = format!("{} at {}", cell.name, corner.name);
    let get = |key: &str| figures.get(key).copied().ok_or_else(|| CharError(format!("{}: measurement {} is missing", name, key)));
    let vdd = corner.vdd;
    let arcs = arcs(cell)?;
    let leakage = statics::read_leakage(cell, corner, figures)?;
    let mean_leak_w = leakage.iter().map(|l| l.1).sum::<f64>() / leakage.len().max(1) as f64 * 1e-9;
    let leak_current = largest_leak_current(&leakage, vdd);
    let capacitance = statics::read_capacitance(cell, corner, figures)?;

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
                        let t = point_times(s, s.slews[i], load);
                        let window = if edge == "r" { t.rise_end - t.rise + 0.5 } else { t.stop - t.fall + 0.5 } * 1e-9;
                        let input_rise = edge == "r";
                        let output_rise = input_rise == positive;
                        let settled = check_settled(arc_get(format!("sv_{}", tag))?, output_rise, deck::tail_current(arc_get(format!("si_{}", tag))?), leak_current, vdd, s);
                        if let Err(e) = settled {
                            return fail(format!(
                                "{}: {} to {} with {} {} at slew {} ns and load {} pF has not settled at the end of its window: {}",
                                name,
                                related,
                                output,
                                related,
                                if input_rise { "rising" } else { "falling" },
                                s.slews[i],
                                load,
                                e
                            ));
                        }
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
    Ok(Characterised { cell: cell.name.clone(), corner: corner.name.clone(), capacitance, leakage, arcs: out_arcs, output_capacitance: BTreeMap::new(), constraints: Vec::new(), pin_power: Vec::new() })
}

