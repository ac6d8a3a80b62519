// Setup and hold of a flip-flop, found by bisection.
//
// Each grid point of D's and the clock's slews is one ngspice session with one copy of the cell, driven through
// ngspice's pipe: a reference trial with D far from the edge gives the clock-to-Q, steps that double away from a
// first guess find two offsets on either side of the boundary, and bisection narrows them to the resolution.
// Every trial is read from its own answer and written as a record of its own, and its verdict comes from Q's
// final level.

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use super::deck::{self, alter_load, alter_pwl, copy, failed_analysis, header, source};
use super::pool::{Driver, Session};
use super::spec::{check_index, fail, number, ramp_ns, settle_ns, toml_file, CellSpec, CharError, Corner, FlipFlop, Settings};

#[derive(Clone, Debug, PartialEq)]
pub struct ConstraintSettings {
    /// slews of D (the constrained pin) and of the clock, in ns
    pub d_slews: Vec<f64>,
    pub clock_slews: Vec<f64>,
    /// Q's load, pF
    pub load: f64,
    /// a capture passes while its clock-to-Q is at most this much longer than the reference's
    pub pushout_pct: f64,
    /// the first step away from the guess, ns; each further step is twice the last
    pub first_step: f64,
    /// the bisection stops once its bracket is no wider, ns
    pub resolution: f64,
    /// the span reaches this far beyond the two half ramps on each side of the edge, ns
    pub margin: f64,
    /// how long Q has to settle after the last event of a trial, ns
    pub tail: f64,
}

pub fn read_constraint_settings(path: &Path) -> Result<ConstraintSettings, CharError> {
    let doc = toml_file(path)?;
    let table = doc.get("constraint");
    let get = |key: &str| number(table.and_then(|t| t.get(key)), &format!("constraint.{}", key), path);
    let list = |key: &str| -> Result<Vec<f64>, CharError> {
        let values = table.and_then(|t| t.get(key)).and_then(|v| v.as_array()).ok_or_else(|| CharError(format!("{}: constraint.{} is missing", path.display(), key)))?;
        let out: Vec<f64> = values.iter().map(|v| number(Some(v), &format!("constraint.{}", key), path)).collect::<Result<_, _>>()?;
        check_index(&out).map_err(|e| CharError(format!("{}: constraint.{}: {}", path.display(), key, e)))?;
        Ok(out)
    };
    let settings = ConstraintSettings {
        d_slews: list("d_slew_ns")?,
        clock_slews: list("clock_slew_ns")?,
        load: get("load_pf")?,
        pushout_pct: get("pushout_pct")?,
        first_step: get("first_step_ps")? / 1000.0,
        resolution: get("resolution_ps")? / 1000.0,
        margin: get("margin_ns")?,
        tail: get("tail_ns")?,
    };
    for (name, value) in [("load_pf", settings.load), ("pushout_pct", settings.pushout_pct), ("first_step_ps", settings.first_step), ("resolution_ps", settings.resolution), ("margin_ns", settings.margin), ("tail_ns", settings.tail)] {
        if !(value.is_finite() && value > 0.0) {
            return fail(format!("{}: constraint.{} must be positive, not {}", path.display(), name, value));
        }
    }
    Ok(settings)
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Kind {
    Setup,
    Hold,
}

/// One search: a constraint of one clock edge for one direction of D.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Search {
    pub kind: Kind,
    pub clock_rises: bool,
    /// for setup, the direction of D's move before the edge; for hold, that of its move after the edge
    pub d_rises: bool,
}

impl Search {
    pub fn timing_type(&self) -> &'static str {
        match (self.kind, self.clock_rises) {
            (Kind::Setup, true) => "setup_rising",
            (Kind::Setup, false) => "setup_falling",
            (Kind::Hold, true) => "hold_rising",
            (Kind::Hold, false) => "hold_falling",
        }
    }

    /// a short name for folders and keys, such as setup_rising_r
    pub fn tag(&self) -> String {
        format!("{}_{}", self.timing_type(), if self.d_rises { "r" } else { "f" })
    }

    /// the direction in which Q moves at the measured edge
    pub fn q_rises(&self) -> bool {
        match self.kind {
            Kind::Setup => self.d_rises,
            Kind::Hold => !self.d_rises,
        }
    }
}

/// Every search of a flip-flop: setup and hold for D rising and falling, at each clock edge that it uses.
pub fn searches(ff: &FlipFlop) -> Vec<Search> {
    let edges: &[bool] = if ff.both_edges { &[true, false] } else { &[true] };
    let mut out = Vec::new();
    for kind in [Kind::Setup, Kind::Hold] {
        for &clock_rises in edges {
            for d_rises in [true, false] {
                out.push(Search { kind, clock_rises, d_rises });
            }
        }
    }
    out
}

/// The span of offsets within which a grid point's search looks, ns: D's and the clock's half ramps and the margin, on
/// each side of the edge.
pub fn span(cs: &ConstraintSettings, s: &Settings, d_slew: f64, clock_slew: f64) -> (f64, f64) {
    let half = cs.margin + ramp_ns(d_slew, s) / 2.0 + ramp_ns(clock_slew, s) / 2.0;
    (-half, half)
}


/// One trial: D at an offset from the clock (None for the reference), Q just before D first moves and at the
/// end, V, and the clock-to-Q towards the stored value, ns, or None where Q never crossed.
#[derive(Clone, Debug, PartialEq)]
pub struct Trial {
    pub number: usize,
    pub offset: Option<f64>,
    pub before: f64,
    pub level: f64,
    pub clock_to_q: Option<f64>,
}

/// A trial as one line of the run folder's trials.txt.
pub fn record(trial: &Trial) -> String {
    let offset = trial.offset.map(|o| format!("{:.6}", o)).unwrap_or_else(|| "reference".into());
    let cq = trial.clock_to_q.map(|c| format!("{:.6}", c)).unwrap_or_else(|| "none".into());
    format!("trial {} offset {} before {:.6} level {:.6} clock_to_q {}", trial.number, offset, trial.before, trial.level, cq)
}

/// Reads a line that `record` wrote; anything else fails.
pub fn parse_record(line: &str) -> Result<Trial, String> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let ["trial", number, "offset", offset, "before", before, "level", level, "clock_to_q", cq] = words.as_slice() else {
        return Err(format!("an unreadable trial record: {}", line));
    };
    let value = |w: &str| -> Result<f64, String> {
        let v: f64 = w.parse().map_err(|_| format!("\"{}\" in trial record \"{}\" is not a number", w, line))?;
        if v.is_finite() {
            Ok(v)
        } else {
            Err(format!("\"{}\" in trial record \"{}\" is not finite", w, line))
        }
    };
    Ok(Trial {
        number: number.parse().map_err(|_| format!("an unreadable trial number in \"{}\"", line))?,
        offset: if *offset == "reference" { None } else { Some(value(offset)?) },
        before: value(before)?,
        level: value(level)?,
        clock_to_q: if *cq == "none" { None } else { Some(value(cq)?) },
    })
}

/// The value of a measurement in one trial's answer: Some(value), None where ngspice reported that it failed,
/// and an error where the answer holds neither.
pub fn answer_value(lines: &[String], name: &str) -> Result<Option<f64>, String> {
    let mut found = None;
    let mut failed = false;
    for line in lines {
        if failed_analysis(line) {
            return Err(format!("ngspice did not converge: {}", line.trim()));
        }
        let trimmed = line.trim();
        if let Some((left, right)) = trimmed.split_once('=') {
            if left.trim().eq_ignore_ascii_case(name) {
                let word = right.split_whitespace().next().unwrap_or("");
                if word.eq_ignore_ascii_case("failed") {
                    failed = true;
                    continue;
                }
                let v: f64 = word.parse().map_err(|_| format!("measurement {} reads \"{}\", not a number", name, word))?;
                if !v.is_finite() || found.replace(v).is_some() {
                    return Err(format!("measurement {} is {} or appears twice", name, word));
                }
                continue;
            }
        }
        let lower = trimmed.to_ascii_lowercase();
        if (lower.starts_with("error: measure") || lower.ends_with("failed!")) && lower.split_whitespace().any(|w| w == name) {
            failed = true;
        }
    }
    match (found, failed) {
        (Some(v), false) => Ok(Some(v)),
        (None, true) => Ok(None),
        (Some(_), true) => Err(format!("measurement {} both failed and gave a value", name)),
        (None, false) => Err(format!("the answer holds no measurement {}", name)),
    }
}

/// The pass criterion: Q ends within 10% of the rail that the edge stores, and its clock-to-Q is at most the
/// push-out longer than the reference's.
pub fn passes(trial: &Trial, reference: f64, target: f64, vdd: f64, cs: &ConstraintSettings) -> bool {
    let stored = (trial.level - target).abs() <= 0.1 * vdd;
    let in_time = trial.clock_to_q.is_some_and(|c| c > 0.0 && c <= reference * (1.0 + cs.pushout_pct / 100.0));
    stored && in_time
}

/// Verdicts in order of offset must run from failing to passing.
pub fn check_monotonic(trials: &[(f64, bool)]) -> Result<(), String> {
    let mut sorted = trials.to_vec();
    sorted.sort_by(|a, b| a.0.total_cmp(&b.0));
    if let Some(k) = (1..sorted.len()).find(|&k| sorted[k - 1].1 && !sorted[k].1) {
        let list: Vec<String> = sorted.iter().map(|(o, p)| format!("{:.4} ns {}", o, if *p { "passes" } else { "fails" })).collect();
        return Err(format!(
            "pass and fail alternate along the offsets: {:.4} ns passes but {:.4} ns fails ({})",
            sorted[k - 1].0,
            sorted[k].0,
            list.join(", ")
        ));
    }
    Ok(())
}

/// The result of a search: the least passing offset, the greatest failing one, and every trial's offset and
/// verdict in the order run.
#[derive(Clone, Debug, PartialEq)]
pub struct Outcome {
    pub value: f64,
    pub low: f64,
    pub trials: Vec<(f64, bool)>,
}

/// Finds where captures start to pass, down to the resolution, in the span. The first trial is at the guess
/// (held inside the span); from there each trial steps away from it, the first step `first_step` and every
/// other twice the last, towards failures while the captures pass and towards passes while they fail, and
/// the span's end stands in for a step that would pass it. The span's other end is tried once too, and
/// bisection then narrows the two nearest offsets of opposite verdict. `verdict` runs one trial at an offset.
/// It fails where the span's end that the steps reach has the guess's verdict, where pass and fail alternate
/// along the offsets, and where the final bracket's ends are not one failure and one pass.
pub fn bisect<F: FnMut(f64) -> Result<bool, String>>(span: (f64, f64), guess: f64, first_step: f64, resolution: f64, mut verdict: F) -> Result<Outcome, String> {
    let usable = resolution > 0.0 && first_step > 0.0 && span.1 > span.0 && guess.is_finite();
    if !usable {
        return Err(format!("a search needs a span, a guess, a positive first step and resolution, not {:?}, {} ns, {} ns and {} ns", span, guess, first_step, resolution));
    }
    let start = guess.clamp(span.0, span.1);
    let first = verdict(start)?;
    let mut trials = vec![(start, first)];
    let (mut low, mut high) = if first { (f64::NEG_INFINITY, start) } else { (start, f64::INFINITY) };
    let mut step = first_step;
    while low == f64::NEG_INFINITY || high == f64::INFINITY {
        let offset = if first {
            if high <= span.0 {
                return Err(format!("the first bracket does not contain the boundary: the capture passes at its lower end, {:.4} ns", span.0));
            }
            (start - step).max(span.0)
        } else {
            if low >= span.1 {
                return Err(format!("the first bracket does not contain the boundary: the capture fails at its upper end, {:.4} ns", span.1));
            }
            (start + step).min(span.1)
        };
        let pass = verdict(offset)?;
        trials.push((offset, pass));
        if pass {
            high = high.min(offset);
        } else {
            low = low.max(offset);
        }
        step *= 2.0;
    }

    // the span's end on the side that the steps left alone must agree with the guess's side
    let far = if first { span.1 } else { span.0 };
    if !trials.iter().any(|t| t.0 == far) {
        trials.push((far, verdict(far)?));
    }
    check_monotonic(&trials)?;
    // a bracket of exactly the resolution, less the rounding of its halvings, is done
    while high - low > resolution * (1.0 + 1e-9) {
        let middle = (low + high) / 2.0;
        let pass = verdict(middle)?;
        trials.push((middle, pass));
        if pass {
            high = middle;
        } else {
            low = middle;
        }
    }
    check_monotonic(&trials)?;
    let at = |offset: f64| trials.iter().find(|t| t.0 == offset).map(|t| t.1);
    if at(low) != Some(false) || at(high) != Some(true) {
        return Err(format!("the final bracket {:.4} to {:.4} ns is not one failure and one pass", low, high));
    }
    Ok(Outcome { value: high, low, trials })
}

/// Times of one grid point's trials, ns.
#[derive(Clone, Copy, Debug)]
pub struct Times {
    /// the setting edge
    pub first: f64,
    /// D's early move: the setup reference's and every hold trial's move to the captured value
    pub early: f64,
    /// the start of the measured clock edge, and its 50% point
    pub edge: f64,
    pub half: f64,
    pub stop: f64,
}

pub fn times(search: &Search, cs: &ConstraintSettings, s: &Settings, d_slew: f64, clock_slew: f64) -> Times {
    let span = span(cs, s, d_slew, clock_slew);
    let (rd, rc) = (ramp_ns(d_slew, s), ramp_ns(clock_slew, s));
    let first = s.lead;
    // Q settles from the setting edge before D first moves
    let early = first + rc + settle_ns(s, cs.load);
    let half = match search.kind {
        // the reference moves at the early time, and the earliest setup trial half a nanosecond later
        Kind::Setup => early + 0.5 + span.1 + rd / 2.0,
        // the earliest late move of a hold trial starts after the early move has ended
        Kind::Hold => early + rd + 0.1 - span.0 + rd / 2.0,
    };
    let stop = half + span.1.max(0.0) + rd / 2.0 + cs.tail;
    Times { first, early, edge: half - rc / 2.0, half, stop }
}

/// One grid point of one search, as a driven session: the cell, its corner and the two slews.
pub struct Point {
    pub cell: String,
    pub corner: Corner,
    pub search: Search,
    pub d_slew: f64,
    pub clock_slew: f64,
    pub settings: Settings,
    pub constraint: ConstraintSettings,
    pub flip_flop: FlipFlop,
    /// the trials to run in place of a search, for the edge check
    pub fixed: Option<Vec<f64>>,
    /// where the search starts, ns; zero without one
    pub guess: Option<f64>,
    /// the reference trial of an earlier point with the same clock slew, whose clock-to-Q with D far from the
    /// edge does not depend on D's slew; without one the session runs its own
    pub shared_reference: Option<Trial>,
    circuit: String,
}

impl Point {
    #[allow(clippy::too_many_arguments)]
    pub fn new(
        cell: &CellSpec,
        corner: &Corner,
        s: &Settings,
        cs: &ConstraintSettings,
        search: Search,
        d_slew: f64,
        clock_slew: f64,
        netlist: &Path,
        models: &Path,
    ) -> Result<Point, CharError> {
        let ff = cell.flip_flop.clone().ok_or_else(|| CharError(format!("{}: no flip-flop in the functions file", cell.name)))?;
        let vdd = corner.vdd;
        let t = times(&search, cs, s, d_slew, clock_slew);
        let rc = ramp_ns(clock_slew, s);
        let mut circuit = header(&format!("{} {}, D slew {} ns, clock slew {} ns", cell.name, search.tag(), d_slew, clock_slew), corner, s, netlist, models);
        // the clock starts at the measured edge's far level, so that its first edge stores the value that Q leaves
        let (c0, c1) = if search.clock_rises { (0.0, vdd) } else { (vdd, 0.0) };
        let clock = [(0.0, c1), (t.first, c1), (t.first + rc, c0), (t.edge, c0), (t.edge + rc, c1)];
        let drive = BTreeMap::from([(ff.clock.clone(), clock.to_vec()), (ff.data.clone(), data_wave(&search, &t, None, ramp_ns(d_slew, s), vdd))]);
        circuit.push_str(&copy(cell, vdd, &drive, &BTreeMap::from([(ff.output.clone(), cs.load)])));
        writeln!(circuit, ".end").unwrap();
        Ok(Point { cell: cell.name.clone(), corner: corner.clone(), search, d_slew, clock_slew, settings: s.clone(), constraint: cs.clone(), flip_flop: ff, fixed: None, guess: None, shared_reference: None, circuit })
    }

    /// The cell, corner and point, for messages.
    pub fn name(&self) -> String {
        format!("{} at {}: {} at D slew {} ns and clock slew {} ns", self.cell, self.corner.name, self.search.tag(), self.d_slew, self.clock_slew)
    }

    fn target(&self) -> f64 {
        if self.search.q_rises() {
            self.corner.vdd
        } else {
            0.0
        }
    }

    /// Runs one trial in the session, from a clean slate, and reads it from its own answer.
    pub fn trial(&self, session: &mut Session, number: usize, offset: Option<f64>) -> Result<Trial, String> {
        let (s, cs, vdd) = (&self.settings, &self.constraint, self.corner.vdd);
        let t = times(&self.search, cs, s, self.d_slew, self.clock_slew);
        let mid = vdd * s.delay_pct / 100.0;
        let (cks, qs) = (if self.search.clock_rises { "rise" } else { "fall" }, if self.search.q_rises() { "rise" } else { "fall" });
        let ck = format!("v({})", deck::input_node(&self.flip_flop.clock));
        let q = format!("v({})", deck::output_node(&self.flip_flop.output));
        let start = (t.edge - 0.01) * 1e-9;
        let settled = (t.early - 0.01) * 1e-9;
        let mut commands = String::from("destroy all\n");
        commands.push_str(&alter_pwl(&source(&self.flip_flop.data), &data_wave(&self.search, &t, offset, ramp_ns(self.d_slew, s), vdd)));
        commands.push_str(&alter_load(&deck::load(&self.flip_flop.output), cs.load));
        commands.push_str(&deck::transient(t.stop));
        writeln!(commands, "meas tran cq trig {ck} val={mid} {cks}=1 td={start:e} targ {q} val={mid} {qs}=1 td={start:e}").unwrap();
        writeln!(commands, "meas tran lq find {q} at={:e}", t.stop * 1e-9).unwrap();
        writeln!(commands, "meas tran lb find {q} at={settled:e}").unwrap();
        let answer = session.send(&commands)?;
        let what = |e: String| format!("trial {}: {}", number, e);
        let level = answer_value(&answer, "lq").map_err(what)?.ok_or_else(|| format!("trial {}: Q's final level failed", number))?;
        let before = answer_value(&answer, "lb").map_err(what)?.ok_or_else(|| format!("trial {}: Q's level before D moves failed", number))?;
        let clock_to_q = answer_value(&answer, "cq").map_err(what)?.map(|c| c * 1e9);
        let trial = Trial { number, offset, before, level, clock_to_q };
        session.record(&record(&trial))?;

        // Q has settled at the value that the setting edge stored before D first moves
        let old = if self.search.q_rises() { 0.0 } else { vdd };
        if (trial.before - old).abs() > s.settle_pct / 100.0 * vdd {
            return Err(format!("trial {}: Q is {:.4} V when D first moves, not settled at {} V", number, trial.before, old));
        }
        Ok(trial)
    }

    /// The reference trial, with D far from the edge; it must store its value.
    pub fn reference(&self, session: &mut Session) -> Result<Trial, String> {
        let trial = self.trial(session, 0, None)?;
        self.check_reference(&trial)?;
        Ok(trial)
    }

    /// The reference must store its value with a clock-to-Q.
    pub fn check_reference(&self, trial: &Trial) -> Result<(), String> {
        let (target, vdd) = (self.target(), self.corner.vdd);
        match trial.clock_to_q {
            Some(c) if c > 0.0 && (trial.level - target).abs() <= 0.1 * vdd => Ok(()),
            None if (trial.level - target).abs() > 0.5 * vdd => Err(format!("Q never moves with D far from the edge: it ends at {:.4} V", trial.level)),
            _ => Err(format!("the reference trial does not store its value: Q ends at {:.4} V with clock-to-Q {:?} ns", trial.level, trial.clock_to_q)),
        }
    }
}

/// D's waveform: the setup reference moves early, a setup trial moves at its offset before the clock's 50%
/// point, and a hold trial moves early to the captured value and back at its offset after that point.
fn data_wave(search: &Search, t: &Times, offset: Option<f64>, rd: f64, vdd: f64) -> Vec<(f64, f64)> {
    let level = |rises: bool| if rises { vdd } else { 0.0 };
    match search.kind {
        Kind::Setup => {
            let start = match offset {
                None => t.early,
                Some(o) => t.half - o - rd / 2.0,
            };
            let (old, new) = (level(!search.d_rises), level(search.d_rises));
            vec![(0.0, old), (start, old), (start + rd, new)]
        }
        Kind::Hold => {
            let (late, captured) = (level(search.d_rises), level(!search.d_rises));
            let mut wave = vec![(0.0, late), (t.early, late), (t.early + rd, captured)];
            if let Some(o) = offset {
                let start = t.half + o - rd / 2.0;
                wave.extend([(start, captured), (start + rd, late)]);
            }
            wave
        }
    }
}

impl Driver for Point {
    fn circuit(&self) -> &str {
        &self.circuit
    }

    fn drive(&self, session: &mut Session) -> Result<BTreeMap<String, f64>, String> {
        let name = self.name();
        let reference = match &self.shared_reference {
            Some(trial) => {
                self.check_reference(trial).map_err(|e| format!("{}: {}", name, e))?;
                session.record(&record(trial))?;
                trial.clone()
            }
            None => self.reference(session).map_err(|e| format!("{}: {}", name, e))?,
        };
        let reference_cq = reference.clock_to_q.unwrap_or(f64::NAN);
        let mut figures = BTreeMap::from([("c_0".to_string(), reference_cq * 1e-9), ("l_0".to_string(), reference.level), ("b_0".to_string(), reference.before)]);

        // the edge check's fixed trials
        if let Some(offsets) = &self.fixed {
            for (k, &offset) in offsets.iter().enumerate() {
                let trial = self.trial(session, k + 1, Some(offset)).map_err(|e| format!("{}: {}", name, e))?;
                if let Some(c) = trial.clock_to_q {
                    figures.insert(format!("c_{}", k + 1), c * 1e-9);
                }
                figures.insert(format!("l_{}", k + 1), trial.level);
            }
            return Ok(figures);
        }

        let outcome = self.search(&reference, |number, offset| self.trial(session, number, Some(offset)))?;
        figures.insert("value".into(), outcome.value);
        figures.insert("low".into(), outcome.low);
        figures.insert("trials".into(), outcome.trials.len() as f64);
        Ok(figures)
    }
}

impl Point {
    /// The search of this point, given its reference and a way to run a trial (its number and offset), with
    /// failures named by cell, corner and point.
    pub fn search<F: FnMut(usize, f64) -> Result<Trial, String>>(&self, reference: &Trial, mut run: F) -> Result<Outcome, String> {
        let (target, vdd) = (self.target(), self.corner.vdd);
        let reference_cq = reference.clock_to_q.ok_or_else(|| format!("{}: the reference trial gives no clock-to-Q", self.name()))?;
        let span = span(&self.constraint, &self.settings, self.d_slew, self.clock_slew);
        let mut number = 0;
        let mut moved = false;
        let outcome = bisect(span, self.guess.unwrap_or(0.0), self.constraint.first_step, self.constraint.resolution, |offset| {
            number += 1;
            let trial = run(number, offset)?;
            moved |= (trial.level - target).abs() <= 0.5 * vdd;
            Ok(passes(&trial, reference_cq, target, vdd, &self.constraint))
        });
        outcome.map_err(|e| if moved { format!("{}: {}", self.name(), e) } else { format!("{}: Q never moves at any offset: {}", self.name(), e) })
    }
}

/// Whether each fixed trial of an edge-check point stored the right value in time, from figures `c_k` (s) and
/// `l_k` (V) with k = 0 for the reference. Returns the reference's clock-to-Q (ns) and a verdict for each trial.
pub fn judge(search: &Search, corner: &Corner, cs: &ConstraintSettings, trials: usize, figures: &BTreeMap<String, f64>) -> Result<(f64, Vec<bool>), String> {
    let vdd = corner.vdd;
    let target = if search.q_rises() { vdd } else { 0.0 };
    let trial = |k: usize| -> Result<Trial, String> {
        let level = figures.get(&format!("l_{}", k)).copied().ok_or_else(|| format!("trial {} gives no final level", k))?;
        Ok(Trial { number: k, offset: None, before: 0.0, level, clock_to_q: figures.get(&format!("c_{}", k)).map(|c| c * 1e9) })
    };
    let reference = trial(0)?;
    let reference_cq = reference.clock_to_q.ok_or("the reference trial gives no clock-to-Q")?;
    let stored = reference_cq > 0.0 && (reference.level - target).abs() <= 0.1 * vdd;
    if !stored {
        return Err(format!("the reference trial does not store its value: clock-to-Q {:.4} ns", reference_cq));
    }
    let mut verdicts = Vec::new();
    for k in 1..=trials {
        verdicts.push(passes(&trial(k)?, reference_cq, target, vdd, cs));
    }
    Ok((reference_cq, verdicts))
}

/// The reference trial that a session's figures (`c_0` in s, `l_0` and `b_0` in V) describe.
pub fn reference_of(figures: &BTreeMap<String, f64>) -> Result<Trial, String> {
    let get = |key: &str| figures.get(key).copied().ok_or_else(|| format!("the figures hold no {}", key));
    let clock_to_q = get("c_0")? * 1e9;
    Ok(Trial { number: 0, offset: None, before: get("b_0")?, level: get("l_0")?, clock_to_q: clock_to_q.is_finite().then_some(clock_to_q) })
}
