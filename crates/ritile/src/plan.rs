// Column plan of one row cell.
//
// Every n transistor is paired with a p transistor that joins the same nodes (the supplies and the two sides of
// a series stack counting as alike), and each pair is one gate column, full when both gates are one net and split
// otherwise. The pairs are edges of a graph over the nodes, and Euler trails through that graph give units of
// columns that share diffusion. The row holds one row of gate pads, so a column plan puts a blank track between
// two pads, and a split column sends its two half gates by poly jogs to pads on the tracks at either side.

use std::collections::{BTreeMap, BTreeSet};

use crate::model::{ModelError, Transistor};

/// The class of the supply nodes: VGND in the n band and VPWR in the p band.
pub const SUPPLY: &str = "SUPPLY";

/// One gate track of a unit.
#[derive(Clone, Debug, PartialEq)]
pub enum Track {
    /// A column of one n and one p transistor; `pad` is the net of a pad in this track's pad row.
    Device { n: Box<Transistor>, p: Box<Transistor>, pad: Option<String>, n_jog: i64, p_jog: i64 },
    /// No gate; diffusion runs through, and the pad row may hold a pad.
    Blank { pad: Option<String> },
}

impl Track {
    pub fn pad(&self) -> Option<&String> {
        match self {
            Track::Device { pad, .. } | Track::Blank { pad } => pad.as_ref(),
        }
    }
}

/// Columns that share diffusion, with the node of each band at every lane between and around them.
#[derive(Clone, Debug, PartialEq)]
pub struct Unit {
    pub tracks: Vec<Track>,
    /// (n node, p node) at lane i, left of track i; one more lane than tracks
    pub lanes: Vec<(String, String)>,
}

impl Unit {
    /// The unit drawn right to left.
    pub fn mirrored(&self) -> Unit {
        let tracks = self
            .tracks
            .iter()
            .rev()
            .map(|t| match t {
                Track::Device { n, p, pad, n_jog, p_jog } => Track::Device {
                    n: n.clone(),
                    p: p.clone(),
                    pad: pad.clone(),
                    n_jog: -n_jog,
                    p_jog: -p_jog,
                },
                blank => blank.clone(),
            })
            .collect();
        let lanes = self.lanes.iter().rev().cloned().collect();
        Unit { tracks, lanes }
    }
}

/// Units from left to right, each starting at a gate track, in a cell of `sites` sites.
#[derive(Clone, Debug, PartialEq)]
pub struct Plan {
    pub cell: String,
    pub units: Vec<Unit>,
    pub starts: Vec<i64>,
    pub sites: i64,
}

/// A gate column before planning: the pair and the class of its left and right node.
#[derive(Clone, Debug)]
struct Pair {
    n: Transistor,
    p: Transistor,
    ends: (String, String),
    /// (n left, p left, n right, p right) when the pair is drawn forward
    nodes: (String, String, String, String),
}

fn is_supply(node: &str, ground: &str, power: &str) -> bool {
    node == ground || node == power
}

/// Pairs n and p transistors into columns, and names the class of every node of each pair.
fn pair_devices(cell: &str, devices: &[Transistor], ports: &[String], ground: &str, power: &str) -> Result<Vec<Pair>, ModelError> {
    let gates: BTreeSet<&str> = devices.iter().map(|d| d.gate.as_str()).collect();
    let mut uses: BTreeMap<(&str, bool), usize> = BTreeMap::new();
    for d in devices {
        *uses.entry((d.drain.as_str(), d.is_p)).or_default() += 1;
        *uses.entry((d.source.as_str(), d.is_p)).or_default() += 1;
    }
    // a node inside a stack: no port, no gate, two transistors of one band and none of the other
    let inside = |node: &str, is_p: bool| {
        !ports.iter().any(|p| p == node)
            && !gates.contains(node)
            && !is_supply(node, ground, power)
            && uses.get(&(node, is_p)) == Some(&2)
            && !uses.contains_key(&(node, !is_p))
    };
    for d in devices {
        if d.gate == ground || d.gate == power {
            return Err(ModelError(format!("{}: device {} has its gate on the supply {}", cell, d.name, d.gate)));
        }
        let wrong = if d.is_p { ground } else { power };
        if d.drain == wrong || d.source == wrong {
            return Err(ModelError(format!("{}: device {} reaches {}, which its band has no rail of", cell, d.name, wrong)));
        }
    }

    let n_devices: Vec<&Transistor> = devices.iter().filter(|d| !d.is_p).collect();
    let p_devices: Vec<&Transistor> = devices.iter().filter(|d| d.is_p).collect();
    let mut inner: BTreeMap<String, String> = BTreeMap::new();
    let class = |node: &str, is_p: bool, inner: &BTreeMap<String, String>| -> Option<String> {
        if is_supply(node, ground, power) {
            return Some(SUPPLY.to_string());
        }
        if inside(node, is_p) {
            let key = if is_p { inner.iter().find(|(_, v)| v.as_str() == node).map(|(k, _)| k.clone()) } else { inner.contains_key(node).then(|| node.to_string()) };
            return key.map(|k| format!("{}|{}", k, inner[&k]));
        }
        Some(node.to_string())
    };
    let mut n_taken = vec![false; n_devices.len()];
    let mut p_taken = vec![false; p_devices.len()];
    let mut pairs: Vec<(usize, usize, bool)> = Vec::new();

    // full columns before split ones, exact ends before ends that join two stack nodes
    for full in [true, false] {
        loop {
            let mut found = None;
            'search: for join in [false, true] {
                for (i, n) in n_devices.iter().enumerate() {
                    if n_taken[i] {
                        continue;
                    }
                    for (j, p) in p_devices.iter().enumerate() {
                        if p_taken[j] || (n.gate == p.gate) != full {
                            continue;
                        }
                        for (pa, pb) in [(&p.source, &p.drain), (&p.drain, &p.source)] {
                            let mut new_inner = Vec::new();
                            let mut fits = true;
                            for (a, b) in [(&n.source, pa), (&n.drain, pb)] {
                                match (class(a, false, &inner), class(b, true, &inner)) {
                                    (Some(x), Some(y)) if x == y => {}
                                    (None, None) if join && !inner.values().any(|v| v == b) => new_inner.push((a.clone(), b.clone())),
                                    _ => fits = false,
                                }
                            }
                            if fits {
                                found = Some((i, j, pa == &p.source, new_inner));
                                break 'search;
                            }
                        }
                    }
                }
            }
            let Some((i, j, straight, new_inner)) = found else { break };
            n_taken[i] = true;
            p_taken[j] = true;
            inner.extend(new_inner);
            pairs.push((i, j, straight));
        }
    }
    if let Some(i) = n_taken.iter().position(|t| !t) {
        return Err(ModelError(format!("{}: device {} has no p partner that joins the same nodes", cell, n_devices[i].name)));
    }
    if let Some(j) = p_taken.iter().position(|t| !t) {
        return Err(ModelError(format!("{}: device {} has no n partner that joins the same nodes", cell, p_devices[j].name)));
    }

    let mut out = Vec::new();
    for (i, j, straight) in pairs {
        let n = n_devices[i].clone();
        let p = p_devices[j].clone();
        let left = class(&n.source, false, &inner).unwrap();
        let right = class(&n.drain, false, &inner).unwrap();
        let (p_left, p_right) = if straight { (p.source.clone(), p.drain.clone()) } else { (p.drain.clone(), p.source.clone()) };
        let nodes = (n.source.clone(), p_left, n.drain.clone(), p_right);
        out.push(Pair { n, p, ends: (left, right), nodes });
    }
    Ok(out)
}

/// Euler trails that cover every pair once: odd nodes are joined by virtual edges, each component is walked
/// as one circuit from its first node, and the circuit is cut at the virtual edges.
fn trails(pairs: &[Pair]) -> Vec<Vec<(usize, bool)>> {
    let mut adjacency: BTreeMap<String, Vec<(usize, String)>> = BTreeMap::new();
    for (e, pair) in pairs.iter().enumerate() {
        adjacency.entry(pair.ends.0.clone()).or_default().push((e, pair.ends.1.clone()));
        adjacency.entry(pair.ends.1.clone()).or_default().push((e, pair.ends.0.clone()));
    }
    let real = pairs.len();
    let mut edges: Vec<(String, String)> = pairs.iter().map(|p| p.ends.clone()).collect();

    // components, each with its odd nodes paired in name order
    let mut component: BTreeMap<String, usize> = BTreeMap::new();
    let mut count = 0;
    for start in adjacency.keys() {
        if component.contains_key(start) {
            continue;
        }
        let mut stack = vec![start.clone()];
        component.insert(start.clone(), count);
        while let Some(node) = stack.pop() {
            for (_, next) in &adjacency[&node] {
                if !component.contains_key(next) {
                    component.insert(next.clone(), count);
                    stack.push(next.clone());
                }
            }
        }
        count += 1;
    }
    for c in 0..count {
        let odd: Vec<String> = adjacency
            .iter()
            .filter(|(node, list)| component[*node] == c && list.len() % 2 == 1)
            .map(|(node, _)| node.clone())
            .collect();
        for two in odd.chunks(2) {
            let e = edges.len();
            edges.push((two[0].clone(), two[1].clone()));
            adjacency.get_mut(&two[0]).unwrap().push((e, two[1].clone()));
            adjacency.get_mut(&two[1]).unwrap().push((e, two[0].clone()));
        }
    }

    let mut used = vec![false; edges.len()];
    let mut out = Vec::new();
    for c in 0..count {
        let Some(start) = adjacency.keys().find(|n| component[*n] == c).cloned() else { continue };
        // Hierholzer's walk, recording the edge taken into each node
        let mut stack: Vec<(String, Option<(usize, bool)>)> = vec![(start, None)];
        let mut circuit: Vec<(usize, bool)> = Vec::new();
        let mut cursor: BTreeMap<String, usize> = BTreeMap::new();
        while let Some((node, via)) = stack.last().cloned() {
            let list = &adjacency[&node];
            let at = cursor.entry(node.clone()).or_default();
            while *at < list.len() && used[list[*at].0] {
                *at += 1;
            }
            if *at < list.len() {
                let (e, next) = list[*at].clone();
                used[e] = true;
                // forward when the walk goes from the edge's first end to its second
                let forward = edges[e].0 == node && (edges[e].1 == next);
                stack.push((next, Some((e, forward))));
            } else {
                stack.pop();
                if let Some(step) = via {
                    circuit.push(step);
                }
            }
        }
        circuit.reverse();
        // cut at virtual edges; the circuit closes, so rotate it to begin after one
        if let Some(first_virtual) = circuit.iter().position(|(e, _)| *e >= real) {
            circuit.rotate_left(first_virtual + 1);
        }
        let mut trail = Vec::new();
        for (e, forward) in circuit {
            if e >= real {
                if !trail.is_empty() {
                    out.push(std::mem::take(&mut trail));
                }
            } else {
                trail.push((e, forward));
            }
        }
        if !trail.is_empty() {
            out.push(trail);
        }
    }
    out
}

/// Lays one trail out as tracks: a blank between two pads, and pads for split columns on both sides.
fn plan_trail(pairs: &[Pair], trail: &[(usize, bool)]) -> Unit {
    let mut tracks: Vec<Track> = Vec::new();
    let mut lanes: Vec<(String, String)> = Vec::new();
    let sides = |pair: &Pair, forward: bool| {
        let (nl, pl, nr, pr) = pair.nodes.clone();
        if forward { ((nl, pl), (nr, pr)) } else { ((nr, pr), (nl, pl)) }
    };
    let mut skip_pad_after_split = false;

    for (k, &(e, forward)) in trail.iter().enumerate() {
        let pair = &pairs[e];
        let (left, right) = sides(pair, forward);
        if lanes.is_empty() {
            lanes.push(left.clone());
        }
        let last_pad = tracks.last().and_then(|t| t.pad().cloned());
        let next = trail.get(k + 1).map(|&(f, _)| &pairs[f]);

        if pair.n.gate == pair.p.gate {
            if last_pad.is_some() && !skip_pad_after_split {
                tracks.push(Track::Blank { pad: None });
                lanes.push(left.clone());
            }
            skip_pad_after_split = false;
            tracks.push(Track::Device {
                n: Box::new(pair.n.clone()),
                p: Box::new(pair.p.clone()),
                pad: Some(pair.n.gate.clone()),
                n_jog: 0,
                p_jog: 0,
            });
            lanes.push(right);
            continue;
        }

        // a split column: one half joins a pad on the left, the other a pad on the right
        let halves = [pair.n.gate.clone(), pair.p.gate.clone()];
        let left_net = match last_pad.filter(|net| halves.contains(net)) {
            Some(net) => net,
            None => {
                // the right pad should serve the next column too, where it can
                let right_net = match next {
                    Some(q) if q.n.gate == halves[0] || q.p.gate == halves[0] => halves[0].clone(),
                    _ => halves[1].clone(),
                };
                let left_net = if right_net == halves[0] { halves[1].clone() } else { halves[0].clone() };
                if tracks.last().and_then(|t| t.pad()).is_some() {
                    tracks.push(Track::Blank { pad: None });
                    lanes.push(left.clone());
                }
                tracks.push(Track::Blank { pad: Some(left_net.clone()) });
                lanes.push(left.clone());
                left_net
            }
        };
        let (n_jog, p_jog) = if left_net == halves[0] { (-1, 1) } else { (1, -1) };
        let right_net = if n_jog == 1 { halves[0].clone() } else { halves[1].clone() };
        tracks.push(Track::Device { n: Box::new(pair.n.clone()), p: Box::new(pair.p.clone()), pad: None, n_jog, p_jog });
        lanes.push(right.clone());
        // a full column of the right pad's net can be that pad itself
        skip_pad_after_split = matches!(next, Some(q) if q.n.gate == q.p.gate && q.n.gate == right_net);
        if !skip_pad_after_split {
            tracks.push(Track::Blank { pad: Some(right_net) });
            lanes.push(right);
        }
    }
    Unit { tracks, lanes }
}

/// Blank tracks, with no diffusion, between two units.
pub const BREAK_TRACKS: i64 = 2;

/// A piece of a trail between two supply nodes (or a trail's end), which the arrangement may move and flip.
#[derive(Clone, Debug)]
struct Segment {
    steps: Vec<(usize, bool)>,
}

impl Segment {
    fn ends(&self, pairs: &[Pair]) -> (String, String) {
        let end = |&(e, forward): &(usize, bool), first: bool| {
            let (a, b) = &pairs[e].ends;
            if forward == first { a.clone() } else { b.clone() }
        };
        (end(self.steps.first().unwrap(), true), end(self.steps.last().unwrap(), false))
    }

    fn flipped(&self) -> Segment {
        Segment { steps: self.steps.iter().rev().map(|&(e, f)| (e, !f)).collect() }
    }
}

/// Units of an arrangement: neighbouring segments that meet at one node share diffusion, others are broken.
fn arrange(pairs: &[Pair], order: &[(usize, bool)], segments: &[Segment]) -> Vec<Unit> {
    let mut trails: Vec<Vec<(usize, bool)>> = Vec::new();
    let mut last_end: Option<String> = None;
    for &(s, flip) in order {
        let segment = if flip { segments[s].flipped() } else { segments[s].clone() };
        let (start, end) = segment.ends(pairs);
        match (&last_end, trails.last_mut()) {
            (Some(e), Some(trail)) if *e == start => trail.extend(segment.steps),
            _ => trails.push(segment.steps),
        }
        last_end = Some(end);
    }
    trails.iter().map(|t| plan_trail(pairs, t)).collect()
}

/// The most nets that a track position lies between the outer terminals of, counting nets whose terminals
/// spread over more than one column; and the sum of those spreads.
fn congestion(units: &[Unit], ground: &str, power: &str) -> (usize, i64) {
    let mut spans: BTreeMap<String, (i64, i64)> = BTreeMap::new();
    let mut add = |net: &str, h: i64| {
        if net == ground || net == power || net.contains('|') {
            return;
        }
        let span = spans.entry(net.to_string()).or_insert((h, h));
        span.0 = span.0.min(h);
        span.1 = span.1.max(h);
    };
    let mut start = 1;
    for unit in units {
        for (i, (n, p)) in unit.lanes.iter().enumerate() {
            add(n, 2 * (start + i as i64));
            add(p, 2 * (start + i as i64));
        }
        for (k, track) in unit.tracks.iter().enumerate() {
            if let Some(net) = track.pad() {
                add(net, 2 * (start + k as i64) + 1);
            }
        }
        start += unit.tracks.len() as i64 + BREAK_TRACKS;
    }
    let wide: Vec<(i64, i64)> = spans.values().copied().filter(|(a, b)| b - a >= 3).collect();
    let top = wide.iter().map(|&(a, b)| (a..=b).map(|h| wide.iter().filter(|&&(c, d)| c <= h && h <= d).count()).max().unwrap_or(0)).max().unwrap_or(0);
    (top, wide.iter().map(|(a, b)| b - a).sum())
}

fn units_width(units: &[Unit]) -> i64 {
    if units.is_empty() {
        return 1;
    }
    units.iter().map(|u| u.tracks.len() as i64).sum::<i64>() + BREAK_TRACKS * (units.len() as i64 - 1) + 2
}

/// The constructive column plan: pairs, Euler trails cut at supply nodes, and the order and orientation of
/// those pieces that leaves the fewest nets over any one track position, then the narrowest cell.
pub fn plan_cell(cell: &str, devices: &[Transistor], ports: &[String], ground: &str, power: &str) -> Result<Plan, ModelError> {
    let pairs = pair_devices(cell, devices, ports, ground, power)?;
    let mut segments = Vec::new();
    for trail in trails(&pairs) {
        let mut current = Vec::new();
        for (i, &(e, forward)) in trail.iter().enumerate() {
            current.push((e, forward));
            let end = if forward { &pairs[e].ends.1 } else { &pairs[e].ends.0 };
            if end == SUPPLY && i + 1 < trail.len() {
                segments.push(Segment { steps: std::mem::take(&mut current) });
            }
        }
        if !current.is_empty() {
            segments.push(Segment { steps: current });
        }
    }

    // every order and orientation for a few pieces; the walk's own order otherwise
    let mut best: Option<((usize, i64, i64), Vec<Unit>)> = None;
    let count = segments.len();
    let mut candidates: Vec<Vec<(usize, bool)>> = Vec::new();
    if count <= 6 {
        let mut order: Vec<usize> = (0..count).collect();
        permutations(&mut order, 0, &mut |perm| {
            for mask in 0..(1u32 << count) {
                candidates.push(perm.iter().enumerate().map(|(i, &s)| (s, mask & (1 << i) != 0)).collect());
            }
        });
    } else {
        candidates.push((0..count).map(|s| (s, false)).collect());
    }
    for order in candidates {
        let units = arrange(&pairs, &order, &segments);
        let (top, spread) = congestion(&units, ground, power);
        let score = (top, units_width(&units), spread);
        if best.as_ref().is_none_or(|(b, _)| score < *b) {
            best = Some((score, units));
        }
    }
    let units = best.map(|(_, u)| u).unwrap_or_default();
    let mut starts = Vec::new();
    let mut track = 1;
    for unit in &units {
        starts.push(track);
        track += unit.tracks.len() as i64 + BREAK_TRACKS;
    }
    let sites = units_width(&units);
    Ok(Plan { cell: cell.to_string(), units, starts, sites })
}

fn permutations(items: &mut Vec<usize>, k: usize, visit: &mut dyn FnMut(&[usize])) {
    if k == items.len() {
        visit(items);
        return;
    }
    for i in k..items.len() {
        items.swap(k, i);
        permutations(items, k + 1, visit);
        items.swap(k, i);
    }
}

/// The plan one site wider: a blank track inserted into unit `unit` before its track `at` (0 to the unit's
/// length), where the diffusion then runs on under it. Where that would part a split column from the pad of
/// its jog, the blank goes after the next track instead, and at the cell's right end when there is none.
pub fn widen(plan: &Plan, unit: usize, at: usize) -> Plan {
    let mut wider = plan.clone();
    wider.sites += 1;
    let Some(u) = wider.units.get_mut(unit) else { return wider };
    let jogs_right = |t: Option<&Track>| matches!(t, Some(Track::Device { n_jog, p_jog, .. }) if *n_jog == 1 || *p_jog == 1);
    let jogs_left = |t: Option<&Track>| matches!(t, Some(Track::Device { n_jog, p_jog, .. }) if *n_jog == -1 || *p_jog == -1);
    let fits = |k: usize, u: &Unit| k <= u.tracks.len() && !jogs_right(k.checked_sub(1).and_then(|i| u.tracks.get(i))) && !jogs_left(u.tracks.get(k));
    let Some(k) = (at..=u.tracks.len()).find(|&k| fits(k, u)) else { return wider };
    let node = u.lanes[k].clone();
    u.tracks.insert(k, Track::Blank { pad: None });
    u.lanes.insert(k, node);
    for s in wider.starts.iter_mut().skip(unit + 1) {
        *s += 1;
    }
    wider
}

impl Plan {
    /// The plan as text, one line a unit: gate tracks with their nets and pads, and the nodes between.
    pub fn describe(&self) -> String {
        let mut out = format!("{} at {} sites\n", self.cell, self.sites);
        for (u, unit) in self.units.iter().enumerate() {
            out.push_str(&format!("unit {} from track {}:\n", u, self.starts[u]));
            for (k, track) in unit.tracks.iter().enumerate() {
                let (n, p) = &unit.lanes[k];
                out.push_str(&format!("  lane  {:>3}  n {:<8} p {}\n", self.starts[u] + k as i64, n, p));
                let text = match track {
                    Track::Device { n, p, pad, n_jog, p_jog } if n.gate == p.gate => {
                        format!("{} {} gate {} pad {}", n.name, p.name, n.gate, pad.as_deref().unwrap_or("-"))
                    }
                    Track::Device { n, p, n_jog, p_jog, .. } => format!(
                        "{} {} split n {} jog {:+} p {} jog {:+}",
                        n.name, p.name, n.gate, n_jog, p.gate, p_jog
                    ),
                    Track::Blank { pad } => format!("blank pad {}", pad.as_deref().unwrap_or("-")),
                };
                out.push_str(&format!("  track {:>3}  {}\n", self.starts[u] + k as i64, text));
            }
            let (n, p) = unit.lanes.last().unwrap();
            out.push_str(&format!("  lane  {:>3}  n {:<8} p {}\n", self.starts[u] + unit.tracks.len() as i64, n, p));
        }
        out
    }
}
