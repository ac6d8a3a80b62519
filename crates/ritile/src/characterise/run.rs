// The characterise command: every cell's jobs through one pool, then Liberty, Verilog and datasheets.

use std::path::{Path, PathBuf};

use crate::cdl;
use crate::characterise as ch;
use crate::characterise::{combinational, flipflop, tristate};
use crate::tech::Template;

type Failure = Box<dyn std::error::Error>;

const TEMPLATE: &str = "tech/template.toml";

/// What to characterise and with what.
pub struct Request {
    pub cells: Vec<String>,
    pub jobs: usize,
    pub ngspice: PathBuf,
    pub models: PathBuf,
    pub root: PathBuf,
}

/// The decks of one cell at one corner, each with the name of its part.
pub fn build_decks(cell: &ch::CellSpec, corner: &ch::Corner, s: &ch::Settings, netlist: &Path, models: &Path) -> Result<Vec<(String, ch::Deck)>, ch::CharError> {
    if cell.flip_flop.is_some() {
        return flipflop::build_decks(cell, corner, s, netlist, models);
    }
    if !cell.three_state.is_empty() {
        return Ok(vec![("all".to_string(), tristate::build_deck(cell, corner, s, netlist, models)?)]);
    }
    Ok(vec![("all".to_string(), combinational::build_deck(cell, corner, s, netlist, models)?)])
}

/// Turns one cell's figures into tables, checking its function at every static state on the way.
pub fn collect(cell: &ch::CellSpec, corner: &ch::Corner, s: &ch::Settings, figures: &std::collections::BTreeMap<String, f64>) -> Result<ch::Characterised, ch::CharError> {
    if cell.flip_flop.is_some() {
        return flipflop::collect(cell, corner, s, figures);
    }
    if !cell.three_state.is_empty() {
        return tristate::collect(cell, corner, s, figures);
    }
    combinational::collect(cell, corner, s, figures)
}

pub fn characterise(request: &Request) -> Result<(), Failure> {
    let Request { cells, jobs: jobs_wanted, ngspice, models, root } = request;
    let jobs_wanted = *jobs_wanted;
    let corners = ch::read_corners(Path::new("signoff/ritile.limits.toml"))?;
    let settings = ch::read_settings(Path::new("tech/characterisation.toml"))?;

    // specs and jobs
    let mut specs = Vec::new();
    let mut jobs = Vec::new();
    for cell in cells {
        let netlist = cdl::read_cdl(Path::new(&format!("cells/{}.cdl", cell)))?;
        let spec = ch::cell_spec(Path::new("cells/functions.toml"), &netlist)?;
        let extracted = root.join(format!("build/extracted/{}.spice", cell));
        if !extracted.is_file() {
            return Err(format!("{}: no extracted netlist at {} (run signoff extract)", cell, extracted.display()).into());
        }
        if matches!(spec.role, ch::Role::Logic(_)) {
            for corner in &corners {
                for (part, deck) in build_decks(&spec, corner, &settings, &extracted, &models)? {
                    let folder = if part == "all" {
                        root.join(format!("build/char/{}/{}", cell, corner.name))
                    } else {
                        root.join(format!("build/char/{}/{}/{}", cell, corner.name, part))
                    };
                    jobs.push(ch::Job { cell: cell.clone(), corner: corner.name.clone(), folder, deck });
                }
            }
        }
        specs.push(spec);
    }

    // the first round of every flip-flop's constraint searches, one job a grid point
    let cs = ch::constraint::read_constraint_settings(Path::new("tech/characterisation.toml"))?;
    let mut points = Vec::new();
    for spec in &specs {
        let Some(ff) = &spec.flip_flop else { continue };
        let extracted = root.join(format!("build/extracted/{}.spice", spec.name));
        for corner in &corners {
            for search in ch::constraint::searches(ff) {
                for (i, &d_slew) in cs.d_slews.iter().enumerate() {
                    for (j, &clock_slew) in cs.clock_slews.iter().enumerate() {
                        let offsets = ch::constraint::first_offsets(&cs, ch::constraint::span(&cs, &settings, d_slew, clock_slew));
                        let deck = ch::constraint::build_point_deck(spec, corner, &settings, &cs, &search, d_slew, clock_slew, &offsets, &extracted, &models)?;
                        let folder = root.join(format!("build/char/{}/{}/c1_{}_{}_{}", spec.name, corner.name, search.tag(), i, j));
                        points.push((spec.name.clone(), corner.clone(), search, i, j, offsets));
                        jobs.push(ch::Job { cell: spec.name.clone(), corner: corner.name.clone(), folder, deck });
                    }
                }
            }
        }
    }
    let table_jobs = jobs.len() - points.len();

    // the pool, one ngspice thread a job
    let start = std::time::Instant::now();
    let mut results = ch::run_pool(&jobs, &ngspice, jobs_wanted);
    let round_one: Vec<_> = results.split_off(table_jobs);

    // the second round, inside each point's bracket
    let mut second_jobs = Vec::new();
    let mut brackets = Vec::new();
    for ((cell, corner, search, i, j, offsets), (result, _)) in points.iter().zip(&round_one) {
        let at = format!("{} at {}: {} at D slew {} ns and clock slew {} ns", cell, corner.name, search.tag(), cs.d_slews[*i], cs.clock_slews[*j]);
        let figures = result.as_ref().map_err(|e| e.clone())?;
        let (_, passes) = ch::constraint::judge(search, corner, &cs, offsets.len(), figures).map_err(|e| format!("{}: {}", at, e))?;
        let bracket = ch::constraint::first_bracket(offsets, &passes).map_err(|e| format!("{}: {}", at, e))?;
        let spec = specs.iter().find(|s| &s.name == cell).unwrap();
        let second = ch::constraint::second_offsets(&cs, bracket.0, bracket.1);
        let extracted = root.join(format!("build/extracted/{}.spice", cell));
        let deck = ch::constraint::build_point_deck(spec, corner, &settings, &cs, search, cs.d_slews[*i], cs.clock_slews[*j], &second, &extracted, &models)?;
        let folder = root.join(format!("build/char/{}/{}/c2_{}_{}_{}", cell, corner.name, search.tag(), i, j));
        second_jobs.push(ch::Job { cell: cell.clone(), corner: corner.name.clone(), folder, deck });
        brackets.push((bracket, second));
    }
    let round_two = ch::run_pool(&second_jobs, &ngspice, jobs_wanted);
    let wall = start.elapsed().as_secs_f64();

    // each point's constraint, gathered into a table for each cell, corner and timing type
    // (cell, corner, timing type) -> the tables of D rising and falling
    type Tables = (Vec<Vec<f64>>, Vec<Vec<f64>>);
    let mut constraint_values: std::collections::BTreeMap<(String, String, &'static str), Tables> = Default::default();
    for (((cell, corner, search, i, j, _), (bracket, second)), (result, _)) in points.iter().zip(&brackets).zip(&round_two) {
        let at = format!("{} at {}: {} at D slew {} ns and clock slew {} ns", cell, corner.name, search.tag(), cs.d_slews[*i], cs.clock_slews[*j]);
        let figures = result.as_ref().map_err(|e| e.clone())?;
        let (_, passes) = ch::constraint::judge(search, corner, &cs, second.len(), figures).map_err(|e| format!("{}: second round: {}", at, e))?;
        let value = ch::constraint::second_value(*bracket, second, &passes).map_err(|e| format!("{}: second round: {}", at, e))?;
        let empty = || vec![vec![f64::NAN; cs.clock_slews.len()]; cs.d_slews.len()];
        let entry = constraint_values.entry((cell.clone(), corner.name.clone(), search.timing_type())).or_insert_with(|| (empty(), empty()));
        let table = if search.d_rises { &mut entry.0 } else { &mut entry.1 };
        table[*i][*j] = value;
    }
    jobs.extend(second_jobs);
    results.extend(round_one);
    results.extend(round_two);
    let mut data: std::collections::BTreeMap<(String, String), ch::Characterised> = Default::default();
    let mut seconds: std::collections::BTreeMap<String, f64> = Default::default();
    // the figures of every part of a cell and corner, merged
    let mut merged: std::collections::BTreeMap<(String, String), std::collections::BTreeMap<String, f64>> = Default::default();
    // runs, ngspice seconds and the longest run of each cell and corner
    let mut per_cell: std::collections::BTreeMap<(String, String), (usize, f64, f64)> = Default::default();
    for (k, (job, (result, took))) in jobs.iter().zip(results).enumerate() {
        *seconds.entry(job.corner.clone()).or_default() += took;
        let entry = per_cell.entry((job.cell.clone(), job.corner.clone())).or_default();
        *entry = (entry.0 + 1, entry.1 + took, entry.2.max(took));
        // the constraint searches' figures were read above
        if k < table_jobs {
            merged.entry((job.cell.clone(), job.corner.clone())).or_default().extend(result?);
        }
    }
    for ((cell, corner_name), figures) in merged {
        let spec = specs.iter().find(|s| s.name == cell).unwrap();
        let corner = corners.iter().find(|c| c.name == corner_name).unwrap();
        let mut characterised = collect(spec, corner, &settings, &figures)?;
        if let Some(ff) = &spec.flip_flop {
            for ((c, k, timing_type), (rise, fall)) in &constraint_values {
                if c == &cell && k == &corner_name {
                    characterised.constraints.push(ch::ConstraintTables {
                        pin: ff.data.clone(),
                        related: ff.clock.clone(),
                        timing_type: timing_type.to_string(),
                        d_slews: cs.d_slews.clone(),
                        clock_slews: cs.clock_slews.clone(),
                        rise: rise.clone(),
                        fall: fall.clone(),
                    });
                }
            }
        }
        data.insert((cell, corner_name), characterised);
    }
    let mut report = format!("characterisation of {} jobs on {} workers: {:.1} s\n", jobs.len(), jobs_wanted, wall);
    for corner in &corners {
        let count = jobs.iter().filter(|j| j.corner == corner.name).count();
        let took = seconds.get(&corner.name).copied().unwrap_or(0.0);
        report.push_str(&format!("characterisation {}: {} runs, {:.1} s of ngspice\n", corner.name, count, took));
    }
    for ((cell, corner), (count, took, longest)) in &per_cell {
        report.push_str(&format!("characterisation {} {}: {} run{}, {:.1} s of ngspice, longest run {:.1} s\n", cell, corner, count, if *count == 1 { "" } else { "s" }, took, longest));
    }
    print!("{}", report);
    std::fs::create_dir_all("build/char")?;
    std::fs::write("build/char/report.txt", &report)?;

    // Liberty, Verilog and datasheets
    std::fs::create_dir_all("build/lib")?;
    std::fs::create_dir_all("build/verilog")?;
    std::fs::create_dir_all("build/datasheets")?;
    let tpl = Template::read(Path::new(TEMPLATE))?;
    let site = tpl.site_width as f64 / 1000.0;
    let mut areas = Vec::new();
    for spec in &specs {
        areas.push(lef_size(&spec.name, site)?);
    }
    let mut tt_text = None;
    for corner in &corners {
        let lib_cells: Vec<crate::liberty::LibCell> = specs
            .iter()
            .zip(&areas)
            .map(|(spec, &(area, _))| crate::liberty::LibCell { spec, area_um2: area, data: data.get(&(spec.name.clone(), corner.name.clone())) })
            .collect();
        let name = corner.lib.file_stem().and_then(|s| s.to_str()).ok_or("a corner's lib has no file name")?.to_string();
        let text = crate::liberty::write_library(&name, corner, &settings, &lib_cells)?;
        let file = corner.lib.file_name().ok_or("a corner's lib has no file name")?;
        std::fs::write(Path::new("build/lib").join(file), &text)?;
        if corner.name == "tt" {
            tt_text = Some((text, file.to_string_lossy().to_string()));
        }
    }
    let (tt, tt_name) = tt_text.ok_or("no corner named tt for the Verilog delays")?;
    for (spec, &(area, sites)) in specs.iter().zip(&areas) {
        let v = crate::verilog::write_cell(spec, &tt, &format!("lib/{}", tt_name), settings.sheet_slew, settings.sheet_load)?;
        std::fs::write(format!("build/verilog/{}.v", spec.name), v)?;
        let per: Vec<(&ch::Corner, Option<&ch::Characterised>)> = corners.iter().map(|c| (c, data.get(&(spec.name.clone(), c.name.clone())))).collect();
        let bench = match spec.role {
            ch::Role::Tap => Some("tap_supply"),
            ch::Role::Fill => Some("fill1_supply"),
            ch::Role::Logic(_) => None,
        };
        let sheet = crate::datasheet::write_sheet(spec, area, sites, &per, &settings, bench)?;
        std::fs::write(format!("build/datasheets/{}.md", spec.name), sheet)?;
    }
    Ok(())
}


/// Area and sites of a cell from its LEF's SIZE line.
fn lef_size(cell: &str, site_width: f64) -> Result<(f64, i64), Failure> {
    let path = format!("build/lef/{}.lef", cell);
    let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: {}", path, e))?;
    let line = text.lines().find(|l| l.trim_start().starts_with("SIZE ")).ok_or_else(|| format!("{}: no SIZE line", path))?;
    let words: Vec<&str> = line.split_whitespace().collect();
    let (w, h): (f64, f64) = match words.as_slice() {
        ["SIZE", w, "BY", h, ..] => (w.parse()?, h.trim_end_matches(';').parse()?),
        _ => return Err(format!("{}: unreadable SIZE line {:?}", path, line).into()),
    };
    Ok((w * h, (w / site_width).round() as i64))
}

