// Turns a solved placement into rectangles on the kit's layers.

use std::collections::BTreeMap;

use crate::layout::{CellClass, CellLayout, Direction, Label, Pin, Rect, Shape, Use};
use crate::model::Transistor;
use crate::plan::Track;
use crate::route::{p_bottom, region_width, Answer, Dims, Placed, Routing, Rows};
use crate::tech::{Rules, Template, TechError};

struct Drawing {
    shapes: Vec<Shape>,
    labels: Vec<Label>,
}

impl Drawing {
    fn rect(&mut self, layer: &str, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape { layer: layer.to_string(), rect, net: net.map(|n| n.to_string()) });
    }

    fn label(&mut self, layer: &str, text: &str, x: i64, y: i64) {
        self.labels.push(Label { layer: layer.to_string(), text: text.to_string(), x, y });
    }
}

/// Rails, their mcons, wells, boundary and the supply labels that every row cell has.
fn draw_frame(d: &mut Drawing, mcon: i64, width: i64, tpl: &Template, ground: &str, power: &str) {
    let half_rail = tpl.rail_width / 2;
    let half_li = tpl.li1_rail_width / 2;
    let half_mcon = mcon / 2;
    for (y, net) in [(0, ground), (tpl.height, power)] {
        d.rect("met1", Rect::new(0, y - half_rail, width, y + half_rail), Some(net));
        d.rect("met1_pin", Rect::new(0, y - half_rail, width, y + half_rail), Some(net));
        d.rect("li1", Rect::new(0, y - half_li, width, y + half_li), Some(net));
        let mut x = tpl.mcon_offset;
        while x < width {
            d.rect("mcon", Rect::new(x - half_mcon, y - half_mcon, x + half_mcon, y + half_mcon), Some(net));
            x += tpl.mcon_pitch;
        }
        d.label("met1_label", net, width / 2, y);
    }
    d.rect(
        "nwell",
        Rect::new(-tpl.nwell_overhang, tpl.nwell_y0, width + tpl.nwell_overhang, tpl.nwell_y1),
        None,
    );
    d.rect("boundary", Rect::new(0, 0, width, tpl.height), None);
}

fn supply_pin(name: &str, usage: Use, shapes: &[Shape]) -> Pin {
    let ports = shapes
        .iter()
        .filter(|s| s.net.as_deref() == Some(name) && (s.layer == "li1" || s.layer == "met1"))
        .map(|s| (s.layer.clone(), s.rect))
        .collect();
    Pin { name: name.to_string(), direction: Direction::Inout, usage, ports }
}

fn signal_pins(shapes: &[Shape], inputs: &[String], outputs: &[String]) -> Vec<Pin> {
    let mut pins = Vec::new();
    for (names, direction) in [(inputs, Direction::Input), (outputs, Direction::Output)] {
        for name in names {
            // a port's own met1 belongs to its pin, so that the router may reach it there too
            let ports = shapes
                .iter()
                .filter(|s| s.net.as_deref() == Some(name.as_str()) && (s.layer == "li1" || s.layer == "met1"))
                .map(|s| (s.layer.clone(), s.rect))
                .collect();
            pins.push(Pin { name: name.clone(), direction, usage: Use::Signal, ports });
        }
    }
    pins
}

/// Refuses devices that the row cannot draw: L outside the column pitch's range, a threshold type outside its
/// band, W under difftap.2, and a cell that mixes threshold types in one band (the band's implant spans the cell).
pub fn check_devices(cell: &str, devices: &[Transistor], rules: &Rules, tpl: &Template) -> Result<(), TechError> {
    let longest = tpl.column_pitch - rules.get("licon.1")? - 2 * rules.get("licon.11")?;
    let shortest = rules.get("poly.1a")?;
    let channel_min = rules.get("difftap.2")?;
    for device in devices {
        if device.l > longest || device.l < shortest {
            return Err(TechError(format!(
                "{}: device {} has L = {} nm, and the column pitch takes {} to {} nm",
                cell, device.name, device.l, shortest, longest
            )));
        }
        if (device.is_p && device.model.ends_with("_lvt")) || (!device.is_p && device.model.ends_with("_hvt")) {
            return Err(TechError(format!(
                "{}: device {} is {}, and the row has lvtn only in the n band and hvtp only in the p band",
                cell, device.name, device.model
            )));
        }
        if device.w < channel_min {
            return Err(TechError(format!(
                "{}: device {} is {} nm wide, under the {} nm of difftap.2",
                cell, device.name, device.w, channel_min
            )));
        }
    }
    for is_p in [false, true] {
        let models: std::collections::BTreeSet<&str> =
            devices.iter().filter(|d| d.is_p == is_p).map(|d| d.model.as_str()).collect();
        if models.len() > 1 {
            return Err(TechError(format!(
                "{}: the {} band mixes {}, and its threshold implant spans the whole cell",
                cell,
                if is_p { "p" } else { "n" },
                models.into_iter().collect::<Vec<_>>().join(" and ")
            )));
        }
    }
    Ok(())
}

/// A row cell with transistors, drawn from a routed answer.
pub fn draw_logic(
    routing: &Routing,
    answer: &Answer,
    devices: &[Transistor],
    inputs: &[String],
    rules: &Rules,
    tpl: &Template,
) -> Result<CellLayout, TechError> {
    let plan = &routing.plan;
    let cell = plan.cell.as_str();
    check_devices(cell, devices, rules, tpl)?;
    let dims = Dims::new(rules)?;
    let rows = Rows::new(&dims, tpl);
    let width = plan.sites * tpl.site_width;
    let mut d = Drawing { shapes: Vec::new(), labels: Vec::new() };
    draw_frame(&mut d, dims.mcon, width, tpl, &routing.ground, &routing.power);

    // lvt nfets end higher and hvt pfets start higher, so that their bands, which stop short of the row edges,
    // enclose the gates
    let lvt_bottom = tpl.lvtn_y0 + rules.get("lvtn.4b")?;
    let hvt_top = tpl.hvtp_y1 - rules.get("hvtp.3")?;
    if tpl.lvtn_y1 - rules.get("lvtn.4b")? < tpl.ndiff_top {
        return Err(TechError(format!("{}: lvtn ends too low to enclose an n gate at the template's top", cell)));
    }
    let uses_lvt = devices.iter().any(|d| !d.is_p && d.model.ends_with("_lvt"));
    let uses_hvt = devices.iter().any(|d| d.is_p && d.model.ends_with("_hvt"));
    let reach = dims.cut / 2 + dims.diff_end;
    let pad_half = dims.cut / 2 + dims.pad_side;
    let mut any_pad = false;

    for (u, _) in plan.units.iter().enumerate() {
        let placed = Placed::new(plan, u, answer.flipped[u]);
        let unit = &placed.unit;
        let p_base = p_bottom(unit, tpl, rules)?;
        let lane_x = |i: usize| tpl.column_x(placed.start + i as i64);
        let track_x = |k: usize| tpl.track_x(placed.start + k as i64);
        let band_y = |p_band: bool, w: i64| if p_band { (p_base, p_base + w) } else { (tpl.ndiff_top - w, tpl.ndiff_top) };

        // diffusion: one rectangle a device, and one a run of blank tracks at the wider of its two devices
        for p_band in [false, true] {
            let device = |k: usize| match &unit.tracks[k] {
                Track::Device { n, p, .. } => Some(if p_band { p.as_ref() } else { n.as_ref() }),
                Track::Blank { .. } => None,
            };
            for k in 0..unit.tracks.len() {
                if let Some(dev) = device(k) {
                    let (y0, y1) = band_y(p_band, dev.w);
                    let lowest = if dev.model.ends_with("_lvt") { tpl.ndiff_bottom_min.max(lvt_bottom) } else { tpl.ndiff_bottom_min };
                    let highest = if dev.model.ends_with("_hvt") { tpl.pdiff_top_max.min(hvt_top) } else { tpl.pdiff_top_max };
                    if p_band && y1 > highest || !p_band && y0 < lowest {
                        let room = if p_band { highest - p_base } else { tpl.ndiff_top - lowest };
                        return Err(TechError(format!(
                            "{}: device {} is {} nm wide, more than the {} nm that its band holds",
                            cell, dev.name, dev.w, room
                        )));
                    }
                    d.rect("diff", Rect::new(lane_x(k) - reach, y0, lane_x(k + 1) + reach, y1), None);
                }
            }
            let mut k = 0;
            while k < unit.tracks.len() {
                if device(k).is_some() {
                    k += 1;
                    continue;
                }
                let first = k;
                while k < unit.tracks.len() && device(k).is_none() {
                    k += 1;
                }
                let w = region_width(unit, first, p_band);
                let left = first.checked_sub(1).and_then(device).map(|dev| dev.w);
                let right = if k < unit.tracks.len() { device(k).map(|dev| dev.w) } else { None };
                // the wider region keeps poly.4 from a narrower neighbour's gate
                let gate_half = devices.iter().map(|d| d.l).max().unwrap_or(0) / 2;
                let clear = tpl.column_pitch / 2 - gate_half - dims.poly_diff;
                let x0 = match left {
                    Some(lw) if lw < w => lane_x(first) - clear,
                    _ => lane_x(first) - reach,
                };
                let x1 = match right {
                    Some(rw) if rw < w => lane_x(k) + clear,
                    _ => lane_x(k) + reach,
                };
                let (y0, y1) = band_y(p_band, w);
                d.rect("diff", Rect::new(x0, y0, x1, y1), None);
            }
        }

        // poly: gates, split halves with their jogs, and pads
        for (k, track) in unit.tracks.iter().enumerate() {
            let x = track_x(k);
            if let Some(net) = track.pad() {
                any_pad = true;
                d.rect("poly", Rect::new(x - pad_half, rows.pad_poly.0, x + pad_half, rows.pad_poly.1), None);
                d.rect("licon1", Rect::new(x - dims.cut / 2, rows.pad.0, x + dims.cut / 2, rows.pad.1), Some(net));
            }
            let Track::Device { n, p, n_jog, p_jog, .. } = track else { continue };
            let half = n.l.max(p.l) / 2;
            let n_bottom = tpl.ndiff_top - n.w - dims.poly_end;
            let p_top = p_base + p.w + dims.poly_end;
            if n.gate == p.gate {
                d.rect("poly", Rect::new(x - half, n_bottom, x + half, p_top), None);
                continue;
            }
            d.rect("poly", Rect::new(x - half, n_bottom, x + half, rows.low_jog.1), None);
            d.rect("poly", Rect::new(x - half, rows.high_jog.0, x + half, p_top), None);
            for (jog, level) in [(*n_jog, rows.low_jog), (*p_jog, rows.high_jog)] {
                let pad_x = x + jog * tpl.column_pitch;
                let rect = if jog < 0 {
                    Rect::new(pad_x - pad_half, level.0, x + half, level.1)
                } else {
                    Rect::new(x - half, level.0, pad_x + pad_half, level.1)
                };
                d.rect("poly", rect, None);
            }
        }
    }
    if any_pad {
        d.rect("npc", Rect::new(0, tpl.npc_y0, width, tpl.npc_y1), None);
    }

    // li1, contacts and mcons of the items that exist
    let mut mcons: BTreeMap<(String, usize), Vec<(i64, i64)>> = BTreeMap::new();
    let mut pin_rects: BTreeMap<String, Rect> = BTreeMap::new();
    for (item, _) in routing.items.iter().zip(&answer.present).filter(|(_, &p)| p) {
        for r in &item.li1 {
            d.rect("li1", *r, Some(&item.net));
        }
        if let Some((_, _, cuts)) = &item.contact {
            for c in cuts {
                d.rect("licon1", *c, Some(&item.net));
            }
        }
        for &(x, y, k) in &item.mcons {
            let list = mcons.entry((item.net.clone(), k)).or_default();
            if !list.contains(&(x, y)) {
                list.push((x, y));
            }
        }
        if let Some(pin) = item.pin {
            let best = pin_rects.entry(item.net.clone()).or_insert(pin);
            if pin.height() > best.height() {
                *best = pin;
            }
        }
    }
    let mut obstructions = Vec::new();
    for ((net, k), list) in &mcons {
        let y = rows.tracks[*k];
        let lo = list.iter().map(|m| m.0).min().unwrap();
        let hi = list.iter().map(|m| m.0).max().unwrap();
        let along = dims.mcon / 2 + dims.m1_end;
        let wire = Rect::new(lo - along, y - dims.m1_width / 2, hi + along, y + dims.m1_width / 2);
        d.rect("met1", wire, Some(net));
        let port = routing.ports.contains(net);
        if !port {
            obstructions.push(("met1".to_string(), wire));
        }
        for &(x, y) in list {
            let half = dims.mcon / 2;
            d.rect("mcon", Rect::new(x - half, y - half, x + half, y + half), Some(net));
            let pad = dims.m1_pad(x, y);
            d.rect("met1", pad, Some(net));
            if !port {
                obstructions.push(("met1".to_string(), pad));
            }
        }
    }

    // pins: the pad of an input, the widest li1 on a track of an output
    let ports: Vec<&String> = routing.ports.iter().filter(|p| **p != routing.ground && **p != routing.power).collect();
    let mut pin_inputs = Vec::new();
    let mut pin_outputs = Vec::new();
    for net in &ports {
        let Some(rect) = pin_rects.get(net.as_str()) else {
            if d.shapes.iter().any(|s| s.net.as_deref() == Some(net.as_str())) {
                return Err(TechError(format!("{}: port {} has no li1 on a track for its pin", cell, net)));
            }
            continue;
        };
        let is_pad = rect.height() == rows.pad.1 - rows.pad.0 && rect.y0 == rows.pad.0;
        let pin = if is_pad {
            let (x, _) = rect.centre();
            Rect::new(x - dims.cut / 2, rows.pad.0, x + dims.cut / 2, rows.pad.1)
        } else {
            *rect
        };
        d.rect("li1_pin", pin, Some(net));
        let (x, y) = pin.centre();
        d.label("li1_label", net, x, y);
        if inputs.contains(net) {
            pin_inputs.push((*net).clone());
        } else {
            pin_outputs.push((*net).clone());
        }
    }
    for s in &d.shapes {
        if s.layer == "li1" && !s.net.as_ref().is_some_and(|n| ports.contains(&n)) && s.net.as_deref() != Some(&routing.ground) && s.net.as_deref() != Some(&routing.power) {
            obstructions.push(("li1".to_string(), s.rect));
        }
    }

    draw_implants(&mut d, width, tpl);
    if uses_lvt {
        d.rect("lvtn", Rect::new(0, tpl.lvtn_y0, width, tpl.lvtn_y1), None);
    }
    if uses_hvt {
        d.rect("hvtp", Rect::new(0, tpl.hvtp_y0, width, tpl.hvtp_y1), None);
    }
    well_labels(&mut d, width, tpl);

    let mut pins = signal_pins(&d.shapes, &pin_inputs, &pin_outputs);
    pins.push(supply_pin(&routing.ground, Use::Ground, &d.shapes));
    pins.push(supply_pin(&routing.power, Use::Power, &d.shapes));
    Ok(CellLayout {
        name: cell.to_string(),
        class: CellClass::Core,
        width,
        height: tpl.height,
        shapes: d.shapes,
        labels: d.labels,
        pins,
        obstructions,
    })
}

/// nsdm below the split and psdm above, each past its row edge, so that cells in neighbouring rows overlap
/// their implants instead of meeting corner to corner.
fn draw_implants(d: &mut Drawing, width: i64, tpl: &Template) {
    d.rect("nsdm", Rect::new(0, -tpl.implant_overhang, width, tpl.implant_split), None);
    d.rect("psdm", Rect::new(0, tpl.implant_split, width, tpl.height + tpl.implant_overhang), None);
}

fn well_labels(d: &mut Drawing, width: i64, tpl: &Template) {
    d.label("nwell_label", "VPB", width / 2, (tpl.nwell_y0 + tpl.height) / 2);
    d.label("pwell_label", "VNB", width / 2, tpl.implant_split / 2);
}

/// A filler of some sites: rails, wells and implants only.
pub fn draw_fill(name: &str, sites: i64, rules: &Rules, tpl: &Template, ground: &str, power: &str) -> Result<CellLayout, TechError> {
    let dims = Dims::new(rules)?;
    let width = sites * tpl.site_width;
    let mut d = Drawing { shapes: Vec::new(), labels: Vec::new() };
    draw_frame(&mut d, dims.mcon, width, tpl, ground, power);
    draw_implants(&mut d, width, tpl);
    well_labels(&mut d, width, tpl);
    let pins = vec![supply_pin(ground, Use::Ground, &d.shapes), supply_pin(power, Use::Power, &d.shapes)];
    Ok(CellLayout {
        name: name.to_string(),
        class: CellClass::Spacer,
        width,
        height: tpl.height,
        shapes: d.shapes,
        labels: d.labels,
        pins,
        obstructions: Vec::new(),
    })
}

/// The well tap: a p tap tied to the ground rail and an n tap tied to the power rail, each in an island of
/// the opposite implant that stays clear of the cell's top and bottom edges, so that taps in neighbouring
/// rows never meet their implants corner to corner.
pub fn draw_tap(name: &str, sites: i64, rules: &Rules, tpl: &Template, ground: &str, power: &str) -> Result<CellLayout, TechError> {
    let dims = Dims::new(rules)?;
    let width = sites * tpl.site_width;
    let mut d = Drawing { shapes: Vec::new(), labels: Vec::new() };
    draw_frame(&mut d, dims.mcon, width, tpl, ground, power);

    // implant bands: an edge strip of the row's own implant, the island, and the row's implant again
    let strip = dims.implant_width + rules.margin;
    let split = tpl.implant_split;
    let island_low = (strip, split - strip);
    let island_high = (split + strip, tpl.height - strip);
    d.rect("nsdm", Rect::new(0, -tpl.implant_overhang, width, island_low.0), None);
    d.rect("psdm", Rect::new(0, island_low.0, width, island_low.1), None);
    d.rect("nsdm", Rect::new(0, island_low.1, width, split), None);
    d.rect("psdm", Rect::new(0, split, width, island_high.0), None);
    d.rect("nsdm", Rect::new(0, island_high.0, width, island_high.1), None);
    d.rect("psdm", Rect::new(0, island_high.1, width, tpl.height + tpl.implant_overhang), None);

    // each tap keeps its island's enclosure and, from the row's own implant beyond it (also in the cell
    // beside), the opposite implant's spacing, which is the larger once relaxed
    let inset = dims.implant_encl.max(dims.implant_clear);
    let tap_x0 = dims.half_diff_space.max(inset);
    let tap_x1 = width - tap_x0;
    let count = dims.cuts_across(tap_x1 - tap_x0, dims.diff_side);
    let span = count * dims.cut + (count - 1) * dims.cut_space;
    for (island, net, to_top) in [(island_low, ground, false), (island_high, power, true)] {
        let y0 = island.0 + inset;
        let y1 = island.1 - inset;
        if y1 - y0 < dims.cut + 2 * dims.tap_end {
            return Err(TechError(format!("{}: the tap island is too short for a contact", name)));
        }
        d.rect("tap", Rect::new(tap_x0, y0, tap_x1, y1), None);
        let cy = (y0 + y1) / 2 - dims.cut / 2;
        let cy = cy - cy.rem_euclid(tpl.grid);
        let mut x = (tap_x0 + tap_x1 - span) / 2;
        x -= x.rem_euclid(tpl.grid);
        let first = x;
        for _ in 0..count {
            d.rect("licon1", Rect::new(x, cy, x + dims.cut, cy + dims.cut), Some(net));
            x += dims.cut + dims.cut_space;
        }
        let last = x - dims.cut_space;
        let li_x0 = first - dims.li_cut;
        let li_x1 = last + dims.li_cut;
        let rect = if to_top {
            Rect::new(li_x0, cy, li_x1, tpl.height + tpl.li1_rail_width / 2)
        } else {
            Rect::new(li_x0, -tpl.li1_rail_width / 2, li_x1, cy + dims.cut)
        };
        d.rect("li1", rect, Some(net));
    }
    d.label("nwell_label", "VPB", width / 2, split + (island_high.0 - split) / 2);
    d.label("pwell_label", "VNB", width / 2, island_low.0 + (island_low.1 - island_low.0) / 2);

    let pins = vec![supply_pin(ground, Use::Ground, &d.shapes), supply_pin(power, Use::Power, &d.shapes)];
    Ok(CellLayout {
        name: name.to_string(),
        class: CellClass::WellTap,
        width,
        height: tpl.height,
        shapes: d.shapes,
        labels: d.labels,
        pins,
        obstructions: Vec::new(),
    })
}
