// The characterise command: every cell's jobs through one pool, then Liberty, Verilog and datasheets.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use super::constraint::{self, Search};
use super::deck::Deck;
use super::figures::{Characterised, ConstraintTables};
use super::pool::{run_pool_counted, Job, Work};
use super::spec::{self as ch, CellSpec, CharError, Corner, Role, Settings};
use super::{combinational, flipflop, tristate};
use crate::cdl;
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
pub fn build_decks(cell: &CellSpec, corner: &Corner, s: &Settings, netlist: &Path, models: &Path) -> Result<Vec<(String, Deck)>, CharError> {
    if cell.flip_flop.is_some() {
        return flipflop::build_decks(cell, corner, s, netlist, models);
    }
    if !cell.three_state.is_empty() {
        return tristate::build_decks(cell, corner, s, netlist, models);
    }
    combinational::build_decks(cell, corner, s, netlist, models)
}

/// Turns one cell's figures into tables, checking its function at every static state on the way.
pub fn collect(cell: &CellSpec, corner: &Corner, s: &Settings, figures: &BTreeMap<String, f64>) -> Result<Characterised, CharError> {
    if cell.flip_flop.is_some() {
        return flipflop::collect(cell, corner, s, figures);
    }
    if !cell.three_state.is_empty() {
        return tristate::collect(cell, corner, s, figures);
    }
    combinational::collect(cell, corner, s, figures)
}

/// A pool of no workers would run nothing.
pub fn check_jobs(jobs: usize) -> Result<(), String> {
    if jobs == 0 {
        return Err("--jobs 0 runs nothing: give at least one job".into());
    }
    Ok(())
}

/// What a constraint job stands for: the cell, corner, search and grid point.
#[derive(Clone)]
struct PointJob {
    cell: String,
    corner: usize,
    search: Search,
    i: usize,
    j: usize,
}

/// The round in which a grid point is searched. The middle point comes first, each point on the middle row
/// and column after its neighbour nearer the middle, and every other point after the two that share its row
/// and column with the middle.
pub fn wave(i: usize, j: usize, middle: (usize, usize)) -> usize {
    let (di, dj) = (i.abs_diff(middle.0), j.abs_diff(middle.1));
    if di == 0 || dj == 0 {
        di + dj
    } else {
        di.max(dj) + 1
    }
}

/// Where a grid point's search starts, from the values of earlier rounds (NaN where not yet found): a point on
/// the middle row or column starts at its neighbour nearer the middle, and every other point at the sum of
/// the changes along its row and its column. The middle point has no guess.
pub fn guess(values: &[Vec<f64>], i: usize, j: usize, middle: (usize, usize)) -> Option<f64> {
    let toward = |k: usize, m: usize| if k > m { k - 1 } else { k + 1 };
    let (mi, mj) = middle;
    let value = if (i, j) == middle {
        return None;
    } else if j == mj {
        values[toward(i, mi)][j]
    } else if i == mi {
        values[i][toward(j, mj)]
    } else {
        values[i][mj] + values[mi][j] - values[mi][mj]
    };
    value.is_finite().then_some(value)
}

pub fn characterise(request: &Request) -> Result<(), Failure> {
    let Request { cells, jobs: workers, ngspice, models, root } = request;
    check_jobs(*workers)?;
    let corners = ch::read_corners(Path::new("signoff/ritile.limits.toml"))?;
    let settings = ch::read_settings(Path::new("tech/characterisation.toml"))?;
    let cs = constraint::read_constraint_settings(Path::new("tech/characterisation.toml"))?;
    let middle = (cs.d_slews.len() / 2, cs.clock_slews.len() / 2);

    // every cell's decks, one job each, and every flip-flop's constraint points
    let mut specs = Vec::new();
    let mut jobs = Vec::new();
    let mut points = Vec::new();
    let mut extracted_of = BTreeMap::new();
    for cell in cells {
        let netlist = cdl::read_cdl(Path::new(&format!("cells/{}.cdl", cell)))?;
        let spec = ch::cell_spec(Path::new("cells/functions.toml"), &netlist)?;
        let extracted = root.join(format!("build/extracted/{}.spice", cell));
        if !extracted.is_file() {
            return Err(format!("{}: no extracted netlist at {} (run signoff extract)", cell, extracted.display()).into());
        }
        if !matches!(spec.role, Role::Logic(_)) {
            specs.push(spec);
            continue;
        }
        for (c, corner) in corners.iter().enumerate() {
            for (part, deck) in build_decks(&spec, corner, &settings, &extracted, models)? {
                let folder = root.join(format!("build/char/{}/{}/{}", cell, corner.name, part));
                jobs.push(Job { cell: cell.clone(), corner: corner.name.clone(), part, folder, work: Work::Batch(deck) });
            }
            let Some(ff) = &spec.flip_flop else { continue };
            for search in constraint::searches(ff) {
                for i in 0..cs.d_slews.len() {
                    for j in 0..cs.clock_slews.len() {
                        points.push(PointJob { cell: cell.clone(), corner: c, search, i, j });
                    }
                }
            }
        }
        extracted_of.insert(cell.clone(), extracted);
        specs.push(spec);
    }

    // The pool, one ngspice thread a job. The decks and the middle constraint points run first, and each
    // further round of points starts from the values of the rounds before it.
    let start = std::time::Instant::now();
    let rounds = points.iter().map(|p| wave(p.i, p.j, middle)).max().map_or(1, |w| w + 1);
    let total = jobs.len() + points.len();
    let empty = || vec![vec![f64::NAN; cs.clock_slews.len()]; cs.d_slews.len()];
    // (cell, corner, search) -> the values found so far on its grid
    let mut grids: BTreeMap<(String, usize, Search), Vec<Vec<f64>>> = BTreeMap::new();
    // (cell, corner, search, clock slew) -> the reference trial of the first point searched there
    let mut references: BTreeMap<(String, usize, Search, usize), constraint::Trial> = BTreeMap::new();
    let mut finished: Vec<(Job, (super::pool::JobResult, f64))> = Vec::new();
    let mut failures: Vec<String> = Vec::new();
    for round in 0..rounds {
        let mut round_jobs = if round == 0 { std::mem::take(&mut jobs) } else { Vec::new() };
        let mut round_points = Vec::new();
        for p in points.iter().filter(|p| wave(p.i, p.j, middle) == round) {
            let spec = specs.iter().find(|s| s.name == p.cell).ok_or("a point of no named cell")?;
            let corner = &corners[p.corner];
            let mut point = constraint::Point::new(spec, corner, &settings, &cs, p.search, cs.d_slews[p.i], cs.clock_slews[p.j], &extracted_of[&p.cell], models)?;
            let grid = grids.entry((p.cell.clone(), p.corner, p.search)).or_insert_with(empty);
            point.guess = guess(grid, p.i, p.j, middle);
            point.shared_reference = references.get(&(p.cell.clone(), p.corner, p.search, p.j)).cloned();
            let part = format!("{}_{}_{}", p.search.tag(), p.i, p.j);
            let folder = root.join(format!("build/char/{}/{}/{}", p.cell, corner.name, part));
            round_points.push((round_jobs.len(), p.clone()));
            round_jobs.push(Job { cell: p.cell.clone(), corner: corner.name.clone(), part, folder, work: Work::Driven(Box::new(point)) });
        }
        let results = run_pool_counted(&round_jobs, ngspice, *workers, finished.len(), total);
        failures.extend(results.iter().filter_map(|(r, _)| r.as_ref().err().map(|e| e.0.clone())));
        for (k, p) in &round_points {
            if let Ok(figures) = &results[*k].0 {
                let value = *figures.get("value").ok_or_else(|| format!("{} at {}: {} gives no constraint", p.cell, corners[p.corner].name, round_jobs[*k].part))?;
                grids.get_mut(&(p.cell.clone(), p.corner, p.search)).ok_or("a point of no grid")?[p.i][p.j] = value;
                let reference = constraint::reference_of(figures).map_err(|e| format!("{} at {}: {}: {}", p.cell, corners[p.corner].name, round_jobs[*k].part, e))?;
                references.entry((p.cell.clone(), p.corner, p.search, p.j)).or_insert(reference);
            }
        }
        if !failures.is_empty() {
            return Err(format!("{} of {} jobs failed:\n  {}", failures.len(), total, failures.join("\n  ")).into());
        }
        finished.extend(round_jobs.into_iter().zip(results));
    }
    let wall = start.elapsed().as_secs_f64();

    // the figures of every part of a cell and corner, merged, and each search's grid of D rising and falling
    // into a table for each cell, corner and timing type
    type Tables = (Vec<Vec<f64>>, Vec<Vec<f64>>);
    let mut merged: BTreeMap<(String, String), BTreeMap<String, f64>> = BTreeMap::new();
    let mut constraint_values: BTreeMap<(String, String, &'static str), Tables> = BTreeMap::new();
    for ((cell, c, search), grid) in grids {
        let entry = constraint_values.entry((cell, corners[c].name.clone(), search.timing_type())).or_insert_with(|| (empty(), empty()));
        *(if search.d_rises { &mut entry.0 } else { &mut entry.1 }) = grid;
    }
    // jobs, CPU seconds and the longest job of each cell and corner
    let mut per_cell: BTreeMap<(String, String), (usize, f64, f64)> = BTreeMap::new();
    let mut per_corner: BTreeMap<String, (usize, f64)> = BTreeMap::new();
    for (job, (result, cpu)) in &finished {
        let entry = per_cell.entry((job.cell.clone(), job.corner.clone())).or_default();
        *entry = (entry.0 + 1, entry.1 + cpu, entry.2.max(*cpu));
        let entry = per_corner.entry(job.corner.clone()).or_default();
        *entry = (entry.0 + 1, entry.1 + cpu);
        if let (Work::Batch(_), Ok(figures)) = (&job.work, result) {
            merged.entry((job.cell.clone(), job.corner.clone())).or_default().extend(figures.clone());
        }
    }
    let mut data: BTreeMap<(String, String), Characterised> = BTreeMap::new();
    for ((cell, corner_name), figures) in merged {
        let spec = specs.iter().find(|s| s.name == cell).ok_or("a job of no named cell")?;
        let corner = corners.iter().find(|c| c.name == corner_name).ok_or("a job of no corner")?;
        let mut characterised = collect(spec, corner, &settings, &figures)?;
        if let Some(ff) = &spec.flip_flop {
            for ((c, k, timing_type), (rise, fall)) in &constraint_values {
                if c == &cell && k == &corner_name {
                    characterised.constraints.push(ConstraintTables {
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

    let mut report = format!("characterisation of {} jobs in {} rounds on {} workers: {:.1} s\n", total, rounds, workers, wall);
    for (corner, (count, cpu)) in &per_corner {
        report.push_str(&format!("characterisation {}: {} jobs, {:.1} s of ngspice CPU\n", corner, count, cpu));
    }
    for ((cell, corner), (count, cpu, longest)) in &per_cell {
        report.push_str(&format!("characterisation {} {}: {} job{}, {:.1} s of ngspice CPU, longest job {:.1} s\n", cell, corner, count, if *count == 1 { "" } else { "s" }, cpu, longest));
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
        let per: Vec<(&ch::Corner, Option<&Characterised>)> = corners.iter().map(|c| (c, data.get(&(spec.name.clone(), c.name.clone())))).collect();
        let bench = match spec.role {
            Role::Tap => Some("tap_supply"),
            Role::Fill => Some("fill1_supply"),
            Role::Logic(_) => None,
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

