use std::collections::HashMap;
use std::path::PathBuf;

use ritile::cdl::{read_cdl, Netlist};

use crate::common;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn cdl() -> Netlist {
    read_cdl(&root().join("cells/DEFF_1.cdl")).unwrap_or_else(|e| panic!("{e}"))
}

fn bench_text() -> String {
    std::fs::read_to_string(root().join("benches/deff1_sizing.sp")).expect("cannot read benches/deff1_sizing.sp")
}

/// One X line of the bench's DEFF_1 subcircuit, with its width parameter and that parameter's default.
struct BenchDevice {
    name: String,
    nets: Vec<String>,
    model: String,
    width: Option<(String, Option<f64>)>,
    length: Option<f64>,
}

/// Joins continuation lines and drops comments and blank lines.
fn statements(text: &str) -> Vec<String> {
    let mut joined: Vec<String> = Vec::new();
    for line in text.lines() {
        let line = line.split(';').next().unwrap().trim_end();
        let trimmed = line.trim_start();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        match (trimmed.strip_prefix('+'), joined.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest.trim());
            }
            _ => joined.push(trimmed.to_string()),
        }
    }
    joined
}

fn key_values(words: &[&str]) -> HashMap<String, String> {
    words
        .iter()
        .filter_map(|word| word.split_once('='))
        .map(|(key, value)| (key.to_ascii_lowercase(), value.to_string()))
        .collect()
}

/// Reads the ports and devices of `.subckt DEFF_1` and the defaults of the top-level `.param` cards.
fn bench_cell(text: &str) -> Result<(Vec<String>, Vec<BenchDevice>), String> {
    let mut params = HashMap::new();
    let mut ports = None;
    let mut lines = Vec::new();
    let mut inside = false;
    for statement in statements(text) {
        let words: Vec<&str> = statement.split_whitespace().collect();
        let head = words[0].to_ascii_lowercase();
        if head == ".subckt" && words.get(1).is_some_and(|name| name.eq_ignore_ascii_case("DEFF_1")) {
            ports = Some(words[2..].iter().map(|port| port.to_string()).collect::<Vec<_>>());
            inside = true;
        } else if head == ".ends" {
            inside = false;
        } else if head == ".param" && !inside {
            for (key, value) in key_values(&words[1..]) {
                params.insert(key, value.parse::<f64>().ok());
            }
        } else if inside {
            lines.push(statement.clone());
        }
    }
    let ports = ports.ok_or("the bench has no .subckt DEFF_1")?;

    let mut devices = Vec::new();
    for line in lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        if !words[0].to_ascii_uppercase().starts_with('X') || words.len() < 6 {
            return Err(format!("DEFF_1 in the bench holds a line that is no X device: {line}"));
        }
        let values = key_values(&words[6..]);
        let width = values.get("w").map(|value| {
            let name = value.trim_start_matches('{').trim_end_matches('}').to_ascii_lowercase();
            let default = params.get(&name).copied().flatten();
            (name, default)
        });
        devices.push(BenchDevice {
            name: words[0][1..].to_string(),
            nets: words[1..5].iter().map(|net| net.to_string()).collect(),
            model: words[5].to_string(),
            width,
            length: values.get("l").and_then(|value| value.parse().ok()),
        });
    }
    Ok((ports, devices))
}

/// Lists every way in which the bench's DEFF_1 differs from the CDL; SPICE names compare without case.
fn differences(cell: &Netlist, text: &str) -> Vec<String> {
    let (ports, devices) = match bench_cell(text) {
        Ok(found) => found,
        Err(message) => return vec![message],
    };
    let same = |a: &str, b: &str| a.eq_ignore_ascii_case(b);
    let mut faults = Vec::new();
    if ports.len() != cell.ports.len() || ports.iter().zip(&cell.ports).any(|(a, b)| !same(a, b)) {
        faults.push(format!("ports {} in the bench, {} in the CDL", ports.join(" "), cell.ports.join(" ")));
    }

    for device in &cell.devices {
        let Some(found) = devices.iter().find(|d| same(&d.name, &device.name)) else {
            faults.push(format!("{} is missing from the bench", device.name));
            continue;
        };
        let nets = [&device.drain, &device.gate, &device.source, &device.body];
        if nets.iter().zip(&found.nets).any(|(a, b)| !same(a, b)) {
            let cdl_nets: Vec<&str> = nets.iter().map(|net| net.as_str()).collect();
            faults.push(format!(
                "{} has nets {} in the bench, {} in the CDL",
                device.name,
                found.nets.join(" "),
                cdl_nets.join(" ")
            ));
        }
        if !same(&found.model, &device.model) {
            faults.push(format!("{} is {} in the bench, {} in the CDL", device.name, found.model, device.model));
        }
        match &found.width {
            None => faults.push(format!("{} has no w in the bench", device.name)),
            Some((name, None)) => {
                faults.push(format!("{} takes w from {name}, which no .param gives a number", device.name))
            }
            Some((name, Some(default))) if (default - device.w_um).abs() > 1e-9 => faults.push(format!(
                "{}: {name} defaults to {default} in the bench, the CDL has W={}",
                device.name, device.w_um
            )),
            Some(_) => {}
        }
        if found.length.is_none_or(|length| (length - device.l_um).abs() > 1e-9) {
            faults
                .push(format!("{} has l {:?} in the bench, the CDL has L={}", device.name, found.length, device.l_um));
        }
    }
    for device in &devices {
        if !cell.devices.iter().any(|d| same(&d.name, &device.name)) {
            faults.push(format!("X{} of the bench is not in the CDL", device.name));
        }
    }
    faults
}

#[test]
fn bench_holds_the_cells_circuit() {
    let cell = cdl();
    assert_eq!(cell.devices.len(), 26);
    let faults = differences(&cell, &bench_text());
    assert!(faults.is_empty(), "the bench differs from cells/DEFF_1.cdl:\n{}", faults.join("\n"));
}

#[test]
fn changed_width_is_caught() {
    let cell = cdl();
    let width = cell.devices.iter().find(|d| d.name == "MN3").unwrap().w_um;
    let text = bench_text();
    let default = format!("w_mn3={width}");
    assert!(text.contains(&default), "no {default} in the bench");
    let changed = text.replacen(&default, &format!("w_mn3={}", width + 0.05), 1);

    let faults = differences(&cell, &changed);
    assert_eq!(faults.len(), 1, "{faults:?}");
    assert!(faults[0].starts_with("MN3: w_mn3 defaults to"), "{}", faults[0]);
}

#[test]
fn missing_device_is_caught() {
    let cell = cdl();
    let text = bench_text();
    let without: String =
        text.lines().filter(|line| !line.starts_with("XMP7 ")).map(|line| format!("{line}\n")).collect();
    assert_ne!(without, text, "no XMP7 line in the bench");

    let faults = differences(&cell, &without);
    assert_eq!(faults, ["MP7 is missing from the bench"]);
}

#[test]
fn changed_nets_model_and_extra_device_are_caught() {
    let cell = cdl();
    let text = bench_text();
    let swapped = text.replacen("XMN12 m ckb b2", "XMN12 m ckp b2", 1);
    let model = text.replacen(
        "XMP13 Q m VPWR VPB sky130_fd_pr__pfet_01v8_hvt",
        "XMP13 Q m VPWR VPB sky130_fd_pr__pfet_01v8",
        1,
    );
    let extra = text.replacen(".ends", "XMN14 Q m VGND VNB sky130_fd_pr__nfet_01v8 w={w_mn13} l=0.15\n.ends", 1);
    for changed in [&swapped, &model, &extra] {
        assert_ne!(changed, &text);
    }

    let faults = differences(&cell, &swapped);
    assert_eq!(faults.len(), 1, "{faults:?}");
    assert!(faults[0].starts_with("MN12 has nets m ckp b2 VNB"), "{}", faults[0]);
    assert_eq!(
        differences(&cell, &model),
        ["MP13 is sky130_fd_pr__pfet_01v8 in the bench, sky130_fd_pr__pfet_01v8_hvt in the CDL"]
    );
    assert_eq!(differences(&cell, &extra), ["XMN14 of the bench is not in the CDL"]);
}

#[test]
fn missing_ngspice_fails() {
    common::assert_fails_without_ngspice("deff1_sizing.sh", None);
}
