// One cell from its CDL to its layout: the column plan, the constructive answer that sets the width, one
// question to z3 at that width, and the shapes of z3's answer.

use std::path::{Path, PathBuf};
use std::time::Instant;

use crate::cdl::{Kind, Netlist};
use crate::layout::{nm, CellLayout};
use crate::model::Transistor;
use crate::plan::{self, Plan};
use crate::route;
use crate::shapes;
use crate::solver;
use crate::tech::{Rules, Template};

pub type Failure = Box<dyn std::error::Error>;

#[derive(Clone, Debug)]
pub struct Options {
    pub z3: PathBuf,
    pub rlimit: u64,
    pub seed: u32,
    /// choices that the constructive search may try before it gives up at a width
    pub steps: u64,
    /// widenings by one site that the build may make
    pub widen: usize,
    pub model_dir: PathBuf,
}

/// What the build prints and `make bench` reports.
#[derive(Clone, Debug, Default)]
pub struct Report {
    pub cell: String,
    pub sites: i64,
    pub variables: usize,
    pub rows: usize,
    pub constructive_steps: u64,
    pub answers: Vec<String>,
    pub seconds: f64,
    /// the met1 track of every net that has one, in z3's answer
    pub tracks: std::collections::BTreeMap<String, usize>,
}

impl Report {
    pub fn line(&self) -> String {
        format!(
            "layout {} {} sites, model {} variables {} assertions, constructive search {} steps, {:.2} s",
            self.cell, self.sites, self.variables, self.rows, self.constructive_steps, self.seconds
        )
    }

    /// The met1 track of each net, as `net:track` words.
    pub fn track_line(&self) -> String {
        let words: Vec<String> = self.tracks.iter().map(|(n, t)| format!("{}:{}", n, t)).collect();
        format!("tracks {} {}", self.cell, if words.is_empty() { "none".to_string() } else { words.join(" ") })
    }
}

pub fn transistors(netlist: &Netlist) -> Vec<Transistor> {
    netlist
        .devices
        .iter()
        .map(|d| Transistor {
            name: d.name.clone(),
            drain: d.drain.clone(),
            gate: d.gate.clone(),
            source: d.source.clone(),
            is_p: matches!(d.kind, Kind::P),
            model: d.model.clone(),
            w: nm(d.w_um),
            l: nm(d.l_um),
        })
        .collect()
}

/// Inputs: ports marked I in *.PININFO, or, without one, ports that reach gates and no diffusion.
pub fn inputs(netlist: &Netlist) -> Vec<String> {
    if !netlist.directions.is_empty() {
        return netlist.directions.iter().filter(|(_, d)| *d == 'I').map(|(p, _)| p.clone()).collect();
    }
    netlist
        .ports
        .iter()
        .filter(|p| {
            netlist.devices.iter().any(|d| &d.gate == *p) && !netlist.devices.iter().any(|d| &d.drain == *p || &d.source == *p)
        })
        .cloned()
        .collect()
}

/// Lays out a cell with transistors.
pub fn generate(netlist: &Netlist, ground: &str, power: &str, options: &Options, rules: &Rules, tpl: &Template) -> Result<(CellLayout, Report), Failure> {
    let start = Instant::now();
    let cell = netlist.name.as_str();
    let devices = transistors(netlist);
    shapes::check_devices(cell, &devices, rules, tpl)?;
    let mut plan = plan::plan_cell(cell, &devices, &netlist.ports, ground, power)?;
    let mut report = Report { cell: cell.to_string(), ..Report::default() };
    std::fs::create_dir_all(&options.model_dir)?;

    for attempt in 0..=options.widen {
        let routing = route::build(&plan, &devices, &netlist.ports, ground, power, rules, tpl)?;
        let (variables, rows) = routing.model.size();
        report.sites = plan.sites;
        report.variables = variables;
        report.rows = rows;
        let constructed = route::construct(&routing, options.steps);
        report.constructive_steps += constructed.steps;
        let Some(values) = constructed.values else {
            let stuck = constructed.stuck.map(|t| &routing.terminals[t]);
            let line = format!(
                "{}: no constructive answer at {} sites within {} steps; {} of {} terminals connected, then none for {}",
                cell,
                plan.sites,
                options.steps,
                constructed.depth,
                routing.terminals.len(),
                stuck.map(|t| format!("{} in unit {}", t.net, t.unit)).unwrap_or_else(|| "a pin".into())
            );
            println!("{}", line);
            report.answers.push(line);
            plan = wider(&plan, stuck);
            continue;
        };
        if let Err(e) = routing.model.check(&values) {
            return Err(format!("{}: the constructive answer breaks the model: {}", cell, e).into());
        }

        let path = model_path(&options.model_dir, cell);
        std::fs::write(&path, routing.model.smt(&format!("{} placement and routing at {} sites", cell, plan.sites)))?;
        match solver::solve(&options.z3, &path, cell, options.rlimit, options.seed) {
            Ok(answer) => {
                let values = routing.model.values(cell, &answer)?;
                routing.model.check(&values).map_err(|e| format!("{}: z3's answer breaks the model: {}", cell, e))?;
                let line = format!("{}: z3 answered sat at {} sites (attempt {})", cell, plan.sites, attempt + 1);
                println!("{}", line);
                report.answers.push(line);
                let answer = routing.answer(&values);
                for (item, _) in routing.items.iter().zip(&answer.present).filter(|(_, &p)| p) {
                    for m in &item.mcons {
                        report.tracks.insert(item.net.clone(), m.2);
                    }
                }
                let layout = shapes::draw_logic(&routing, &answer, &devices, &inputs(netlist), rules, tpl)?;
                report.seconds = start.elapsed().as_secs_f64();
                return Ok((layout, report));
            }
            Err(e) if e.message.starts_with("z3 answered unsat") => {
                let line = format!("{}: z3 answered unsat at {} sites", cell, plan.sites);
                println!("{}", line);
                report.answers.push(line);
                plan = wider(&plan, None);
            }
            Err(e) => return Err(Box::new(e)),
        }
    }
    Err(format!("{}: no layout after {} widenings; answers: {}", cell, options.widen, report.answers.join("; ")).into())
}

/// The model file of a cell.
pub fn model_path(dir: &Path, cell: &str) -> PathBuf {
    dir.join(format!("{}.smt2", cell))
}

/// One blank track more, beside the terminal that the constructive search could not connect (before a
/// contact's lanes, or before a pad), or in the middle of the longest unit when it names none.
pub fn wider(plan: &Plan, stuck: Option<&route::Terminal>) -> Plan {
    match stuck {
        Some(t) => {
            let at = match &t.kind {
                route::TerminalKind::Contact { lanes, .. } => lanes[0],
                route::TerminalKind::Pad { track } => *track,
            };
            plan::widen(plan, t.unit, at)
        }
        None => {
            let unit = (0..plan.units.len()).max_by_key(|&u| (plan.units[u].tracks.len(), std::cmp::Reverse(u))).unwrap_or(0);
            let at = plan.units.get(unit).map(|u| u.tracks.len() / 2).unwrap_or(0);
            plan::widen(plan, unit, at)
        }
    }
}
