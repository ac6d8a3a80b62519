// Setup and hold of a flip-flop, found by searches of many copies in one transient.
//
// Each grid point of D's and the clock's slews is a deck of its own: a reference copy gives the clock-to-Q with
// D far from the edge, and every other copy moves D at its own offset from the clock's 50% point. A first round
// spreads the copies over a span around the edge, and a second round spreads them again inside the step where
// the first round went from failing to passing.

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use super::deck::Deck;
use super::spec::{check_index, fail, number, ramp_ns, toml_file, CellSpec, CharError, Corner, FlipFlop, Settings};

#[derive(Clone, Debug, PartialEq)]
pub struct ConstraintSettings {
    /// slews of D (the constrained pin) and of the clock, in ns
    pub d_slews: Vec<f64>,
    pub clock_slews: Vec<f64>,
    /// Q's load, pF
    pub load: f64,
    /// a capture passes while its clock-to-Q is at most this much longer than the reference's
    pub pushout_pct: f64,
    /// copies of each round at a grid point
    pub copies: usize,
    /// the span of the first round reaches this far beyond the two half ramps on each side of the edge, ns
    pub margin: f64,
    /// how long Q has to settle after the last event of a copy, ns
    pub tail: f64,
    pub max_step_ps: f64,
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
    let copies = get("copies")?;
    if copies < 3.0 || copies.fract() != 0.0 {
        return fail(format!("{}: constraint.copies must be a whole number of at least 3, not {}", path.display(), copies));
    }
    let settings = ConstraintSettings {
        d_slews: list("d_slew_ns")?,
        clock_slews: list("clock_slew_ns")?,
        load: get("load_pf")?,
        pushout_pct: get("pushout_pct")?,
        copies: copies as usize,
        margin: get("margin_ns")?,
        tail: get("tail_ns")?,
        max_step_ps: get("max_step_ps")?,
    };
    for (name, value) in [("load_pf", settings.load), ("pushout_pct", settings.pushout_pct), ("margin_ns", settings.margin), ("tail_ns", settings.tail), ("max_step_ps", settings.max_step_ps)] {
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

/// The first round's span of offsets at a grid point, ns: D's and the clock's half ramps and the margin, on
/// each side of the edge.
pub fn span(cs: &ConstraintSettings, s: &Settings, d_slew: f64, clock_slew: f64) -> (f64, f64) {
    let half = cs.margin + ramp_ns(d_slew, s) / 2.0 + ramp_ns(clock_slew, s) / 2.0;
    (-half, half)
}

/// The first round's offsets: the copies spread evenly over the span, both ends included.
pub fn first_offsets(cs: &ConstraintSettings, span: (f64, f64)) -> Vec<f64> {
    let n = cs.copies;
    (0..n).map(|k| span.0 + (span.1 - span.0) * k as f64 / (n - 1) as f64).collect()
}

/// The second round's offsets: the copies spread evenly between a failing and a passing offset, both ends
/// left out.
pub fn second_offsets(cs: &ConstraintSettings, failing: f64, passing: f64) -> Vec<f64> {
    let n = cs.copies;
    (1..=n).map(|k| failing + (passing - failing) * k as f64 / (n + 1) as f64).collect()
}

/// The index of the least offset from which every larger offset passes, or None where the largest fails.
/// Offsets must increase.
pub fn least_passing(offsets: &[f64], passes: &[bool]) -> Result<Option<usize>, String> {
    if offsets.len() != passes.len() || offsets.is_empty() {
        return Err(format!("{} offsets and {} verdicts", offsets.len(), passes.len()));
    }
    if offsets.windows(2).any(|w| w[1] <= w[0]) {
        return Err("the offsets do not increase".into());
    }
    let mut least = None;
    for k in (0..offsets.len()).rev() {
        if !passes[k] {
            break;
        }
        least = Some(k);
    }
    Ok(least)
}

/// The bracket that the first round leaves for the second: the offset below the least passing one, and that
/// one. It fails where no offset passes or every one does, since the boundary then lies outside the span.
pub fn first_bracket(offsets: &[f64], passes: &[bool]) -> Result<(f64, f64), String> {
    match least_passing(offsets, passes)? {
        None => Err(format!("no capture passes at the largest offset, {:.4} ns", offsets[offsets.len() - 1])),
        Some(0) => Err(format!("every capture passes, down to the least offset, {:.4} ns", offsets[0])),
        Some(k) => Ok((offsets[k - 1], offsets[k])),
    }
}

/// The constraint after the second round: its least passing offset, or the bracket's passing end where none
/// of its copies passes up to there.
pub fn second_value(bracket: (f64, f64), offsets: &[f64], passes: &[bool]) -> Result<f64, String> {
    if offsets.iter().any(|o| *o <= bracket.0 || *o >= bracket.1) {
        return Err(format!("an offset lies outside the bracket {:.4} to {:.4} ns", bracket.0, bracket.1));
    }
    Ok(match least_passing(offsets, passes)? {
        Some(k) => offsets[k],
        None => bracket.1,
    })
}

/// Times of one grid point's copies, ns.
#[derive(Clone, Copy, Debug)]
struct Times {
    /// the setting edge
    first: f64,
    /// D's early move: the setup reference's and the hold copies' move to the captured value
    early: f64,
    /// the start of the measured clock edge, and its 50% point
    edge: f64,
    half: f64,
    stop: f64,
}

fn times(search: &Search, cs: &ConstraintSettings, s: &Settings, d_slew: f64, clock_slew: f64, span: (f64, f64)) -> Times {
    let (rd, rc) = (ramp_ns(d_slew, s), ramp_ns(clock_slew, s));
    let first = 0.2;
    let early = first + rc + 0.3;
    let half = match search.kind {
        // the reference moves at the early time, and the earliest setup copy half a nanosecond later
        Kind::Setup => early + 0.5 + span.1 + rd / 2.0,
        // the earliest late move of a hold copy starts after the early move has ended
        Kind::Hold => early + rd + 0.1 - span.0 + rd / 2.0,
    };
    let stop = half + span.1.max(0.0) + rd / 2.0 + cs.tail;
    Times { first, early, edge: half - rc / 2.0, half, stop }
}

/// The deck of one search at one grid point, with a reference copy (k = 0) and one copy for each offset (k = 1
/// and on). Each copy gives `c_k`, its clock-to-Q towards the value that the edge should store, and `l_k`, Q at
/// the end. The reference's `c_0` must come back; the others may fail, where Q does not move.
#[allow(clippy::too_many_arguments)]
pub fn build_point_deck(
    cell: &CellSpec,
    corner: &Corner,
    s: &Settings,
    cs: &ConstraintSettings,
    search: &Search,
    d_slew: f64,
    clock_slew: f64,
    offsets: &[f64],
    netlist: &Path,
    models: &Path,
) -> Result<Deck, CharError> {
    let ff = cell.flip_flop.as_ref().ok_or_else(|| CharError(format!("{}: no flip-flop in the functions file", cell.name)))?;
    let vdd = corner.vdd;
    let mid = vdd * s.delay_pct / 100.0;
    let span = span(cs, s, d_slew, clock_slew);
    let t = times(search, cs, s, d_slew, clock_slew, span);
    let (rd, rc) = (ramp_ns(d_slew, s), ramp_ns(clock_slew, s));
    if let Some(o) = offsets.iter().find(|o| **o < span.0 - 1e-9 || **o > span.1 + 1e-9) {
        return fail(format!("{}: offset {} ns of {} lies outside the span {:.4} to {:.4} ns", cell.name, o, search.tag(), span.0, span.1));
    }

    let mut text = String::new();
    writeln!(text, "* {} {} at {}, {} V, {} C: D slew {} ns, clock slew {} ns", cell.name, search.tag(), corner.name, vdd, corner.temp, d_slew, clock_slew).unwrap();
    writeln!(text, ".lib {} {}", models.display(), corner.process).unwrap();
    writeln!(text, ".include {}", netlist.display()).unwrap();
    writeln!(text, ".temp {}", corner.temp).unwrap();
    writeln!(text, "vsupply vdd 0 {}", vdd).unwrap();

    // the clock starts at the measured edge's far level, so that its first edge stores the value that Q leaves
    let (c0, c1) = if search.clock_rises { (0.0, vdd) } else { (vdd, 0.0) };
    let level = |rises: bool| if rises { vdd } else { 0.0 };
    let clock = format!("pwl(0 {c1} {}n {c1} {}n {c0} {}n {c0} {}n {c1})", t.first, t.first + rc, t.edge, t.edge + rc);
    let (cks, qs) = (if search.clock_rises { "rise" } else { "fall" }, if search.q_rises() { "rise" } else { "fall" });

    let mut measures = String::new();
    let mut expected = Vec::new();
    let mut meaning = BTreeMap::new();
    let mut may_fail = Vec::new();
    for k in 0..=offsets.len() {
        let data = match search.kind {
            Kind::Setup => {
                // D leaves the stored value for the new one; the reference moves at the early time
                let start = if k == 0 { t.early } else { t.half - offsets[k - 1] - rd / 2.0 };
                let (old, new) = (level(!search.d_rises), level(search.d_rises));
                format!("pwl(0 {old} {}n {old} {}n {new})", start, start + rd)
            }
            Kind::Hold => {
                // Q starts at D's late level, D moves early to the value that the edge stores, and then back late
                let (late, captured) = (level(search.d_rises), level(!search.d_rises));
                let mut wave = format!("pwl(0 {late} {}n {late} {}n {captured}", t.early, t.early + rd);
                if k > 0 {
                    let start = t.half + offsets[k - 1] - rd / 2.0;
                    write!(wave, " {}n {captured} {}n {late}", start, start + rd).unwrap();
                }
                wave.push(')');
                wave
            }
        };
        let nodes: Vec<String> = cell
            .ports
            .iter()
            .map(|p| match p.as_str() {
                "VPWR" | "VPB" => "vdd".to_string(),
                "VGND" | "VNB" => "0".to_string(),
                p if p == ff.clock => format!("ck{}", k),
                p if p == ff.data => format!("d{}", k),
                p if p == ff.output => format!("q{}", k),
                other => format!("open{}_{}", k, other),
            })
            .collect();
        writeln!(text, "x{} {} {}", k, nodes.join(" "), cell.name).unwrap();
        writeln!(text, "vc{} ck{} 0 {}", k, k, clock).unwrap();
        writeln!(text, "vd{} d{} 0 {}", k, k, data).unwrap();
        writeln!(text, "cl{} q{} 0 {}p", k, k, cs.load).unwrap();

        let td = t.edge;
        writeln!(measures, "meas tran c_{k} trig v(ck{k}) val={mid} {cks}=1 td={td}n targ v(q{k}) val={mid} {qs}=1 td={td}n").unwrap();
        writeln!(measures, "meas tran l_{k} find v(q{k}) at={}n", t.stop).unwrap();
        let what = if k == 0 { "the reference".to_string() } else { format!("offset {:.4} ns", offsets[k - 1]) };
        meaning.insert(format!("c_{}", k), format!("clock-to-Q of {} {}", search.tag(), what));
        meaning.insert(format!("l_{}", k), format!("final level of Q of {} {}", search.tag(), what));
        expected.push(format!("c_{}", k));
        expected.push(format!("l_{}", k));
        if k > 0 {
            may_fail.push(format!("c_{}", k));
        }
    }
    writeln!(text, ".control").unwrap();
    writeln!(text, "set num_threads=1").unwrap();
    let saves: Vec<String> = (0..=offsets.len()).flat_map(|k| [format!("v(ck{})", k), format!("v(q{})", k)]).collect();
    writeln!(text, "save {}", saves.join(" ")).unwrap();
    // the run goes a little past the final reading, which ngspice refuses at the last point
    writeln!(text, "tran {}p {}n 0 {}p", cs.max_step_ps, t.stop + 0.1, cs.max_step_ps).unwrap();
    text.push_str(&measures);
    writeln!(text, ".endc").unwrap();
    writeln!(text, ".end").unwrap();
    Ok(Deck { text, expected, meaning, may_fail })
}

/// Whether each copy of a point's deck stored the right value in time: Q must end within 10% of the rail that
/// the edge stores, and its clock-to-Q may exceed the reference's by the push-out at most. Returns the
/// reference's clock-to-Q (ns) and a verdict for each offset.
pub fn judge(search: &Search, corner: &Corner, cs: &ConstraintSettings, copies: usize, figures: &BTreeMap<String, f64>) -> Result<(f64, Vec<bool>), String> {
    let vdd = corner.vdd;
    let target = if search.q_rises() { vdd } else { 0.0 };
    let reference = figures.get("c_0").copied().ok_or("the reference copy gives no clock-to-Q")? * 1e9;
    let settled = |k: usize| -> Result<bool, String> {
        let level = figures.get(&format!("l_{}", k)).copied().ok_or_else(|| format!("copy {} gives no final level", k))?;
        Ok((level - target).abs() <= 0.1 * vdd)
    };
    if reference.is_nan() || reference <= 0.0 || !settled(0)? {
        return Err(format!("the reference copy does not store its value: clock-to-Q {:.4} ns", reference));
    }
    let limit = reference * (1.0 + cs.pushout_pct / 100.0);
    let mut verdicts = Vec::new();
    for k in 1..=copies {
        let pass = match figures.get(&format!("c_{}", k)) {
            Some(c) => *c > 0.0 && c * 1e9 <= limit && settled(k)?,
            None => false,
        };
        verdicts.push(pass);
    }
    Ok((reference, verdicts))
}
