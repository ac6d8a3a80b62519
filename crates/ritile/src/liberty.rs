// Liberty text of one corner from the characterised cells.

use std::fmt::Write;

use crate::characterise::ConstraintTables;
use crate::characterise::{check_index, ArcTables, CellSpec, Characterised, Corner, Effect, PinPower, Role, Settings, Table};

/// A cell as the Liberty holds it.
pub struct LibCell<'a> {
    pub spec: &'a CellSpec,
    pub area_um2: f64,
    /// None for a tap or a filler
    pub data: Option<&'a Characterised>,
}

fn number(v: f64) -> String {
    format!("{:.7}", v)
}

fn index(values: &[f64]) -> String {
    values.iter().map(|v| number(*v)).collect::<Vec<_>>().join(", ")
}

/// Checks a table against its grid; names the cell, corner and table on a fault.
fn check_table(table: &Table, s: &Settings, what: &str) -> Result<(), String> {
    check_index(&s.slews).map_err(|e| format!("{}: slew index: {}", what, e))?;
    check_index(&s.loads).map_err(|e| format!("{}: load index: {}", what, e))?;
    if table.values.len() != s.slews.len() || table.values.iter().any(|r| r.len() != s.loads.len()) {
        return Err(format!("{}: the table is not {} by {}", what, s.slews.len(), s.loads.len()));
    }
    if let Some(bad) = table.values.iter().flatten().find(|v| !v.is_finite()) {
        return Err(format!("{}: the table holds {}", what, bad));
    }
    Ok(())
}

fn write_table(out: &mut String, kind: &str, table: &Table, s: &Settings) {
    let template = if kind.ends_with("_power") { "power" } else { "delay" };
    writeln!(out, "                {} (\"{}_{}_{}\") {{", kind, template, s.slews.len(), s.loads.len()).unwrap();
    writeln!(out, "                    index_1 (\"{}\");", index(&s.slews)).unwrap();
    writeln!(out, "                    index_2 (\"{}\");", index(&s.loads)).unwrap();
    write_values(out, &table.values);
    writeln!(out, "                }}").unwrap();
}

/// A table's values attribute, a quoted row a line.
fn write_values(out: &mut String, values: &[Vec<f64>]) {
    let rows: Vec<String> = values.iter().map(|r| format!("\"{}\"", r.iter().map(|v| number(*v)).collect::<Vec<_>>().join(", "))).collect();
    writeln!(out, "                    values ({});", rows.join(", \\\n                        ")).unwrap();
}

/// One timing group of setup or hold, with its tables for D rising and falling.
fn write_constraint(out: &mut String, t: &ConstraintTables, grid: Option<&(Vec<f64>, Vec<f64>)>, at: &str) -> Result<(), String> {
    let what = format!("{}: {} of {} to {}", at, t.timing_type, t.related, t.pin);
    if grid != Some(&(t.d_slews.clone(), t.clock_slews.clone())) {
        return Err(format!("{}: the table's grid differs from the library's constraint template", what));
    }
    check_index(&t.d_slews).map_err(|e| format!("{}: D slew index: {}", what, e))?;
    check_index(&t.clock_slews).map_err(|e| format!("{}: clock slew index: {}", what, e))?;
    writeln!(out, "            timing () {{").unwrap();
    writeln!(out, "                related_pin : \"{}\";", t.related).unwrap();
    writeln!(out, "                timing_type : {};", t.timing_type).unwrap();
    for (kind, values) in [("rise_constraint", &t.rise), ("fall_constraint", &t.fall)] {
        if values.len() != t.d_slews.len() || values.iter().any(|r| r.len() != t.clock_slews.len()) {
            return Err(format!("{}: {} does not fit its indices", what, kind));
        }
        if values.iter().flatten().any(|v| !v.is_finite()) {
            return Err(format!("{}: {} holds a value that is not a number", what, kind));
        }
        writeln!(out, "                {} (\"constraint_{}_{}\") {{", kind, t.d_slews.len(), t.clock_slews.len()).unwrap();
        writeln!(out, "                    index_1 (\"{}\");", index(&t.d_slews)).unwrap();
        writeln!(out, "                    index_2 (\"{}\");", index(&t.clock_slews)).unwrap();
        write_values(out, values);
        writeln!(out, "                }}").unwrap();
    }
    writeln!(out, "            }}").unwrap();
    Ok(())
}

/// The internal power of an input's edges that move no output, one value a slew of the grid.
fn write_pin_power(out: &mut String, power: &PinPower, s: &Settings, at: &str) -> Result<(), String> {
    for (kind, values) in [("rise_power", &power.rise), ("fall_power", &power.fall)] {
        if values.len() != s.slews.len() || values.iter().any(|v| !v.is_finite()) {
            return Err(format!("{}: {} of pin {} when {} does not fit the slew index or holds a value that is not a number", at, kind, power.pin, power.when));
        }
    }
    writeln!(out, "            internal_power () {{").unwrap();
    writeln!(out, "                when : \"{}\";", power.when).unwrap();
    for (kind, values) in [("rise_power", &power.rise), ("fall_power", &power.fall)] {
        writeln!(out, "                {} (\"power_inputs_{}\") {{", kind, s.slews.len()).unwrap();
        writeln!(out, "                    index_1 (\"{}\");", index(&s.slews)).unwrap();
        writeln!(out, "                    values (\"{}\");", index(values)).unwrap();
        writeln!(out, "                }}").unwrap();
    }
    writeln!(out, "            }}").unwrap();
    Ok(())
}

fn liberty_function(text: &str) -> String {
    format!("({})", text)
}

/// The whole Liberty text of one corner. Fails, with the cell, corner and table named, on an index that does not
/// increase, a missing measurement or a value that is not a number.
pub fn write_library(name: &str, corner: &Corner, s: &Settings, cells: &[LibCell]) -> Result<String, String> {
    let mut out = String::new();
    writeln!(out, "/* Generated by ritile from its ngspice runs on the extracted cells; do not edit. */").unwrap();
    writeln!(out, "library (\"{}\") {{", name).unwrap();
    for line in [
        "technology (\"cmos\");",
        "delay_model : \"table_lookup\";",
        "time_unit : \"1ns\";",
        "voltage_unit : \"1V\";",
        "current_unit : \"1mA\";",
        "leakage_power_unit : \"1nW\";",
        "pulling_resistance_unit : \"1kohm\";",
        "capacitive_load_unit (1, \"pf\");",
    ] {
        writeln!(out, "    {}", line).unwrap();
    }
    writeln!(out, "    nom_process : 1;").unwrap();
    writeln!(out, "    nom_voltage : {};", number(corner.vdd)).unwrap();
    writeln!(out, "    nom_temperature : {};", number(corner.temp)).unwrap();
    let op = name.trim_start_matches("ritile__");
    writeln!(out, "    operating_conditions (\"{}\") {{", op).unwrap();
    writeln!(out, "        process : 1;").unwrap();
    writeln!(out, "        voltage : {};", number(corner.vdd)).unwrap();
    writeln!(out, "        temperature : {};", number(corner.temp)).unwrap();
    writeln!(out, "    }}").unwrap();
    writeln!(out, "    default_operating_conditions : \"{}\";", op).unwrap();
    for (pin, v) in [("VGND", 0.0), ("VNB", 0.0), ("VPB", corner.vdd), ("VPWR", corner.vdd)] {
        writeln!(out, "    voltage_map (\"{}\", {});", pin, number(v)).unwrap();
    }
    for (key, v) in [
        ("input_threshold_pct_rise", s.delay_pct),
        ("input_threshold_pct_fall", s.delay_pct),
        ("output_threshold_pct_rise", s.delay_pct),
        ("output_threshold_pct_fall", s.delay_pct),
        ("slew_lower_threshold_pct_rise", s.slew_lower_pct),
        ("slew_lower_threshold_pct_fall", s.slew_lower_pct),
        ("slew_upper_threshold_pct_rise", s.slew_upper_pct),
        ("slew_upper_threshold_pct_fall", s.slew_upper_pct),
        ("slew_derate_from_library", 1.0),
    ] {
        writeln!(out, "    {} : {};", key, number(v)).unwrap();
    }
    writeln!(out, "    default_max_transition : {};", number(*s.slews.last().unwrap_or(&0.0))).unwrap();
    writeln!(out, "    lu_table_template (\"delay_{}_{}\") {{", s.slews.len(), s.loads.len()).unwrap();
    writeln!(out, "        variable_1 : input_net_transition;").unwrap();
    writeln!(out, "        variable_2 : total_output_net_capacitance;").unwrap();
    writeln!(out, "        index_1 (\"{}\");", index(&s.slews)).unwrap();
    writeln!(out, "        index_2 (\"{}\");", index(&s.loads)).unwrap();
    writeln!(out, "    }}").unwrap();
    writeln!(out, "    power_lut_template (\"power_{}_{}\") {{", s.slews.len(), s.loads.len()).unwrap();
    writeln!(out, "        variable_1 : input_transition_time;").unwrap();
    writeln!(out, "        variable_2 : total_output_net_capacitance;").unwrap();
    writeln!(out, "        index_1 (\"{}\");", index(&s.slews)).unwrap();
    writeln!(out, "        index_2 (\"{}\");", index(&s.loads)).unwrap();
    writeln!(out, "    }}").unwrap();
    if cells.iter().filter_map(|c| c.data).any(|d| !d.pin_power.is_empty()) {
        writeln!(out, "    power_lut_template (\"power_inputs_{}\") {{", s.slews.len()).unwrap();
        writeln!(out, "        variable_1 : input_transition_time;").unwrap();
        writeln!(out, "        index_1 (\"{}\");", index(&s.slews)).unwrap();
        writeln!(out, "    }}").unwrap();
    }
    // one template for every constraint table of the library
    let constraint_grid = cells.iter().filter_map(|c| c.data).flat_map(|d| d.constraints.iter()).map(|t| (t.d_slews.clone(), t.clock_slews.clone())).next();
    if let Some((d_slews, clock_slews)) = &constraint_grid {
        writeln!(out, "    lu_table_template (\"constraint_{}_{}\") {{", d_slews.len(), clock_slews.len()).unwrap();
        writeln!(out, "        variable_1 : constrained_pin_transition;").unwrap();
        writeln!(out, "        variable_2 : related_pin_transition;").unwrap();
        writeln!(out, "        index_1 (\"{}\");", index(d_slews)).unwrap();
        writeln!(out, "        index_2 (\"{}\");", index(clock_slews)).unwrap();
        writeln!(out, "    }}").unwrap();
    }

    for cell in cells {
        let spec = cell.spec;
        let at = format!("{} at {}", spec.name, corner.name);
        writeln!(out, "    cell (\"{}\") {{", spec.name).unwrap();
        writeln!(out, "        area : {};", number(cell.area_um2)).unwrap();
        match (&spec.role, cell.data) {
            (Role::Tap, _) | (Role::Fill, _) => {
                writeln!(out, "        dont_touch : true;").unwrap();
                writeln!(out, "        dont_use : true;").unwrap();
            }
            (Role::Logic(_), None) => return Err(format!("{}: the cell has no measurements", at)),
            (Role::Logic(_), Some(data)) => {
                if data.leakage.is_empty() {
                    return Err(format!("{}: no leakage state was measured", at));
                }
                let mean = data.leakage.iter().map(|l| l.1).sum::<f64>() / data.leakage.len() as f64;
                writeln!(out, "        cell_leakage_power : {};", number(mean)).unwrap();
                for (when, value) in &data.leakage {
                    if !value.is_finite() {
                        return Err(format!("{}: leakage at {} is {}", at, when, value));
                    }
                    writeln!(out, "        leakage_power () {{").unwrap();
                    writeln!(out, "            when : \"{}\";", when).unwrap();
                    writeln!(out, "            value : {};", number(*value)).unwrap();
                    writeln!(out, "        }}").unwrap();
                }
            }
        }
        for (pin, kind, bias) in [("VGND", "primary_ground", "VNB"), ("VNB", "pwell", ""), ("VPB", "nwell", ""), ("VPWR", "primary_power", "VPB")] {
            writeln!(out, "        pg_pin (\"{}\") {{", pin).unwrap();
            writeln!(out, "            pg_type : {};", kind).unwrap();
            writeln!(out, "            voltage_name : \"{}\";", pin).unwrap();
            if bias.is_empty() {
                writeln!(out, "            physical_connection : device_layer;").unwrap();
            } else {
                writeln!(out, "            related_bias_pin : \"{}\";", bias).unwrap();
            }
            writeln!(out, "        }}").unwrap();
        }
        let Some(data) = cell.data else {
            writeln!(out, "    }}").unwrap();
            continue;
        };
        if let Some(ff) = &spec.flip_flop {
            writeln!(out, "        ff (\"IQ\", \"IQN\") {{").unwrap();
            writeln!(out, "            clocked_on : \"{}\";", ff.clock).unwrap();
            if ff.both_edges {
                writeln!(out, "            clocked_on_also : \"!{}\";", ff.clock).unwrap();
            }
            writeln!(out, "            next_state : \"{}\";", ff.data).unwrap();
            writeln!(out, "        }}").unwrap();
        }
        for pin in &spec.inputs {
            let (rise, fall) = *data.capacitance.get(pin).ok_or_else(|| format!("{}: pin {} has no capacitance", at, pin))?;
            if !(rise.is_finite() && fall.is_finite()) {
                return Err(format!("{}: pin {} capacitance is not a number", at, pin));
            }
            writeln!(out, "        pin (\"{}\") {{", pin).unwrap();
            writeln!(out, "            direction : input;").unwrap();
            if spec.flip_flop.as_ref().is_some_and(|ff| &ff.clock == pin) {
                writeln!(out, "            clock : true;").unwrap();
            }
            writeln!(out, "            related_ground_pin : \"VGND\";").unwrap();
            writeln!(out, "            related_power_pin : \"VPWR\";").unwrap();
            writeln!(out, "            capacitance : {};", number((rise + fall) / 2.0)).unwrap();
            writeln!(out, "            rise_capacitance : {};", number(rise)).unwrap();
            writeln!(out, "            fall_capacitance : {};", number(fall)).unwrap();
            writeln!(out, "            max_transition : {};", number(*s.slews.last().unwrap())).unwrap();
            for table in data.constraints.iter().filter(|t| &t.pin == pin) {
                write_constraint(&mut out, table, constraint_grid.as_ref(), &at)?;
            }
            for power in data.pin_power.iter().filter(|p| &p.pin == pin) {
                write_pin_power(&mut out, power, s, &at)?;
            }
            writeln!(out, "        }}").unwrap();
        }
        for (output, _, text) in &spec.outputs {
            writeln!(out, "        pin (\"{}\") {{", output).unwrap();
            writeln!(out, "            direction : output;").unwrap();
            let function = if spec.flip_flop.is_some() { "IQ".to_string() } else { liberty_function(text) };
            writeln!(out, "            function : \"{}\";", function).unwrap();
            if let Some((_, floats)) = spec.three_state.get(output) {
                let c = *data.output_capacitance.get(output).ok_or_else(|| format!("{}: output {} has no capacitance with its driver off", at, output))?;
                if !c.is_finite() {
                    return Err(format!("{}: output {} capacitance is not a number", at, output));
                }
                writeln!(out, "            three_state : \"{}\";", liberty_function(floats)).unwrap();
                writeln!(out, "            capacitance : {};", number(c)).unwrap();
            }
            writeln!(out, "            related_ground_pin : \"VGND\";").unwrap();
            writeln!(out, "            related_power_pin : \"VPWR\";").unwrap();
            writeln!(out, "            max_capacitance : {};", number(*s.loads.last().unwrap())).unwrap();
            let arcs: Vec<_> = data.arcs.iter().filter(|a| &a.output == output).collect();
            if arcs.is_empty() {
                return Err(format!("{}: output {} has no timing arc", at, output));
            }
            for arc in &arcs {
                let what = |t: &str| format!("{}: {} of {} to {}", at, t, arc.related, output);
                let disable = arc.effect == Effect::Disable;
                let mut tables = vec![(&arc.cell_rise, "cell_rise"), (&arc.cell_fall, "cell_fall")];
                if !disable {
                    tables.extend([
                        (&arc.rise_transition, "rise_transition"),
                        (&arc.fall_transition, "fall_transition"),
                        (&arc.rise_energy, "rise_power"),
                        (&arc.fall_energy, "fall_power"),
                    ]);
                }
                for (table, t) in tables {
                    check_table(table, s, &what(t))?;
                }
                let kind = match arc.effect {
                    Effect::Combinational => "combinational",
                    Effect::Enable => "three_state_enable",
                    Effect::Disable => "three_state_disable",
                    Effect::RisingEdge => "rising_edge",
                    Effect::FallingEdge => "falling_edge",
                };
                writeln!(out, "            timing () {{").unwrap();
                writeln!(out, "                related_pin : \"{}\";", arc.related).unwrap();
                // a three-state arc's sense is that of the related pin towards the enable or the floating state
                let sense = match arc.effect {
                    Effect::Combinational => Some(arc.positive),
                    _ => arc.enable_sense,
                };
                let sense = match sense {
                    Some(true) => "positive_unate",
                    Some(false) => "negative_unate",
                    None => "non_unate",
                };
                // a clock edge's arc takes its sense from the edge itself
                if !matches!(arc.effect, Effect::RisingEdge | Effect::FallingEdge) {
                    writeln!(out, "                timing_sense : {};", sense).unwrap();
                }
                writeln!(out, "                timing_type : {};", kind).unwrap();
                write_table(&mut out, "cell_rise", &arc.cell_rise, s);
                write_table(&mut out, "cell_fall", &arc.cell_fall, s);
                if disable {
                    // a floating output has no slew
                    for t in ["rise_transition", "fall_transition"] {
                        writeln!(out, "                {} (\"scalar\") {{", t).unwrap();
                        writeln!(out, "                    values (\"0\");").unwrap();
                        writeln!(out, "                }}").unwrap();
                    }
                } else {
                    write_table(&mut out, "rise_transition", &arc.rise_transition, s);
                    write_table(&mut out, "fall_transition", &arc.fall_transition, s);
                }
                writeln!(out, "            }}").unwrap();
                if disable || matches!(arc.effect, Effect::RisingEdge | Effect::FallingEdge) {
                    continue;
                }
                writeln!(out, "            internal_power () {{").unwrap();
                writeln!(out, "                related_pin : \"{}\";", arc.related).unwrap();
                write_table(&mut out, "rise_power", &arc.rise_energy, s);
                write_table(&mut out, "fall_power", &arc.fall_energy, s);
                writeln!(out, "            }}").unwrap();
            }
            // internal power has no edge of its own: a clock's arcs give one group, the energy of a Q rise or
            // fall averaged over the clock edges that make it
            let edges: Vec<&&ArcTables> = arcs.iter().filter(|a| matches!(a.effect, Effect::RisingEdge | Effect::FallingEdge)).collect();
            if let Some(first) = edges.first() {
                let mean = |pick: fn(&ArcTables) -> &Table| {
                    let mut values = pick(first).values.clone();
                    for arc in &edges[1..] {
                        for (row, other) in values.iter_mut().zip(&pick(arc).values) {
                            for (v, o) in row.iter_mut().zip(other) {
                                *v += o;
                            }
                        }
                    }
                    for row in values.iter_mut() {
                        for v in row.iter_mut() {
                            *v /= edges.len() as f64;
                        }
                    }
                    Table { values }
                };
                writeln!(out, "            internal_power () {{").unwrap();
                writeln!(out, "                related_pin : \"{}\";", first.related).unwrap();
                write_table(&mut out, "rise_power", &mean(|a| &a.rise_energy), s);
                write_table(&mut out, "fall_power", &mean(|a| &a.fall_energy), s);
                writeln!(out, "            }}").unwrap();
            }
            writeln!(out, "        }}").unwrap();
        }
        writeln!(out, "    }}").unwrap();
    }
    writeln!(out, "}}").unwrap();
    Ok(out)
}

/// One table read back from Liberty text: the output pin, the related pin, the table's kind and its values.
#[derive(Clone, Debug, PartialEq)]
pub struct ReadTable {
    pub output: String,
    pub related: String,
    pub kind: String,
    /// the timing group's timing_type, or "combinational" where it states none
    pub timing_type: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

fn numbers(text: &str) -> Result<Vec<f64>, String> {
    text.split(',').map(|w| w.trim().parse::<f64>().map_err(|_| format!("\"{}\" is not a number", w.trim()))).collect()
}

fn quoted(line: &str) -> Vec<&str> {
    line.split('"').skip(1).step_by(2).collect()
}

/// Reads the delay, transition and constraint tables of one cell from Liberty text that this module wrote.
pub fn read_tables(text: &str, cell: &str) -> Result<Vec<ReadTable>, String> {
    let start = text.find(&format!("cell (\"{}\")", cell)).ok_or_else(|| format!("no cell {} in the Liberty", cell))?;
    let mut out = Vec::new();
    let mut output = String::new();
    let mut related = String::new();
    let mut timing_type = String::from("combinational");
    let mut depth = 0i32;
    let mut lines = text[start..].lines();
    while let Some(line) = lines.next() {
        let trimmed = line.trim();
        depth += line.matches('{').count() as i32 - line.matches('}').count() as i32;
        if trimmed.starts_with("pin (") {
            output = quoted(trimmed).first().ok_or("a pin with no name")?.to_string();
        } else if trimmed.starts_with("related_pin") {
            related = quoted(trimmed).first().ok_or("a related_pin with no name")?.to_string();
        } else if trimmed.starts_with("timing ()") {
            timing_type = String::from("combinational");
        } else if let Some(rest) = trimmed.strip_prefix("timing_type") {
            timing_type = rest.trim_start_matches([' ', ':']).trim_end_matches(';').trim().to_string();
            if timing_type.is_empty() || timing_type.contains(' ') {
                return Err(format!("an unreadable timing_type line: {}", trimmed));
            }
        } else if trimmed.contains("(\"scalar\")") {
            // a scalar table, such as a floating output's slew, has no grid to read
            for inner in lines.by_ref() {
                depth += inner.matches('{').count() as i32 - inner.matches('}').count() as i32;
                if inner.trim() == "}" {
                    break;
                }
            }
        } else if ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint"].iter().any(|k| trimmed.starts_with(&format!("{} (", k))) {
            let kind = trimmed.split_whitespace().next().unwrap().to_string();
            let mut index_1 = Vec::new();
            let mut index_2 = Vec::new();
            let mut body = String::new();
            for inner in lines.by_ref() {
                let t = inner.trim();
                depth += inner.matches('{').count() as i32 - inner.matches('}').count() as i32;
                if t == "}" {
                    break;
                }
                if t.starts_with("index_1") {
                    index_1 = numbers(quoted(t).first().ok_or("an empty index_1")?)?;
                } else if t.starts_with("index_2") {
                    index_2 = numbers(quoted(t).first().ok_or("an empty index_2")?)?;
                } else {
                    body.push_str(t);
                }
            }
            let values: Vec<Vec<f64>> = quoted(&body).iter().map(|row| numbers(row)).collect::<Result<_, _>>()?;
            if values.len() != index_1.len() || values.iter().any(|r| r.len() != index_2.len()) {
                return Err(format!("{} of {} to {}: the table does not fit its indices", kind, related, output));
            }
            out.push(ReadTable { output: output.clone(), related: related.clone(), kind, timing_type: timing_type.clone(), index_1, index_2, values });
        }
        if depth <= 0 {
            break;
        }
    }
    if out.is_empty() {
        return Err(format!("cell {} has no timing table", cell));
    }
    Ok(out)
}

/// Bilinear interpolation in a table read back from Liberty.
pub fn interpolate(t: &ReadTable, x: f64, y: f64) -> f64 {
    let locate = |index: &[f64], v: f64| -> (usize, f64) {
        if index.len() < 2 {
            return (0, 0.0);
        }
        let mut k = 0;
        while k + 2 < index.len() && v > index[k + 1] {
            k += 1;
        }
        (k, (v - index[k]) / (index[k + 1] - index[k]))
    };
    let (i, u) = locate(&t.index_1, x);
    let (j, v) = locate(&t.index_2, y);
    let i1 = (i + 1).min(t.index_1.len() - 1);
    let j1 = (j + 1).min(t.index_2.len() - 1);
    t.values[i][j] * (1.0 - u) * (1.0 - v) + t.values[i1][j] * u * (1.0 - v) + t.values[i][j1] * (1.0 - u) * v + t.values[i1][j1] * u * v
}
