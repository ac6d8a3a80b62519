use std::path::{Path, PathBuf};
use std::process::ExitCode;

use ritile::cdl;
use ritile::generate::{self, Report};
use ritile::layout::CellLayout;
use ritile::tech::{Rules, Template};
use ritile::{gds, lef, shapes};

const USAGE: &str = "usage:
  ritile layout [--z3 PATH] [--rlimit COUNT] [--seed N] [--steps COUNT] [--widen COUNT] CELL ...
  ritile plan CELL ...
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
                gds::write_gds(&layout, &rules.layers, Path::new(&format!("build/gds/{}.gds", cell)))?;
                lef::write_cell_lef(&layout, &tpl.site_name, Path::new(&format!("build/lef/{}.lef", cell)))?;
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
        Some("site") => {
            std::fs::create_dir_all("build/lef")?;
            lef::write_site_lef(&tpl.site_name, tpl.site_width, tpl.height, Path::new("build/lef/ritile_site.lef"))?;
            Ok(())
        }
        _ => Err(USAGE.into()),
    }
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
