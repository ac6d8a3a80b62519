use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use ritile::cdl::read_cdl;
use ritile::characterise::constraint::{self as cn, ConstraintSettings, Kind, Point, Search, Trial};
use ritile::characterise::pool::Work;
use ritile::characterise::{self as ch, run, CellSpec, Corner, Settings};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn settings() -> Settings {
    ch::read_settings(&root().join("tech/characterisation.toml")).unwrap()
}

fn constraint_settings() -> ConstraintSettings {
    cn::read_constraint_settings(&root().join("tech/characterisation.toml")).unwrap()
}

fn corners() -> Vec<Corner> {
    ch::read_corners(&root().join("signoff/ritile.limits.toml")).unwrap()
}

fn flop() -> CellSpec {
    let netlist = read_cdl(&root().join("cells/DEFF_1.cdl")).unwrap();
    ch::cell_spec(&root().join("cells/functions.toml"), &netlist).unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("constraint").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

const SETUP: Search = Search { kind: Kind::Setup, clock_rises: true, d_rises: true };

fn point(search: Search, corner: usize) -> Point {
    let cs = constraint_settings();
    Point::new(&flop(), &corners()[corner], &settings(), &cs, search, cs.d_slews[1], cs.clock_slews[1], Path::new("DEFF_1.spice"), Path::new("models.lib")).unwrap()
}

/// A trial that a capture boundary at `boundary` ns decides: Q stores at and above it with the reference's
/// clock-to-Q, and below it stays at the old level.
fn trial_at(number: usize, offset: f64, boundary: f64, vdd: f64) -> Trial {
    let pass = offset >= boundary;
    Trial { number, offset: Some(offset), before: 0.0, level: if pass { vdd } else { 0.0 }, clock_to_q: pass.then_some(0.378) }
}

fn reference(vdd: f64) -> Trial {
    Trial { number: 0, offset: None, before: 0.0, level: vdd, clock_to_q: Some(0.378) }
}

// the bisection

#[test]
fn the_search_steps_from_its_guess_and_bisects_to_its_resolution() {
    let resolution = 0.001;
    // boundary, guess and the trials it takes: the guess, the doubling steps, the span's other end and the
    // halvings down to 1 ps
    for (boundary, guess, count) in [(-0.2137, 0.0, 13), (0.0, 0.0, 8), (0.12504, 0.0, 11), (0.4999, 0.0, 15), (0.12504, 0.13, 8)] {
        let outcome = cn::bisect((-0.5, 0.5), guess, 0.032, resolution, |o| Ok(o >= boundary)).unwrap();
        assert!(outcome.value >= boundary && outcome.value - boundary <= resolution, "{boundary}: {outcome:?}");
        assert!(outcome.low < boundary && outcome.value - outcome.low <= resolution * (1.0 + 1e-9));
        assert_eq!(outcome.trials.len(), count, "{boundary} from {guess}: {outcome:?}");
        assert_eq!(outcome.trials[0].0, guess);
    }
    // a guess outside the span starts at the span's end
    let outside = cn::bisect((-0.5, 0.5), 0.9, 0.032, resolution, |o| Ok(o >= 0.3)).unwrap();
    assert_eq!(outside.trials[0].0, 0.5);
}

#[test]
fn a_bracket_just_inside_the_resolution_stops_and_one_just_past_it_takes_one_more_trial() {
    // the guess fails and the first step, held at the span's end, passes
    let inside = cn::bisect((0.0, 0.001), 0.0, 0.002, 0.001, |o| Ok(o > 0.0005)).unwrap();
    assert_eq!(inside.trials.len(), 2);
    assert_eq!((inside.low, inside.value), (0.0, 0.001));
    let past = cn::bisect((0.0, 0.001001), 0.0, 0.002, 0.001, |o| Ok(o > 0.0003)).unwrap();
    assert_eq!(past.trials.len(), 3);
    assert!((past.value - 0.0005005).abs() < 1e-12);
}

#[test]
fn a_first_bracket_without_the_boundary_fails_at_either_end() {
    let below = cn::bisect((-0.5, 0.5), 0.0, 0.032, 0.001, |o| Ok(o >= -0.6)).unwrap_err();
    assert!(below.contains("first bracket does not contain the boundary") && below.contains("passes at its lower end"), "{below}");
    let above = cn::bisect((-0.5, 0.5), 0.0, 0.032, 0.001, |o| Ok(o >= 0.6)).unwrap_err();
    assert!(above.contains("fails at its upper end"), "{above}");
    // a guess at the span's end that passes there is no bracket either
    let at_end = cn::bisect((-0.5, 0.5), -0.5, 0.032, 0.001, |o| Ok(o >= -0.7)).unwrap_err();
    assert!(at_end.contains("passes at its lower end"), "{at_end}");
    assert!(cn::bisect((-0.5, 0.5), 0.0, 0.0, 0.001, |o| Ok(o >= 0.1)).unwrap_err().contains("positive first step"));
}

#[test]
fn pass_and_fail_that_alternate_fail() {
    // passes at the span's end beyond the failures, on either side of the guess
    let low_end = cn::bisect((-0.5, 0.5), 0.0, 0.032, 0.001, |o| Ok(!(-0.4..0.1).contains(&o))).unwrap_err();
    assert!(low_end.contains("alternate") && low_end.contains("-0.5000 ns passes"), "{low_end}");
    let high_end = cn::bisect((-0.5, 0.5), 0.0, 0.032, 0.001, |o| Ok((-0.1..0.4).contains(&o))).unwrap_err();
    assert!(high_end.contains("alternate") && high_end.contains("0.5000 ns fails"), "{high_end}");
    let late = cn::check_monotonic(&[(0.0, false), (0.5, true), (0.25, true), (0.375, false)]).unwrap_err();
    assert!(late.contains("0.2500 ns passes but 0.3750 ns fails"), "{late}");
    assert!(cn::check_monotonic(&[(0.5, true), (0.0, false), (0.25, false)]).is_ok());
}

// A search samples the offsets between its guess and the boundary and the span's other end, so a window of
// passes inside the failing side is never seen.
#[test]
#[ignore = "miss: the stepping search does not sample the failing side between its bracket and the span's end"]
fn a_window_of_passes_on_the_failing_side_fails_the_search() {
    let window = cn::bisect((-0.5, 0.5), 0.0, 0.032, 0.001, |o| Ok(o >= 0.1 || (o > -0.3 && o < -0.2))).unwrap_err();
    assert!(window.contains("alternate"), "{window}");
}

// rounds and guesses over the grid

#[test]
fn each_point_is_searched_after_the_points_that_give_its_guess() {
    let middle = (1, 1);
    let rounds: Vec<Vec<usize>> = (0..3).map(|i| (0..3).map(|j| run::wave(i, j, middle)).collect()).collect();
    assert_eq!(rounds, vec![vec![2, 1, 2], vec![1, 0, 1], vec![2, 1, 2]]);
    // a wider grid: the middle row and column step out one point a round
    assert_eq!((run::wave(2, 4, (2, 2)), run::wave(0, 2, (2, 2)), run::wave(0, 3, (2, 2))), (2, 2, 3));
}

#[test]
fn a_guess_comes_from_the_neighbour_nearer_the_middle_or_the_row_and_column_changes() {
    let nan = f64::NAN;
    let middle = (1, 1);
    let mut values = vec![vec![nan; 3]; 3];
    assert_eq!(run::guess(&values, 1, 1, middle), None);
    assert_eq!(run::guess(&values, 0, 1, middle), None);
    values[1][1] = 0.05;
    values[0][1] = 0.02;
    values[1][2] = 0.11;
    assert_eq!(run::guess(&values, 0, 1, middle), Some(0.05));
    assert_eq!(run::guess(&values, 2, 1, middle), Some(0.05));
    assert_eq!(run::guess(&values, 1, 0, middle), Some(0.05));
    // the corner takes both changes, in either order of the row's and the column's values
    assert!((run::guess(&values, 0, 2, middle).unwrap() - 0.08).abs() < 1e-12);
    values[0][1] = 0.11;
    values[1][2] = 0.02;
    assert!((run::guess(&values, 0, 2, middle).unwrap() - 0.08).abs() < 1e-12);
    assert_eq!(run::guess(&values, 2, 0, middle), None);
}

#[test]
fn a_reference_reads_back_from_its_figures_and_a_missing_one_fails() {
    let figures = BTreeMap::from([("c_0".to_string(), 0.378e-9), ("l_0".to_string(), 1.8), ("b_0".to_string(), 0.0)]);
    let trial = cn::reference_of(&figures).unwrap();
    assert_eq!((trial.offset, trial.level, trial.before), (None, 1.8, 0.0));
    assert!((trial.clock_to_q.unwrap() - 0.378).abs() < 1e-12);
    let mut cut = figures.clone();
    cut.remove("b_0");
    assert!(cn::reference_of(&cut).unwrap_err().contains("b_0"));
}

#[test]
fn a_search_names_the_cell_corner_and_point_when_it_fails() {
    let p = point(SETUP, 1);
    let vdd = p.corner.vdd;
    // a boundary past the span's upper end
    let error = p.search(&reference(vdd), |n, o| Ok(trial_at(n, o, 9.0, vdd))).unwrap_err();
    assert!(error.starts_with("DEFF_1 at ss: setup_rising_r at D slew 0.1224745 ns and clock slew 0.1224745 ns"), "{error}");
    assert!(error.contains("first bracket"), "{error}");
    let found = p.search(&reference(vdd), |n, o| Ok(trial_at(n, o, 0.125, vdd))).unwrap();
    assert!(found.value >= 0.125 && found.value < 0.126, "{found:?}");
}

#[test]
fn a_search_in_which_q_never_moves_fails_and_says_so() {
    let p = point(SETUP, 0);
    let vdd = p.corner.vdd;
    let stuck = |n: usize, o: f64| Ok(Trial { number: n, offset: Some(o), before: 0.0, level: 0.0, clock_to_q: None });
    let error = p.search(&reference(vdd), stuck).unwrap_err();
    assert!(error.contains("Q never moves at any offset"), "{error}");
    let error = p.check_reference(&Trial { number: 0, offset: None, before: 0.0, level: 0.0, clock_to_q: None }).unwrap_err();
    assert!(error.contains("Q never moves with D far from the edge"), "{error}");
}

// verdicts

#[test]
fn a_capture_passes_up_to_the_push_out_and_a_tenth_of_the_supply() {
    let cs = constraint_settings();
    let (reference, vdd) = (0.4, 1.8);
    let limit = reference * (1.0 + cs.pushout_pct / 100.0);
    let trial = |level: f64, cq: Option<f64>| Trial { number: 1, offset: Some(0.1), before: 0.0, level, clock_to_q: cq };
    assert!(cn::passes(&trial(vdd, Some(limit * 0.999)), reference, vdd, vdd, &cs));
    assert!(!cn::passes(&trial(vdd, Some(limit * 1.001)), reference, vdd, vdd, &cs));
    assert!(cn::passes(&trial(0.9 * vdd + 0.001, Some(reference)), reference, vdd, vdd, &cs));
    assert!(!cn::passes(&trial(0.9 * vdd - 0.001, Some(reference)), reference, vdd, vdd, &cs));
    // towards a low level, in the other order
    assert!(cn::passes(&trial(0.1 * vdd - 0.001, Some(reference)), reference, 0.0, vdd, &cs));
    assert!(!cn::passes(&trial(0.1 * vdd + 0.001, Some(reference)), reference, 0.0, vdd, &cs));
    // a Q that ends right but never crossed, as a stale reading would have it, fails
    assert!(!cn::passes(&trial(vdd, None), reference, vdd, vdd, &cs));
}

#[test]
fn the_edge_checks_judge_reads_each_trial_on_its_own() {
    let (cs, corner) = (constraint_settings(), corners()[0].clone());
    let figures = |pairs: &[(&str, f64)]| -> BTreeMap<String, f64> { pairs.iter().map(|(k, v)| (k.to_string(), *v)).collect() };
    let f = figures(&[("c_0", 0.4e-9), ("l_0", 1.8), ("c_1", 0.4e-9), ("l_1", 1.8), ("l_2", 0.0)]);
    assert_eq!(cn::judge(&SETUP, &corner, &cs, 2, &f).unwrap().1, [true, false]);
    assert!(cn::judge(&SETUP, &corner, &cs, 2, &figures(&[("l_0", 1.8), ("l_1", 1.8), ("l_2", 1.8)])).is_err());
    assert!(cn::judge(&SETUP, &corner, &cs, 2, &figures(&[("c_0", 0.4e-9), ("l_0", 1.8), ("l_1", 1.8)])).unwrap_err().contains("trial 2"));
}

// trial records and answers

#[test]
fn a_trial_record_reads_back_and_a_garbled_one_fails() {
    let trial = Trial { number: 7, offset: Some(-0.0125), before: 0.0001, level: 1.7999, clock_to_q: None };
    assert_eq!(cn::parse_record(&cn::record(&trial)).unwrap(), trial);
    let reference = reference(1.8);
    assert_eq!(cn::parse_record(&cn::record(&reference)).unwrap(), reference);
    for garbled in ["trial 7 offset -0.0125 before 0.0 level 1.8", "trial x offset 0.1 before 0 level 1.8 clock_to_q none", "trial 1 offset 0.1 before 0 level nan clock_to_q none", ""] {
        assert!(cn::parse_record(garbled).is_err(), "{garbled}");
    }
}

fn lines(text: &str) -> Vec<String> {
    text.lines().map(String::from).collect()
}

#[test]
fn an_answer_gives_a_value_a_failure_or_an_error() {
    let passed = lines("ngspice 7 -> meas tran cq trig v(in_CLK) val=0.9 rise=1\ncq                  =  3.779420e-10 targ=  7.5e-09 trig=  7.1e-09\nlq = 1.8\n");
    assert_eq!(cn::answer_value(&passed, "cq").unwrap(), Some(3.77942e-10));
    let failed = lines("Error: measure  cq  trig(TARG) : out of interval\n meas tran cq trig v(in_CLK) val=0.9 rise=1 failed!\nlq = 0\n");
    assert_eq!(cn::answer_value(&failed, "cq").unwrap(), None);
    // an answer without the measurement, or with a value that is no number, is an error, never a failure
    assert!(cn::answer_value(&lines("lq = 0\n"), "cq").unwrap_err().contains("no measurement cq"));
    assert!(cn::answer_value(&lines("cq = abc\n"), "cq").is_err());
    assert!(cn::answer_value(&lines("cq = 1e-10\ncq = 2e-10\n"), "cq").is_err());
    assert!(cn::answer_value(&lines("doAnalyses: TRAN:  Timestep too small\ncq = 1e-10\n"), "cq").unwrap_err().contains("converge"));
}

/// A stand-in for DEFF_1 whose Q never leaves the rail that it starts at, and a model file with the corner's
/// sections, so that the session runs in a fraction of a second.
fn stuck_cell(folder: &Path) -> (PathBuf, PathBuf) {
    let netlist = folder.join("stuck.spice");
    std::fs::write(&netlist, ".subckt DEFF_1 CLK D Q VGND VNB VPB VPWR\nrq Q VGND 1k\nrc CLK VGND 1meg\nrd D VGND 1meg\n.ends\n").unwrap();
    let models = folder.join("models.lib");
    std::fs::write(&models, "* no devices\n.lib tt\n.endl tt\n.lib ss\n.endl ss\n").unwrap();
    (netlist, models)
}

#[test]
fn a_session_whose_q_never_moves_fails_rather_than_converging() {
    let folder = scratch("stuck");
    let (netlist, models) = stuck_cell(&folder);
    let cs = constraint_settings();
    let p = Point::new(&flop(), &corners()[0], &settings(), &cs, SETUP, cs.d_slews[0], cs.clock_slews[0], &netlist, &models).unwrap();
    let job = ch::Job { cell: "DEFF_1".into(), corner: "tt".into(), part: SETUP.tag(), folder: folder.join("run"), work: Work::Driven(Box::new(p)) };
    let (result, _) = ch::run_job(&job, Path::new("ngspice"));
    let error = result.unwrap_err().0;
    assert!(error.contains("Q never moves with D far from the edge"), "{error}");
    let records = std::fs::read_to_string(folder.join("run/trials.txt")).unwrap();
    assert_eq!(cn::parse_record(records.lines().next().unwrap()).unwrap().clock_to_q, None, "{records}");
}

// settings

#[test]
fn the_constraint_settings_refuse_a_missing_step_or_key() {
    let dir = scratch("settings");
    let text = std::fs::read_to_string(root().join("tech/characterisation.toml")).unwrap();
    let path = dir.join("bad.toml");
    std::fs::write(&path, text.replace("first_step_ps = 32.0", "first_step_ps = 0.0")).unwrap();
    assert!(cn::read_constraint_settings(&path).unwrap_err().0.contains("first_step_ps"));
    std::fs::write(&path, text.replace("first_step_ps = 32.0\n", "")).unwrap();
    assert!(cn::read_constraint_settings(&path).unwrap_err().0.contains("first_step_ps"));
    std::fs::write(&path, text.replace("resolution_ps = 1.0", "resolution_ps = 0.0")).unwrap();
    assert!(cn::read_constraint_settings(&path).unwrap_err().0.contains("resolution_ps"));
    std::fs::write(&path, text.replace("pushout_pct = 10.0\n", "")).unwrap();
    assert!(cn::read_constraint_settings(&path).unwrap_err().0.contains("pushout_pct"));
    std::fs::write(&path, text.replace("d_slew_ns = [0.01, 0.1224745, 0.6507428]", "d_slew_ns = [0.1224745, 0.01, 0.6507428]")).unwrap();
    assert!(cn::read_constraint_settings(&path).unwrap_err().0.contains("d_slew_ns"));
    assert!((constraint_settings().resolution - 0.001).abs() < 1e-15);
}

#[test]
fn every_edge_direction_and_kind_is_searched() {
    let spec = flop();
    let searches = cn::searches(spec.flip_flop.as_ref().unwrap());
    assert_eq!(searches.len(), 8);
    let types: std::collections::BTreeSet<&str> = searches.iter().map(|s| s.timing_type()).collect();
    assert_eq!(types.into_iter().collect::<Vec<_>>(), ["hold_falling", "hold_rising", "setup_falling", "setup_rising"]);
}

#[test]
fn q_settles_from_the_setting_edge_before_d_first_moves() {
    let (s, cs) = (settings(), constraint_settings());
    for search in cn::searches(flop().flip_flop.as_ref().unwrap()) {
        for &d_slew in &cs.d_slews {
            for &clock_slew in &cs.clock_slews {
                let t = cn::times(&search, &cs, &s, d_slew, clock_slew);
                let span = cn::span(&cs, &s, d_slew, clock_slew);
                assert!(t.early - (t.first + clock_slew / 0.6) >= ch::spec::settle_ns(&s, cs.load) - 1e-9);
                // the earliest setup trial moves D after the reference's early move
                if search.kind == Kind::Setup {
                    assert!(t.half - span.1 - d_slew / 0.6 / 2.0 >= t.early + 0.5 - 1e-9);
                }
                assert!(t.stop > t.half + span.1.max(0.0));
            }
        }
    }
}

// a recorded search

/// The trials of DEFF_1's setup_rising_r search at the middle grid point at tt, as a run wrote them.
fn recorded() -> Vec<Trial> {
    let text = std::fs::read_to_string(root().join("tests/cases/constraint/setup_rising_r_1_1_tt.txt")).unwrap();
    text.lines().map(|l| cn::parse_record(l).unwrap()).collect()
}

/// Replays recorded trials: each offset that the search asks for must be one that the run recorded.
fn replay(p: &Point, trials: &[Trial]) -> Result<cn::Outcome, String> {
    p.check_reference(&trials[0])?;
    p.search(&trials[0], |_, offset| {
        trials.iter().find(|t| t.offset.is_some_and(|o| (o - offset).abs() < 5e-7)).cloned().ok_or_else(|| format!("no recorded trial at {offset} ns"))
    })
}

#[test]
fn a_recorded_search_gives_the_same_value_again_and_a_garbled_record_fails() {
    let trials = recorded();
    let p = point(SETUP, 0);
    let outcome = replay(&p, &trials).unwrap();
    assert_eq!(outcome.trials.len(), trials.len() - 1);
    // the least offset that passes, by Q's level and the push-out, here a trial whose Q came 9.8% late
    let (cs, vdd, reference) = (constraint_settings(), p.corner.vdd, trials[0].clock_to_q.unwrap());
    let least = trials[1..].iter().filter(|t| cn::passes(t, reference, vdd, vdd, &cs)).map(|t| t.offset.unwrap()).fold(f64::INFINITY, f64::min);
    assert!((outcome.value - least).abs() < 5e-7 && (least - 0.125).abs() < 5e-7, "{outcome:?}");
    assert!(outcome.value - outcome.low <= 0.001 * (1.0 + 1e-9));
    // a record of the run cut short, and one with a level that is no number
    let text = std::fs::read_to_string(root().join("tests/cases/constraint/setup_rising_r_1_1_tt.txt")).unwrap();
    let cut = &text[..text.len() - 12];
    assert!(cut.lines().map(cn::parse_record).any(|r| r.is_err()));
    assert!(cn::parse_record(&text.lines().nth(1).unwrap().replace("level 0.000000", "level -")).is_err());
    let short: Vec<Trial> = trials[..trials.len() - 1].to_vec();
    assert!(replay(&p, &short).unwrap_err().contains("no recorded trial"));
}
