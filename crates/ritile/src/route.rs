// Track routing of one row cell over a column plan.
//
// Every diffusion contact and gate pad is a terminal. A net that joins terminals in more than one place takes
// one met1 track, and each terminal reaches it by li1 (up or down its own lane, or beside it on a free track)
// and one mcon. The n and p contacts of a net may instead be joined straight through the gate band. Each way of
// connecting a terminal is an option with its exact li1 rectangles, so two options that would break li.3, ct.2
// or m1.2 exclude each other in the model, and a net's met1 span keeps three half pitches from the next one on
// its track. The model also chooses each unit's orientation and the lane of each contact.

use std::collections::{BTreeMap, BTreeSet, HashMap};

use crate::layout::Rect;
use crate::model::{Model, ModelError, Sense, Transistor};
use crate::plan::{Plan, Track, Unit};
use crate::tech::{Rules, TechError, Template};

/// Drawn dimensions in nm, relaxed where the rule is a spacing or an enclosure.
#[derive(Clone, Debug)]
pub struct Dims {
    pub cut: i64,
    pub cut_space: i64,
    pub diff_side: i64,
    pub diff_end: i64,
    pub li_width: i64,
    pub li_space: i64,
    pub li_cut: i64,
    pub li_mcon: i64,
    pub mcon: i64,
    pub mcon_space: i64,
    pub m1_width: i64,
    pub m1_space: i64,
    pub m1_side: i64,
    pub m1_end: i64,
    pub poly_space: i64,
    pub poly_diff: i64,
    pub poly_end: i64,
    pub pad_side: i64,
    pub pad_end: i64,
    pub channel_min: i64,
    pub tap_end: i64,
    pub implant_width: i64,
    pub implant_encl: i64,
    pub implant_clear: i64,
    pub half_diff_space: i64,
}

impl Dims {
    pub fn new(rules: &Rules) -> Result<Dims, TechError> {
        Ok(Dims {
            cut: rules.get("licon.1")?,
            cut_space: rules.get("licon.2")?,
            diff_side: rules.get("licon.5a")?,
            diff_end: rules.get("licon.5c")?,
            li_width: rules.get("li.1")?,
            li_space: rules.get("li.3")?,
            li_cut: rules.get("li.5")?,
            li_mcon: rules.get("ct.4")?,
            mcon: rules.get("ct.1")?,
            mcon_space: rules.get("ct.2")?,
            m1_width: rules.get("m1.1")?,
            m1_space: rules.get("m1.2")?,
            m1_side: rules.get("m1.4")?,
            m1_end: rules.get("m1.5")?,
            poly_space: rules.get("poly.2")?,
            poly_diff: rules.get("poly.4")?,
            poly_end: rules.get("poly.8")?,
            pad_side: rules.get("licon.8")?,
            pad_end: rules.get("licon.8a")?,
            channel_min: rules.get("difftap.2")?,
            tap_end: rules.get("licon.7")?,
            implant_width: rules.get("nsd.1")?,
            implant_encl: rules.get("nsd.5a")?,
            implant_clear: rules.get("nsd.7")?,
            half_diff_space: (rules.get("difftap.3")? + 1) / 2,
        })
    }

    /// How many cuts fit in a row across a diffusion of this width.
    pub fn cuts_across(&self, width: i64, end: i64) -> i64 {
        ((width - 2 * end + self.cut_space) / (self.cut + self.cut_space)).max(1)
    }

    /// The met1 pad around an mcon at (x, y): the m1.5 ends along the track, m1.4 across it.
    pub fn m1_pad(&self, x: i64, y: i64) -> Rect {
        let along = self.mcon / 2 + self.m1_end;
        let across = self.mcon / 2 + self.m1_side;
        Rect::new(x - along, y - across, x + along, y + across)
    }

    /// The li1 patch that encloses an mcon at (x, y) by ct.4.
    pub fn li_patch(&self, x: i64, y: i64) -> Rect {
        let half = self.mcon / 2 + self.li_mcon;
        Rect::new(x - half, y - half, x + half, y + half)
    }

    /// Whether the met1 pads of two mcons of different nets keep m1.2, and the cuts keep ct.2.
    pub fn mcons_apart(&self, a: (i64, i64), b: (i64, i64)) -> bool {
        let cut = |p: (i64, i64)| Rect::new(p.0 - self.mcon / 2, p.1 - self.mcon / 2, p.0 + self.mcon / 2, p.1 + self.mcon / 2);
        distance(&self.m1_pad(a.0, a.1), &self.m1_pad(b.0, b.1)) >= self.m1_space
            && distance(&cut(a), &cut(b)) >= self.mcon_space
    }
}

/// Euclidean distance between two rectangles, 0 when they touch or overlap, rounded down to the nm.
pub fn distance(a: &Rect, b: &Rect) -> i64 {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
    ((dx * dx + dy * dy) as f64).sqrt().floor() as i64
}

/// Fixed y positions of the row, in nm.
#[derive(Clone, Debug)]
pub struct Rows {
    pub pad: (i64, i64),
    pub pad_poly: (i64, i64),
    pub low_jog: (i64, i64),
    pub high_jog: (i64, i64),
    pub tracks: Vec<i64>,
    pub first_track: i64,
    pub last_track: i64,
}

impl Rows {
    pub fn new(dims: &Dims, tpl: &Template) -> Rows {
        let pad = (tpl.gate_licon_y0, tpl.gate_licon_y0 + dims.cut);
        let low = tpl.ndiff_top + dims.poly_diff;
        let low_jog = (low, low + 150);
        let high_jog = (low_jog.1 + dims.poly_space, low_jog.1 + dims.poly_space + 150);
        Rows {
            pad,
            pad_poly: (pad.0 - dims.pad_end, pad.1 + dims.pad_end),
            low_jog,
            high_jog,
            tracks: (0..tpl.met1_count).map(|k| tpl.met1_first + tpl.met1_pitch * k).collect(),
            first_track: tpl.met1_signal_first,
            last_track: tpl.met1_signal_last,
        }
    }
}

/// A unit as drawn: its tracks and lanes at absolute positions.
#[derive(Clone, Debug)]
pub struct Placed {
    pub unit: Unit,
    pub start: i64,
    pub flipped: bool,
}

impl Placed {
    pub fn new(plan: &Plan, u: usize, flipped: bool) -> Placed {
        let unit = if flipped { plan.units[u].mirrored() } else { plan.units[u].clone() };
        Placed { unit, start: plan.starts[u], flipped }
    }

    /// Lane index of the drawn unit for a lane index of the unit as planned.
    pub fn lane_of(&self, planned: usize) -> usize {
        if self.flipped {
            self.unit.tracks.len() - planned
        } else {
            planned
        }
    }
}

/// The bottom of the p diffusion of a unit: hvt pfets start where hvtp encloses them.
pub fn p_bottom(unit: &Unit, tpl: &Template, rules: &Rules) -> Result<i64, TechError> {
    let hvt = unit.tracks.iter().any(|t| matches!(t, Track::Device { p, .. } if p.model.ends_with("_hvt")));
    Ok(if hvt { tpl.pdiff_bottom.max(tpl.hvtp_y0 + rules.get("hvtp.3")?) } else { tpl.pdiff_bottom })
}

fn band_device(track: &Track, p_band: bool) -> Option<&Transistor> {
    match track {
        Track::Device { n, p, .. } => Some(if p_band { p.as_ref() } else { n.as_ref() }),
        Track::Blank { .. } => None,
    }
}

/// Width of the diffusion that a contact at lane i of the unit can use, and the width of the region of blank
/// tracks that it lies in, if any.
pub fn lane_width(unit: &Unit, i: usize, p_band: bool) -> i64 {
    let left = i.checked_sub(1).and_then(|k| band_device(&unit.tracks[k], p_band)).map(|d| d.w);
    let right = unit.tracks.get(i).and_then(|t| band_device(t, p_band)).map(|d| d.w);
    match (left, right) {
        (Some(a), Some(b)) => a.min(b),
        (Some(a), None) | (None, Some(a)) => a.min(region_width(unit, i, p_band)),
        (None, None) => region_width(unit, i, p_band),
    }
}

/// The width of the blank region around lane i: the wider of the devices that bound it.
pub fn region_width(unit: &Unit, i: usize, p_band: bool) -> i64 {
    let mut widths = Vec::new();
    let mut k = i;
    while k > 0 {
        if let Some(d) = band_device(&unit.tracks[k - 1], p_band) {
            widths.push(d.w);
            break;
        }
        k -= 1;
    }
    let mut k = i;
    while k < unit.tracks.len() {
        if let Some(d) = band_device(&unit.tracks[k], p_band) {
            widths.push(d.w);
            break;
        }
        k += 1;
    }
    widths.into_iter().max().unwrap_or(0)
}

/// The y range of a contact's diffusion at lane i.
pub fn contact_span(unit: &Unit, i: usize, p_band: bool, p_base: i64, tpl: &Template) -> (i64, i64) {
    let w = lane_width(unit, i, p_band);
    if p_band {
        (p_base, p_base + w)
    } else {
        (tpl.ndiff_top - w, tpl.ndiff_top)
    }
}

/// Cuts of a contact at x over the diffusion span (y0, y1), centred and on the grid.
pub fn contact_cuts(dims: &Dims, tpl: &Template, x: i64, span: (i64, i64)) -> Vec<Rect> {
    let count = dims.cuts_across(span.1 - span.0, dims.diff_side);
    let length = count * dims.cut + (count - 1) * dims.cut_space;
    let mut y = (span.0 + span.1 - length) / 2;
    y -= y.rem_euclid(tpl.grid);
    let half = dims.cut / 2;
    (0..count)
        .map(|k| {
            let y0 = y + k * (dims.cut + dims.cut_space);
            Rect::new(x - half, y0, x + half, y0 + dims.cut)
        })
        .collect()
}

/// A terminal: a diffusion region of one node in one band of a unit, or a gate pad.
#[derive(Clone, Debug)]
pub struct Terminal {
    pub net: String,
    pub unit: usize,
    pub kind: TerminalKind,
}

#[derive(Clone, Debug, PartialEq)]
pub enum TerminalKind {
    /// planned lanes where the contact may sit
    Contact { p_band: bool, lanes: Vec<usize> },
    /// planned track of the pad
    Pad { track: usize },
}

/// Something drawn on li1 and mcon that exists when all of its condition variables are 1.
#[derive(Clone, Debug)]
pub struct Item {
    pub net: String,
    pub li1: Vec<Rect>,
    /// mcon centres with their met1 track
    pub mcons: Vec<(i64, i64, usize)>,
    pub conds: Vec<usize>,
    /// terminals that the item connects, for options
    pub covers: Vec<usize>,
    /// li1 that is centred on a track and may carry the pin
    pub pin: Option<Rect>,
    pub option: bool,
    /// for fixed contact items: (terminal, absolute lane, cuts)
    pub contact: Option<(usize, i64, Vec<Rect>)>,
    /// (terminal, planned lane) of every contact that the item needs
    pub lanes: Vec<(usize, usize)>,
    pub unit: usize,
    pub flipped: bool,
}

/// The routing problem of one cell: terminals, items and the model over them.
#[derive(Clone, Debug)]
pub struct Routing {
    pub plan: Plan,
    pub terminals: Vec<Terminal>,
    pub items: Vec<Item>,
    pub model: Model,
    /// orientation variables of each unit: (unflipped, flipped)
    pub orient: Vec<(usize, usize)>,
    /// lane variables of each contact terminal, by planned lane
    pub lane_vars: Vec<BTreeMap<usize, usize>>,
    pub ports: Vec<String>,
    pub ground: String,
    pub power: String,
    /// least distance between two nets' mcons on one track, in half pitches
    pub track_gap: i64,
    pub half_pitch: i64,
    /// y of every met1 track, and the first and last signal track
    pub track_ys: Vec<i64>,
    pub track_range: (usize, usize),
    /// pairs of items that may not both exist
    pub conflicts: Vec<(usize, usize)>,
    /// ports whose pin must come from a routing option
    pub pin_nets: Vec<String>,
}

/// A routing option before it becomes an item: net, li1, mcon (x, y, track), terminals that it connects,
/// (terminal, planned lane) of the contacts that it needs, and the li1 that may carry a pin.
type Candidate = (String, Vec<Rect>, Option<(i64, i64, usize)>, Vec<usize>, Vec<(usize, usize)>, Option<Rect>);

/// The chosen routing: orientation of each unit and the items that exist.
#[derive(Clone, Debug, PartialEq)]
pub struct Answer {
    pub flipped: Vec<bool>,
    pub present: Vec<bool>,
}

fn plain(cell: &str, net: &str) -> Result<(), ModelError> {
    if net.is_empty() || !net.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Err(ModelError(format!("{}: net name {:?} is not a plain word, so it cannot name a model variable", cell, net)));
    }
    Ok(())
}

/// Builds terminals, items and the model of a plan at its own width.
pub fn build(
    plan: &Plan,
    devices: &[Transistor],
    ports: &[String],
    ground: &str,
    power: &str,
    rules: &Rules,
    tpl: &Template,
) -> Result<Routing, ModelError> {
    build_at(plan, plan.sites, devices, ports, ground, power, rules, tpl)
}

/// Builds the model of a plan in a cell of `sites` sites. Each unit takes one slot, a start where it and the
/// units after it fit in order with their breaks; the plan's width is the least at which every unit has one,
/// so one site less leaves a unit without a slot, which z3 answers unsat at once.
#[allow(clippy::too_many_arguments)]
pub fn build_at(
    plan: &Plan,
    sites: i64,
    devices: &[Transistor],
    ports: &[String],
    ground: &str,
    power: &str,
    rules: &Rules,
    tpl: &Template,
) -> Result<Routing, ModelError> {
    if sites > plan.sites {
        return Err(ModelError(format!("{}: the model takes the plan's {} sites or fewer, not {}", plan.cell, plan.sites, sites)));
    }
    let tech = |e: TechError| ModelError(e.0);
    let dims = Dims::new(rules).map_err(tech)?;
    let rows = Rows::new(&dims, tpl);
    let cell = plan.cell.as_str();
    for d in devices {
        for net in [&d.drain, &d.gate, &d.source] {
            plain(cell, net)?;
        }
    }
    let width = plan.sites * tpl.site_width;
    let mut model = Model::default();

    // slots: units in order, each with its breaks, inside the edge tracks
    let lengths: Vec<i64> = plan.units.iter().map(|u| u.tracks.len() as i64).collect();
    for u in 0..plan.units.len() {
        let before: i64 = lengths[..u].iter().map(|l| l + crate::plan::BREAK_TRACKS).sum::<i64>() + 1;
        let after: i64 = lengths[u + 1..].iter().map(|l| l + crate::plan::BREAK_TRACKS).sum::<i64>() + 1;
        let slots: Vec<usize> = (before..=sites - after - lengths[u]).map(|s| model.var(&format!("slot_{}_{}", u, s))).collect();
        model.exactly_one(&slots);
    }

    // orientations
    let mut orient = Vec::new();
    for u in 0..plan.units.len() {
        let a = model.var(&format!("ori_{}_0", u));
        let b = model.var(&format!("ori_{}_1", u));
        model.exactly_one(&[a, b]);
        orient.push((a, b));
    }

    // terminals
    let gate_nets: BTreeSet<&str> = devices.iter().map(|d| d.gate.as_str()).collect();
    let mut uses: HashMap<(&str, bool), usize> = HashMap::new();
    for d in devices {
        *uses.entry((d.drain.as_str(), d.is_p)).or_default() += 1;
        *uses.entry((d.source.as_str(), d.is_p)).or_default() += 1;
    }
    let mut terminals = Vec::new();
    let mut lane_vars: Vec<BTreeMap<usize, usize>> = Vec::new();
    for (u, unit) in plan.units.iter().enumerate() {
        for p_band in [false, true] {
            let node_at = |i: usize| if p_band { &unit.lanes[i].1 } else { &unit.lanes[i].0 };
            let mut i = 0;
            while i < unit.lanes.len() {
                let node = node_at(i).clone();
                let mut j = i;
                while j + 1 < unit.lanes.len() && node_at(j + 1) == &node {
                    j += 1;
                }
                let bounded = i > 0 && j < unit.tracks.len();
                let inside = bounded
                    && node != *ground
                    && node != *power
                    && !ports.contains(&node)
                    && !gate_nets.contains(node.as_str())
                    && uses.get(&(node.as_str(), p_band)) == Some(&2)
                    && !uses.contains_key(&(node.as_str(), !p_band));
                if !inside {
                    let t = terminals.len();
                    let lanes: Vec<usize> = (i..=j).collect();
                    let mut vars = BTreeMap::new();
                    for &l in &lanes {
                        vars.insert(l, model.var(&format!("lane_{}_{}", t, l)));
                    }
                    model.exactly_one(&vars.values().copied().collect::<Vec<_>>());
                    lane_vars.push(vars);
                    terminals.push(Terminal { net: node.clone(), unit: u, kind: TerminalKind::Contact { p_band, lanes } });
                }
                i = j + 1;
            }
        }
        for (k, track) in unit.tracks.iter().enumerate() {
            if let Some(net) = track.pad() {
                lane_vars.push(BTreeMap::new());
                terminals.push(Terminal { net: net.clone(), unit: u, kind: TerminalKind::Pad { track: k } });
            }
        }
    }
    for t in &terminals {
        plain(cell, &t.net)?;
    }

    // items of each unit orientation
    let mut items: Vec<Item> = Vec::new();
    let lx = |lane: i64| tpl.column_x(lane);
    let hx = |h: i64| h * tpl.column_pitch / 2;
    let li_half = dims.li_width / 2;
    // routing li1 is as wide as the mcon's enclosure all along, so that a patch never steps out into a notch
    let line_half = dims.mcon / 2 + dims.li_mcon;
    let vertical = |h: i64, y0: i64, y1: i64| Rect::new(hx(h) - line_half, y0.min(y1), hx(h) + line_half, y0.max(y1));
    let stub = |h0: i64, h1: i64, y: (i64, i64)| Rect::new(hx(h0.min(h1)) - line_half, y.0, hx(h0.max(h1)) + line_half, y.1);
    let m1_reach = dims.mcon / 2 + dims.m1_end + dims.m1_space / 2;
    let max_h = 2 * plan.sites - 1;
    let tracks: Vec<usize> = (rows.first_track as usize..=rows.last_track as usize).collect();

    for (u, _) in plan.units.iter().enumerate() {
        for flipped in [false, true] {
            let placed = Placed::new(plan, u, flipped);
            let ori = if flipped { orient[u].1 } else { orient[u].0 };
            let p_base = p_bottom(&placed.unit, tpl, rules).map_err(tech)?;
            let unit_terms: Vec<usize> = (0..terminals.len()).filter(|&t| terminals[t].unit == u).collect();

            // contact regions: (terminal, planned lane) -> (absolute lane, li1 rect, cuts)
            let mut contacts: BTreeMap<(usize, usize), (i64, Rect, Vec<Rect>)> = BTreeMap::new();
            for &t in &unit_terms {
                let TerminalKind::Contact { p_band, lanes } = &terminals[t].kind else { continue };
                for &planned in lanes {
                    let drawn = placed.lane_of(planned);
                    let lane = placed.start + drawn as i64;
                    let span = contact_span(&placed.unit, drawn, *p_band, p_base, tpl);
                    let cuts = contact_cuts(&dims, tpl, lx(lane), span);
                    let y0 = cuts.iter().map(|c| c.y0).min().unwrap() - dims.li_cut;
                    let y1 = cuts.iter().map(|c| c.y1).max().unwrap() + dims.li_cut;
                    let supply = terminals[t].net == ground || terminals[t].net == power;
                    let rect = if supply && *p_band {
                        Rect::new(lx(lane) - li_half, y0, lx(lane) + li_half, tpl.height + tpl.li1_rail_width / 2)
                    } else if supply {
                        Rect::new(lx(lane) - li_half, -tpl.li1_rail_width / 2, lx(lane) + li_half, y1)
                    } else {
                        Rect::new(lx(lane) - li_half, y0, lx(lane) + li_half, y1)
                    };
                    contacts.insert((t, planned), (lane, rect, cuts.clone()));
                    items.push(Item {
                        net: terminals[t].net.clone(),
                        li1: vec![rect],
                        mcons: vec![],
                        conds: vec![lane_vars[t][&planned], ori],
                        covers: vec![],
                        pin: None,
                        option: false,
                        contact: Some((t, lane, cuts)),
                        lanes: vec![(t, planned)],
                        unit: u,
                        flipped,
                    });
                }
            }

            // pads
            let mut pads: BTreeMap<usize, (i64, Rect)> = BTreeMap::new();
            for &t in &unit_terms {
                let TerminalKind::Pad { track } = terminals[t].kind else { continue };
                let drawn = if flipped { placed.unit.tracks.len() - 1 - track } else { track };
                let g = placed.start + drawn as i64;
                let x = tpl.track_x(g);
                let half = dims.cut / 2 + dims.li_cut;
                let rect = Rect::new(x - half, rows.pad.0, x + half, rows.pad.1);
                pads.insert(t, (g, rect));
                items.push(Item {
                    net: terminals[t].net.clone(),
                    li1: vec![rect],
                    mcons: vec![],
                    conds: vec![ori],
                    covers: vec![],
                    pin: Some(rect),
                    option: false,
                    contact: None,
                    lanes: vec![],
                    unit: u,
                    flipped,
                });
            }

            let mut options: Vec<Candidate> = Vec::new();
            let net_terms = |net: &str| terminals.iter().filter(|t| t.net == net).count();
            for (&(t, planned), (lane, rect, _)) in &contacts {
                let net = &terminals[t].net;
                if net == ground || net == power {
                    continue;
                }
                let h0 = 2 * lane;
                for &k in &tracks {
                    let ty = rows.tracks[k];
                    // up or down the own lane
                    let patch = dims.li_patch(lx(*lane), ty);
                    let line = vertical(h0, rect.y0.min(patch.y0), rect.y1.max(patch.y1));
                    options.push((net.clone(), vec![*rect, line, patch], Some((hx(h0), ty, k)), vec![t], vec![(t, planned)], None));
                    // beside the lane, on a free track
                    for h in [h0 - 1, h0 + 1] {
                        if h < 1 || h > max_h {
                            continue;
                        }
                        let patch = dims.li_patch(hx(h), ty);
                        let side = stub(h0, h, (rect.y0, rect.y1));
                        let line = vertical(h, rect.y0.min(patch.y0), rect.y1.max(patch.y1));
                        options.push((net.clone(), vec![*rect, side, line, patch], Some((hx(h), ty, k)), vec![t], vec![(t, planned)], Some(line)));
                    }
                }
            }
            // n and p contacts of one net joined through the gate band
            for (&(tn, pn), (ln, rn, _)) in &contacts {
                let TerminalKind::Contact { p_band: false, .. } = terminals[tn].kind else { continue };
                let net = &terminals[tn].net;
                if net == ground || net == power {
                    continue;
                }
                for (&(tp, pp), (lp, rp, _)) in &contacts {
                    let TerminalKind::Contact { p_band: true, .. } = terminals[tp].kind else { continue };
                    if &terminals[tp].net != net {
                        continue;
                    }
                    for h in (2 * ln - 1)..=(2 * ln + 1) {
                        if (h - 2 * lp).abs() > 1 || h < 1 || h > max_h {
                            continue;
                        }
                        let mut li1 = vec![*rn, *rp, vertical(h, rn.y0, rp.y1)];
                        if h != 2 * ln {
                            li1.push(stub(2 * ln, h, (rn.y0, rn.y1)));
                        }
                        if h != 2 * lp {
                            li1.push(stub(2 * lp, h, (rp.y0, rp.y1)));
                        }
                        let pin = (h % 2 == 1).then(|| vertical(h, rn.y0, rp.y1));
                        let lanes = vec![(tn, pn), (tp, pp)];
                        if net_terms(net) == 2 {
                            options.push((net.clone(), li1.clone(), None, vec![tn, tp], lanes.clone(), pin));
                        }
                        for &k in &tracks {
                            let ty = rows.tracks[k];
                            if ty <= rn.y0 || ty >= rp.y1 {
                                continue;
                            }
                            let mut with = li1.clone();
                            with.push(dims.li_patch(hx(h), ty));
                            options.push((net.clone(), with, Some((hx(h), ty, k)), vec![tn, tp], lanes.clone(), pin));
                        }
                    }
                }
            }
            // pads to a track: on the pad above or below, or through a lane beside it
            for (&t, &(g, rect)) in &pads {
                let net = &terminals[t].net;
                let h0 = 2 * g + 1;
                if net_terms(net) == 1 {
                    options.push((net.clone(), vec![rect], None, vec![t], vec![], Some(rect)));
                }
                for &k in &tracks {
                    let ty = rows.tracks[k];
                    let patch = dims.li_patch(hx(h0), ty);
                    if patch.y1 > rect.y0 - 2 * dims.li_space && patch.y0 < rect.y1 + 2 * dims.li_space {
                        let line = vertical(h0, rect.y0.min(patch.y0), rect.y1.max(patch.y1));
                        options.push((net.clone(), vec![rect, line, patch], Some((hx(h0), ty, k)), vec![t], vec![], Some(rect)));
                    }
                    for h in [h0 - 1, h0 + 1] {
                        let patch = dims.li_patch(hx(h), ty);
                        let side = stub(h0, h, (rect.y0, rect.y1));
                        let line = vertical(h, rect.y0.min(patch.y0), rect.y1.max(patch.y1));
                        options.push((net.clone(), vec![rect, side, line, patch], Some((hx(h), ty, k)), vec![t], vec![], Some(rect)));
                    }
                }
            }

            for (net, li1, mcon, covers, lanes, pin) in options {
                // li1 and met1 keep half their spacing from the cell's edges
                if li1.iter().any(|r| 2 * r.x0 < dims.li_space || 2 * (width - r.x1) < dims.li_space) {
                    continue;
                }
                if mcon.is_some_and(|(x, _, _)| x < m1_reach || x > width - m1_reach) {
                    continue;
                }
                let v = model.var(&format!("sel_{}", items.len()));
                model.implies(v, ori);
                for &(t, planned) in &lanes {
                    model.implies(v, lane_vars[t][&planned]);
                }
                items.push(Item {
                    net,
                    li1,
                    mcons: mcon.into_iter().collect(),
                    conds: vec![v],
                    covers,
                    pin,
                    option: true,
                    contact: None,
                    lanes,
                    unit: u,
                    flipped,
                });
            }
        }
    }

    // every signal terminal is connected by exactly one option
    for (t, term) in terminals.iter().enumerate() {
        if term.net == ground || term.net == power {
            continue;
        }
        let covering: Vec<usize> = items.iter().filter(|i| i.option && i.covers.contains(&t)).map(|i| i.conds[0]).collect();
        if covering.is_empty() {
            return Err(ModelError(format!("{}: terminal of {} in unit {} has no way to connect", cell, term.net, term.unit)));
        }
        model.exactly_one(&covering);
    }

    // one track a net, and every mcon of the net on it
    let nets: BTreeSet<String> = items.iter().filter(|i| i.option).map(|i| i.net.clone()).collect();
    let mut track_var: BTreeMap<(String, usize), usize> = BTreeMap::new();
    for net in &nets {
        let vars: Vec<usize> = tracks.iter().map(|&k| model.var(&format!("trk_{}_{}", net, k))).collect();
        model.at_most_one(&vars);
        for (&k, &v) in tracks.iter().zip(&vars) {
            track_var.insert((net.clone(), k), v);
        }
    }
    for item in items.iter().filter(|i| i.option) {
        for &(_, _, k) in &item.mcons {
            model.implies(item.conds[0], track_var[&(item.net.clone(), k)]);
        }
    }
    // a track carries at least two of its net's mcons, so that no met1 is drawn that joins nothing
    for ((net, k), &v) in &track_var {
        let mut terms: Vec<(i64, usize)> = items
            .iter()
            .filter(|i| i.option && &i.net == net && i.mcons.iter().any(|m| m.2 == *k))
            .map(|i| (1, i.conds[0]))
            .collect();
        terms.push((-2, v));
        model.row(terms, Sense::AtLeast, 0);
    }

    // pins of ports that have no pad
    let mut pin_nets = Vec::new();
    for net in ports {
        let has_pad = terminals.iter().any(|t| &t.net == net && matches!(t.kind, TerminalKind::Pad { .. }));
        let has_contact = terminals.iter().any(|t| &t.net == net && matches!(t.kind, TerminalKind::Contact { .. }));
        if net == ground || net == power || has_pad || !has_contact {
            continue;
        }
        let pins: Vec<(i64, usize)> = items.iter().filter(|i| i.option && &i.net == net && i.pin.is_some()).map(|i| (1, i.conds[0])).collect();
        model.row(pins, Sense::AtLeast, 1);
        pin_nets.push(net.clone());
    }

    // exclusions between items
    let mut conflicts = Vec::new();
    let boxes: Vec<Option<Rect>> = items.iter().map(|i| bounding(&i.li1)).collect();
    for a in 0..items.len() {
        for b in (a + 1)..items.len() {
            let (ia, ib) = (&items[a], &items[b]);
            // two orientations of one unit never meet
            if ia.unit == ib.unit && ia.flipped != ib.flipped {
                continue;
            }
            if conflict(&dims, ia, ib, boxes[a].as_ref(), boxes[b].as_ref()) {
                let mut vars = ia.conds.clone();
                vars.extend(&ib.conds);
                model.not_all(&vars);
                conflicts.push((a, b));
            }
        }
    }

    // met1 spans: a net covers every half pitch between its outer mcons on its track
    let track_gap = (1..8).find(|&k| dims.mcons_apart((0, 0), (k * tpl.column_pitch / 2, 0))).unwrap_or(8);
    let mut cover: BTreeMap<(usize, i64), Vec<(String, usize)>> = BTreeMap::new();
    for net in &nets {
        for &k in &tracks {
            let at: BTreeMap<i64, Vec<usize>> = items
                .iter()
                .filter(|i| i.option && &i.net == net)
                .flat_map(|i| i.mcons.iter().filter(|m| m.2 == k).map(move |m| (m.0 * 2 / tpl.column_pitch, i.conds[0])))
                .fold(BTreeMap::new(), |mut map, (h, v)| {
                    map.entry(h).or_insert_with(Vec::new).push(v);
                    map
                });
            if at.is_empty() {
                continue;
            }
            let lo = *at.keys().next().unwrap();
            let hi = *at.keys().last().unwrap();
            let mut left = Vec::new();
            let mut right = Vec::new();
            for h in lo..=hi {
                left.push(model.var(&format!("lft_{}_{}_{}", net, k, h)));
                right.push(model.var(&format!("rgt_{}_{}_{}", net, k, h)));
            }
            for (i, h) in (lo..=hi).enumerate() {
                if i > 0 {
                    model.implies(left[i - 1], left[i]);
                    model.implies(right[i], right[i - 1]);
                }
                for &v in at.get(&h).into_iter().flatten() {
                    model.implies(v, left[i]);
                    model.implies(v, right[i]);
                }
                let c = model.var(&format!("cov_{}_{}_{}", net, k, h));
                model.row(vec![(1, left[i]), (1, right[i]), (-1, c)], Sense::AtMost, 1);
                cover.entry((k, h)).or_default().push((net.clone(), c));
            }
        }
    }
    for (&(k, h), here) in &cover {
        for step in 0..track_gap {
            let Some(there) = cover.get(&(k, h + step)) else { continue };
            for (net, c) in here {
                let others: Vec<(i64, usize)> = there.iter().filter(|(n, _)| n != net).map(|&(_, v)| (1, v)).collect();
                if others.is_empty() {
                    continue;
                }
                let mut terms = others;
                terms.push((1, *c));
                model.row(terms, Sense::AtMost, 1);
            }
        }
    }

    Ok(Routing {
        plan: plan.clone(),
        terminals,
        items,
        model,
        orient,
        lane_vars,
        ports: ports.to_vec(),
        ground: ground.to_string(),
        power: power.to_string(),
        track_gap,
        half_pitch: tpl.column_pitch / 2,
        track_ys: rows.tracks.clone(),
        track_range: (rows.first_track as usize, rows.last_track as usize),
        conflicts,
        pin_nets,
    })
}

fn bounding(rects: &[Rect]) -> Option<Rect> {
    let first = rects.first()?;
    Some(rects.iter().fold(*first, |a, r| Rect::new(a.x0.min(r.x0), a.y0.min(r.y0), a.x1.max(r.x1), a.y1.max(r.y1))))
}

/// Whether two items may not both exist.
fn conflict(dims: &Dims, a: &Item, b: &Item, box_a: Option<&Rect>, box_b: Option<&Rect>) -> bool {
    let reach = dims.li_space.max(dims.mcon_space + dims.mcon).max(dims.m1_space + 2 * (dims.mcon / 2 + dims.m1_end));
    if let (Some(p), Some(q)) = (box_a, box_b) {
        if distance(p, q) >= reach && a.mcons.is_empty() && b.mcons.is_empty() {
            return false;
        }
        if distance(p, q) >= 2 * reach {
            return false;
        }
    }
    // li1: other nets keep li.3; one net's shapes either meet or keep li.3, so that no notch is left
    let mut touching = false;
    let mut near = false;
    for r in &a.li1 {
        for s in &b.li1 {
            let d = distance(r, s);
            if d == 0 {
                touching = true;
            } else if d < dims.li_space {
                near = true;
            }
        }
    }
    if a.net != b.net && (touching || near) {
        return true;
    }
    if a.net == b.net && near && !touching {
        return true;
    }
    // mcons: ct.2 between cuts, m1.2 between other nets' pads, and no two pads of one net on two tracks
    for &(xa, ya, ka) in &a.mcons {
        for &(xb, yb, kb) in &b.mcons {
            if a.net == b.net && (xa, ya) == (xb, yb) {
                continue;
            }
            if a.net == b.net && ka == kb {
                // one net's pads on its own track either merge or keep m1.2, so that the wire leaves no notch
                let cut = |x: i64, y: i64| Rect::new(x - dims.mcon / 2, y - dims.mcon / 2, x + dims.mcon / 2, y + dims.mcon / 2);
                let pads = distance(&dims.m1_pad(xa, ya), &dims.m1_pad(xb, yb));
                if distance(&cut(xa, ya), &cut(xb, yb)) < dims.mcon_space || (pads > 0 && pads < dims.m1_space) || pads == 0 {
                    return true;
                }
                continue;
            }
            if !dims.mcons_apart((xa, ya), (xb, yb)) {
                return true;
            }
        }
    }
    false
}

impl Routing {
    /// The answer that a set of model values gives.
    pub fn answer(&self, values: &[bool]) -> Answer {
        let flipped = self.orient.iter().map(|&(_, b)| values[b]).collect();
        let present = self.items.iter().map(|i| i.conds.iter().all(|&v| values[v])).collect();
        Answer { flipped, present }
    }

    /// Values of every model variable for a choice of items, filling in the met1 span variables.
    pub fn values_for(&self, flipped: &[bool], lanes: &BTreeMap<usize, usize>, chosen: &BTreeSet<usize>) -> Vec<bool> {
        let m = &self.model;
        let mut values = vec![false; m.names.len()];
        for (u, &(a, b)) in self.orient.iter().enumerate() {
            values[if flipped[u] { b } else { a }] = true;
            if let Some(v) = m.lookup(&format!("slot_{}_{}", u, self.plan.starts[u])) {
                values[v] = true;
            }
        }
        for (&t, &planned) in lanes {
            values[self.lane_vars[t][&planned]] = true;
        }
        let mut spans: BTreeMap<(String, usize), (i64, i64)> = BTreeMap::new();
        for &i in chosen {
            let item = &self.items[i];
            values[item.conds[0]] = true;
            for &(x, _, k) in &item.mcons {
                if let Some(v) = m.lookup(&format!("trk_{}_{}", item.net, k)) {
                    values[v] = true;
                }
                let h = x / self.half_pitch;
                let span = spans.entry((item.net.clone(), k)).or_insert((h, h));
                span.0 = span.0.min(h);
                span.1 = span.1.max(h);
            }
        }
        for ((net, k), (lo, hi)) in spans {
            for h in lo..=hi {
                for name in [format!("cov_{}_{}_{}", net, k, h)] {
                    if let Some(v) = m.lookup(&name) {
                        values[v] = true;
                    }
                }
            }
            let mut h = lo;
            while let Some(v) = m.lookup(&format!("lft_{}_{}_{}", net, k, h)) {
                values[v] = true;
                h += 1;
            }
            let mut h = hi;
            while let Some(v) = m.lookup(&format!("rgt_{}_{}_{}", net, k, h)) {
                values[v] = true;
                h -= 1;
            }
        }
        values
    }
}

/// Nets that need a met1 track: every signal net but one whose terminals are a pad alone, or one n and one p
/// contact close enough to be joined through the gate band.
fn track_nets(routing: &Routing) -> Vec<String> {
    let mut nets: BTreeMap<&String, Vec<&Terminal>> = BTreeMap::new();
    for t in &routing.terminals {
        if t.net != routing.ground && t.net != routing.power {
            nets.entry(&t.net).or_default().push(t);
        }
    }
    nets.into_iter()
        .filter(|(_, terms)| {
            let local = match terms.as_slice() {
                [_] => true,
                [a, b] => match (&a.kind, &b.kind) {
                    (TerminalKind::Contact { p_band: x, lanes: la }, TerminalKind::Contact { p_band: y, lanes: lb }) => {
                        x != y && a.unit == b.unit && la.iter().any(|i| lb.iter().any(|j| i.abs_diff(*j) <= 1))
                    }
                    _ => false,
                },
                _ => false,
            };
            !local
        })
        .map(|(n, _)| n.clone())
        .collect()
}

/// Track assignments in the manner of a channel router's left-edge pass: nets in order of their left end take
/// the free track nearest the rows of their terminals. `variant` changes the order and the preference, so
/// that a failed assignment can be followed by another.
fn assign_tracks(routing: &Routing, nets: &[String], variant: usize, tpl_tracks: &[i64], first: usize, last: usize) -> Option<BTreeMap<String, usize>> {
    let plan = &routing.plan;
    let mut spans: BTreeMap<&String, (i64, i64, f64)> = BTreeMap::new();
    for t in &routing.terminals {
        if !nets.contains(&t.net) {
            continue;
        }
        let start = plan.starts[t.unit];
        let (lo, hi, y) = match &t.kind {
            TerminalKind::Contact { p_band, lanes } => {
                (2 * (start + lanes[0] as i64), 2 * (start + *lanes.last().unwrap() as i64), if *p_band { 2400.0 } else { 900.0 })
            }
            TerminalKind::Pad { track } => {
                let h = 2 * (start + *track as i64) + 1;
                (h, h, 1500.0)
            }
        };
        let entry = spans.entry(&t.net).or_insert((lo, hi, 0.0));
        entry.0 = entry.0.min(lo);
        entry.1 = entry.1.max(hi);
        entry.2 += y;
    }
    let counts: BTreeMap<&String, usize> = nets.iter().map(|n| (n, routing.terminals.iter().filter(|t| &t.net == n).count())).collect();
    let mut order: Vec<&String> = spans.keys().copied().collect();
    match variant % 3 {
        0 => order.sort_by_key(|n| (spans[n].0, std::cmp::Reverse(spans[n].1))),
        1 => order.sort_by_key(|n| (std::cmp::Reverse(spans[n].1 - spans[n].0), spans[n].0)),
        _ => order.sort_by_key(|n| (std::cmp::Reverse(counts[n]), spans[n].0)),
    }
    let mut taken: Vec<Vec<(i64, i64)>> = vec![Vec::new(); tpl_tracks.len()];
    let mut out = BTreeMap::new();
    for net in order {
        let (lo, hi, ysum) = spans[net];
        let y = ysum / counts[net] as f64;
        let mut candidates: Vec<usize> = (first..=last).collect();
        let pitch = (tpl_tracks[1] - tpl_tracks[0]) as f64;
        let shift = (variant / 3) as f64 * pitch * if variant.is_multiple_of(2) { 1.0 } else { -1.0 };
        candidates.sort_by(|&a, &b| {
            let da = (tpl_tracks[a] as f64 - y - shift).abs();
            let db = (tpl_tracks[b] as f64 - y - shift).abs();
            da.partial_cmp(&db).unwrap().then(a.cmp(&b))
        });
        let pick = candidates.into_iter().find(|&k| taken[k].iter().all(|&(a, b)| a - hi >= routing.track_gap || lo - b >= routing.track_gap))?;
        taken[pick].push((lo, hi));
        out.insert(net.clone(), pick);
    }
    Some(out)
}

/// The constructive answer: every unit unflipped, met1 tracks assigned to nets by a left-edge pass, and a
/// depth-first choice of one option for each terminal, the terminal with the fewest choices first. Each of a
/// few track assignments gets an equal share of `steps` choices.
pub fn construct(routing: &Routing, steps: u64) -> Constructed {
    let nets = track_nets(routing);
    let mut total = 0;
    let mut deepest = (0, None);
    const VARIANTS: usize = 12;
    for variant in 0..VARIANTS {
        let Some(tracks) = assign_tracks(routing, &nets, variant, &routing.track_ys, routing.track_range.0, routing.track_range.1) else {
            continue;
        };
        let result = construct_with(routing, &tracks, steps / VARIANTS as u64);
        total += result.steps;
        if result.values.is_some() {
            return Constructed { values: result.values, steps: total, depth: result.depth, stuck: None };
        }
        if result.depth >= deepest.0 && result.stuck.is_some() {
            deepest = (result.depth, result.stuck);
        }
    }
    Constructed { values: None, steps: total, depth: deepest.0, stuck: deepest.1 }
}

fn construct_with(routing: &Routing, assigned: &BTreeMap<String, usize>, steps: u64) -> Constructed {
    let flipped = vec![false; routing.plan.units.len()];
    let usable: Vec<bool> = routing.items.iter().map(|i| !i.flipped).collect();
    let mut against: Vec<Vec<usize>> = vec![Vec::new(); routing.items.len()];
    for &(a, b) in &routing.conflicts {
        if usable[a] && usable[b] {
            against[a].push(b);
            against[b].push(a);
        }
    }
    let fixed_of: HashMap<(usize, usize), usize> = routing
        .items
        .iter()
        .enumerate()
        .filter(|(k, i)| usable[*k] && !i.option && i.contact.is_some())
        .map(|(k, i)| ((i.lanes[0].0, i.lanes[0].1), k))
        .collect();
    let order: Vec<usize> = {
        let mut order: Vec<usize> = (0..routing.terminals.len()).collect();
        let weight = |t: usize| {
            let net = &routing.terminals[t].net;
            let supply = *net == routing.ground || *net == routing.power;
            let count = routing.terminals.iter().filter(|s| &s.net == net).count();
            (!supply, std::cmp::Reverse(count), net.clone(), t)
        };
        order.sort_by_key(|&t| weight(t));
        order
    };
    // joins without met1 first, then joins, then single terminals
    let options_of: Vec<Vec<usize>> = (0..routing.terminals.len())
        .map(|t| {
            let mut list: Vec<usize> = (0..routing.items.len())
                .filter(|&k| usable[k] && routing.items[k].option && routing.items[k].covers.contains(&t))
                .filter(|&k| routing.items[k].mcons.iter().all(|m| assigned.get(&routing.items[k].net) == Some(&m.2)))
                .collect();
            list.sort_by_key(|&k| {
                let item = &routing.items[k];
                (!item.mcons.is_empty(), std::cmp::Reverse(item.covers.len()), k)
            });
            list
        })
        .collect();

    let mut search = Search {
        routing,
        against: &against,
        fixed_of: &fixed_of,
        options_of: &options_of,
        order: &order,
        steps,
        count: 0,
        chosen: BTreeSet::new(),
        present: BTreeSet::new(),
        lanes: BTreeMap::new(),
        tracks: BTreeMap::new(),
        spans: BTreeMap::new(),
        covered: BTreeSet::new(),
        deepest: 0,
        stuck: None,
        blocked: vec![0; routing.items.len()],
    };
    for (k, item) in routing.items.iter().enumerate() {
        if usable[k] && !item.option && item.contact.is_none() {
            search.put(k);
        }
    }
    let found = search.run(0);
    Constructed {
        values: found.then(|| routing.values_for(&flipped, &search.lanes, &search.chosen)),
        steps: search.count,
        depth: search.deepest,
        stuck: if found { None } else { search.stuck },
    }
}

/// The constructive search's result: the model values when it found an answer, the choices it tried, and the
/// terminal where it got least far when it found none.
#[derive(Clone, Debug)]
pub struct Constructed {
    pub values: Option<Vec<bool>>,
    pub steps: u64,
    /// how many terminals the search connected at most, and one that it found no choice for at that depth
    pub depth: usize,
    pub stuck: Option<usize>,
}

struct Search<'a> {
    routing: &'a Routing,
    against: &'a [Vec<usize>],
    fixed_of: &'a HashMap<(usize, usize), usize>,
    options_of: &'a [Vec<usize>],
    order: &'a [usize],
    steps: u64,
    count: u64,
    chosen: BTreeSet<usize>,
    present: BTreeSet<usize>,
    lanes: BTreeMap<usize, usize>,
    tracks: BTreeMap<String, usize>,
    spans: BTreeMap<(String, usize), (i64, i64)>,
    covered: BTreeSet<usize>,
    deepest: usize,
    stuck: Option<usize>,
    blocked: Vec<u32>,
}

/// What choosing one item adds: the items that come to exist, the lanes that it fixes, and the met1 spans.
struct Move {
    adds: Vec<usize>,
    lanes: Vec<(usize, usize)>,
    spans: Vec<(usize, (i64, i64))>,
}

impl Search<'_> {
    fn put(&mut self, k: usize) {
        self.present.insert(k);
        for &o in &self.against[k] {
            self.blocked[o] += 1;
        }
    }

    fn take(&mut self, k: usize) {
        self.present.remove(&k);
        for &o in &self.against[k] {
            self.blocked[o] -= 1;
        }
    }

    /// The move of choosing item k, or None where it clashes with what exists.
    fn try_item(&self, k: usize) -> Option<Move> {
        let routing = self.routing;
        let item = &routing.items[k];
        if self.blocked[k] > 0 || item.covers.iter().any(|c| self.covered.contains(c)) {
            return None;
        }
        let mut lanes = Vec::new();
        for &(c, planned) in &item.lanes {
            match self.lanes.get(&c) {
                Some(&l) if l != planned => return None,
                Some(_) => {}
                None => lanes.push((c, planned)),
            }
        }
        let mut adds = vec![k];
        for tl in &lanes {
            let f = self.fixed_of[tl];
            if self.blocked[f] > 0 || adds.iter().any(|a| self.against[*a].contains(&f)) {
                return None;
            }
            adds.push(f);
        }
        let mut spans = Vec::new();
        for &(x, _, track) in &item.mcons {
            if self.tracks.get(&item.net).is_some_and(|&own| own != track) {
                return None;
            }
            let h = x / routing.half_pitch;
            let span = self.spans.get(&(item.net.clone(), track)).copied().unwrap_or((h, h));
            let span = (span.0.min(h), span.1.max(h));
            for ((net, kk), other) in &self.spans {
                if *kk == track && net != &item.net && other.0 - span.1 < routing.track_gap && span.0 - other.1 < routing.track_gap {
                    return None;
                }
            }
            spans.push((track, span));
        }
        Some(Move { adds, lanes, spans })
    }

    /// Items that may connect terminal t now.
    fn choices(&self, t: usize) -> Vec<(usize, Move)> {
        let routing = self.routing;
        let term = &routing.terminals[t];
        if term.net == routing.ground || term.net == routing.power {
            let TerminalKind::Contact { lanes, .. } = &term.kind else { return vec![] };
            return lanes
                .iter()
                .filter_map(|&planned| {
                    let f = self.fixed_of[&(t, planned)];
                    (self.blocked[f] == 0).then(|| (f, Move { adds: vec![f], lanes: vec![(t, planned)], spans: vec![] }))
                })
                .collect();
        }
        self.options_of[t].iter().filter_map(|&k| self.try_item(k).map(|m| (k, m))).collect()
    }

    fn run(&mut self, depth: usize) -> bool {
        let routing = self.routing;
        self.deepest = self.deepest.max(depth);
        // the terminal with the fewest choices left goes next
        let mut best: Option<(usize, Vec<(usize, Move)>)> = None;
        for &t in self.order {
            if self.covered.contains(&t) {
                continue;
            }
            let choices = self.choices(t);
            let fewer = best.as_ref().is_none_or(|(_, b)| choices.len() < b.len());
            if fewer {
                let empty = choices.is_empty();
                best = Some((t, choices));
                if empty {
                    break;
                }
            }
        }
        if let Some((t, c)) = &best {
            if c.is_empty() && depth >= self.deepest {
                self.stuck = Some(*t);
            }
        }
        let Some((t, choices)) = best else {
            return routing
                .pin_nets
                .iter()
                .all(|net| self.chosen.iter().any(|&k| &routing.items[k].net == net && routing.items[k].pin.is_some()));
        };
        let supply = routing.terminals[t].net == routing.ground || routing.terminals[t].net == routing.power;
        for (k, step) in choices {
            self.count += 1;
            if self.count > self.steps {
                return false;
            }
            let net = routing.items[k].net.clone();
            let saved = (self.tracks.clone(), self.spans.clone());
            for &(track, span) in &step.spans {
                self.tracks.insert(net.clone(), track);
                self.spans.insert((net.clone(), track), span);
            }
            for &a in &step.adds {
                self.put(a);
            }
            if !supply {
                self.chosen.insert(k);
            }
            self.lanes.extend(step.lanes.iter().copied());
            let covers: Vec<usize> = if supply { vec![t] } else { routing.items[k].covers.clone() };
            self.covered.extend(covers.iter().copied());
            if self.run(depth + 1) {
                return true;
            }
            for c in &covers {
                self.covered.remove(c);
            }
            for (c, _) in &step.lanes {
                self.lanes.remove(c);
            }
            self.chosen.remove(&k);
            for &a in &step.adds {
                self.take(a);
            }
            (self.tracks, self.spans) = saved;
            if self.count > self.steps {
                return false;
            }
        }
        false
    }
}
