// The generator and the checker must not depend on each other, directly or through another package.

use std::collections::{BTreeMap, BTreeSet};
use std::process::Command;

fn dependency_graph() -> BTreeMap<String, BTreeSet<String>> {
    let cargo = std::env::var("CARGO").unwrap_or_else(|_| "cargo".to_string());
    let output = Command::new(cargo)
        .args(["metadata", "--format-version", "1"])
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .expect("cargo metadata could not be started");
    assert!(output.status.success(), "cargo metadata failed: {}", String::from_utf8_lossy(&output.stderr));
    let json: serde_json::Value = serde_json::from_slice(&output.stdout).expect("cargo metadata gave no JSON");

    let mut names = BTreeMap::new();
    for package in json["packages"].as_array().expect("no packages in cargo metadata") {
        names.insert(package["id"].as_str().unwrap().to_string(), package["name"].as_str().unwrap().to_string());
    }
    let mut graph = BTreeMap::new();
    for node in json["resolve"]["nodes"].as_array().expect("no resolve graph in cargo metadata") {
        let name = names[node["id"].as_str().unwrap()].clone();
        let deps = node["deps"]
            .as_array()
            .unwrap()
            .iter()
            .map(|d| names[d["pkg"].as_str().unwrap()].clone())
            .collect();
        graph.insert(name, deps);
    }
    graph
}

fn reaches(graph: &BTreeMap<String, BTreeSet<String>>, from: &str, to: &str) -> bool {
    let mut seen = BTreeSet::new();
    let mut stack = vec![from.to_string()];
    while let Some(name) = stack.pop() {
        if !seen.insert(name.clone()) {
            continue;
        }
        for dep in graph.get(&name).into_iter().flatten() {
            if dep == to {
                return true;
            }
            stack.push(dep.clone());
        }
    }
    false
}

#[test]
fn generator_and_checker_are_independent() {
    let graph = dependency_graph();
    assert!(graph.contains_key("ritile"), "cargo metadata does not list ritile");
    assert!(graph.contains_key("ritile-check"), "cargo metadata does not list ritile-check");
    assert!(!reaches(&graph, "ritile", "ritile-check"), "ritile depends on ritile-check");
    assert!(!reaches(&graph, "ritile-check", "ritile"), "ritile-check depends on ritile");
}

#[test]
fn reachability_sees_an_indirect_dependency() {
    let mut graph = BTreeMap::new();
    graph.insert("a".to_string(), BTreeSet::from(["b".to_string()]));
    graph.insert("b".to_string(), BTreeSet::from(["c".to_string()]));
    assert!(reaches(&graph, "a", "c"));
    assert!(!reaches(&graph, "c", "a"));
}
