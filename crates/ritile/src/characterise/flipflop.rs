// Flip-flops: clock-to-Q tables of each clock edge, pin capacitance and leakage.

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use super::deck::{instance, Deck};
use super::figures::{greatest_capacitance, ArcTables, Characterised, Table};
use super::spec::{fail, ramp_ns, CellSpec, CharError, Corner, Effect, Settings};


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
pub fn build_decks(cell: &CellSpec, corner: &Corner, s: &Settings, netlist: &Path, models: &Path) -> Result<Vec<(String, Deck)>, CharError> {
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



/// Tables of a flip-flop from its decks' figures, merged into one map.
pub fn collect(cell: &CellSpec, corner: &Corner, s: &Settings, figures: &BTreeMap<String, f64>) -> Result<Characterised, CharError> {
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
