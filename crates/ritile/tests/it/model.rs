use std::collections::HashMap;
use std::path::PathBuf;
use std::process::Command;

use ritile::cdl::{read_cdl, Netlist};
use ritile::generate::{self, transistors, Options};
use ritile::model::{Model, Sense};
use ritile::plan::{plan_cell, Plan, Track};
use ritile::route::{self, Dims};
use ritile::solver;
use ritile::tech::{Rules, Template};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn tech() -> (Rules, Template) {
    (
        Rules::read(&root().join("tech/sky130A_rules.toml")).unwrap(),
        Template::read(&root().join("tech/template.toml")).unwrap(),
    )
}

fn z3() -> PathBuf {
    if let Some(path) = std::env::var_os("RITILE_Z3") {
        return PathBuf::from(path);
    }
    let path = root().join("build/venv/bin/z3");
    assert!(path.is_file(), "no z3: set RITILE_Z3 or run make tools (missing {})", path.display());
    path
}

fn scratch(test: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("model").join(test);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn case(name: &str) -> Netlist {
    read_cdl(&root().join("tests/cases/model").join(name)).unwrap()
}

fn cell(name: &str) -> Netlist {
    read_cdl(&root().join("cells").join(format!("{}.cdl", name))).unwrap()
}

fn plan_of(netlist: &Netlist) -> Plan {
    plan_cell(&netlist.name, &transistors(netlist), &netlist.ports, "VGND", "VPWR").unwrap()
}

fn options(test: &str, rlimit: u64) -> Options {
    Options { z3: z3(), rlimit, seed: 1, steps: 2_000_000, widen: 3, model_dir: scratch(test) }
}

/// Lays a case out, writes its GDS and runs ritile-check on it; returns the checker's output.
fn routed_and_checked(netlist: &Netlist, test: &str) -> String {
    let (rules, tpl) = tech();
    let (layout, report) = generate::generate(netlist, "VGND", "VPWR", &options(test, 50_000_000), &rules, &tpl).unwrap();
    assert!(report.answers.iter().any(|a| a.contains("z3 answered sat")), "{:?}", report.answers);
    let gds = scratch(test).join(format!("{}.gds", netlist.name));
    ritile::gds::write_gds(&layout, &rules.layers, &gds).unwrap();
    let checker = root().join("target/release/ritile-check");
    assert!(checker.is_file(), "no ritile-check at {}: run make tools", checker.display());
    let output = Command::new(checker)
        .arg("--rules")
        .arg(root().join("tech/sky130A_rules.toml"))
        .arg("--template")
        .arg(root().join("tech/template.toml"))
        .arg(&gds)
        .output()
        .unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success(), "{}", text);
    text
}

// rows of the 0-1 model

#[test]
fn rows_accept_and_refuse_assignments() {
    let mut m = Model::default();
    let a = m.var("a");
    let b = m.var("b");
    let c = m.var("c");
    m.exactly_one(&[a, b]);
    m.not_all(&[b, c]);
    assert!(m.check(&[true, false, true]).is_ok());
    assert!(m.check(&[false, true, false]).is_ok());
    let both = m.check(&[true, true, false]).unwrap_err();
    assert!(both.contains("1*a + 1*b Equal 1"), "{both}");
    let clash = m.check(&[false, true, true]).unwrap_err();
    assert!(clash.contains("AtMost 1"), "{clash}");
    assert!(m.check(&[true, false]).is_err(), "a short assignment must fail");
    m.row(vec![(2, a), (-1, c)], Sense::AtLeast, 2);
    assert!(m.check(&[true, false, false]).is_ok());
    assert!(m.check(&[true, false, true]).is_err());
}

#[test]
fn a_garbled_or_partial_answer_fails() {
    let mut m = Model::default();
    m.var("x");
    m.var("y");
    let partial = HashMap::from([("x".to_string(), 1)]);
    assert!(m.values("C", &partial).unwrap_err().to_string().contains("no value for y"));
    let wrong = HashMap::from([("x".to_string(), 1), ("y".to_string(), 2)]);
    assert!(m.values("C", &wrong).unwrap_err().to_string().contains("value 2"));
    let garbled = solver::parse_answer("C", "sat\n((define-fun x () Int 1) (define-fun y () Int").unwrap_err();
    assert!(garbled.message.contains("cannot parse"), "{}", garbled.message);
}

#[test]
fn the_model_is_written_as_zero_one_sums() {
    let mut m = Model::default();
    let a = m.var("a");
    let b = m.var("b");
    m.exactly_one(&[a, b]);
    m.row(vec![(1, a), (-1, b)], Sense::AtMost, 0);
    let text = m.smt("two");
    assert!(text.contains("(assert (= (+ a b) 1))"), "{text}");
    assert!(text.contains("(assert (<= (+ a (- b)) 0))"), "{text}");
    assert!(text.contains("(assert (and (<= 0 a) (<= a 1)))"), "{text}");
}

// column plans

#[test]
fn an_inverter_plans_into_three_sites() {
    let netlist = read_cdl(&root().join("cells/INV_1.cdl")).unwrap();
    let plan = plan_of(&netlist);
    assert_eq!(plan.sites, 3);
    assert_eq!(plan.units.len(), 1);
    assert!(matches!(&plan.units[0].tracks[0], Track::Device { pad: Some(net), .. } if net == "A"));
}

#[test]
fn a_device_without_a_partner_is_refused_by_name() {
    let netlist = case("unpaired.cdl");
    let error = plan_cell(&netlist.name, &transistors(&netlist), &netlist.ports, "VGND", "VPWR").unwrap_err();
    assert!(error.0.starts_with("UNPAIRED_T: device MN2 has no p partner"), "{}", error.0);
}

#[test]
fn the_flip_flop_plan_keeps_one_pad_row() {
    let netlist = cell("DEFF_1");
    let plan = plan_of(&netlist);
    let mut devices = 0;
    for unit in &plan.units {
        assert_eq!(unit.lanes.len(), unit.tracks.len() + 1);
        for (k, track) in unit.tracks.iter().enumerate() {
            // no two pads on neighbouring tracks: their poly would be 0.17 um apart
            if track.pad().is_some() {
                assert!(unit.tracks.get(k + 1).and_then(|t| t.pad()).is_none(), "pads at tracks {} and {}", k, k + 1);
            }
            if let Track::Device { n, p, n_jog, p_jog, .. } = track {
                devices += 2;
                if n.gate != p.gate {
                    // each half gate reaches a pad of its own net on the track beside it, on opposite sides
                    assert_eq!(*n_jog, -*p_jog);
                    let pad = |jog: i64| unit.tracks[(k as i64 + jog) as usize].pad().cloned();
                    assert_eq!(pad(*n_jog).as_deref(), Some(n.gate.as_str()));
                    assert_eq!(pad(*p_jog).as_deref(), Some(p.gate.as_str()));
                }
            }
        }
    }
    assert_eq!(devices, netlist.devices.len());
    assert_eq!(plan.sites, 32);
}

// routing

#[test]
fn the_latch_routes_and_is_clean() {
    let text = routed_and_checked(&case("latch.cdl"), "latch");
    assert!(text.contains("0 violations"), "{text}");
}

#[test]
fn the_clock_buffer_pair_routes_and_is_clean() {
    let text = routed_and_checked(&case("clock_buffers.cdl"), "clock_buffers");
    assert!(text.contains("0 violations"), "{text}");
}

#[test]
fn the_constructive_answer_satisfies_the_model() {
    let (rules, tpl) = tech();
    for (netlist, widenings) in [(case("latch.cdl"), 1), (cell("DEFF_1"), 0)] {
        let mut plan = plan_of(&netlist);
        // the latch's clock inverter output sits beside the CK pad until the build adds a blank track there
        for _ in 0..widenings {
            let routing = route::build(&plan, &transistors(&netlist), &netlist.ports, "VGND", "VPWR", &rules, &tpl).unwrap();
            let stuck = route::construct(&routing, 2_000_000);
            assert!(stuck.values.is_none());
            plan = generate::wider(&plan, stuck.stuck.map(|t| &routing.terminals[t]));
        }
        let routing = route::build(&plan, &transistors(&netlist), &netlist.ports, "VGND", "VPWR", &rules, &tpl).unwrap();
        let values = route::construct(&routing, 2_000_000).values.unwrap_or_else(|| panic!("{} has no constructive answer", netlist.name));
        routing.model.check(&values).unwrap();
        // and a broken assignment does not
        let mut broken = values.clone();
        let first_sel = routing.items.iter().find(|i| i.option && values[i.conds[0]]).unwrap().conds[0];
        broken[first_sel] = false;
        assert!(routing.model.check(&broken).is_err());
    }
}

#[test]
fn one_site_under_the_counted_width_is_unsat_at_once() {
    let (rules, tpl) = tech();
    let netlist = case("latch.cdl");
    let plan = plan_of(&netlist);
    // the counted width: the units' tracks, the breaks between them and one edge track each side
    let tracks: i64 = plan.units.iter().map(|u| u.tracks.len() as i64).sum();
    assert_eq!(plan.sites, tracks + ritile::plan::BREAK_TRACKS * (plan.units.len() as i64 - 1) + 2);
    let tight = route::build_at(&plan, plan.sites - 1, &transistors(&netlist), &netlist.ports, "VGND", "VPWR", &rules, &tpl).unwrap();
    let path = scratch("tight").join("LATCH_T.smt2");
    std::fs::write(&path, tight.model.smt("one site under")).unwrap();
    // a small rlimit: the answer must come from the slot rows, not from a search
    let error = solver::solve(&z3(), &path, "LATCH_T", 100_000, 1).unwrap_err();
    assert!(error.message.starts_with("z3 answered unsat"), "{}", error.message);
    assert!(route::build_at(&plan, plan.sites + 1, &transistors(&netlist), &netlist.ports, "VGND", "VPWR", &rules, &tpl).is_err());
}

#[test]
fn an_unknown_under_a_tiny_limit_stops_the_build_with_the_cell_name() {
    let (rules, tpl) = tech();
    let error = generate::generate(&case("latch.cdl"), "VGND", "VPWR", &options("tiny", 1_000), &rules, &tpl).unwrap_err();
    let text = error.to_string();
    assert!(text.starts_with("LATCH_T: z3 answered unknown"), "{text}");
}

#[test]
fn the_flip_flop_model_stops_at_a_tiny_limit() {
    let (rules, tpl) = tech();
    let netlist = cell("DEFF_1");
    let plan = plan_of(&netlist);
    let routing = route::build(&plan, &transistors(&netlist), &netlist.ports, "VGND", "VPWR", &rules, &tpl).unwrap();
    let path = scratch("deff_tiny").join("DEFF_1.smt2");
    std::fs::write(&path, routing.model.smt("tiny limit")).unwrap();
    let error = solver::solve(&z3(), &path, "DEFF_1", 20_000, 1).unwrap_err();
    assert!(error.message.starts_with("z3 answered unknown"), "{}", error.message);
}

// finding 11: cuts of two nets on met1

#[test]
fn two_nets_cuts_keep_their_met1_pads_apart() {
    let (rules, tpl) = tech();
    let dims = Dims::new(&rules).unwrap();
    // along one track: 0.17 um cut and 0.08 um of m1.5 each side make a 0.33 um pad, and m1.2 is 0.16 um
    assert!(dims.mcons_apart((0, 925), (490, 925)));
    assert!(!dims.mcons_apart((0, 925), (485, 925)));
    assert!(dims.mcons_apart((490, 925), (0, 925)));
    assert!(!dims.mcons_apart((485, 925), (0, 925)));
    // in one column: two tracks apart is allowed, neighbouring tracks are not
    assert!(dims.mcons_apart((960, 555), (960, 555 + 2 * tpl.met1_pitch)));
    assert!(!dims.mcons_apart((960, 555), (960, 555 + tpl.met1_pitch)));
    assert!(!dims.mcons_apart((960, 555 + tpl.met1_pitch), (960, 555)));
    // diagonally on neighbouring tracks, one column pitch apart is allowed and half of it is not
    assert!(dims.mcons_apart((0, 555), (480, 555 + tpl.met1_pitch)));
    assert!(!dims.mcons_apart((0, 555), (240, 555 + tpl.met1_pitch)));
    // on the model's half-pitch grid that is three steps along a track
    let netlist = case("latch.cdl");
    let routing = route::build(&plan_of(&netlist), &transistors(&netlist), &netlist.ports, "VGND", "VPWR", &rules, &tpl).unwrap();
    assert_eq!(routing.track_gap, 3);
}

#[test]
fn net_names_that_are_no_plain_words_are_refused() {
    let (rules, tpl) = tech();
    let mut netlist = case("clock_buffers.cdl");
    for d in &mut netlist.devices {
        if d.drain == "CKB" {
            d.drain = "x1/ckb".into();
        }
        if d.gate == "CKB" {
            d.gate = "x1/ckb".into();
        }
    }
    netlist.ports = netlist.ports.iter().map(|p| if p == "CKB" { "x1/ckb".to_string() } else { p.clone() }).collect();
    netlist.directions.clear();
    let plan = plan_of(&netlist);
    let error = route::build(&plan, &transistors(&netlist), &netlist.ports, "VGND", "VPWR", &rules, &tpl).unwrap_err();
    assert!(error.0.contains("not a plain word"), "{}", error.0);
}
