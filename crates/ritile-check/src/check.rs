// Rule and template checks of one cell. Every rule of the table runs on the
// merged polygons of its layers; the template checks then hold the cell to
// the row.

use std::collections::{BTreeMap, BTreeSet};

use crate::gds::Cell;
use crate::geom::{
    close_edges, narrow_parts, nearest, necks, touching_edges, Edge, Facing, Op, Rect, Region, Side,
};
use crate::rules::{Kind, RuleTable, Sides};
use crate::template::Template;
use crate::{um, Violation};

/// Far enough to stand for infinity in a cell of a few tens of micrometres.
const FAR: i64 = 1 << 40;

/// Layers that keep half their relaxed spacing from the left and right cell edges.
const KEEP_OUT_LAYERS: [&str; 8] = [
    "diff", "tap", "poly", "licon1", "mcon", "npc", "li1", "met1",
];

struct Checker<'a> {
    cell: &'a Cell,
    rules: &'a RuleTable,
    template: &'a Template,
    regions: BTreeMap<String, Region>,
    found: Vec<Violation>,
}

/// Checks one cell against every rule of the table and the row template.
pub fn check_cell(cell: &Cell, rules: &RuleTable, template: &Template) -> Vec<Violation> {
    let mut checker = Checker::new(cell, rules, template);
    checker.shapes();
    checker.rules();
    checker.template();
    checker.found
}

/// Checks a flat cell against every rule of the table alone, without the row
/// template, as for two cells merged at a junction.
pub fn check_rules(cell: &Cell, rules: &RuleTable, template: &Template) -> Vec<Violation> {
    let mut checker = Checker::new(cell, rules, template);
    checker.rules();
    checker.found
}

/// A cell's width, from its one boundary rectangle from (0, 0) to (width, height).
pub(crate) fn boundary_width(cell: &Cell, rules: &RuleTable, template: &Template) -> Option<i64> {
    let gds = rules.layers.get("boundary")?;
    let shapes: Vec<&crate::gds::Shape> = cell.shapes.iter().filter(|s| s.layer == *gds).collect();
    match shapes.as_slice() {
        [shape] => match shape.region.rects() {
            [r] if r.x0 == 0 && r.y0 == 0 && r.y1 == template.height && r.x1 > 0 => Some(r.x1),
            _ => None,
        },
        _ => None,
    }
}

/// Squared nanometres as a distance in um.
fn distance_text(squared: i64) -> String {
    um((squared as f64).sqrt().round() as i64)
}

/// Boundary edges of every polygon, with the index of the polygon of each.
fn polygon_edges(polygons: &[Region]) -> (Vec<usize>, Vec<Edge>) {
    let mut owners = Vec::new();
    let mut edges = Vec::new();
    for (k, polygon) in polygons.iter().enumerate() {
        let own = polygon.edges();
        owners.extend(std::iter::repeat_n(k, own.len()));
        edges.extend(own);
    }
    (owners, edges)
}

/// Keeps the least gap of a key; ties go to the lower gap rectangle, so the
/// drawing order never changes the answer.
fn keep_least<K: Ord>(least: &mut BTreeMap<K, Facing>, key: K, found: Facing) {
    let entry = least.entry(key).or_insert(found);
    if found < *entry {
        *entry = found;
    }
}

/// Gaps within a polygon, each with the index of its polygon, grouped where
/// they touch or overlap in one polygon: the least of each group, in the
/// order of their rectangles.
fn notch_groups(gaps: Vec<(usize, Facing)>) -> Vec<Facing> {
    let mut group: Vec<usize> = (0..gaps.len()).collect();
    fn root(group: &mut [usize], mut k: usize) -> usize {
        while group[k] != k {
            group[k] = group[group[k]];
            k = group[k];
        }
        k
    }
    for a in 0..gaps.len() {
        for b in a + 1..gaps.len() {
            let ((owner, p), (other, q)) =
                ((gaps[a].0, &gaps[a].1.gap), (gaps[b].0, &gaps[b].1.gap));
            let touch = p.x0 <= q.x1 && q.x0 <= p.x1 && p.y0 <= q.y1 && q.y0 <= p.y1;
            if owner == other && touch {
                let (ra, rb) = (root(&mut group, a), root(&mut group, b));
                group[ra.max(rb)] = ra.min(rb);
            }
        }
    }
    let mut least: BTreeMap<usize, Facing> = BTreeMap::new();
    for (k, (_, f)) in gaps.iter().enumerate() {
        let r = root(&mut group, k);
        keep_least(&mut least, r, *f);
    }
    let mut found: Vec<Facing> = least.into_values().collect();
    found.sort_by_key(|f| f.gap);
    found
}

/// Square nanometres as square micrometres.
fn um2(nm2: i64) -> String {
    format!("{}", nm2 as f64 / 1e6)
}

/// Twice a coordinate, as micrometres, so that a centre half a nanometre off
/// the grid is shown as it is.
fn doubled_text(doubled: i64) -> String {
    if doubled % 2 == 0 {
        um(doubled / 2)
    } else {
        format!("{}", doubled as f64 / 2000.0)
    }
}

/// Two corners of a rectangle as text.
fn corners_text(r: &Rect) -> String {
    format!(
        "({}, {}) to ({}, {}) um",
        um(r.x0),
        um(r.y0),
        um(r.x1),
        um(r.y1)
    )
}

/// Runs of a polygon's slabs whose middle across them is not the given line,
/// as (from, to, twice the middle), neighbours with one middle joined.
fn off_centre(polygon: &Region, along_x: bool, line: i64) -> Vec<(i64, i64, i64)> {
    let mut runs: Vec<(i64, i64, i64)> = Vec::new();
    for section in polygon.sections(along_x) {
        let doubled = section.low + section.high;
        if doubled == 2 * line {
            continue;
        }
        match runs.last_mut() {
            Some(last) if last.1 == section.from && last.2 == doubled => last.1 = section.to,
            _ => runs.push((section.from, section.to, doubled)),
        }
    }
    runs
}

/// Centre of a gap.
fn middle(gap: &Rect) -> (i64, i64) {
    ((gap.x0 + gap.x1) / 2, (gap.y0 + gap.y1) / 2)
}

impl<'a> Checker<'a> {
    fn new(cell: &'a Cell, rules: &'a RuleTable, template: &'a Template) -> Checker<'a> {
        Checker {
            cell,
            rules,
            template,
            regions: BTreeMap::new(),
            found: Vec::new(),
        }
    }

    fn rules(&mut self) {
        for rule in &self.rules.rules {
            self.rule(&rule.name, &rule.kind);
        }
    }

    fn report(&mut self, rule: &str, message: String, at: (i64, i64)) {
        self.found.push(Violation {
            cell: self.cell.name.clone(),
            rule: rule.to_string(),
            message,
            x: at.0,
            y: at.1,
        });
    }

    /// A drawn or derived layer, merged.
    fn layer(&mut self, name: &str) -> Region {
        if let Some(region) = self.regions.get(name) {
            return region.clone();
        }
        let region = if let Some(gds) = self.rules.layers.get(name) {
            let rects: Vec<Rect> = self
                .cell
                .shapes
                .iter()
                .filter(|s| s.layer == *gds)
                .flat_map(|s| s.region.rects().to_vec())
                .collect();
            Region::from_rects(&rects)
        } else {
            // the table was checked for unknown names and cycles when read
            let derived = self.rules.derived[name].clone();
            let a = self.layer(&derived.a);
            let b = self.layer(&derived.b);
            a.combine(&b, derived.op)
        };
        self.regions.insert(name.to_string(), region.clone());
        region
    }

    /// Shapes that the checker cannot read, and layers that the table does not name.
    fn shapes(&mut self) {
        let named: BTreeSet<(i16, i16)> = self.rules.layers.values().copied().collect();
        let mut unnamed = BTreeSet::new();
        for shape in &self.cell.shapes {
            let b = shape.bbox();
            if let Some(defect) = &shape.defect {
                let message = format!("{defect} on GDS layer {}/{}", shape.layer.0, shape.layer.1);
                self.report("template.shape", message, (b.x0, b.y0));
            }
            if !named.contains(&shape.layer) && unnamed.insert(shape.layer) {
                let message = format!(
                    "shape on GDS layer {}/{}, which the rule table does not name",
                    shape.layer.0, shape.layer.1
                );
                self.report("template.layer", message, (b.x0, b.y0));
            }
        }
        for label in &self.cell.labels {
            if !named.contains(&label.layer) && unnamed.insert(label.layer) {
                let message = format!(
                    "label {} on GDS layer {}/{}, which the rule table does not name",
                    label.text, label.layer.0, label.layer.1
                );
                self.report("template.layer", message, (label.x, label.y));
            }
        }
    }

    fn rule(&mut self, name: &str, kind: &Kind) {
        match kind {
            Kind::Width { layer, value } => self.width(name, layer, *value),
            Kind::Size { layer, value } => self.size(name, layer, *value),
            Kind::Area { layer, value_nm2 } => self.area(name, layer, *value_nm2),
            Kind::Hole { layer, value_nm2 } => self.hole(name, layer, *value_nm2),
            Kind::Spacing {
                layer,
                other: None,
                value,
            } => self.spacing(name, layer, *value),
            Kind::Spacing {
                layer,
                other: Some(other),
                value,
            } => self.separation(name, layer, other, *value),
            Kind::Enclosure {
                outer,
                inner,
                value,
                sides,
            } => self.enclosure(name, outer, inner, *value, *sides),
            Kind::Channel {
                layer,
                other,
                value,
            } => self.channel(name, layer, other, *value),
            Kind::Inside { layer, other } => self.inside(name, layer, other),
            Kind::Straddle { layer, other } => self.straddle(name, layer, other),
            Kind::Holds { layer, other } => self.holds(name, layer, other),
            Kind::Empty { layer } => self.empty(name, layer),
            Kind::Corner { layer, other } => self.corner(name, layer, other),
        }
    }

    // widths, sizes and areas

    fn width(&mut self, rule: &str, layer: &str, value: i64) {
        for polygon in self.layer(layer).polygons() {
            let b = polygon.bbox().unwrap_or(Rect::new(0, 0, 0, 0));
            match narrow_parts(&polygon, value) {
                Some(parts) => {
                    for part in parts.polygons() {
                        let p = part.bbox().unwrap_or(b);
                        self.report(
                            rule,
                            format!("{layer} narrower than {} um", um(value)),
                            (p.x0, p.y0),
                        );
                    }
                }
                None => {
                    let message =
                        format!("{layer} polygon too large to measure its width on a raster");
                    self.report(rule, message, (b.x0, b.y0));
                }
            }
            for neck in necks(&polygon, value) {
                let message = format!(
                    "{layer} narrower than {} um, a neck {} um across between inner corners",
                    um(value),
                    distance_text(neck.squared)
                );
                let at = (
                    (neck.from.0 + neck.to.0).div_euclid(2),
                    (neck.from.1 + neck.to.1).div_euclid(2),
                );
                self.report(rule, message, at);
            }
        }
    }

    fn size(&mut self, rule: &str, layer: &str, value: i64) {
        for polygon in self.layer(layer).polygons() {
            let Some(b) = polygon.bbox() else { continue };
            if polygon.rects().len() != 1 {
                self.report(
                    rule,
                    format!("{layer} cut is not a rectangle"),
                    (b.x0, b.y0),
                );
            } else if b.width() != value || b.height() != value {
                let message = format!(
                    "{layer} cut is {} x {} um, not {} x {} um",
                    um(b.width()),
                    um(b.height()),
                    um(value),
                    um(value)
                );
                self.report(rule, message, (b.x0, b.y0));
            }
        }
    }

    fn area(&mut self, rule: &str, layer: &str, value_nm2: i64) {
        for polygon in self.layer(layer).polygons() {
            let Some(b) = polygon.bbox() else { continue };
            let area = polygon.area();
            if area < value_nm2 {
                let message = format!(
                    "{layer} area {} um2 is below {} um2",
                    um2(area),
                    um2(value_nm2)
                );
                self.report(rule, message, (b.x0, b.y0));
            }
        }
    }

    fn hole(&mut self, rule: &str, layer: &str, value_nm2: i64) {
        for hole in self.layer(layer).holes() {
            let Some(b) = hole.bbox() else { continue };
            let area = hole.area();
            if area < value_nm2 {
                let message = format!(
                    "{layer} hole of {} um2 is below {} um2",
                    um2(area),
                    um2(value_nm2)
                );
                self.report(rule, message, (b.x0, b.y0));
            }
        }
    }

    // spacings

    /// Facing edges closer than the value: the least gap between each two
    /// polygons, unless they meet at a corner, and the least gap of each
    /// notch within one polygon.
    fn spacing(&mut self, rule: &str, layer: &str, value: i64) {
        let region = self.layer(layer);
        let polygons = region.polygons();
        let (owners, edges) = polygon_edges(&polygons);
        let mut notches = Vec::new();
        let mut least: BTreeMap<(usize, usize), Facing> = BTreeMap::new();
        for (i, j, f) in close_edges(&edges, &edges, value, &region) {
            // each pair comes from both ends; keep the one from its top or right edge
            if !matches!(edges[i].side, Side::Top | Side::Right) {
                continue;
            }
            let (a, b) = (owners[i].min(owners[j]), owners[i].max(owners[j]));
            if a == b {
                notches.push((a, f));
            } else {
                keep_least(&mut least, (a, b), f);
            }
        }

        for f in notch_groups(notches) {
            let message = format!(
                "{layer} notch narrower than {} um, {} um across",
                um(value),
                distance_text(f.squared)
            );
            self.report(rule, message, middle(&f.gap));
        }
        for (k, a) in polygons.iter().enumerate() {
            for (n, b) in polygons[k + 1..].iter().enumerate() {
                let l = k + 1 + n;
                if let Some((0, p, q)) = nearest(a, b) {
                    let corner = Rect::new(
                        p.x0.max(q.x0),
                        p.y0.max(q.y0),
                        p.x1.min(q.x1),
                        p.y1.min(q.y1),
                    );
                    let message = format!("{layer} polygons meet at a corner");
                    self.report(rule, message, middle(&corner));
                    least.remove(&(k, l));
                }
            }
        }
        for f in least.into_values() {
            let message = format!(
                "{layer} spacing {} um is below {} um",
                distance_text(f.squared),
                um(value)
            );
            self.report(rule, message, middle(&f.gap));
        }
    }

    /// Facing edges of two layers closer than the value, the least gap
    /// between each two polygons. Two edges back to back on one line, where
    /// the two layers touch, are a gap of zero; edges that run the same way
    /// on one line, as where poly crosses diff at a gate, are no gap.
    fn separation(&mut self, rule: &str, layer: &str, other: &str, value: i64) {
        let first = self.layer(layer);
        let second = self.layer(other);
        let (first_owners, first_edges) = polygon_edges(&first.polygons());
        let (second_owners, second_edges) = polygon_edges(&second.polygons());
        let shield = first.or(&second);
        let mut least: BTreeMap<(usize, usize), Facing> = BTreeMap::new();
        let close = close_edges(&first_edges, &second_edges, value, &shield);
        let touching = touching_edges(&first_edges, &second_edges);
        for (i, j, f) in close.into_iter().chain(touching) {
            keep_least(&mut least, (first_owners[i], second_owners[j]), f);
        }
        for f in least.into_values() {
            let message = format!(
                "{layer} to {other} spacing {} um is below {} um",
                distance_text(f.squared),
                um(value)
            );
            self.report(rule, message, middle(&f.gap));
        }
    }

    // enclosures

    fn enclosure(&mut self, rule: &str, outer: &str, inner: &str, value: i64, sides: Sides) {
        let outside = self.layer(outer);
        for polygon in self.layer(inner).polygons() {
            let Some(b) = polygon.bbox() else { continue };
            let (enclosed, how) = match sides {
                Sides::All => (
                    outside.covers(&polygon.grown(value, value)),
                    "on every side",
                ),
                Sides::Opposite => (
                    outside.covers(&polygon.grown(value, 0))
                        || outside.covers(&polygon.grown(0, value)),
                    "on both sides along x or along y",
                ),
            };
            if !enclosed {
                let message = format!("{inner} not enclosed by {outer} by {} um {how}", um(value));
                self.report(rule, message, (b.x0, b.y0));
            }
        }
    }

    // coverage and exclusion

    fn inside(&mut self, rule: &str, layer: &str, other: &str) {
        let enclosing = self.layer(other);
        for polygon in self.layer(layer).polygons() {
            let Some(b) = polygon.bbox() else { continue };
            if !enclosing.covers(&polygon) {
                let message = format!("{layer} not wholly inside {other}");
                self.report(rule, message, (b.x0, b.y0));
            }
        }
    }

    fn straddle(&mut self, rule: &str, layer: &str, other: &str) {
        let across = self.layer(other);
        for polygon in self.layer(layer).polygons() {
            let Some(b) = polygon.bbox() else { continue };
            if !polygon.and(&across).is_empty() && !polygon.not(&across).is_empty() {
                let message = format!("{layer} lies partly inside {other} and partly outside");
                self.report(rule, message, (b.x0, b.y0));
            }
        }
    }

    /// A polygon of the other layer counts only where it lies wholly inside,
    /// so a licon across a tap edge does not contact the tap.
    fn holds(&mut self, rule: &str, layer: &str, other: &str) {
        let held = self.layer(other).polygons();
        for polygon in self.layer(layer).polygons() {
            let Some(b) = polygon.bbox() else { continue };
            if !held.iter().any(|inner| polygon.covers(inner)) {
                let message = format!("{layer} holds no {other}");
                self.report(rule, message, (b.x0, b.y0));
            }
        }
    }

    fn empty(&mut self, rule: &str, layer: &str) {
        let what = match self.rules.derived.get(layer) {
            Some(d) => {
                let op = match d.op {
                    Op::And => "&",
                    Op::Or => "|",
                    Op::Not => "-",
                };
                format!("{layer} ({} {op} {})", d.a, d.b)
            }
            None => layer.to_string(),
        };
        for polygon in self.layer(layer).polygons() {
            let Some(b) = polygon.bbox() else { continue };
            self.report(rule, format!("{what} must be empty"), (b.x0, b.y0));
        }
    }

    fn corner(&mut self, rule: &str, layer: &str, other: &str) {
        let over = self.layer(other);
        for (x, y) in self.layer(layer).inner_corners() {
            if over.holds(x, y) {
                let message = format!("{other} over an inner corner of {layer}");
                self.report(rule, message, (x, y));
            }
        }
    }

    // channel width

    /// The extent of each polygon along the one axis in which the crossing
    /// layer runs past it at both ends. A polygon that is not a rectangle, or
    /// that the crossing layer does not cross along exactly one axis, cannot
    /// be measured and fails.
    fn channel(&mut self, rule: &str, layer: &str, other: &str, value: i64) {
        let crossing = self.layer(other);
        for polygon in self.layer(layer).polygons() {
            let Some(b) = polygon.bbox() else { continue };
            let unmeasured =
                |why: String| format!("{layer} channel width cannot be measured: {why}");
            if polygon.rects().len() != 1 {
                let message = unmeasured(format!("the {layer} polygon is not a rectangle"));
                self.report(rule, message, (b.x0, b.y0));
                continue;
            }

            // strips one nanometre deep just outside each side
            let beyond = [
                (
                    Rect::new(b.x0 - 1, b.y0, b.x0, b.y1),
                    Rect::new(b.x1, b.y0, b.x1 + 1, b.y1),
                ),
                (
                    Rect::new(b.x0, b.y0 - 1, b.x1, b.y0),
                    Rect::new(b.x0, b.y1, b.x1, b.y1 + 1),
                ),
            ];
            let runs = beyond.map(|(low, high)| {
                crossing.covers(&Region::rect(low)) && crossing.covers(&Region::rect(high))
            });
            let reaches =
                beyond.map(|(low, high)| crossing.overlaps(&low) || crossing.overlaps(&high));
            let width = match (runs, reaches) {
                ([true, false], [_, false]) => b.width(),
                ([false, true], [false, _]) => b.height(),
                ([true, true], _) => {
                    let message = unmeasured(format!("{other} runs past it along both x and y"));
                    self.report(rule, message, (b.x0, b.y0));
                    continue;
                }
                ([false, false], _) => {
                    let message = unmeasured(format!("{other} runs past it along neither x nor y"));
                    self.report(rule, message, (b.x0, b.y0));
                    continue;
                }
                ([along_x, _], _) => {
                    let (runs, reaches) = if along_x { ("x", "y") } else { ("y", "x") };
                    let message = unmeasured(format!(
                        "{other} runs past it along {runs} and also reaches past it along {reaches}"
                    ));
                    self.report(rule, message, (b.x0, b.y0));
                    continue;
                }
            };
            if width < value {
                let message = format!(
                    "{layer} channel width {} um is below {} um",
                    um(width),
                    um(value)
                );
                self.report(rule, message, (b.x0, b.y0));
            }
        }
    }

    // row template

    fn template(&mut self) {
        self.grid();
        let Some(width) = self.boundary() else { return };
        if width % self.template.site_width != 0 {
            let message = format!(
                "cell width {} um is not a whole number of {} um sites",
                um(width),
                um(self.template.site_width)
            );
            self.report("template.width", message, (width, 0));
        }
        self.rails(width);
        self.pins();
        self.labels();
        self.nwell(width);
        self.threshold_bands(width);
        self.implants();
        self.implant_cover(width);
        self.met1_tracks(width);
        self.gate_columns();
        self.diffusion();
        self.edges(width);
    }

    fn grid(&mut self) {
        let grid = self.template.grid;
        let mut off = Vec::new();
        for shape in &self.cell.shapes {
            if let Some(v) = shape
                .vertices
                .iter()
                .find(|v| v.0 % grid != 0 || v.1 % grid != 0)
            {
                off.push(*v);
            }
        }
        for v in off {
            self.report(
                "template.grid",
                format!("vertex off the {} um grid", um(grid)),
                v,
            );
        }
    }

    /// The cell width, from the one boundary rectangle at the origin.
    fn boundary(&mut self) -> Option<i64> {
        let height = self.template.height;
        let Some(gds) = self.rules.layers.get("boundary").copied() else {
            self.report(
                "template.boundary",
                "the rule table names no boundary layer, which the row checks need".into(),
                (0, 0),
            );
            return None;
        };
        if let Some(width) = boundary_width(self.cell, self.rules, self.template) {
            return Some(width);
        }
        let message = if self.cell.shapes.iter().any(|s| s.layer == gds) {
            format!(
                "the boundary must be one rectangle from (0, 0) to (width, {}) um; the row checks need it",
                um(height)
            )
        } else {
            format!(
                "no boundary rectangle on GDS layer {}/{}; the row checks need it",
                gds.0, gds.1
            )
        };
        self.report("template.boundary", message, (0, 0));
        None
    }

    fn rails(&mut self, width: i64) {
        let t = self.template;
        for (layer, rail) in [("met1", t.rail_width), ("li1", t.li1_rail_width)] {
            let rows = self.layer(layer).full_rows(0, width);
            for (net, y) in [("VGND", t.vgnd_y), ("VPWR", t.vpwr_y)] {
                let (y0, y1) = (y - rail / 2, y + rail - rail / 2);
                match rows.iter().find(|row| row.0 <= y && y <= row.1) {
                    None => {
                        let message =
                            format!("no full-width {layer} {net} rail at y = {} um", um(y));
                        self.report("template.rail", message, (0, y));
                    }
                    Some(&(a, b)) if (a, b) != (y0, y1) => {
                        let message = format!(
                            "{layer} {net} rail spans y {} to {} um, not {} to {} um",
                            um(a),
                            um(b),
                            um(y0),
                            um(y1)
                        );
                        self.report("template.rail", message, (0, a));
                    }
                    Some(_) => {}
                }
            }
        }
    }

    fn pins(&mut self) {
        let t = self.template;
        let Some(gds) = self.rules.layers.get("li1_pin").copied() else {
            self.report(
                "template.pin",
                "the rule table names no li1_pin layer".into(),
                (0, 0),
            );
            return;
        };
        let Some(label_gds) = self.rules.layers.get("li1_label").copied() else {
            self.report(
                "template.pin",
                "the rule table names no li1_label layer".into(),
                (0, 0),
            );
            return;
        };

        // pin labels
        let stray: Vec<(String, i64, i64)> = self
            .cell
            .labels
            .iter()
            .filter(|l| l.layer == gds || l.layer == label_gds)
            .filter(|l| (l.x - t.li1_offset).rem_euclid(t.li1_pitch) != 0)
            .map(|l| (l.text.clone(), l.x, l.y))
            .collect();
        for (text, x, y) in stray {
            let message = format!(
                "label {text} at x = {} um, off the li1 tracks at {} + {} k um",
                um(x),
                um(t.li1_offset),
                um(t.li1_pitch)
            );
            self.report("template.pin", message, (x, y));
        }

        // pin shapes
        let mut off = Vec::new();
        for shape in self.cell.shapes.iter().filter(|s| s.layer == gds) {
            let b = shape.bbox();
            // twice the centre, so that a half-nanometre centre stays whole
            let doubled = b.x0 + b.x1;
            if (doubled - 2 * t.li1_offset).rem_euclid(2 * t.li1_pitch) != 0 {
                off.push((doubled, (b.y0 + b.y1) / 2));
            }
        }
        for (doubled, y) in off {
            let centre = if doubled % 2 == 0 {
                um(doubled / 2)
            } else {
                format!("{}", doubled as f64 / 2000.0)
            };
            let message = format!(
                "li1 pin centred at x = {centre} um, off the li1 tracks at {} + {} k um",
                um(t.li1_offset),
                um(t.li1_pitch)
            );
            self.report("template.pin", message, (doubled / 2, y));
        }
    }

    fn labels(&mut self) {
        for layer in ["li1", "met1"] {
            let names = [
                layer.to_string(),
                format!("{layer}_label"),
                format!("{layer}_pin"),
            ];
            let gds: Vec<(i16, i16)> = names
                .iter()
                .filter_map(|n| self.rules.layers.get(n).copied())
                .collect();
            let region = self.layer(layer);
            let stray: Vec<(String, i64, i64)> = self
                .cell
                .labels
                .iter()
                .filter(|l| gds.contains(&l.layer) && !region.holds(l.x, l.y))
                .map(|l| (l.text.clone(), l.x, l.y))
                .collect();
            for (text, x, y) in stray {
                self.report(
                    "template.label",
                    format!("label {text} lies outside {layer}"),
                    (x, y),
                );
            }
        }
    }

    fn nwell(&mut self, width: i64) {
        let t = self.template;
        let nwell = self.layer("nwell");
        let Some(b) = nwell.bbox() else { return };
        let expected = Rect::new(
            -t.nwell_overhang,
            t.nwell_y0,
            width + t.nwell_overhang,
            t.nwell_y1,
        );
        if nwell != Region::rect(expected) {
            let message = format!(
                "nwell must be exactly ({}, {}) to ({}, {}) um",
                um(expected.x0),
                um(expected.y0),
                um(expected.x1),
                um(expected.y1)
            );
            self.report("template.nwell", message, (b.x0, b.y0));
        }
    }

    fn threshold_bands(&mut self, width: i64) {
        let t = self.template;
        for (layer, band) in [("lvtn", t.lvtn_band), ("hvtp", t.hvtp_band)] {
            let rule = format!("template.{layer}");
            for polygon in self.layer(layer).polygons() {
                let Some(b) = polygon.bbox() else { continue };
                if b.y0 < band.0 || b.y1 > band.1 {
                    let message = format!(
                        "{layer} reaches outside its band y {} to {} um",
                        um(band.0),
                        um(band.1)
                    );
                    self.report(&rule, message, (b.x0, b.y0));
                }
                if polygon.rects().len() != 1 || b.x0 != 0 || b.x1 != width {
                    let message = format!(
                        "{layer} must span the cell width 0 to {} um as a rectangle",
                        um(width)
                    );
                    self.report(&rule, message, (b.x0, b.y0));
                }
            }
        }
    }

    /// nsdm below the split and psdm above; a tap cell may hold islands of the
    /// other implant around its taps.
    fn implants(&mut self) {
        let split = self.template.implant_split;
        let tap_cell = self.cell.name == self.template.tap_cell;
        let taps = self.layer("tap");
        let above = Region::rect(Rect::new(-FAR, split, FAR, FAR));
        let below = Region::rect(Rect::new(-FAR, -FAR, FAR, split));
        for (layer, wrong, side) in [("nsdm", &above, "above"), ("psdm", &below, "below")] {
            for polygon in self.layer(layer).polygons() {
                let stray = polygon.and(wrong);
                let Some(b) = stray.bbox() else { continue };
                let island = wrong.covers(&polygon);
                if tap_cell && island && !polygon.and(&taps).is_empty() {
                    continue;
                }
                let message = if tap_cell {
                    format!(
                        "{layer} {side} y = {} um is not an island around a tap",
                        um(split)
                    )
                } else {
                    format!("{layer} {side} y = {} um", um(split))
                };
                self.report("template.implant", message, (b.x0, b.y0));
            }
        }
    }

    /// nsdm and psdm together cover exactly the cell width and the row with
    /// their overhang past its bottom and top edges, with no gap between them.
    fn implant_cover(&mut self, width: i64) {
        let t = self.template;
        let wanted = Rect::new(0, -t.implant_overhang, width, t.height + t.implant_overhang);
        let cover = self.layer("nsdm").or(&self.layer("psdm"));
        let frame = Region::rect(wanted);
        let place = |part: &Region, b: &Rect| {
            if part.rects().len() == 1 {
                corners_text(b)
            } else {
                format!("a part within {}", corners_text(b))
            }
        };
        for part in frame.not(&cover).polygons() {
            let Some(b) = part.bbox() else { continue };
            let message = format!(
                "no nsdm or psdm over {}; the two must cover exactly {}",
                place(&part, &b),
                corners_text(&wanted)
            );
            self.report("template.implant", message, (b.x0, b.y0));
        }
        for part in cover.not(&frame).polygons() {
            let Some(b) = part.bbox() else { continue };
            let message = format!(
                "nsdm or psdm over {}, past the {} that the two must cover exactly",
                place(&part, &b),
                corners_text(&wanted)
            );
            self.report("template.implant", message, (b.x0, b.y0));
        }
    }

    /// met1 apart from the two rails lies centred on a signal track along
    /// its whole length, pads included. A rail is the full-width row of met1
    /// through its line, as drawn, so that a misplaced rail is reported once,
    /// by the rail check; anything joined to it is still measured.
    fn met1_tracks(&mut self, width: i64) {
        let t = self.template;
        let met1 = self.layer("met1");
        let rails: Vec<Rect> = met1
            .full_rows(0, width)
            .into_iter()
            .filter(|&(y0, y1)| [t.vgnd_y, t.vpwr_y].iter().any(|&y| y0 <= y && y <= y1))
            .map(|(y0, y1)| Rect::new(0, y0, width, y1))
            .collect();
        for polygon in met1.not(&Region::from_rects(&rails)).polygons() {
            let Some(b) = polygon.bbox() else { continue };
            let Some(&track) = t
                .met1_signal_tracks
                .iter()
                .min_by_key(|&&y| (2 * y - b.y0 - b.y1).abs())
            else {
                continue;
            };
            for (from, to, doubled) in off_centre(&polygon, true, track) {
                let message = format!(
                    "met1 over x {} to {} um centred at y = {} um, not on the nearest signal track at y = {} um",
                    um(from),
                    um(to),
                    doubled_text(doubled),
                    um(track)
                );
                self.report("template.met1_track", message, (from, b.y0));
            }
        }
    }

    /// Every gate lies centred on a gate column along its whole length.
    fn gate_columns(&mut self) {
        let t = self.template;
        let gates = self.layer("poly").and(&self.layer("diff"));
        for polygon in gates.polygons() {
            let Some(b) = polygon.bbox() else { continue };
            let k = (b.x0 + b.x1 - 2 * t.gate_offset + t.gate_pitch).div_euclid(2 * t.gate_pitch);
            let column = t.gate_offset + t.gate_pitch * k;
            for (from, to, doubled) in off_centre(&polygon, false, column) {
                let message = format!(
                    "gate over y {} to {} um centred at x = {} um, not on the nearest gate column at x = {} um",
                    um(from),
                    um(to),
                    doubled_text(doubled),
                    um(column)
                );
                self.report("template.gate_column", message, (b.x0, from));
            }
        }
    }

    /// n diffusion below the implant split and p diffusion above it, each
    /// inside its own band.
    fn diffusion(&mut self) {
        let t = self.template;
        for polygon in self.layer("diff").polygons() {
            let Some(b) = polygon.bbox() else { continue };
            let (kind, band) = if b.y0 + b.y1 < 2 * t.implant_split {
                ("n", t.ndiff_band)
            } else {
                ("p", t.pdiff_band)
            };
            let inside = Region::rect(Rect::new(-FAR, band.0, FAR, band.1));
            let Some(out) = polygon.not(&inside).bbox() else {
                continue;
            };
            let message = format!(
                "{kind} diffusion spans y {} to {} um, outside its band y {} to {} um",
                um(b.y0),
                um(b.y1),
                um(band.0),
                um(band.1)
            );
            self.report("template.diffusion", message, (out.x0, out.y0));
        }
    }

    /// Shapes that are not full width keep half their relaxed spacing from
    /// the left and right edges, so two abutted cells meet the spacing.
    fn edges(&mut self, width: i64) {
        for layer in KEEP_OUT_LAYERS {
            let Some((rule, spacing)) = self.rules.spacing_of(layer) else {
                let message = format!("the rule table has no single-layer spacing for {layer}");
                self.report("template.edge", message, (0, 0));
                continue;
            };
            let rule = rule.to_string();
            let half = (spacing + 1) / 2;
            let region = self.layer(layer);
            let strips: Vec<Rect> = region
                .full_rows(0, width)
                .iter()
                .map(|&(y0, y1)| Rect::new(-FAR, y0, FAR, y1))
                .collect();
            let zones = Region::from_rects(&[
                Rect::new(-FAR, -FAR, half, FAR),
                Rect::new(width - half, -FAR, FAR, FAR),
            ]);
            let close = region.not(&Region::from_rects(&strips)).and(&zones);
            for part in close.polygons() {
                let Some(b) = part.bbox() else { continue };
                let side = if b.x0 < width - half { "left" } else { "right" };
                let message = format!(
                    "{layer} within {} um of the {side} cell edge (half of {rule} at {} um)",
                    um(half),
                    um(spacing)
                );
                self.report("template.edge", message, (b.x0, b.y0));
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn gap(squared: i64, x0: i64, y0: i64, x1: i64, y1: i64) -> Facing {
        Facing {
            squared,
            gap: Rect::new(x0, y0, x1, y1),
        }
    }

    #[test]
    fn touching_gaps_of_one_notch_give_their_least() {
        let wide = gap(400, 0, 0, 20, 10);
        let narrow = gap(100, 20, 0, 30, 10);
        assert_eq!(notch_groups(vec![(0, wide), (0, narrow)]), vec![narrow]);
        assert_eq!(notch_groups(vec![(0, narrow), (0, wide)]), vec![narrow]);
    }

    #[test]
    fn separate_notches_are_reported_apart() {
        let first = gap(100, 0, 0, 10, 10);
        let second = gap(100, 50, 0, 60, 10);
        assert_eq!(
            notch_groups(vec![(0, second), (0, first)]),
            vec![first, second]
        );
        let touching = gap(100, 10, 0, 20, 10);
        assert_eq!(
            notch_groups(vec![(0, first), (1, touching)]),
            vec![first, touching]
        );
    }
}
