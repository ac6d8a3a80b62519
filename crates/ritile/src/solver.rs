// Runs z3 on a cell's SMT-LIB2 model and reads back the assignment.
//
// z3 runs with fixed seeds and a resource limit given as an rlimit count, so that an answer
// does not depend on the machine's speed. The raw answer is kept next to the model, and any
// answer other than sat with a model stops with the cell's name and z3's own words.

use std::collections::HashMap;
use std::fmt;
use std::path::{Path, PathBuf};
use std::process::Command;

/// Values of the model's Int and Bool constants (true = 1, false = 0).
pub type Assignment = HashMap<String, i64>;

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct SolverError {
    pub cell: String,
    pub message: String,
}

impl fmt::Display for SolverError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}: {}", self.cell, self.message)
    }
}

impl std::error::Error for SolverError {}

/// The file that keeps z3's raw answer: the model's path with the extension .answer.
pub fn answer_path(model: &Path) -> PathBuf {
    model.with_extension("answer")
}

/// Solves the model of `cell` with the z3 binary at `z3`, under an rlimit count and one seed.
pub fn solve(z3: &Path, model: &Path, cell: &str, rlimit: u64, seed: u32) -> Result<Assignment, SolverError> {
    let fail = |message: String| SolverError { cell: cell.to_string(), message };

    if !model.is_file() {
        return Err(fail(format!("model {} does not exist", model.display())));
    }
    let output = Command::new(z3)
        .arg("-smt2")
        .arg(format!("rlimit={rlimit}"))
        .arg(format!("smt.random_seed={seed}"))
        .arg(format!("sat.random_seed={seed}"))
        .arg(model)
        .output()
        .map_err(|e| fail(format!("cannot run z3 at {}: {e}", z3.display())))?;

    let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    let saved = answer_path(model);
    std::fs::write(&saved, &stdout).map_err(|e| fail(format!("cannot write {}: {e}", saved.display())))?;

    let assignment =
        parse_answer(cell, &stdout).map_err(|e| fail(format!("{} (answer in {})", e.message, saved.display())))?;
    if !output.status.success() {
        let words = quote(&format!("{}{}", stdout, stderr));
        return Err(fail(format!(
            "z3 exited with {} and said \"{words}\" (answer in {})",
            output.status,
            saved.display()
        )));
    }
    Ok(assignment)
}

/// Reads z3's answer to (check-sat) followed by (get-model) or (get-value ...).
pub fn parse_answer(cell: &str, answer: &str) -> Result<Assignment, SolverError> {
    let fail = |message: String| SolverError { cell: cell.to_string(), message };

    let items = parse_sexps(answer)
        .map_err(|e| fail(format!("cannot parse z3's answer: {e}; it said \"{}\"", quote(answer))))?;

    // verdict
    let verdict = match items.first() {
        Some(Sexp::Atom(word)) => word.as_str(),
        Some(other) if is_error(other) => return Err(fail(format!("z3 stopped with {}", other))),
        Some(other) => {
            return Err(fail(format!("z3 gave no sat, unsat or unknown but \"{}\"", quote(&other.to_string()))))
        }
        None => return Err(fail("z3 gave an empty answer".into())),
    };
    if verdict != "sat" {
        let reason = items.iter().find_map(reason_unknown).filter(|r| !r.is_empty());
        return Err(fail(match (verdict, reason) {
            ("unsat" | "unknown", Some(reason)) => format!("z3 answered {verdict} ({reason})"),
            ("unsat" | "unknown", None) => format!("z3 answered {verdict}"),
            _ => format!("z3 gave no sat, unsat or unknown but \"{}\"", quote(verdict)),
        }));
    }

    // errors and stray words after the verdict
    for item in &items[1..] {
        if is_error(item) {
            return Err(fail(format!("z3 answered sat but then stopped with {item}")));
        }
        if let Sexp::Atom(word) = item {
            return Err(fail(format!("z3 answered sat but then said \"{}\"", quote(word))));
        }
    }

    // model and values
    let mut assignment = Assignment::new();
    let mut found = false;
    for item in &items[1..] {
        let Sexp::List(entries) = item else { continue };
        if is_info(item) {
            continue;
        }
        found = true;
        let entries = match entries.first() {
            Some(Sexp::Atom(word)) if word == "model" => &entries[1..],
            _ => &entries[..],
        };
        for entry in entries {
            let Some((name, value)) = constant(entry).map_err(|m| fail(format!("{m} in z3's answer")))? else {
                continue;
            };
            if let Some(previous) = assignment.insert(name.clone(), value) {
                if previous != value {
                    return Err(fail(format!("z3's answer gives {name} both {previous} and {value}")));
                }
            }
        }
    }
    if !found {
        return Err(fail(format!("z3 answered sat but gave no model: \"{}\"", quote(answer))));
    }
    Ok(assignment)
}

/// One model entry as (name, value); None for z3's own functions that take arguments.
fn constant(entry: &Sexp) -> Result<Option<(String, i64)>, String> {
    let Sexp::List(parts) = entry else {
        return Err(format!("unexpected \"{entry}\""));
    };
    match parts.as_slice() {
        [Sexp::Atom(head), Sexp::Atom(name), Sexp::List(arguments), Sexp::Atom(sort), value]
            if head == "define-fun" =>
        {
            if !arguments.is_empty() {
                return Ok(None);
            }
            let value = match sort.as_str() {
                "Int" => integer(value),
                "Bool" => boolean(value),
                _ => None,
            };
            match value {
                Some(value) => Ok(Some((name.clone(), value))),
                None => {
                    Err(format!("constant {name} of sort {sort} has the value \"{}\", not an Int or Bool", parts[4]))
                }
            }
        }
        [Sexp::Atom(name), value] => match integer(value).or_else(|| boolean(value)) {
            Some(value) => Ok(Some((name.clone(), value))),
            None => Err(format!("value of {name} is \"{value}\", not an Int or Bool")),
        },
        _ => Err(format!("unexpected \"{entry}\"")),
    }
}

fn integer(value: &Sexp) -> Option<i64> {
    match value {
        Sexp::Atom(digits) if digits.bytes().all(|b| b.is_ascii_digit()) => digits.parse().ok(),
        Sexp::List(parts) => match parts.as_slice() {
            [Sexp::Atom(minus), inner] if minus == "-" => integer(inner).and_then(i64::checked_neg),
            _ => None,
        },
        _ => None,
    }
}

fn boolean(value: &Sexp) -> Option<i64> {
    match value {
        Sexp::Atom(word) if word == "true" => Some(1),
        Sexp::Atom(word) if word == "false" => Some(0),
        _ => None,
    }
}

fn is_error(item: &Sexp) -> bool {
    matches!(item, Sexp::List(parts) if matches!(parts.first(), Some(Sexp::Atom(head)) if head == "error"))
}

/// A reply to (get-info ...), such as (:name "Z3"), which holds no values.
fn is_info(item: &Sexp) -> bool {
    matches!(item, Sexp::List(parts) if matches!(parts.first(), Some(Sexp::Atom(key)) if key.starts_with(':')))
}

/// The text of (:reason-unknown "...").
fn reason_unknown(item: &Sexp) -> Option<String> {
    let Sexp::List(parts) = item else { return None };
    match parts.as_slice() {
        [Sexp::Atom(key), Sexp::Text(reason)] if key == ":reason-unknown" => Some(reason.clone()),
        _ => None,
    }
}

/// The solver's words on one line, cut to a readable length.
fn quote(text: &str) -> String {
    let flat: String = text.split_whitespace().collect::<Vec<_>>().join(" ");
    match flat.char_indices().nth(400) {
        Some((at, _)) => format!("{} ...", &flat[..at]),
        None => flat,
    }
}

#[derive(Clone, Debug, PartialEq)]
enum Sexp {
    Atom(String),
    Text(String),
    List(Vec<Sexp>),
}

impl fmt::Display for Sexp {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Sexp::Atom(word) => write!(f, "{word}"),
            Sexp::Text(text) => write!(f, "\"{}\"", text.replace('"', "\"\"")),
            Sexp::List(parts) => {
                write!(f, "(")?;
                for (index, part) in parts.iter().enumerate() {
                    if index > 0 {
                        write!(f, " ")?;
                    }
                    write!(f, "{part}")?;
                }
                write!(f, ")")
            }
        }
    }
}

/// Splits text into S-expressions; |quoted| symbols lose their bars.
fn parse_sexps(text: &str) -> Result<Vec<Sexp>, String> {
    let mut stack: Vec<Vec<Sexp>> = vec![Vec::new()];
    let mut chars = text.chars().peekable();
    while let Some(c) = chars.next() {
        match c {
            c if c.is_whitespace() => {}
            ';' => while chars.next_if(|&n| n != '\n').is_some() {},
            '(' => stack.push(Vec::new()),
            ')' => {
                let list = stack.pop().filter(|_| !stack.is_empty()).ok_or("a ) with no ( before it")?;
                stack.last_mut().unwrap().push(Sexp::List(list));
            }
            '"' => {
                let mut string = String::new();
                loop {
                    match chars.next() {
                        Some('"') if chars.peek() == Some(&'"') => {
                            chars.next();
                            string.push('"');
                        }
                        Some('"') => break,
                        Some(other) => string.push(other),
                        None => return Err("a string with no closing quote".into()),
                    }
                }
                stack.last_mut().unwrap().push(Sexp::Text(string));
            }
            '|' => {
                let mut symbol = String::new();
                loop {
                    match chars.next() {
                        Some('|') => break,
                        Some(other) => symbol.push(other),
                        None => return Err("a |symbol with no closing bar".into()),
                    }
                }
                stack.last_mut().unwrap().push(Sexp::Atom(symbol));
            }
            _ => {
                let mut word = String::from(c);
                while let Some(next) = chars.next_if(|&n| !n.is_whitespace() && !"()\";|".contains(n)) {
                    word.push(next);
                }
                stack.last_mut().unwrap().push(Sexp::Atom(word));
            }
        }
    }
    if stack.len() != 1 {
        return Err("a ( with no ) after it".into());
    }
    Ok(stack.pop().unwrap())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn values_and_signs() {
        let answer = "sat\n(\n  (define-fun a () Int\n    4)\n  (define-fun n () Int\n    (- 7))\n  (define-fun |odd name| () Bool\n    true)\n  (define-fun off () Bool false)\n)\n";
        let values = parse_answer("C", answer).unwrap();
        assert_eq!(values.get("a"), Some(&4));
        assert_eq!(values.get("n"), Some(&-7));
        assert_eq!(values.get("odd name"), Some(&1));
        assert_eq!(values.get("off"), Some(&0));
    }

    #[test]
    fn get_value_and_model_keyword() {
        let values = parse_answer("C", "sat\n((x 2) (y (- 3)) (b false))\n").unwrap();
        assert_eq!(values, HashMap::from([("x".into(), 2), ("y".into(), -3), ("b".into(), 0)]));
        let values = parse_answer("C", "sat\n(model (define-fun x () Int 9))\n").unwrap();
        assert_eq!(values.get("x"), Some(&9));
    }

    #[test]
    fn functions_with_arguments_are_not_constants() {
        let answer = "sat\n((define-fun x () Int 1)\n (define-fun div0 ((a Int) (b Int)) Int 0))\n";
        assert_eq!(parse_answer("C", answer).unwrap().len(), 1);
    }

    #[test]
    fn integer_limits() {
        let edge = format!("sat\n((x {}) (y (- {})))\n", i64::MAX, i64::MAX);
        let values = parse_answer("C", &edge).unwrap();
        assert_eq!((values["x"], values["y"]), (i64::MAX, -i64::MAX));
        let past = format!("sat\n((x {}))\n", i64::MAX as u64 + 1);
        assert!(parse_answer("C", &past).is_err());
    }
}
