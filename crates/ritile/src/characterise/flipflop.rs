// Flip-flops: clock-to-Q tables of each clock edge, the clock's own energy, pin capacitance and leakage.

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use super::deck::{self, alter_load, alter_pwl, copy, header, level, source, Deck, Script};
use super::figures::{check_settled, largest_leak_current, ArcTables, Characterised, PinPower, Table};
use super::spec::{fail, ramp_ns, settle_ns, CellSpec, CharError, Corner, Effect, FlipFlop, Settings, TAIL_NS};
use super::statics;

/// Times of one clock-to-Q point, ns. The clock's first edge, of the other kind, stores D's first level, Q
/// settles, D moves to its new level and settles, with the settling check's tail after it, and the measured edge
/// then moves Q, which settles again by `end`.
#[derive(Clone, Copy, Debug)]
pub struct FlopTimes {
    pub first: f64,
    pub data: f64,
    pub edge: f64,
    pub end: f64,
}

pub fn flop_times(s: &Settings, slew: f64, load: f64) -> FlopTimes {
    let clock = ramp_ns(slew, s);
    let first = s.lead;
    let data = first + clock + settle_ns(s, load);
    let edge = data + ramp_ns(s.slews[0], s) + s.settle + TAIL_NS;
    FlopTimes { first, data, edge, end: edge + clock + settle_ns(s, load) }
}

fn flop(cell: &CellSpec) -> Result<&FlipFlop, CharError> {
    cell.flip_flop.as_ref().ok_or_else(|| CharError(format!("{}: no flip-flop in the functions file", cell.name)))
}

/// The part of a clock edge and a direction of Q, such as `rf` for Q falling at a rising edge.
pub fn part(clock_rises: bool, q_rises: bool) -> String {
    format!("{}{}", if clock_rises { "r" } else { "f" }, if q_rises { "r" } else { "f" })
}

fn edges(ff: &FlipFlop) -> Vec<bool> {
    if ff.both_edges {
        vec![true, false]
    } else {
        vec![true]
    }
}

/// The decks of a flip-flop at one corner: one for each clock edge and direction of Q over the grid, one for the
/// clock's energy with Q held, one for leakage and one for pin capacitance.
pub fn build_decks(cell: &CellSpec, corner: &Corner, s: &Settings, netlist: &Path, models: &Path) -> Result<Vec<(String, Deck)>, CharError> {
    let ff = flop(cell)?;
    let vdd = corner.vdd;
    let mid = vdd * s.delay_pct / 100.0;
    let lo = vdd * s.slew_lower_pct / 100.0;
    let hi = vdd * s.slew_upper_pct / 100.0;
    let clock_node = format!("v({})", deck::input_node(&ff.clock));
    let q = format!("v({})", deck::output_node(&ff.output));
    let loads = BTreeMap::from([(ff.output.clone(), s.sheet_load)]);
    let mut decks = Vec::new();

    for clock_rises in edges(ff) {
        for q_rises in [true, false] {
            let part = part(clock_rises, q_rises);
            let mut circuit = header(&format!("{} clock to Q, part {}", cell.name, part), corner, s, netlist, models);
            circuit.push_str(&copy(cell, vdd, &BTreeMap::new(), &loads));
            let mut script = Script::default();
            let (cks, qs) = (if clock_rises { "rise" } else { "fall" }, if q_rises { "rise" } else { "fall" });
            for (i, &slew) in s.slews.iter().enumerate() {
                for (j, &load) in s.loads.iter().enumerate() {
                    let ramp = ramp_ns(slew, s);
                    let t = flop_times(s, slew, load);
                    // the clock starts at the measured edge's far level, so that its first edge, the other kind,
                    // stores D's first level
                    let (c0, c1) = if clock_rises { (0.0, vdd) } else { (vdd, 0.0) };
                    let clock = [(0.0, c1), (t.first, c1), (t.first + ramp, c0), (t.edge, c0), (t.edge + ramp, c1)];
                    let data = deck::edge(t.data, ramp_ns(s.slews[0], s), q_rises, vdd);
                    script.push(&alter_pwl(&source(&ff.clock), &clock));
                    script.push(&alter_pwl(&source(&ff.data), &data));
                    script.push(&alter_load(&deck::load(&ff.output), load));
                    script.push(&deck::transient(t.end));
                    let key = format!("{}_{}_{}", part, i, j);
                    let what = format!("CLK {} to Q {}, slew {} ns, load {} pF", cks, qs, slew, load);
                    let td = (t.edge - 0.01) * 1e-9;
                    let end = t.end * 1e-9;
                    script.measure(&format!("d_{}", key), &format!("trig {clock_node} val={mid} {cks}=1 td={td:e} targ {q} val={mid} {qs}=1 td={td:e}"), format!("delay of {}", what));
                    let (from, to) = if q_rises { (lo, hi) } else { (hi, lo) };
                    script.measure(&format!("t_{}", key), &format!("trig {q} val={from} {qs}=1 td={td:e} targ {q} val={to} {qs}=1 td={td:e}"), format!("slew of {}", what));
                    script.measure(&format!("q_{}", key), &format!("integ i(vs) from={:e} to={end:e}", (t.edge - 0.5) * 1e-9), format!("supply charge of {}", what));
                    script.measure(&format!("sb_{}", key), &format!("find {q} at={td:e}"), format!("level of Q before the measured edge of {}", what));
                    script.measure(&format!("ib_{}", key), &deck::supply_tail(t.edge - 0.01), format!("supply charge in the tail before the measured edge of {}", what));
                    script.measure(&format!("sv_{}", key), &format!("find {q} at={end:e}"), format!("level of Q at the end of {}", what));
                    script.measure(&format!("si_{}", key), &deck::supply_tail(t.end), format!("supply charge in the tail at the end of {}", what));
                    script.end_point();
                }
            }
            decks.push((part, script.deck(circuit)));
        }
    }
    decks.push(("clock".to_string(), clock_deck(cell, ff, corner, s, netlist, models)));
    decks.push(("static".to_string(), leakage_deck(cell, ff, corner, s, netlist, models)));
    decks.extend(statics::capacitance_decks(cell, corner, s, netlist, models));
    Ok(decks)
}

/// Times of a clock-energy point, ns: a first pulse stores D, and the second pulse's edges are measured.
#[derive(Clone, Copy, Debug)]
pub struct ClockTimes {
    pub rise: f64,
    pub rise_end: f64,
    pub fall: f64,
    pub end: f64,
}

pub fn clock_times(s: &Settings, slew: f64) -> ClockTimes {
    let step = ramp_ns(slew, s) + settle_ns(s, s.sheet_load);
    let rise = s.lead + 2.0 * step + 1.0;
    ClockTimes { rise, rise_end: rise + step, fall: rise + step + 0.5, end: rise + 2.0 * step + 0.5 }
}

/// The clock's energy with Q held: D stays at one level while the clock pulses twice, and the second pulse's
/// edges, which move no output, are measured at every slew of the grid.
fn clock_deck(cell: &CellSpec, ff: &FlipFlop, corner: &Corner, s: &Settings, netlist: &Path, models: &Path) -> Deck {
    let vdd = corner.vdd;
    let mut circuit = header(&format!("{} clock energy with Q held", cell.name), corner, s, netlist, models);
    circuit.push_str(&copy(cell, vdd, &BTreeMap::new(), &BTreeMap::from([(ff.output.clone(), s.sheet_load)])));
    let q = format!("v({})", deck::output_node(&ff.output));
    let mut script = Script::default();
    for d_high in [false, true] {
        script.push(&alter_pwl(&source(&ff.data), &level(d_high, vdd)));
        for (i, &slew) in s.slews.iter().enumerate() {
            let ramp = ramp_ns(slew, s);
            let t = clock_times(s, slew);
            let first_fall = s.lead + ramp + settle_ns(s, s.sheet_load);
            let clock = [
                (0.0, 0.0),
                (s.lead, 0.0),
                (s.lead + ramp, vdd),
                (first_fall, vdd),
                (first_fall + ramp, 0.0),
                (t.rise, 0.0),
                (t.rise + ramp, vdd),
                (t.fall, vdd),
                (t.fall + ramp, 0.0),
            ];
            script.push(&alter_pwl(&source(&ff.clock), &clock));
            script.push(&deck::transient(t.end));
            for (edge, start, end) in [("r", t.rise, t.rise_end), ("f", t.fall, t.end)] {
                let key = format!("{}_{}_{}", d_high as u8, i, edge);
                let what = format!("{} {} with {} {}, slew {} ns", ff.clock, if edge == "r" { "rising" } else { "falling" }, ff.data, if d_high { "high" } else { "low" }, slew);
                script.measure(&format!("pc_{}", key), &format!("integ i(vs) from={:e} to={:e}", (start - 0.5) * 1e-9, end * 1e-9), format!("supply charge of {}", what));
                script.measure(&format!("pv_{}", key), &format!("find {q} at={:e}", end * 1e-9), format!("level of Q at the end of {}", what));
                script.measure(&format!("pi_{}", key), &deck::supply_tail(end), format!("supply charge in the tail at the end of {}", what));
            }
            script.end_point();
        }
    }
    script.deck(circuit)
}

/// The four static states: (clock high, D high).
const STATES: [(bool, bool); 4] = [(false, false), (false, true), (true, false), (true, true)];

fn state_text(ff: &FlipFlop, clock: bool, data: bool) -> String {
    format!("{}{}&{}{}", if clock { "" } else { "!" }, ff.clock, if data { "" } else { "!" }, ff.data)
}

/// Leakage at the leakage gmin. A flop has no unique operating point, so for each state the clock moves through a
/// fine DC sweep, each point starting from the last: the latch that is open at the start follows D, holds it as
/// the clock passes, and Q ends at D's level, which the collection checks.
fn leakage_deck(cell: &CellSpec, ff: &FlipFlop, corner: &Corner, s: &Settings, netlist: &Path, models: &Path) -> Deck {
    let vdd = corner.vdd;
    let mut circuit = header(&format!("{} leakage", cell.name), corner, s, netlist, models);
    writeln!(circuit, ".option gmin={:e}", s.leakage_gmin).unwrap();
    circuit.push_str(&copy(cell, vdd, &BTreeMap::new(), &BTreeMap::new()));
    let mut script = Script::default();
    for (v, (clock, data)) in STATES.iter().enumerate() {
        let (from, to, step) = if *clock { (0.0, vdd, 0.01) } else { (vdd, 0.0, -0.01) };
        script.push(&alter_pwl(&source(&ff.data), &level(*data, vdd)));
        script.push(&format!("dc {} {} {} {}\n", source(&ff.clock), from, to, step));
        let at = state_text(ff, *clock, *data);
        writeln!(script.control, "meas dc lk_{} find i(vs) at={}", v, to).unwrap();
        script.expect(&format!("lk_{}", v), format!("leakage at {}", at));
        writeln!(script.control, "meas dc lv_{} find v({}) at={}", v, deck::output_node(&ff.output), to).unwrap();
        script.expect(&format!("lv_{}", v), format!("level of Q at {}", at));
        script.end_point();
    }
    script.deck(circuit)
}

/// Tables of a flip-flop from its decks' figures, merged into one map.
pub fn collect(cell: &CellSpec, corner: &Corner, s: &Settings, figures: &BTreeMap<String, f64>) -> Result<Characterised, CharError> {
    let ff = flop(cell)?;
    let name = format!("{} at {}", cell.name, corner.name);
    let get = |key: &str| figures.get(key).copied().ok_or_else(|| CharError(format!("{}: measurement {} is missing", name, key)));
    let vdd = corner.vdd;

    let mut leakage = Vec::new();
    for (v, (clock, data)) in STATES.iter().enumerate() {
        let current = get(&format!("lk_{}", v))?;
        let power_nw = -current * vdd * 1e9;
        let state = state_text(ff, *clock, *data);
        if power_nw < 0.0 {
            return fail(format!("{}: the supply takes in {:.3e} A at state {}, which is no leakage", name, current, state));
        }
        // after the quasi-static clock edge Q holds D
        let level = get(&format!("lv_{}", v))?;
        let wanted = if *data { vdd } else { 0.0 };
        if (level - wanted).abs() > 0.1 * vdd {
            return fail(format!("{}: Q is {:.3} V at the operating point of state {}, not D's level", name, level, state));
        }
        leakage.push((state, power_nw));
    }
    let mean_leak_w = leakage.iter().map(|l| l.1).sum::<f64>() / leakage.len() as f64 * 1e-9;
    let leak_current = largest_leak_current(&leakage, vdd);
    let capacitance = statics::read_capacitance(cell, corner, figures)?;

    let mut arcs = Vec::new();
    for clock_rises in edges(ff) {
        let empty = || Table { values: vec![vec![0.0; s.loads.len()]; s.slews.len()] };
        let (mut cr, mut cf, mut rt, mut ft, mut re, mut fe) = (empty(), empty(), empty(), empty(), empty(), empty());
        for q_rises in [true, false] {
            let part = part(clock_rises, q_rises);
            for (i, &slew) in s.slews.iter().enumerate() {
                for (j, &load) in s.loads.iter().enumerate() {
                    let key = format!("{}_{}_{}", part, i, j);
                    let at = format!(
                        "CLK {} to Q {} at slew {} ns and load {} pF",
                        if clock_rises { "rising" } else { "falling" },
                        if q_rises { "rising" } else { "falling" },
                        slew,
                        load
                    );
                    if let Err(e) = check_settled(get(&format!("sb_{}", key))?, !q_rises, deck::tail_current(get(&format!("ib_{}", key))?), leak_current, vdd, s) {
                        return fail(format!("{}: {}: Q has not settled before the measured edge: {}", name, at, e));
                    }
                    if let Err(e) = check_settled(get(&format!("sv_{}", key))?, q_rises, deck::tail_current(get(&format!("si_{}", key))?), leak_current, vdd, s) {
                        return fail(format!("{}: {}: Q has not settled at the end of the energy window: {}", name, at, e));
                    }
                    let delay = get(&format!("d_{}", key))? * 1e9;
                    let slew_out = get(&format!("t_{}", key))? * 1e9;
                    if slew_out <= 0.0 || delay <= 0.0 {
                        return fail(format!("{}: {} gives delay {} ns and slew {} ns", name, at, delay, slew_out));
                    }
                    let q = get(&format!("q_{}", key))?;
                    let t = flop_times(s, slew, load);
                    let window = (t.end - t.edge + 0.5) * 1e-9;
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

    // the clock's own energy, with Q held at D's level
    let mut pin_power = Vec::new();
    for d_high in [false, true] {
        let mut power = PinPower { pin: ff.clock.clone(), when: format!("{}{}", if d_high { "" } else { "!" }, ff.data), rise: Vec::new(), fall: Vec::new() };
        for (i, &slew) in s.slews.iter().enumerate() {
            let t = clock_times(s, slew);
            for (edge, start, end) in [("r", t.rise, t.rise_end), ("f", t.fall, t.end)] {
                let key = format!("{}_{}_{}", d_high as u8, i, edge);
                let at = format!("{} {} with {} {} at slew {} ns", ff.clock, if edge == "r" { "rising" } else { "falling" }, ff.data, if d_high { "high" } else { "low" }, slew);
                if let Err(e) = check_settled(get(&format!("pv_{}", key))?, d_high, deck::tail_current(get(&format!("pi_{}", key))?), leak_current, vdd, s) {
                    return fail(format!("{}: {}: Q or the supply has not settled with Q held: {}", name, at, e));
                }
                let energy = -get(&format!("pc_{}", key))? * vdd - mean_leak_w * (end - start + 0.5) * 1e-9;
                if edge == "r" {
                    power.rise.push(energy * 1e12);
                } else {
                    power.fall.push(energy * 1e12);
                }
            }
        }
        pin_power.push(power);
    }
    Ok(Characterised { cell: cell.name.clone(), corner: corner.name.clone(), capacitance, leakage, arcs, output_capacitance: BTreeMap::new(), constraints: Vec::new(), pin_power })
}
