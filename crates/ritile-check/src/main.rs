// Command line of the checker.

use std::path::PathBuf;
use std::process::ExitCode;

use ritile_check::{check_gds, RuleTable, Template};

const USAGE: &str = "usage: ritile-check --rules RULES.toml --template TEMPLATE.toml CELL.gds ...";

fn main() -> ExitCode {
    // arguments
    let mut rules = None;
    let mut template = None;
    let mut cells = Vec::new();
    let mut args = std::env::args();
    args.next();
    while let Some(arg) = args.next() {
        match arg.as_str() {
            "--rules" => rules = args.next().map(PathBuf::from),
            "--template" => template = args.next().map(PathBuf::from),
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
    for path in &cells {
        match check_gds(path, &rules, &template) {
            Ok(found) => {
                for v in &found {
                    println!("{v}");
                }
                violations += found.len();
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
    if unreadable > 0 {
        ExitCode::from(2)
    } else if violations > 0 {
        ExitCode::from(1)
    } else {
        ExitCode::SUCCESS
    }
}
