// Command line of the checker.

use std::collections::BTreeSet;
use std::path::PathBuf;
use std::process::ExitCode;

use ritile_check::{check_cell, check_junctions, Cell, RuleTable, Template};

const USAGE: &str =
    "usage: ritile-check --rules RULES.toml --template TEMPLATE.toml [--junctions] [--cuts REPORT] [--taps BLOCK.def] CELL.gds ...";

fn main() -> ExitCode {
    // arguments
    let mut rules = None;
    let mut template = None;
    let mut junctions = false;
    let mut cuts: Option<PathBuf> = None;
    let mut taps: Option<PathBuf> = None;
    let mut cells = Vec::new();
    let mut args = std::env::args();
    args.next();
    while let Some(arg) = args.next() {
        match arg.as_str() {
            "--rules" => rules = args.next().map(PathBuf::from),
            "--template" => template = args.next().map(PathBuf::from),
            "--junctions" => junctions = true,
            "--taps" => match args.next() {
                Some(path) => taps = Some(PathBuf::from(path)),
                None => {
                    eprintln!("ritile-check: --taps needs a DEF path\n{USAGE}");
                    return ExitCode::from(2);
                }
            },
            "--cuts" => match args.next() {
                Some(path) => cuts = Some(PathBuf::from(path)),
                None => {
                    eprintln!("ritile-check: --cuts needs a report path\n{USAGE}");
                    return ExitCode::from(2);
                }
            },
            "-h" | "--help" => {
                println!("{USAGE}");
                return ExitCode::SUCCESS;
            }
            _ if arg.starts_with('-') => {
                eprintln!("ritile-check: unknown option {arg}\n{USAGE}");
                return ExitCode::from(2);
            }
            _ => cells.push(PathBuf::from(arg)),
        }
    }
    let (Some(rules), Some(template)) = (rules, template) else {
        eprintln!("ritile-check: --rules and --template are both needed\n{USAGE}");
        return ExitCode::from(2);
    };
    if cells.is_empty() {
        eprintln!("ritile-check: no GDS file given\n{USAGE}");
        return ExitCode::from(2);
    }

    // rule table and template
    let loaded = RuleTable::load(&rules).and_then(|r| Template::load(&template).map(|t| (r, t)));
    let (rules, template) = match loaded {
        Ok(pair) => pair,
        Err(e) => {
            eprintln!("ritile-check: {e}");
            return ExitCode::from(2);
        }
    };

    // cells
    let mut unreadable = 0;
    let mut violations = 0;
    let mut library = Vec::new();
    for path in &cells {
        match Cell::load(path) {
            Ok(cell) => {
                let found = check_cell(&cell, &rules, &template);
                for v in &found {
                    println!("{v}");
                }
                violations += found.len();
                library.push(cell);
            }
            Err(e) => {
                eprintln!("ritile-check: {e}");
                unreadable += 1;
            }
        }
    }
    eprintln!(
        "ritile-check: {} cells, {violations} violations, {unreadable} unreadable",
        cells.len()
    );

    // junctions over the whole library, or none
    if junctions {
        let mut names = BTreeSet::new();
        let repeated: BTreeSet<&str> = library
            .iter()
            .filter(|c| !names.insert(c.name.as_str()))
            .map(|c| c.name.as_str())
            .collect();
        if unreadable > 0 {
            eprintln!(
                "ritile-check: junctions not checked, because {unreadable} cells are unreadable"
            );
            return ExitCode::from(2);
        }
        if !repeated.is_empty() {
            let list: Vec<&str> = repeated.into_iter().collect();
            eprintln!(
                "ritile-check: junctions not checked, because the library holds more than one cell named {}",
                list.join(", ")
            );
            return ExitCode::from(2);
        }
        let found = match check_junctions(&library, &rules, &template) {
            Ok(found) => found,
            Err(e) => {
                eprintln!("ritile-check: junctions not checked: {e}");
                return ExitCode::from(2);
            }
        };
        for v in &found.violations {
            println!("{v}");
        }
        violations += found.violations.len();
        eprintln!(
            "ritile-check: {} junction placements of {} cells with {} filler sites, {} junction violations",
            found.placements,
            library.len(),
            found.filler_sites,
            found.violations.len()
        );
    }

    // cut sites of every cell, and the report of the single ones
    if let Some(path) = cuts {
        if unreadable > 0 {
            eprintln!("ritile-check: no cut report, because {unreadable} cells are unreadable");
            return ExitCode::from(2);
        }
        let report = ritile_check::cuts::cut_report(&library, &rules);
        for e in &report.errors {
            println!("{e}");
        }
        if let Some(folder) = path.parent() {
            let _ = std::fs::create_dir_all(folder);
        }
        if let Err(e) = std::fs::write(&path, ritile_check::cuts::report_text(&report)) {
            eprintln!("ritile-check: cannot write {}: {e}", path.display());
            return ExitCode::from(2);
        }
        let single = report.sites.iter().filter(|s| s.cuts == 1).count();
        eprintln!(
            "ritile-check: {} cut sites, {} with one cut, {} errors; report in {}",
            report.sites.len(),
            single,
            report.errors.len(),
            path.display()
        );
        violations += report.errors.len();
    }

    // tap reach of a placed block
    if let Some(path) = taps {
        let text = match std::fs::read_to_string(&path) {
            Ok(text) => text,
            Err(e) => {
                eprintln!("ritile-check: cannot read {}: {e}", path.display());
                return ExitCode::from(2);
            }
        };
        let checked = ritile_check::taps::read_def(&text)
            .and_then(|placed| ritile_check::taps::check_taps(&placed, &library, &rules, &template).map(|f| (placed.len(), f)));
        match checked {
            Ok((count, found)) => {
                for f in &found {
                    println!("{}: {f}", path.display());
                }
                eprintln!("ritile-check: {count} instances of {}, {} tap findings (reach, row ends and pitch)", path.display(), found.len());
                violations += found.len();
            }
            Err(e) => {
                eprintln!("ritile-check: {}: {e}", path.display());
                return ExitCode::from(2);
            }
        }
    }

    if unreadable > 0 {
        ExitCode::from(2)
    } else if violations > 0 {
        ExitCode::from(1)
    } else {
        ExitCode::SUCCESS
    }
}
