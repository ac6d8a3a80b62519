// Contact and via sites of a cell, found from its GDS alone.
//
// A site is a group of cuts that join the same lower shape and the same upper shape. The room of a site is
// what the two shapes leave once each has kept its relaxed enclosure, and a site has room for two cuts when a
// pair of cuts at the relaxed spacing fits there in a row or in a column. A single cut where two would fit
// is an error; every other single-cut site goes into the report with its net and room.

use std::collections::BTreeMap;
use std::fmt::Write;

use crate::geom::{Rect, Region};
use crate::rules::{Kind, RuleTable};
use crate::{um, Cell};

/// One kind of cut: the cut layer, the layers below and above, and the rules of its size, spacing and
/// enclosures (all sides, and opposite sides) by the lower and the upper layer.
struct CutKind {
    cut: &'static str,
    lower: &'static str,
    upper: &'static str,
    size: &'static str,
    space: &'static str,
    lower_all: Option<&'static str>,
    lower_opposite: Option<&'static str>,
    upper_all: Option<&'static str>,
    upper_opposite: Option<&'static str>,
}

const KINDS: [CutKind; 4] = [
    CutKind { cut: "licon1", lower: "diff", upper: "li1", size: "licon.1", space: "licon.2", lower_all: Some("licon.5a"), lower_opposite: Some("licon.5c"), upper_all: None, upper_opposite: Some("li.5") },
    CutKind { cut: "licon1", lower: "tap", upper: "li1", size: "licon.1", space: "licon.2", lower_all: None, lower_opposite: Some("licon.7"), upper_all: None, upper_opposite: Some("li.5") },
    CutKind { cut: "licon1", lower: "poly", upper: "li1", size: "licon.1", space: "licon.2", lower_all: Some("licon.8"), lower_opposite: Some("licon.8a"), upper_all: None, upper_opposite: Some("li.5") },
    CutKind { cut: "mcon", lower: "li1", upper: "met1", size: "ct.1", space: "ct.2", lower_all: Some("ct.4"), lower_opposite: None, upper_all: Some("m1.4"), upper_opposite: Some("m1.5") },
];

/// A site as the report lists it.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Site {
    pub cell: String,
    pub cut: String,
    pub lower: String,
    pub upper: String,
    pub net: String,
    /// centre of the first cut, nm
    pub x: i64,
    pub y: i64,
    pub cuts: usize,
    /// the longer run that the overlap leaves through the cut, and what two cuts need, nm
    pub room: i64,
    pub need: i64,
    pub fits_two: bool,
}

/// The cut report of a set of cells, or the errors that stop it.
#[derive(Clone, Debug, Default)]
pub struct CutReport {
    pub sites: Vec<Site>,
    pub errors: Vec<String>,
}

fn rule_value(rules: &RuleTable, name: &str) -> Result<i64, String> {
    for rule in &rules.rules {
        if rule.name != name {
            continue;
        }
        match &rule.kind {
            Kind::Size { value, .. } | Kind::Spacing { value, .. } | Kind::Enclosure { value, .. } => return Ok(*value),
            _ => {}
        }
    }
    Err(format!("the rule table has no value for {}", name))
}

/// The region less everything within (dx, dy) of its outside.
fn erode(region: &Region, dx: i64, dy: i64) -> Region {
    let Some(bbox) = region.bbox() else { return Region::new() };
    let frame = Region::rect(bbox.grown(dx.abs() + 1, dy.abs() + 1));
    let outside = frame.not(region);
    region.not(&outside.grown(dx, dy))
}

fn centre(r: &Rect) -> (i64, i64) {
    ((r.x0 + r.x1) / 2, (r.y0 + r.y1) / 2)
}

/// The length of the run of `region` along x (or y) through the point, within a band one nm wide.
fn run(region: &Region, x: i64, y: i64, along_x: bool) -> i64 {
    let band = if along_x { Rect::new(i64::MIN / 4, y, i64::MAX / 4, y + 1) } else { Rect::new(x, i64::MIN / 4, x + 1, i64::MAX / 4) };
    let line = region.and(&Region::rect(band));
    for piece in line.polygons() {
        let Some(b) = piece.bbox() else { continue };
        if b.x0 <= x && x <= b.x1 && b.y0 <= y && y <= b.y1 {
            return if along_x { b.width() } else { b.height() };
        }
    }
    0
}

struct Layers<'a> {
    cell: &'a Cell,
    rules: &'a RuleTable,
}

impl Layers<'_> {
    fn region(&self, name: &str) -> Result<Region, String> {
        let gds = self.rules.layers.get(name).ok_or_else(|| format!("the rule table has no layer {}", name))?;
        let rects: Vec<Rect> = self.cell.shapes.iter().filter(|s| s.layer == *gds).flat_map(|s| s.region.rects().to_vec()).collect();
        Ok(Region::from_rects(&rects))
    }
}

fn find(parent: &mut [usize], k: usize) -> usize {
    let mut k = k;
    while parent[k] != k {
        parent[k] = parent[parent[k]];
        k = parent[k];
    }
    k
}

/// Finds every cut site of one cell.
pub fn cell_sites(cell: &Cell, rules: &RuleTable) -> Result<Vec<Site>, String> {
    let layers = Layers { cell, rules };
    let licon = layers.region("licon1")?;
    let mcon = layers.region("mcon")?;
    if licon.is_empty() && mcon.is_empty() {
        return Err(format!("{}: the cell has no licon1 or mcon cut", cell.name));
    }

    // conductors and their pieces; source and drain are the diffusion outside the gates
    let poly = layers.region("poly")?;
    let conductors: Vec<(&str, Region)> = vec![
        ("diff", layers.region("diff")?.not(&poly)),
        ("tap", layers.region("tap")?),
        ("poly", poly.clone()),
        ("li1", layers.region("li1")?),
        ("met1", layers.region("met1")?),
    ];
    let mut pieces: Vec<(String, Region)> = Vec::new();
    for (name, region) in &conductors {
        for p in region.polygons() {
            pieces.push((name.to_string(), p));
        }
    }
    let mut parent: Vec<usize> = (0..pieces.len()).collect();
    let piece_at = |pieces: &[(String, Region)], layer: &str, r: &Rect| pieces.iter().position(|(l, p)| l == layer && p.overlaps(r));

    // the sites
    let mut groups: BTreeMap<(usize, usize, usize), Vec<Rect>> = BTreeMap::new();
    for (kind_index, kind) in KINDS.iter().enumerate() {
        let cuts = if kind.cut == "licon1" { &licon } else { &mcon };
        let lower_layer = if kind.lower == "diff" { layers.region("diff")? } else { layers.region(kind.lower)? };
        for cut in cuts.polygons() {
            let Some(b) = cut.bbox() else { continue };
            if !lower_layer.overlaps(&b) {
                continue;
            }
            let lower_piece = if kind.lower == "diff" {
                // the diffusion piece, gate included, that holds the cut
                let whole = lower_layer.polygons().into_iter().position(|p| p.overlaps(&b));
                whole.map(|w| 1_000_000 + w)
            } else {
                piece_at(&pieces, kind.lower, &b)
            };
            let Some(lower) = lower_piece else {
                return Err(format!("{}: a {} cut at ({}, {}) um joins no {} shape", cell.name, kind.cut, um(centre(&b).0), um(centre(&b).1), kind.lower));
            };
            let Some(upper) = piece_at(&pieces, kind.upper, &b) else {
                return Err(format!("{}: a {} cut at ({}, {}) um joins no {} shape", cell.name, kind.cut, um(centre(&b).0), um(centre(&b).1), kind.upper));
            };
            // connectivity: the cut joins its lower conductor piece and its upper one
            let conductor_lower = if kind.lower == "diff" { piece_at(&pieces, "diff", &b) } else { Some(lower) };
            if let Some(cl) = conductor_lower {
                let (a, c) = (find(&mut parent, cl), find(&mut parent, upper));
                parent[a] = c;
            }
            groups.entry((kind_index, lower, upper)).or_default().push(b);
        }
    }
    // every cut must belong to a kind
    for (name, cuts) in [("licon1", &licon), ("mcon", &mcon)] {
        for cut in cuts.polygons() {
            let Some(b) = cut.bbox() else { continue };
            if !groups.values().any(|list| list.contains(&b)) {
                let lower = KINDS.iter().filter(|k| k.cut == name).map(|k| k.lower).collect::<Vec<_>>().join(" or ");
                return Err(format!("{}: a {} cut at ({}, {}) um joins no {} shape", cell.name, name, um(centre(&b).0), um(centre(&b).1), lower));
            }
        }
    }

    // nets from the labels on li1 and met1
    let mut names: BTreeMap<usize, String> = BTreeMap::new();
    for label in &cell.labels {
        for (layer, text_layer) in [("li1", "li1_label"), ("met1", "met1_label")] {
            if rules.layers.get(text_layer) != Some(&label.layer) {
                continue;
            }
            let spot = Rect::new(label.x, label.y, label.x + 1, label.y + 1);
            if let Some(k) = piece_at(&pieces, layer, &spot) {
                let root = find(&mut parent, k);
                names.entry(root).or_insert_with(|| label.text.clone());
            }
        }
    }

    let diff_pieces = layers.region("diff")?.polygons();
    let mut sites = Vec::new();
    for ((kind_index, lower, upper), mut cuts) in groups {
        let kind = &KINDS[kind_index];
        cuts.sort();
        let size = rule_value(rules, kind.size)?;
        let space = rule_value(rules, kind.space)?;
        let value = |name: Option<&str>| name.map(|n| rule_value(rules, n)).transpose().map(|v| v.unwrap_or(0));
        let (l_all, l_opp) = (value(kind.lower_all)?, value(kind.lower_opposite)?);
        let (u_all, u_opp) = (value(kind.upper_all)?, value(kind.upper_opposite)?);
        let lower_region = if lower >= 1_000_000 { diff_pieces[lower - 1_000_000].clone() } else { pieces[lower].1.clone() };
        let upper_region = pieces[upper].1.clone();

        // room for a pair in a row or a column, with each opposite-side enclosure on either axis
        let long = 2 * size + space;
        let mut fits_two = false;
        for (w, h) in [(long, size), (size, long)] {
            for lower_x in [true, false] {
                for upper_x in [true, false] {
                    let l_opp = l_opp.max(l_all);
                    let u_opp = u_opp.max(u_all);
                    let l = erode(&lower_region, if lower_x { l_opp } else { l_all }, if lower_x { l_all } else { l_opp });
                    let u = erode(&upper_region, if upper_x { u_opp } else { u_all }, if upper_x { u_all } else { u_opp });
                    let room = l.and(&u);
                    if !erode(&room, w / 2 - 1, h / 2 - 1).is_empty() {
                        fits_two = true;
                    }
                }
            }
        }
        let (cx, cy) = centre(&cuts[0]);
        let overlap = lower_region.and(&upper_region);
        let room = run(&overlap, cx, cy, true).max(run(&overlap, cx, cy, false));
        let upper_root = find(&mut parent, upper);
        let net = names.get(&upper_root).cloned().unwrap_or_else(|| "unnamed".to_string());
        sites.push(Site {
            cell: cell.name.clone(),
            cut: kind.cut.to_string(),
            lower: kind.lower.to_string(),
            upper: kind.upper.to_string(),
            net,
            x: cx,
            y: cy,
            cuts: cuts.len(),
            room,
            need: long + 2 * l_all.max(u_all),
            fits_two,
        });
    }
    sites.sort();
    Ok(sites)
}

/// The cut report of the given cells.
pub fn cut_report(cells: &[Cell], rules: &RuleTable) -> CutReport {
    let mut report = CutReport::default();
    for cell in cells {
        match cell_sites(cell, rules) {
            Ok(sites) => {
                for s in &sites {
                    if s.cuts == 1 && s.fits_two {
                        report.errors.push(format!(
                            "{}: {} over {} and {} at ({}, {}) um on {} has one cut where the room takes two",
                            s.cell,
                            s.cut,
                            s.lower,
                            s.upper,
                            um(s.x),
                            um(s.y),
                            s.net
                        ));
                    }
                }
                report.sites.extend(sites);
            }
            Err(e) => report.errors.push(e),
        }
    }
    report.sites.sort();
    report
}

/// The report's text: one line a single-cut site, sorted, then the doubled share of each cell and of all.
pub fn report_text(report: &CutReport) -> String {
    let mut out = String::new();
    writeln!(out, "# Single-cut contact and via sites of the ritile cells, written by ritile-check; do not edit.").unwrap();
    writeln!(out, "# cell, cut over lower and upper layer, net, cut centre (um), the longest run of the two shapes' overlap").unwrap();
    writeln!(out, "# through the cut, and the run that two cuts in a row need with their relaxed spacing and enclosures.").unwrap();
    let mut cells: Vec<&String> = report.sites.iter().map(|s| &s.cell).collect();
    cells.dedup();
    for s in report.sites.iter().filter(|s| s.cuts == 1) {
        writeln!(out, "{} {} {} {} {} ({}, {}) room {} need {}", s.cell, s.cut, s.lower, s.upper, s.net, um(s.x), um(s.y), um(s.room), um(s.need)).unwrap();
    }
    let share = |sites: Vec<&Site>| {
        let doubled = sites.iter().filter(|s| s.cuts >= 2).count();
        let total = sites.len();
        let pct = if total == 0 { 0.0 } else { 100.0 * doubled as f64 / total as f64 };
        format!("{} of {} sites doubled ({:.1}%)", doubled, total, pct)
    };
    let mut names: Vec<&String> = cells.clone();
    names.sort();
    names.dedup();
    for name in names {
        writeln!(out, "summary {}: {}", name, share(report.sites.iter().filter(|s| &s.cell == name).collect())).unwrap();
    }
    writeln!(out, "summary all: {}", share(report.sites.iter().collect())).unwrap();
    out
}
