// A 0-1 model in linear sums, written as SMT-LIB2.
//
// Every choice of placement and routing is a 0-1 variable, and every rule is a linear sum of such variables
// bounded above or below, so that exactly-one and at-most-one choices stay sums rather than pigeonhole
// formulas. The same rows are checked against any assignment, which lets a test confirm that the constructive
// answer satisfies the model that the solver is asked.

use std::collections::{BTreeMap, HashMap};
use std::fmt::Write;

#[derive(Clone, Debug, PartialEq)]
pub struct Transistor {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub is_p: bool,
    pub model: String,
    /// width and length in nm
    pub w: i64,
    pub l: i64,
}

#[derive(Clone, Debug)]
pub struct ModelError(pub String);

impl std::fmt::Display for ModelError {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for ModelError {}

/// One row: the sum of the terms compared with a bound. A term is (coefficient, variable).
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub terms: Vec<(i64, usize)>,
    pub sense: Sense,
    pub bound: i64,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    AtMost,
    AtLeast,
    Equal,
}

/// 0-1 variables by name and the rows over them.
#[derive(Clone, Debug, Default)]
pub struct Model {
    pub names: Vec<String>,
    index: HashMap<String, usize>,
    pub rows: Vec<Row>,
}

impl Model {
    /// The variable of this name, declared on first use.
    pub fn var(&mut self, name: &str) -> usize {
        if let Some(&v) = self.index.get(name) {
            return v;
        }
        let v = self.names.len();
        self.names.push(name.to_string());
        self.index.insert(name.to_string(), v);
        v
    }

    pub fn lookup(&self, name: &str) -> Option<usize> {
        self.index.get(name).copied()
    }

    pub fn row(&mut self, terms: Vec<(i64, usize)>, sense: Sense, bound: i64) {
        self.rows.push(Row { terms, sense, bound });
    }

    /// At most one of the variables is 1.
    pub fn at_most_one(&mut self, vars: &[usize]) {
        if vars.len() > 1 {
            self.row(vars.iter().map(|&v| (1, v)).collect(), Sense::AtMost, 1);
        }
    }

    pub fn exactly_one(&mut self, vars: &[usize]) {
        self.row(vars.iter().map(|&v| (1, v)).collect(), Sense::Equal, 1);
    }

    /// `a` implies `b`.
    pub fn implies(&mut self, a: usize, b: usize) {
        self.row(vec![(1, a), (-1, b)], Sense::AtMost, 0);
    }

    /// Not all of the variables are 1.
    pub fn not_all(&mut self, vars: &[usize]) {
        let mut unique = vars.to_vec();
        unique.sort_unstable();
        unique.dedup();
        self.row(unique.iter().map(|&v| (1, v)).collect(), Sense::AtMost, unique.len() as i64 - 1);
    }

    /// Checks an assignment against every row, and names the first row that fails.
    pub fn check(&self, values: &[bool]) -> Result<(), String> {
        if values.len() != self.names.len() {
            return Err(format!("{} values for {} variables", values.len(), self.names.len()));
        }
        for row in &self.rows {
            let sum: i64 = row.terms.iter().map(|&(c, v)| if values[v] { c } else { 0 }).sum();
            let ok = match row.sense {
                Sense::AtMost => sum <= row.bound,
                Sense::AtLeast => sum >= row.bound,
                Sense::Equal => sum == row.bound,
            };
            if !ok {
                let text: Vec<String> = row.terms.iter().map(|&(c, v)| format!("{}*{}", c, self.names[v])).collect();
                return Err(format!("{} {:?} {} fails with sum {}", text.join(" + "), row.sense, row.bound, sum));
            }
        }
        Ok(())
    }

    /// The model as SMT-LIB2 text, with one line of title.
    pub fn smt(&self, title: &str) -> String {
        let mut out = String::new();
        writeln!(out, "; {}", title).unwrap();
        writeln!(out, "(set-logic QF_LIA)").unwrap();
        writeln!(out, "(set-option :produce-models true)").unwrap();
        for name in &self.names {
            writeln!(out, "(declare-const {} Int)", name).unwrap();
            writeln!(out, "(assert (and (<= 0 {}) (<= {} 1)))", name, name).unwrap();
        }
        for row in &self.rows {
            let mut sum = String::new();
            let terms: Vec<String> = row
                .terms
                .iter()
                .map(|&(c, v)| match c {
                    1 => self.names[v].clone(),
                    -1 => format!("(- {})", self.names[v]),
                    c if c < 0 => format!("(* (- {}) {})", -c, self.names[v]),
                    c => format!("(* {} {})", c, self.names[v]),
                })
                .collect();
            match terms.len() {
                0 => sum.push('0'),
                1 => sum.push_str(&terms[0]),
                _ => write!(sum, "(+ {})", terms.join(" ")).unwrap(),
            }
            let bound = if row.bound < 0 { format!("(- {})", -row.bound) } else { row.bound.to_string() };
            let op = match row.sense {
                Sense::AtMost => "<=",
                Sense::AtLeast => ">=",
                Sense::Equal => "=",
            };
            writeln!(out, "(assert ({} {} {}))", op, sum, bound).unwrap();
        }
        // 0-1 sums go to z3's SAT core through pseudo-Boolean and bit-vector tactics; the default
        // arithmetic tactic took minutes on a flip-flop's model where this takes seconds
        writeln!(out, "(check-sat-using (then simplify propagate-values lia2pb pb2bv bit-blast sat))").unwrap();
        writeln!(out, "(get-info :reason-unknown)").unwrap();
        writeln!(out, "(get-model)").unwrap();
        out
    }

    /// Reads the solver's values; every variable must have a value of 0 or 1.
    pub fn values(&self, cell: &str, answer: &HashMap<String, i64>) -> Result<Vec<bool>, ModelError> {
        let mut out = Vec::with_capacity(self.names.len());
        for name in &self.names {
            match answer.get(name) {
                Some(0) => out.push(false),
                Some(1) => out.push(true),
                Some(other) => {
                    return Err(ModelError(format!("{}: the solver gave {} the value {}, not 0 or 1", cell, name, other)))
                }
                None => return Err(ModelError(format!("{}: the solver gave no value for {}", cell, name))),
            }
        }
        Ok(out)
    }

    /// Variables and rows, for the build's report.
    pub fn size(&self) -> (usize, usize) {
        (self.names.len(), self.rows.len())
    }
}

/// Counts by kind of variable name prefix, for reports.
pub fn census(model: &Model) -> BTreeMap<String, usize> {
    let mut out = BTreeMap::new();
    for name in &model.names {
        let kind = name.split('_').next().unwrap_or("").to_string();
        *out.entry(kind).or_default() += 1;
    }
    out
}
