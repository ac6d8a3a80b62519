// Tap reach of a placed block, read from its DEF.
//
// Every cell with diffusion must lie, along its row, within the template's reach of the centre of a tap cell in
// the same row. The cells' diffusion comes from their own GDS, so the check needs no LEF.

use std::collections::BTreeMap;

use crate::rules::RuleTable;
use crate::template::Template;
use crate::{um, Cell};

/// One placed instance: cell name, origin in nm, and whether it is mirrored in x.
#[derive(Clone, Debug, PartialEq)]
pub struct Placed {
    pub name: String,
    pub cell: String,
    pub x: i64,
    pub y: i64,
    pub mirror_x: bool,
}

/// Reads the components of a DEF and their placements in nm.
pub fn read_def(text: &str) -> Result<Vec<Placed>, String> {
    // every DEF that the flow writes states its units, so a missing line means an unknown scale
    let line = text.lines().find(|l| l.trim_start().starts_with("UNITS DISTANCE MICRONS")).ok_or("the DEF has no UNITS DISTANCE MICRONS line")?;
    let value = line.split_whitespace().nth(3).ok_or("an unreadable UNITS line")?;
    let scale = value.trim_end_matches(';').parse::<f64>().map_err(|_| format!("an unreadable UNITS value {}", value))?;
    let start = text.find("\nCOMPONENTS").ok_or("the DEF has no COMPONENTS section")?;
    let end = text[start..].find("END COMPONENTS").ok_or("the COMPONENTS section has no end")? + start;
    let body = &text[start..end];
    let body = &body[body.find(';').ok_or("an unreadable COMPONENTS line")? + 1..];
    let mut out = Vec::new();
    for statement in body.split(';') {
        let words: Vec<&str> = statement.split_whitespace().collect();
        if words.is_empty() {
            continue;
        }
        if words[0] != "-" || words.len() < 3 {
            return Err(format!("an unreadable component \"{}\"", words.join(" ")));
        }
        let Some(at) = words.iter().position(|w| *w == "PLACED" || *w == "FIXED" || *w == "COVER") else {
            return Err(format!("component {} is not placed", words[1]));
        };
        let number = |k: usize| -> Result<i64, String> {
            let w = words.get(k).ok_or_else(|| format!("component {} has no position", words[1]))?;
            let v: f64 = w.parse().map_err(|_| format!("component {} has the position {:?}", words[1], w))?;
            Ok((v / scale * 1000.0).round() as i64)
        };
        if words.get(at + 1) != Some(&"(") || words.get(at + 4) != Some(&")") {
            return Err(format!("component {} has an unreadable position", words[1]));
        }
        let orient = words.get(at + 5).ok_or_else(|| format!("component {} has no orientation", words[1]))?;
        let mirror_x = match *orient {
            "N" | "FS" => false,
            "FN" | "S" => true,
            other => return Err(format!("component {} has the orientation {}, which a row does not take", words[1], other)),
        };
        out.push(Placed { name: words[1].to_string(), cell: words[2].to_string(), x: number(at + 2)?, y: number(at + 3)?, mirror_x });
    }
    Ok(out)
}

/// The x extent of a cell's diffusion, if it has any, and the cell's width.
type Extent = (Option<(i64, i64)>, i64);

/// The x extent of a cell's diffusion (diff and tap), or None when it has none, and the cell's width.
fn diffusion(cell: &Cell, rules: &RuleTable) -> Result<Extent, String> {
    let layer = |name: &str| rules.layers.get(name).copied().ok_or_else(|| format!("the rule table has no layer {}", name));
    let (diff, tap, boundary) = (layer("diff")?, layer("tap")?, layer("boundary")?);
    let mut extent: Option<(i64, i64)> = None;
    let mut width = None;
    for s in &cell.shapes {
        let Some(b) = s.region.bbox() else { continue };
        if s.layer == boundary {
            width = Some(b.x1 - b.x0);
        }
        if s.layer == diff || s.layer == tap {
            extent = Some(match extent {
                Some((a, c)) => (a.min(b.x0), c.max(b.x1)),
                None => (b.x0, b.x1),
            });
        }
    }
    let width = width.ok_or_else(|| format!("{}: the cell has no boundary", cell.name))?;
    Ok((extent, width))
}

/// Every place where a cell's diffusion lies further from a tap than the template's reach, or the reason the
/// check cannot run.
pub fn check_taps(placed: &[Placed], cells: &[Cell], rules: &RuleTable, template: &Template) -> Result<Vec<String>, String> {
    let mut library: BTreeMap<&str, Extent> = BTreeMap::new();
    for cell in cells {
        library.insert(cell.name.as_str(), diffusion(cell, rules)?);
    }
    if !placed.iter().any(|p| p.cell == template.tap_cell) {
        return Err(format!("the block has no {} at all", template.tap_cell));
    }
    let mut rows: BTreeMap<i64, Vec<&Placed>> = BTreeMap::new();
    for p in placed {
        if !library.contains_key(p.cell.as_str()) {
            return Err(format!("instance {} is a {}, which is not among the cells given", p.name, p.cell));
        }
        rows.entry(p.y).or_default().push(p);
    }
    let reach = template.tap_reach;
    let mut found = Vec::new();
    for (y, mut members) in rows {
        // a tap at both ends of the row, and no two neighbouring taps further apart than the pitch
        members.sort_by_key(|p| p.x);
        for end in [members.first(), members.last()].into_iter().flatten() {
            if end.cell != template.tap_cell {
                found.push(format!("the row at y = {} um ends with {} ({}), not with a {}", um(y), end.name, end.cell, template.tap_cell));
            }
        }
        let centres: Vec<i64> = members.iter().filter(|p| p.cell == template.tap_cell).map(|p| p.x + library[p.cell.as_str()].1 / 2).collect();
        for pair in centres.windows(2) {
            if pair[1] - pair[0] > template.tap_pitch {
                found.push(format!(
                    "taps at x = {} and {} um in the row at y = {} um stand {} um apart, more than the pitch of {} um",
                    um(pair[0]),
                    um(pair[1]),
                    um(y),
                    um(pair[1] - pair[0]),
                    um(template.tap_pitch)
                ));
            }
        }
        let taps: Vec<i64> = members
            .iter()
            .filter(|p| p.cell == template.tap_cell)
            .map(|p| p.x + library[p.cell.as_str()].1 / 2)
            .collect();
        for p in &members {
            let (Some((a, b)), width) = library[p.cell.as_str()] else { continue };
            if p.cell == template.tap_cell {
                continue;
            }
            let (x0, x1) = if p.mirror_x { (p.x + width - b, p.x + width - a) } else { (p.x + a, p.x + b) };
            if taps.is_empty() {
                found.push(format!("{} ({}) in the row at y = {} um has no {} in its row", p.name, p.cell, um(y), template.tap_cell));
                continue;
            }
            // the farthest point of the diffusion from every tap: an end, or halfway between two taps
            let mut points = vec![x0, x1];
            let mut sorted = taps.clone();
            sorted.sort_unstable();
            for pair in sorted.windows(2) {
                let mid = (pair[0] + pair[1]) / 2;
                if x0 < mid && mid < x1 {
                    points.push(mid);
                }
            }
            let worst = points.iter().map(|&x| taps.iter().map(|t| (x - t).abs()).min().unwrap()).max().unwrap();
            if worst > reach {
                found.push(format!(
                    "{} ({}) in the row at y = {} um has diffusion {} um from the nearest {}, beyond the reach of {} um",
                    p.name,
                    p.cell,
                    um(y),
                    um(worst),
                    template.tap_cell,
                    um(reach)
                ));
            }
        }
    }
    Ok(found)
}
