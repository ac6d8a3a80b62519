// Placement and li1 track model of one row cell, written as SMT-LIB2.
//
// Series transistors that share diffusion form chains, and an n chain and a p chain with the same gates form a
// unit that occupies consecutive gate columns. The model places every unit in a slot with an orientation, puts
// each gate net's input pad on one of its gate tracks and each output net's li1 trunk on a track beside its
// contacts, and keeps every track of the gate band to one net. All choices are 0-1 integers in linear sums.

use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::fmt::Write;

#[derive(Clone, Debug)]
pub struct Transistor {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub is_p: bool,
    pub model: String,
    /// width and length in nm
    pub w: i64,
    pub l: i64,
}

#[derive(Clone, Debug)]
pub struct ModelError(pub String);

impl std::fmt::Display for ModelError {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for ModelError {}

/// Devices in series from node 0 to node g; device i lies between nodes i and i + 1.
#[derive(Clone, Debug)]
pub struct Chain {
    pub nodes: Vec<String>,
    pub devices: Vec<Transistor>,
}

impl Chain {
    fn gates(&self) -> Vec<String> {
        self.devices.iter().map(|d| d.gate.clone()).collect()
    }

    fn reversed(&self) -> Chain {
        let mut nodes = self.nodes.clone();
        nodes.reverse();
        let mut devices = self.devices.clone();
        devices.reverse();
        Chain { nodes, devices }
    }
}

/// Gate columns shared by an n chain and a p chain (either may be absent).
#[derive(Clone, Debug)]
pub struct Unit {
    pub gates: Vec<String>,
    pub n: Option<Chain>,
    pub p: Option<Chain>,
}

impl Unit {
    pub fn length(&self) -> i64 {
        self.gates.len() as i64
    }

    /// The chain of one band as drawn with the given orientation.
    pub fn band(&self, p_band: bool, flipped: bool) -> Option<Chain> {
        let chain = if p_band { self.p.as_ref() } else { self.n.as_ref() }?;
        Some(if flipped { chain.reversed() } else { chain.clone() })
    }
}

/// A cell ready for the model: its units, supply and signal nets, and the width in sites.
#[derive(Clone, Debug)]
pub struct Problem {
    pub cell: String,
    pub units: Vec<Unit>,
    pub ground: String,
    pub power: String,
    pub ports: Vec<String>,
    pub sites: i64,
}

/// The decoded answer.
#[derive(Clone, Debug, PartialEq)]
pub struct Placement {
    /// (first contact column, flipped) for every unit
    pub units: Vec<(i64, bool)>,
    /// gate net -> li1 track of its input pad
    pub pads: BTreeMap<String, i64>,
    /// output net -> li1 track of its trunk
    pub trunks: BTreeMap<String, i64>,
}

/// Groups transistors into chains and chains into units.
pub fn build_units(devices: &[Transistor], ports: &[String]) -> Result<Vec<Unit>, ModelError> {
    let mut chains = Vec::new();
    for is_p in [false, true] {
        let kind: Vec<&Transistor> = devices.iter().filter(|d| d.is_p == is_p).collect();
        chains.extend(chain_devices(&kind, devices, ports));
    }

    // pair n and p chains with equal gate sequences, in netlist order
    let mut units = Vec::new();
    let mut used = vec![false; chains.len()];
    for i in 0..chains.len() {
        if used[i] {
            continue;
        }
        used[i] = true;
        let first = chains[i].clone();
        let first_is_p = first.devices[0].is_p;
        let mut partner = None;
        for j in (i + 1)..chains.len() {
            if used[j] || chains[j].devices[0].is_p == first_is_p {
                continue;
            }
            if chains[j].gates() == first.gates() {
                partner = Some(chains[j].clone());
            } else if chains[j].reversed().gates() == first.gates() {
                partner = Some(chains[j].reversed());
            }
            if partner.is_some() {
                used[j] = true;
                break;
            }
        }
        let gates = first.gates();
        let (n, p) = if first_is_p { (partner, Some(first)) } else { (Some(first), partner) };
        units.push(Unit { gates, n, p });
    }
    Ok(units)
}

fn chain_devices(kind: &[&Transistor], all: &[Transistor], ports: &[String]) -> Vec<Chain> {
    // a node is internal to a chain when it is no port, no gate, and joins exactly two devices of one kind
    let mut diffusion_uses: HashMap<&str, usize> = HashMap::new();
    for d in all {
        *diffusion_uses.entry(d.drain.as_str()).or_default() += 1;
        *diffusion_uses.entry(d.source.as_str()).or_default() += 1;
    }
    let gate_nets: BTreeSet<&str> = all.iter().map(|d| d.gate.as_str()).collect();
    let internal = |node: &str| {
        !ports.iter().any(|p| p == node) && !gate_nets.contains(node) && diffusion_uses.get(node) == Some(&2)
    };

    let mut taken = vec![false; kind.len()];
    let mut chains = Vec::new();
    for start in 0..kind.len() {
        if taken[start] {
            continue;
        }
        taken[start] = true;
        let first = kind[start];
        let mut chain = Chain {
            nodes: vec![first.source.clone(), first.drain.clone()],
            devices: vec![first.clone()],
        };
        // grow at the right end, then at the left end
        for side in [true, false] {
            loop {
                let end = if side { chain.nodes.last().unwrap().clone() } else { chain.nodes[0].clone() };
                if !internal(&end) {
                    break;
                }
                let next = (0..kind.len()).find(|&j| !taken[j] && (kind[j].source == end || kind[j].drain == end));
                let Some(j) = next else { break };
                taken[j] = true;
                let d = kind[j];
                let far = if d.source == end { d.drain.clone() } else { d.source.clone() };
                if side {
                    chain.nodes.push(far);
                    chain.devices.push(d.clone());
                } else {
                    chain.nodes.insert(0, far);
                    chain.devices.insert(0, d.clone());
                }
            }
        }
        chains.push(chain);
    }
    chains
}

/// Whether a chain node gets a diffusion contact: chain ends always, inner nodes only when they leave the chain.
pub fn contacted(chain: &Chain, index: usize, ports: &[String], all: &[Transistor]) -> bool {
    if index == 0 || index + 1 == chain.nodes.len() {
        return true;
    }
    let node = &chain.nodes[index];
    let uses = all.iter().filter(|d| &d.drain == node || &d.source == node).count();
    ports.iter().any(|p| p == node) || all.iter().any(|d| &d.gate == node) || uses != 2
}

/// Width in sites from a constructive left-to-right pass: each unit abuts the last one where the shared
/// diffusion nodes match in both bands and the two gates beside the junction carry one net (two input pads on
/// neighbouring tracks are refused), and leaves one empty column otherwise.
pub fn constructive_sites(units: &[Unit]) -> i64 {
    if units.is_empty() {
        return 1;
    }
    let mut column = 1;
    let mut last: Option<(usize, bool)> = None;
    for (index, unit) in units.iter().enumerate() {
        let mut start = column;
        if let Some((previous, flipped)) = last {
            let shares = [false, true].iter().any(|&f| shares_node(&units[previous], flipped, unit, f));
            start = if shares { column } else { column + 2 };
        }
        let flip = match last {
            Some((previous, flipped)) => !shares_node(&units[previous], flipped, unit, false)
                && shares_node(&units[previous], flipped, unit, true),
            None => false,
        };
        column = start + unit.length();
        last = Some((index, flip));
    }
    column + 1
}

fn shares_node(left: &Unit, left_flip: bool, right: &Unit, right_flip: bool) -> bool {
    let last_gate = if left_flip { left.gates.first() } else { left.gates.last() };
    let first_gate = if right_flip { right.gates.last() } else { right.gates.first() };
    if last_gate != first_gate {
        return false;
    }
    [false, true].iter().all(|&p_band| {
        match (left.band(p_band, left_flip), right.band(p_band, right_flip)) {
            (Some(a), Some(b)) => a.nodes.last() == b.nodes.first(),
            (None, None) => true,
            _ => false,
        }
    })
}

/// Nets at each contacted column of a unit placed at slot k with an orientation: (band is p, column, net).
pub fn unit_contacts(
    unit: &Unit,
    slot: i64,
    flipped: bool,
    ports: &[String],
    all: &[Transistor],
) -> Vec<(bool, i64, String)> {
    let mut out = Vec::new();
    for p_band in [false, true] {
        if let Some(chain) = unit.band(p_band, flipped) {
            for (i, node) in chain.nodes.iter().enumerate() {
                if contacted(&chain, i, ports, all) {
                    out.push((p_band, slot + i as i64, node.clone()));
                }
            }
        }
    }
    out
}

fn var_slot(u: usize, k: i64) -> String {
    format!("slot_{}_{}", u, k)
}

fn var_flip(u: usize) -> String {
    format!("flip_{}", u)
}

fn var_pad(net: &str, u: usize, i: usize, k: i64) -> String {
    format!("pad_{}_{}_{}_{}", net, u, i, k)
}

fn var_trunk(net: &str, t: i64) -> String {
    format!("trunk_{}_{}", net, t)
}

/// (flip literal as an SMT term that is 1 when the unit has the given orientation)
fn flip_literal(u: usize, flipped: bool) -> String {
    if flipped {
        var_flip(u)
    } else {
        format!("(- 1 {})", var_flip(u))
    }
}

fn sum(terms: &[String]) -> String {
    match terms.len() {
        0 => "0".to_string(),
        1 => terms[0].clone(),
        _ => format!("(+ {})", terms.join(" ")),
    }
}

/// Builds the model text. Slots run over contact columns 1 .. sites - 1.
pub fn write_model(problem: &Problem, devices: &[Transistor]) -> Result<String, ModelError> {
    for d in devices {
        for net in [&d.drain, &d.gate, &d.source] {
            if net.is_empty() || !net.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                return Err(ModelError(format!(
                    "{}: net name {:?} of device {} is not a plain word, so it cannot name a model variable",
                    problem.cell, net, d.name
                )));
            }
        }
    }
    let mut smt = String::new();
    let mut vars: Vec<String> = Vec::new();
    let mut asserts: Vec<String> = Vec::new();
    let last_column = problem.sites - 1;
    let tracks = problem.sites;
    let supply = |net: &str| net == problem.ground || net == problem.power;

    // unit slots and orientations
    let mut slots: Vec<Vec<i64>> = Vec::new();
    for (u, unit) in problem.units.iter().enumerate() {
        let range: Vec<i64> = (1..=last_column - unit.length()).collect();
        if range.is_empty() {
            return Err(ModelError(format!("{}: unit {} does not fit in {} sites", problem.cell, u, problem.sites)));
        }
        for &k in &range {
            vars.push(var_slot(u, k));
        }
        vars.push(var_flip(u));
        asserts.push(format!("(= {} 1)", sum(&range.iter().map(|&k| var_slot(u, k)).collect::<Vec<_>>())));
        slots.push(range);
    }

    // units neither overlap nor leave a diffusion gap of one column; a shared column needs equal nets
    for u in 0..problem.units.len() {
        for v in (u + 1)..problem.units.len() {
            for &k in &slots[u] {
                for &m in &slots[v] {
                    let (a0, a1) = (k, k + problem.units[u].length());
                    let (b0, b1) = (m, m + problem.units[v].length());
                    let (left, right, lk, rk) = if a0 <= b0 { (u, v, k, m) } else { (v, u, m, k) };
                    let (l_end, r_start) = if a0 <= b0 { (a1, b0) } else { (b1, a0) };
                    if r_start < l_end || r_start == l_end + 1 {
                        asserts.push(format!("(<= (+ {} {}) 1)", var_slot(u, k), var_slot(v, m)));
                    } else if r_start == l_end {
                        for lf in [false, true] {
                            for rf in [false, true] {
                                if !shares_node(&problem.units[left], lf, &problem.units[right], rf) {
                                    asserts.push(format!(
                                        "(<= (+ {} {} {} {}) 3)",
                                        var_slot(left, lk),
                                        var_slot(right, rk),
                                        flip_literal(left, lf),
                                        flip_literal(right, rf)
                                    ));
                                }
                            }
                        }
                    }
                }
            }
        }
    }

    // input pads: each gate net gets one pad on one of its gate tracks
    let mut pads_at_track: BTreeMap<i64, Vec<String>> = BTreeMap::new();
    let mut gate_nets: BTreeMap<String, Vec<String>> = BTreeMap::new();
    for (u, unit) in problem.units.iter().enumerate() {
        for (i, gate) in unit.gates.iter().enumerate() {
            for &k in &slots[u] {
                let pad = var_pad(gate, u, i, k);
                vars.push(pad.clone());
                asserts.push(format!("(<= {} {})", pad, var_slot(u, k)));
                pads_at_track.entry(k + i as i64).or_default().push(pad.clone());
                gate_nets.entry(gate.clone()).or_default().push(pad);
            }
        }
    }
    for (net, pads) in &gate_nets {
        if supply(net) {
            return Err(ModelError(format!("{}: gate tied to supply net {} is not supported", problem.cell, net)));
        }
        asserts.push(format!("(= {} 1)", sum(pads)));
    }

    // output trunks: every signal net with diffusion contacts gets one li1 trunk track
    let mut output_nets: BTreeSet<String> = BTreeSet::new();
    let mut output_bands: BTreeMap<String, BTreeSet<bool>> = BTreeMap::new();
    for (u, unit) in problem.units.iter().enumerate() {
        for flipped in [false, true] {
            for (p_band, _, net) in unit_contacts(unit, 0, flipped, &problem.ports, devices) {
                if supply(&net) {
                    let right_rail = if p_band { net == problem.power } else { net == problem.ground };
                    if !right_rail {
                        return Err(ModelError(format!(
                            "{}: unit {} contacts {} in the {} band, which has no rail of that net",
                            problem.cell,
                            u,
                            net,
                            if p_band { "p" } else { "n" }
                        )));
                    }
                } else {
                    output_nets.insert(net.clone());
                    output_bands.entry(net).or_default().insert(p_band);
                }
            }
        }
    }
    for net in &output_nets {
        let terms: Vec<String> = (0..tracks).map(|t| var_trunk(net, t)).collect();
        vars.extend(terms.iter().cloned());
        asserts.push(format!("(= {} 1)", sum(&terms)));
    }

    // a trunk lies on a track beside each of its contact columns, and beside no other net's contact
    for (u, unit) in problem.units.iter().enumerate() {
        for &k in &slots[u] {
            for flipped in [false, true] {
                let contacts = unit_contacts(unit, k, flipped, &problem.ports, devices);
                for (p_band, column, net) in &contacts {
                    if output_nets.contains(net) {
                        let beside: Vec<String> = [column - 1, *column]
                            .iter()
                            .filter(|&&t| t >= 0 && t < tracks)
                            .map(|&t| var_trunk(net, t))
                            .collect();
                        asserts.push(format!(
                            "(<= (- (+ {} {}) {}) 1)",
                            var_slot(u, k),
                            flip_literal(u, flipped),
                            sum(&beside)
                        ));
                    }
                    for other in &output_nets {
                        if other == net || !output_bands[other].contains(p_band) {
                            continue;
                        }
                        for t in [column - 1, *column] {
                            if t >= 0 && t < tracks {
                                asserts.push(format!(
                                    "(<= (+ {} {} {}) 2)",
                                    var_slot(u, k),
                                    flip_literal(u, flipped),
                                    var_trunk(other, t)
                                ));
                            }
                        }
                    }
                }
            }
        }
    }

    // gate band: one net a track, and no input pads on neighbouring tracks (their poly would be too close)
    for t in 0..tracks {
        let mut users: Vec<String> = pads_at_track.get(&t).cloned().unwrap_or_default();
        users.extend(output_nets.iter().map(|net| var_trunk(net, t)));
        if users.len() > 1 {
            asserts.push(format!("(<= {} 1)", sum(&users)));
        }
        let mut pair: Vec<String> = pads_at_track.get(&t).cloned().unwrap_or_default();
        pair.extend(pads_at_track.get(&(t + 1)).cloned().unwrap_or_default());
        if pair.len() > 1 {
            asserts.push(format!("(<= {} 1)", sum(&pair)));
        }
    }

    writeln!(smt, "; {} placement and li1 track model at {} sites", problem.cell, problem.sites).unwrap();
    writeln!(smt, "(set-logic QF_LIA)").unwrap();
    writeln!(smt, "(set-option :produce-models true)").unwrap();
    for v in &vars {
        writeln!(smt, "(declare-const {} Int)", v).unwrap();
        writeln!(smt, "(assert (and (<= 0 {}) (<= {} 1)))", v, v).unwrap();
    }
    let mut written = BTreeSet::new();
    for a in &asserts {
        if written.insert(a.as_str()) {
            writeln!(smt, "(assert {})", a).unwrap();
        }
    }
    writeln!(smt, "(check-sat)").unwrap();
    writeln!(smt, "(get-info :reason-unknown)").unwrap();
    writeln!(smt, "(get-model)").unwrap();
    Ok(smt)
}

/// Reads the solver's values back into a placement; every variable must have a value.
pub fn decode(problem: &Problem, values: &HashMap<String, i64>) -> Result<Placement, ModelError> {
    let get = |name: &str| {
        values
            .get(name)
            .copied()
            .ok_or_else(|| ModelError(format!("{}: the solver gave no value for {}", problem.cell, name)))
    };
    let mut units = Vec::new();
    let mut pads = BTreeMap::new();
    for (u, unit) in problem.units.iter().enumerate() {
        let mut chosen = None;
        for k in 1..=(problem.sites - 1 - unit.length()) {
            if get(&var_slot(u, k))? == 1 {
                chosen = Some(k);
            }
        }
        let k = chosen.ok_or_else(|| ModelError(format!("{}: unit {} has no slot in the answer", problem.cell, u)))?;
        units.push((k, get(&var_flip(u))? == 1));
        for (i, gate) in unit.gates.iter().enumerate() {
            let pad = var_pad(gate, u, i, k);
            if values.get(&pad) == Some(&1) {
                pads.insert(gate.clone(), k + i as i64);
            }
        }
    }
    let mut trunks = BTreeMap::new();
    for name in values.keys() {
        if let Some(rest) = name.strip_prefix("trunk_") {
            if values[name] == 1 {
                let (net, track) = rest.rsplit_once('_').ok_or_else(|| {
                    ModelError(format!("{}: unreadable variable {}", problem.cell, name))
                })?;
                let track: i64 = track
                    .parse()
                    .map_err(|_| ModelError(format!("{}: unreadable variable {}", problem.cell, name)))?;
                trunks.insert(net.to_string(), track);
            }
        }
    }
    Ok(Placement { units, pads, trunks })
}
