use std::path::{Path, PathBuf};
use std::process::ExitCode;

use ritile::cdl;
use ritile::constraint;
use ritile::generate::{self, Report};
use ritile::layout::CellLayout;
use ritile::tech::{Rules, Template};
use ritile::{antenna, gds, lef, shapes};

const USAGE: &str = "usage:
  ritile layout [--z3 PATH] [--rlimit COUNT] [--seed N] [--steps COUNT] [--widen COUNT] CELL ...
  ritile plan CELL ...
  ritile characterise [--jobs N] [--ngspice PATH] CELL ...
  ritile edge-check [--lib-dir DIR] [--jobs N] [--ngspice PATH] CELL ...
  ritile models [KIT_CELL ...]
  ritile site";

const RULES: &str = "tech/sky130A_rules.toml";
const TEMPLATE: &str = "tech/template.toml";
const GROUND: &str = "VGND";
const POWER: &str = "VPWR";

type Failure = Box<dyn std::error::Error>;

struct Options {
    z3: PathBuf,
    rlimit: u64,
    seed: u32,
    steps: u64,
    widen: usize,
    cells: Vec<String>,
}

fn parse_options(args: &[String]) -> Result<Options, Failure> {
    let mut options = Options {
        z3: PathBuf::from("build/venv/bin/z3"),
        rlimit: 20_000_000,
        seed: 1,
        steps: 2_000_000,
        widen: 3,
        cells: Vec::new(),
    };
    let mut i = 0;
    while i < args.len() {
        let value = |i: usize| args.get(i + 1).cloned().ok_or_else(|| format!("{} needs a value", args[i]));
        match args[i].as_str() {
            "--z3" => {
                options.z3 = PathBuf::from(value(i)?);
                i += 1;
            }
            "--rlimit" => {
                options.rlimit = value(i)?.parse().map_err(|_| "--rlimit takes a whole number")?;
                i += 1;
            }
            "--seed" => {
                options.seed = value(i)?.parse().map_err(|_| "--seed takes a whole number")?;
                i += 1;
            }
            "--steps" => {
                options.steps = value(i)?.parse().map_err(|_| "--steps takes a whole number")?;
                i += 1;
            }
            "--widen" => {
                options.widen = value(i)?.parse().map_err(|_| "--widen takes a whole number")?;
                i += 1;
            }
            flag if flag.starts_with("--") => return Err(format!("unknown option {}", flag).into()),
            cell => options.cells.push(cell.to_string()),
        }
        i += 1;
    }
    if options.cells.is_empty() {
        return Err("no cell named".into());
    }
    Ok(options)
}

fn layout_cell(cell: &str, options: &Options, rules: &Rules, tpl: &Template) -> Result<(CellLayout, Option<Report>), Failure> {
    let netlist = cdl::read_cdl(Path::new(&format!("cells/{}.cdl", cell)))?;
    if netlist.name != cell {
        return Err(format!("cells/{}.cdl: the subcircuit is named {}", cell, netlist.name).into());
    }
    if netlist.devices.is_empty() {
        if cell == tpl.tap_cell {
            return Ok((shapes::draw_tap(cell, tpl.tap_sites, rules, tpl, GROUND, POWER)?, None));
        }
        let sites = cell
            .strip_prefix("FILL_")
            .and_then(|count| count.parse::<i64>().ok())
            .ok_or_else(|| format!("{}: a cell without transistors is TAP or FILL_<sites>", cell))?;
        return Ok((shapes::draw_fill(cell, sites, rules, tpl, GROUND, POWER)?, None));
    }
    let flow = generate::Options {
        z3: options.z3.clone(),
        rlimit: options.rlimit,
        seed: options.seed,
        steps: options.steps,
        widen: options.widen,
        model_dir: PathBuf::from("build/model"),
    };
    let (layout, report) = generate::generate(&netlist, GROUND, POWER, &flow, rules, tpl)?;
    Ok((layout, Some(report)))
}

fn run(args: &[String]) -> Result<(), Failure> {
    let rules = Rules::read(Path::new(RULES))?;
    let tpl = Template::read(Path::new(TEMPLATE))?;
    match args.first().map(|s| s.as_str()) {
        Some("layout") => {
            let options = parse_options(&args[1..])?;
            std::fs::create_dir_all("build/gds")?;
            std::fs::create_dir_all("build/lef")?;
            let mut lines = Vec::new();
            for cell in &options.cells {
                let (layout, report) = layout_cell(cell, &options, &rules, &tpl).map_err(|e| {
                    let message = e.to_string();
                    if message.starts_with(cell.as_str()) { message } else { format!("{}: {}", cell, message) }
                })?;
                if let Some(report) = report {
                    println!("{}", report.line());
                    println!("{}", report.track_line());
                    lines.push(report.line());
                }
                let gds_path = PathBuf::from(format!("build/gds/{}.gds", cell));
                gds::write_gds(&layout, &rules.layers, &gds_path)?;
                let figures = antenna::measure(&gds_path, &layout, &rules.layers)?;
                lef::write_cell_lef(&layout, &figures, &tpl.site_name, Path::new(&format!("build/lef/{}.lef", cell)))?;
            }
            std::fs::write("build/layout_report.txt", lines.iter().map(|l| format!("{}\n", l)).collect::<String>())?;
            Ok(())
        }
        Some("plan") => {
            for cell in &args[1..] {
                let netlist = cdl::read_cdl(Path::new(&format!("cells/{}.cdl", cell)))?;
                let devices = generate::transistors(&netlist);
                let plan = ritile::plan::plan_cell(cell, &devices, &netlist.ports, GROUND, POWER)?;
                print!("{}", plan.describe());
            }
            Ok(())
        }
        Some("characterise") => characterise(&args[1..]),
        Some("edge-check") => edge_check(&args[1..]),
        Some("models") => {
            println!("{}", ritile::models::write_library(&std::env::current_dir()?, &args[1..])?);
            Ok(())
        }
        Some("site") => {
            std::fs::create_dir_all("build/lef")?;
            lef::write_site_lef(&tpl.site_name, tpl.site_width, tpl.height, Path::new("build/lef/ritile_site.lef"))?;
            Ok(())
        }
        _ => Err(USAGE.into()),
    }
}

/// The edge check of each named flip-flop at every corner, on the Liberty in `--lib-dir` (build/lib by
/// default); the report goes to build/reports/edge_check.txt.
fn edge_check(args: &[String]) -> Result<(), Failure> {
    use ritile::characterise as ch;
    use ritile::edgecheck;
    let SimOptions { jobs: jobs_wanted, ngspice, lib_dir, cells } = sim_options(args, true)?;
    let corners = ch::read_corners(Path::new("signoff/ritile.limits.toml"))?;
    let settings = ch::read_settings(Path::new("tech/characterisation.toml"))?;
    let cs = constraint::read_constraint_settings(Path::new("tech/characterisation.toml"))?;
    let models = kit_models()?;
    let root = std::env::current_dir()?;

    let mut checks = Vec::new();
    let mut jobs = Vec::new();
    for cell in &cells {
        let netlist = cdl::read_cdl(Path::new(&format!("cells/{}.cdl", cell)))?;
        let spec = ch::cell_spec(Path::new("cells/functions.toml"), &netlist)?;
        let ff = spec.flip_flop.clone().ok_or_else(|| format!("{}: not a flip-flop, so it has no edges to check", cell))?;
        let extracted = root.join(format!("build/extracted/{}.spice", cell));
        if !extracted.is_file() {
            return Err(format!("{}: no extracted netlist at {} (run signoff extract)", cell, extracted.display()).into());
        }
        for corner in &corners {
            let file = corner.lib.file_name().ok_or("a corner's Liberty has no file name")?;
            let path = lib_dir.join(file);
            let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: {}", path.display(), e))?;
            let tables = edgecheck::read_edge_tables(&text, &spec, &ff).map_err(|e| format!("{} at {}: {}", path.display(), corner.name, e))?;
            let decks = edgecheck::build_check_decks(&spec, corner, &settings, &cs, &tables, &extracted, &models).map_err(|e| format!("{} at {}: {}", cell, corner.name, e))?;
            let first = jobs.len();
            for d in &decks {
                let folder = root.join(format!("build/edge/{}/{}/{}", cell, corner.name, d.search.tag()));
                jobs.push(ch::Job { cell: cell.clone(), corner: corner.name.clone(), folder, deck: d.deck.clone() });
            }
            checks.push((cell.clone(), corner.clone(), tables, decks, first));
        }
    }

    let results = ch::run_pool(&jobs, &ngspice, jobs_wanted);
    let mut report = String::new();
    let mut failures = Vec::new();
    for (cell, corner, tables, decks, first) in &checks {
        let mut figures = Vec::new();
        for (result, _) in &results[*first..*first + decks.len()] {
            figures.push(result.as_ref().map_err(|e| e.clone())?.clone());
        }
        let (lines, failed) = edgecheck::evaluate(corner, &cs, tables, decks, &figures).map_err(|e| format!("{} at {}: {}", cell, corner.name, e))?;
        for line in lines {
            report.push_str(&format!("{} {}\n", cell, line));
        }
        failures.extend(failed.into_iter().map(|f| format!("{} {}", cell, f)));
    }
    print!("{}", report);
    std::fs::create_dir_all("build/reports")?;
    std::fs::write("build/reports/edge_check.txt", &report)?;
    if !failures.is_empty() {
        return Err(format!("edge check failed:\n  {}", failures.join("\n  ")).into());
    }
    println!("edge check: {} runs on {} at {} corners, every capture and edge as expected", jobs.len(), cells.join(" "), corners.len());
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

/// Options of the commands that run ngspice: a pool size, the simulator, and for the edge check the Liberty's
/// folder, then the cells.
struct SimOptions {
    jobs: usize,
    ngspice: PathBuf,
    lib_dir: PathBuf,
    cells: Vec<String>,
}

fn sim_options(args: &[String], takes_lib_dir: bool) -> Result<SimOptions, Failure> {
    let mut options = SimOptions {
        jobs: std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1),
        ngspice: PathBuf::from("ngspice"),
        lib_dir: PathBuf::from("build/lib"),
        cells: Vec::new(),
    };
    let mut i = 0;
    while i < args.len() {
        let value = |i: usize| args.get(i + 1).cloned().ok_or_else(|| format!("{} needs a value", args[i]));
        match args[i].as_str() {
            "--jobs" => {
                options.jobs = value(i)?.parse().map_err(|_| "--jobs takes a whole number")?;
                i += 1;
            }
            "--ngspice" => {
                options.ngspice = PathBuf::from(value(i)?);
                i += 1;
            }
            "--lib-dir" if takes_lib_dir => {
                options.lib_dir = PathBuf::from(value(i)?);
                i += 1;
            }
            flag if flag.starts_with("--") => return Err(format!("unknown option {}", flag).into()),
            cell => options.cells.push(cell.to_string()),
        }
        i += 1;
    }
    if options.cells.is_empty() {
        return Err("no cell named".into());
    }
    Ok(options)
}

/// The model library that `ritile models` trimmed from the kit's, under build/models.
fn kit_models() -> Result<PathBuf, Failure> {
    let models = std::env::current_dir()?.join(ritile::models::LIBRARY);
    if !models.is_file() {
        return Err(format!("no model library at {} (make models writes it)", models.display()).into());
    }
    Ok(models)
}

fn characterise(args: &[String]) -> Result<(), Failure> {
    use ritile::characterise as ch;
    let SimOptions { jobs: jobs_wanted, ngspice, cells, .. } = sim_options(args, false)?;
    let corners = ch::read_corners(Path::new("signoff/ritile.limits.toml"))?;
    let settings = ch::read_settings(Path::new("tech/characterisation.toml"))?;
    let models = kit_models()?;
    let root = std::env::current_dir()?;

    // specs and jobs
    let mut specs = Vec::new();
    let mut jobs = Vec::new();
    for cell in &cells {
        let netlist = cdl::read_cdl(Path::new(&format!("cells/{}.cdl", cell)))?;
        let spec = ch::cell_spec(Path::new("cells/functions.toml"), &netlist)?;
        let extracted = root.join(format!("build/extracted/{}.spice", cell));
        if !extracted.is_file() {
            return Err(format!("{}: no extracted netlist at {} (run signoff extract)", cell, extracted.display()).into());
        }
        if matches!(spec.role, ch::Role::Logic(_)) {
            for corner in &corners {
                for (part, deck) in ch::build_decks(&spec, corner, &settings, &extracted, &models)? {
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
    let cs = constraint::read_constraint_settings(Path::new("tech/characterisation.toml"))?;
    let mut points = Vec::new();
    for spec in &specs {
        let Some(ff) = &spec.flip_flop else { continue };
        let extracted = root.join(format!("build/extracted/{}.spice", spec.name));
        for corner in &corners {
            for search in constraint::searches(ff) {
                for (i, &d_slew) in cs.d_slews.iter().enumerate() {
                    for (j, &clock_slew) in cs.clock_slews.iter().enumerate() {
                        let offsets = constraint::first_offsets(&cs, constraint::span(&cs, &settings, d_slew, clock_slew));
                        let deck = constraint::build_point_deck(spec, corner, &settings, &cs, &search, d_slew, clock_slew, &offsets, &extracted, &models)?;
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
        let (_, passes) = constraint::judge(search, corner, &cs, offsets.len(), figures).map_err(|e| format!("{}: {}", at, e))?;
        let bracket = constraint::first_bracket(offsets, &passes).map_err(|e| format!("{}: {}", at, e))?;
        let spec = specs.iter().find(|s| &s.name == cell).unwrap();
        let second = constraint::second_offsets(&cs, bracket.0, bracket.1);
        let extracted = root.join(format!("build/extracted/{}.spice", cell));
        let deck = constraint::build_point_deck(spec, corner, &settings, &cs, search, cs.d_slews[*i], cs.clock_slews[*j], &second, &extracted, &models)?;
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
        let (_, passes) = constraint::judge(search, corner, &cs, second.len(), figures).map_err(|e| format!("{}: second round: {}", at, e))?;
        let value = constraint::second_value(*bracket, second, &passes).map_err(|e| format!("{}: second round: {}", at, e))?;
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
        let mut characterised = ch::collect(spec, corner, &settings, &figures)?;
        if let Some(ff) = &spec.flip_flop {
            for ((c, k, timing_type), (rise, fall)) in &constraint_values {
                if c == &cell && k == &corner_name {
                    characterised.constraints.push(constraint::ConstraintTables {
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
        let lib_cells: Vec<ritile::liberty::LibCell> = specs
            .iter()
            .zip(&areas)
            .map(|(spec, &(area, _))| ritile::liberty::LibCell { spec, area_um2: area, data: data.get(&(spec.name.clone(), corner.name.clone())) })
            .collect();
        let name = corner.lib.file_stem().and_then(|s| s.to_str()).ok_or("a corner's lib has no file name")?.to_string();
        let text = ritile::liberty::write_library(&name, corner, &settings, &lib_cells)?;
        let file = corner.lib.file_name().ok_or("a corner's lib has no file name")?;
        std::fs::write(Path::new("build/lib").join(file), &text)?;
        if corner.name == "tt" {
            tt_text = Some((text, file.to_string_lossy().to_string()));
        }
    }
    let (tt, tt_name) = tt_text.ok_or("no corner named tt for the Verilog delays")?;
    for (spec, &(area, sites)) in specs.iter().zip(&areas) {
        let v = ritile::verilog::write_cell(spec, &tt, &format!("lib/{}", tt_name), settings.sheet_slew, settings.sheet_load)?;
        std::fs::write(format!("build/verilog/{}.v", spec.name), v)?;
        let per: Vec<(&ch::Corner, Option<&ch::Characterised>)> = corners.iter().map(|c| (c, data.get(&(spec.name.clone(), c.name.clone())))).collect();
        let bench = match spec.role {
            ch::Role::Tap => Some("tap_supply"),
            ch::Role::Fill => Some("fill1_supply"),
            ch::Role::Logic(_) => None,
        };
        let sheet = ritile::datasheet::write_sheet(spec, area, sites, &per, &settings, bench)?;
        std::fs::write(format!("build/datasheets/{}.md", spec.name), sheet)?;
    }
    Ok(())
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("ritile: {}", e);
            ExitCode::FAILURE
        }
    }
}
