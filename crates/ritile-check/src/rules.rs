// The rule table, read with the yield margin already added to every spacing
// and enclosure.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::Deserialize;
use toml::Spanned;

use crate::geom::Op;
use crate::{nm, InputError};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sides {
    All,
    Opposite,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Kind {
    Width {
        layer: String,
        value: i64,
    },
    Size {
        layer: String,
        value: i64,
    },
    Area {
        layer: String,
        value_nm2: i64,
    },
    /// Least area of each hole of the merged layer
    Hole {
        layer: String,
        value_nm2: i64,
    },
    Spacing {
        layer: String,
        other: Option<String>,
        value: i64,
    },
    Enclosure {
        outer: String,
        inner: String,
        value: i64,
        sides: Sides,
    },
    /// Least extent of each polygon of the layer along the direction in
    /// which the other layer runs across it
    Channel {
        layer: String,
        other: String,
        value: i64,
    },
    /// Every polygon of the layer lies wholly inside the other layer
    Inside {
        layer: String,
        other: String,
    },
    /// No polygon of the layer lies partly inside the other layer and partly outside
    Straddle {
        layer: String,
        other: String,
    },
    /// Every polygon of the layer holds at least one polygon of the other layer
    Holds {
        layer: String,
        other: String,
    },
    /// The layer has no polygon at all
    Empty {
        layer: String,
    },
    /// No inner corner of the layer lies inside or on the edge of the other layer
    Corner {
        layer: String,
        other: String,
    },
}

#[derive(Clone, Debug, PartialEq)]
pub struct Rule {
    pub name: String,
    pub kind: Kind,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Derived {
    pub a: String,
    pub op: Op,
    pub b: String,
}

#[derive(Clone, Debug)]
pub struct RuleTable {
    pub path: PathBuf,
    pub margin: i64,
    pub grid: i64,
    /// GDS layer and datatype by the kit's layer name
    pub layers: BTreeMap<String, (i16, i16)>,
    pub derived: BTreeMap<String, Derived>,
    /// Rules in the order of the file, spacings and enclosures relaxed
    pub rules: Vec<Rule>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawTable {
    margin_um: f64,
    grid_um: f64,
    layers: BTreeMap<String, Spanned<Vec<i64>>>,
    #[serde(default)]
    derived: BTreeMap<String, Spanned<String>>,
    rule: Vec<Spanned<RawRule>>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawRule {
    name: String,
    kind: String,
    layer: Option<String>,
    other: Option<String>,
    value_um: Option<f64>,
    value_um2: Option<f64>,
    outer: Option<String>,
    inner: Option<String>,
    sides: Option<String>,
    #[serde(rename = "section")]
    _section: Option<String>,
}

/// Line number of a byte offset, counting from one.
pub(crate) fn line_of(text: &str, offset: usize) -> usize {
    text[..offset.min(text.len())].matches('\n').count() + 1
}

/// Line of a top-level key, or the first line when it cannot be found.
fn key_line(text: &str, key: &str) -> usize {
    text.lines()
        .position(|l| l.trim_start().starts_with(key))
        .map_or(1, |k| k + 1)
}

/// A TOML error as one line naming the file and line.
pub(crate) fn toml_error(path: &Path, text: &str, error: &toml::de::Error) -> InputError {
    let message = error.message().trim().replace('\n', " ");
    match error.span() {
        Some(span) => InputError::at(path, line_of(text, span.start), message),
        None => InputError::new(path, message),
    }
}

impl RuleTable {
    pub fn load(path: &Path) -> Result<RuleTable, InputError> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| InputError::new(path, format!("cannot read the rule table: {e}")))?;
        RuleTable::parse(path, &text)
    }

    pub fn parse(path: &Path, text: &str) -> Result<RuleTable, InputError> {
        let raw: RawTable = toml::from_str(text).map_err(|e| toml_error(path, text, &e))?;
        let margin = positive_nm(
            path,
            key_line(text, "margin_um"),
            "margin_um",
            raw.margin_um,
            true,
        )?;
        let grid = positive_nm(
            path,
            key_line(text, "grid_um"),
            "grid_um",
            raw.grid_um,
            false,
        )?;

        // layers
        let mut layers = BTreeMap::new();
        for (name, spec) in &raw.layers {
            let line = line_of(text, spec.span().start);
            let pair = spec.get_ref();
            let valid = |v: i64| (0..=i16::MAX as i64).contains(&v);
            if pair.len() != 2 || !valid(pair[0]) || !valid(pair[1]) {
                let message = format!("layer {name} must be [gds layer, datatype]");
                return Err(InputError::at(path, line, message));
            }
            layers.insert(name.clone(), (pair[0] as i16, pair[1] as i16));
        }

        // derived layers
        let mut derived = BTreeMap::new();
        for (name, expression) in &raw.derived {
            let line = line_of(text, expression.span().start);
            if layers.contains_key(name) {
                let message = format!("derived layer {name} is also a drawn layer");
                return Err(InputError::at(path, line, message));
            }
            let words: Vec<&str> = expression.get_ref().split_whitespace().collect();
            let op = match words.get(1) {
                Some(&"&") => Some(Op::And),
                Some(&"|") => Some(Op::Or),
                Some(&"-") => Some(Op::Not),
                _ => None,
            };
            match (words.len(), op) {
                (3, Some(op)) => {
                    let entry = Derived {
                        a: words[0].to_string(),
                        op,
                        b: words[2].to_string(),
                    };
                    derived.insert(name.clone(), (entry, line));
                }
                _ => {
                    let message = format!(
                        "derived layer {name} must be one operation \"a & b\", \"a | b\" or \"a - b\", not \"{}\"",
                        expression.get_ref()
                    );
                    return Err(InputError::at(path, line, message));
                }
            }
        }
        let known = |name: &str| layers.contains_key(name) || derived.contains_key(name);
        for (name, (entry, line)) in &derived {
            for operand in [&entry.a, &entry.b] {
                if !known(operand) {
                    let message = format!("derived layer {name} uses unknown layer {operand}");
                    return Err(InputError::at(path, *line, message));
                }
            }
        }
        for name in derived.keys() {
            let mut trail = Vec::new();
            if let Some(line) = cycle(name, &derived, &mut trail) {
                let message = format!("derived layer {name} depends on itself");
                return Err(InputError::at(path, line, message));
            }
        }

        // rule rows
        let mut rules = Vec::new();
        for spanned in &raw.rule {
            let line = line_of(text, spanned.span().start);
            let rule = read_rule(path, line, spanned.get_ref(), margin, &known)?;
            rules.push(rule);
        }
        if rules.is_empty() {
            return Err(InputError::new(path, "the rule table has no [[rule]] rows"));
        }

        let derived = derived.into_iter().map(|(k, (v, _))| (k, v)).collect();
        Ok(RuleTable {
            path: path.to_path_buf(),
            margin,
            grid,
            layers,
            derived,
            rules,
        })
    }

    /// The single-layer spacing of a drawn layer: its own row, or else the row of
    /// a derived layer that is its union with another.
    pub fn spacing_of(&self, layer: &str) -> Option<(&str, i64)> {
        let own = |target: &str| {
            self.rules.iter().find_map(|rule| match &rule.kind {
                Kind::Spacing {
                    layer,
                    other: None,
                    value,
                } if layer == target => Some((rule.name.as_str(), *value)),
                _ => None,
            })
        };
        own(layer).or_else(|| {
            self.derived
                .iter()
                .filter(|(_, d)| d.op == Op::Or && (d.a == layer || d.b == layer))
                .find_map(|(name, _)| own(name))
        })
    }
}

/// A positive length in whole nanometres, or zero where that is allowed.
fn positive_nm(
    path: &Path,
    line: usize,
    key: &str,
    um: f64,
    zero: bool,
) -> Result<i64, InputError> {
    let value = nm(um);
    let exact = (um * 1000.0 - value as f64).abs() < 1e-6;
    if !um.is_finite() || !exact || value < 0 || (value == 0 && !zero) {
        let what = if zero {
            "a whole number of nanometres, zero or more"
        } else {
            "a positive whole number of nanometres"
        };
        let message = format!("{key} = {um} is not {what}");
        return Err(InputError::at(path, line, message));
    }
    Ok(value)
}

/// Line of a derived layer that depends on itself, if any.
fn cycle<'a>(
    name: &'a str,
    derived: &'a BTreeMap<String, (Derived, usize)>,
    trail: &mut Vec<&'a str>,
) -> Option<usize> {
    let (entry, line) = derived.get(name)?;
    if trail.contains(&name) {
        return Some(*line);
    }
    trail.push(name);
    let found = cycle(&entry.a, derived, trail).or_else(|| cycle(&entry.b, derived, trail));
    trail.pop();
    found
}

fn read_rule(
    path: &Path,
    line: usize,
    raw: &RawRule,
    margin: i64,
    known: &dyn Fn(&str) -> bool,
) -> Result<Rule, InputError> {
    let fail =
        |message: String| InputError::at(path, line, format!("rule {}: {message}", raw.name));
    let text = |field: &str, value: &Option<String>| -> Result<String, InputError> {
        value
            .clone()
            .ok_or_else(|| fail(format!("missing field {field}")))
    };
    let layer = |field: &str, value: &Option<String>| -> Result<String, InputError> {
        let name = text(field, value)?;
        if known(&name) {
            Ok(name)
        } else {
            Err(fail(format!("unknown layer {name} in {field}")))
        }
    };
    // the kit gives some spacings and enclosures as zero, never a width or size
    let length = |field: &str, value: Option<f64>, zero: bool| -> Result<i64, InputError> {
        let um = value.ok_or_else(|| fail(format!("missing field {field}")))?;
        positive_nm(path, line, &format!("rule {}: {field}", raw.name), um, zero)
    };

    // coverage and exclusion rows measure nothing, so a value in one is a mistake
    let measureless = |takes_other: bool| -> Result<(), InputError> {
        let given = [
            ("value_um", raw.value_um.is_some()),
            ("value_um2", raw.value_um2.is_some()),
            ("outer", raw.outer.is_some()),
            ("inner", raw.inner.is_some()),
            ("sides", raw.sides.is_some()),
            ("other", !takes_other && raw.other.is_some()),
        ];
        match given.iter().find(|(_, present)| *present) {
            Some((field, _)) => Err(fail(format!(
                "kind \"{}\" takes no field {field}",
                raw.kind
            ))),
            None => Ok(()),
        }
    };
    let area = || -> Result<i64, InputError> {
        let um2 = raw
            .value_um2
            .ok_or_else(|| fail("missing field value_um2".into()))?;
        if !(um2.is_finite() && um2 > 0.0) {
            return Err(fail(format!("value_um2 = {um2} is not positive")));
        }
        Ok((um2 * 1e6).round() as i64)
    };
    let pair = || -> Result<(String, String), InputError> {
        measureless(true)?;
        Ok((layer("layer", &raw.layer)?, layer("other", &raw.other)?))
    };

    let kind = match raw.kind.as_str() {
        "width" => Kind::Width {
            layer: layer("layer", &raw.layer)?,
            value: length("value_um", raw.value_um, false)?,
        },
        "size" => Kind::Size {
            layer: layer("layer", &raw.layer)?,
            value: length("value_um", raw.value_um, false)?,
        },
        "area" => Kind::Area {
            layer: layer("layer", &raw.layer)?,
            value_nm2: area()?,
        },
        "hole" => Kind::Hole {
            layer: layer("layer", &raw.layer)?,
            value_nm2: area()?,
        },
        "spacing" => {
            let other = match &raw.other {
                Some(_) => Some(layer("other", &raw.other)?),
                None => None,
            };
            let value = length("value_um", raw.value_um, true)? + margin;
            Kind::Spacing {
                layer: layer("layer", &raw.layer)?,
                other,
                value,
            }
        }
        "enclosure" => {
            let sides = match text("sides", &raw.sides)?.as_str() {
                "all" => Sides::All,
                "opposite" => Sides::Opposite,
                other => {
                    return Err(fail(format!(
                        "sides must be \"all\" or \"opposite\", not \"{other}\""
                    )))
                }
            };
            Kind::Enclosure {
                outer: layer("outer", &raw.outer)?,
                inner: layer("inner", &raw.inner)?,
                value: length("value_um", raw.value_um, true)? + margin,
                sides,
            }
        }
        "channel" => Kind::Channel {
            layer: layer("layer", &raw.layer)?,
            other: layer("other", &raw.other)?,
            value: length("value_um", raw.value_um, false)?,
        },
        "inside" => {
            let (layer, other) = pair()?;
            Kind::Inside { layer, other }
        }
        "straddle" => {
            let (layer, other) = pair()?;
            Kind::Straddle { layer, other }
        }
        "holds" => {
            let (layer, other) = pair()?;
            Kind::Holds { layer, other }
        }
        "corner" => {
            let (layer, other) = pair()?;
            Kind::Corner { layer, other }
        }
        "none" => {
            measureless(false)?;
            Kind::Empty {
                layer: layer("layer", &raw.layer)?,
            }
        }
        other => return Err(fail(format!("unknown kind \"{other}\""))),
    };
    Ok(Rule {
        name: raw.name.clone(),
        kind,
    })
}
