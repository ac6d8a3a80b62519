use std::path::{Path, PathBuf};
use std::process::ExitCode;

use ritile::cdl;
use ritile::characterise::constraint;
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
    ch::run::check_jobs(jobs_wanted)?;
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
            let first = jobs.len();
            let mut decks = Vec::new();
            for (d, point) in edgecheck::build_check_decks(&spec, corner, &settings, &cs, &tables, &extracted, &models).map_err(|e| format!("{} at {}: {}", cell, corner.name, e))? {
                let folder = root.join(format!("build/edge/{}/{}/{}", cell, corner.name, d.search.tag()));
                jobs.push(ch::Job { cell: cell.clone(), corner: corner.name.clone(), part: d.search.tag(), folder, work: ch::Work::Driven(Box::new(point)) });
                decks.push(d);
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
    let SimOptions { jobs, ngspice, cells, .. } = sim_options(args, false)?;
    let models = kit_models()?;
    let root = std::env::current_dir()?;
    ritile::characterise::run::characterise(&ritile::characterise::run::Request { cells, jobs, ngspice, models, root })?;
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
