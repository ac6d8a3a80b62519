use std::path::PathBuf;

use ritile::model::{build_units, constructive_sites, decode, write_model, Problem, Transistor};

fn device(name: &str, d: &str, g: &str, s: &str, is_p: bool, w: i64) -> Transistor {
    Transistor {
        name: name.to_string(),
        drain: d.to_string(),
        gate: g.to_string(),
        source: s.to_string(),
        is_p,
        model: if is_p { "sky130_fd_pr__pfet_01v8" } else { "sky130_fd_pr__nfet_01v8_lvt" }.to_string(),
        w,
        l: 150,
    }
}

fn ports(names: &str) -> Vec<String> {
    names.split_whitespace().map(|s| s.to_string()).collect()
}

fn inverter() -> (Vec<Transistor>, Vec<String>) {
    (
        vec![device("MN", "Y", "A", "VGND", false, 420), device("MP", "Y", "A", "VPWR", true, 1200)],
        ports("A Y VGND VNB VPB VPWR"),
    )
}

fn problem(cell: &str, devices: &[Transistor], ports: &[String], sites: Option<i64>) -> Problem {
    let units = build_units(devices, ports).unwrap();
    let sites = sites.unwrap_or_else(|| constructive_sites(&units));
    Problem {
        cell: cell.to_string(),
        units,
        ground: "VGND".to_string(),
        power: "VPWR".to_string(),
        ports: ports.to_vec(),
        sites,
    }
}

fn z3() -> PathBuf {
    if let Ok(path) = std::env::var("RITILE_Z3") {
        return PathBuf::from(path);
    }
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../build/venv/bin/z3");
    assert!(path.exists(), "no z3: set RITILE_Z3 or run make tools");
    path
}

fn solve(problem: &Problem, devices: &[Transistor], name: &str) -> Result<ritile::model::Placement, String> {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("model");
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join(format!("{}.smt2", name));
    std::fs::write(&path, write_model(problem, devices).map_err(|e| e.to_string())?).unwrap();
    let values = ritile::solver::solve(&z3(), &path, &problem.cell, 5_000_000, 1).map_err(|e| e.to_string())?;
    decode(problem, &values).map_err(|e| e.to_string())
}

#[test]
fn inverter_pairs_into_one_unit_of_three_sites() {
    let (devices, ports) = inverter();
    let units = build_units(&devices, &ports).unwrap();
    assert_eq!(units.len(), 1);
    assert!(units[0].n.is_some() && units[0].p.is_some());
    assert_eq!(units[0].gates, vec!["A".to_string()]);
    assert_eq!(constructive_sites(&units), 3);
}

#[test]
fn series_pull_down_forms_one_chain() {
    let devices = vec![
        device("MN1", "Y", "A", "n1", false, 650),
        device("MN2", "n1", "B", "VGND", false, 650),
        device("MP1", "Y", "A", "VPWR", true, 1000),
        device("MP2", "Y", "B", "VPWR", true, 1000),
    ];
    let units = build_units(&devices, &ports("A B Y VGND VNB VPB VPWR")).unwrap();
    let chains: Vec<usize> = units.iter().filter_map(|u| u.n.as_ref()).map(|c| c.devices.len()).collect();
    assert_eq!(chains, vec![2]);
}

#[test]
fn inverter_solves_with_its_trunk_beside_the_drain_and_its_pad_on_the_gate() {
    let (devices, ports) = inverter();
    let problem = problem("INV_1", &devices, &ports, None);
    let placement = solve(&problem, &devices, "inv").unwrap();
    let (slot, flipped) = placement.units[0];
    assert_eq!(slot, 1);
    assert_eq!(placement.pads["A"], 1);
    // the drain sits at column 2 unflipped and column 1 flipped; the trunk must be on the side away from the source
    let expected = if flipped { 0 } else { 2 };
    assert_eq!(placement.trunks["Y"], expected);
}

#[test]
fn inverter_in_two_sites_is_refused() {
    let (devices, ports) = inverter();
    let problem = problem("INV_1", &devices, &ports, Some(2));
    let error = write_model(&problem, &devices).unwrap_err().to_string();
    assert!(error.contains("does not fit"), "{}", error);
}

#[test]
fn two_inverters_break_their_diffusion_and_one_site_less_is_unsat() {
    let devices = vec![
        device("MN1", "Y", "A", "VGND", false, 420),
        device("MP1", "Y", "A", "VPWR", true, 1200),
        device("MN2", "Z", "B", "VGND", false, 420),
        device("MP2", "Z", "B", "VPWR", true, 1200),
    ];
    let ports = ports("A B Y Z VGND VNB VPB VPWR");
    // abutted, their input pads would sit on neighbouring tracks, so the constructive pass breaks the diffusion
    let fits = problem("INV2X", &devices, &ports, None);
    assert_eq!(fits.sites, 6);
    let placement = solve(&fits, &devices, "two_inverters").unwrap();
    assert_eq!(placement.pads.len(), 2);
    let tight = problem("INV2X", &devices, &ports, Some(5));
    let error = solve(&tight, &devices, "two_inverters_tight").unwrap_err();
    assert!(error.contains("unsat"), "{}", error);
}

#[test]
fn a_net_name_that_is_no_plain_word_is_refused() {
    let devices = vec![device("MN", "x1/n", "A", "VGND", false, 420), device("MP", "x1/n", "A", "VPWR", true, 1200)];
    let ports = ports("A VGND VNB VPB VPWR");
    let problem = problem("ODD", &devices, &ports, Some(3));
    assert!(write_model(&problem, &devices).unwrap_err().to_string().contains("not a plain word"));
}
