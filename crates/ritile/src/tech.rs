// Rule table and row template, as the generator reads them.

use std::collections::HashMap;
use std::fs;
use std::path::Path;

use crate::layout::nm;

#[derive(Debug)]
pub struct TechError(pub String);

impl std::fmt::Display for TechError {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for TechError {}

fn read_toml(path: &Path) -> Result<toml::Value, TechError> {
    let text = fs::read_to_string(path)
        .map_err(|e| TechError(format!("{}: cannot read: {}", path.display(), e)))?;
    text.parse::<toml::Value>()
        .map_err(|e| TechError(format!("{}: {}", path.display(), e)))
}

fn lookup<'a>(value: &'a toml::Value, key: &str, path: &Path) -> Result<&'a toml::Value, TechError> {
    let mut node = value;
    for part in key.split('.') {
        node = node
            .get(part)
            .ok_or_else(|| TechError(format!("{}: missing key {}", path.display(), key)))?;
    }
    Ok(node)
}

fn number(value: &toml::Value, key: &str, path: &Path) -> Result<f64, TechError> {
    match lookup(value, key, path)? {
        toml::Value::Float(f) => Ok(*f),
        toml::Value::Integer(i) => Ok(*i as f64),
        _ => Err(TechError(format!("{}: key {} is not a number", path.display(), key))),
    }
}

fn text(value: &toml::Value, key: &str, path: &Path) -> Result<String, TechError> {
    match lookup(value, key, path)? {
        toml::Value::String(s) => Ok(s.clone()),
        _ => Err(TechError(format!("{}: key {} is not a string", path.display(), key))),
    }
}

/// One rule of the table with the margin already applied where it belongs.
#[derive(Clone, Debug)]
pub struct Rule {
    pub name: String,
    pub kind: String,
    /// Relaxed value in nm (spacing and enclosure carry the margin).
    pub value: i64,
}

#[derive(Debug)]
pub struct Rules {
    pub margin: i64,
    pub grid: i64,
    pub layers: HashMap<String, (i16, i16)>,
    rows: Vec<Rule>,
}

impl Rules {
    pub fn read(path: &Path) -> Result<Rules, TechError> {
        let doc = read_toml(path)?;
        let margin = nm(number(&doc, "margin_um", path)?);
        let grid = nm(number(&doc, "grid_um", path)?);

        let mut layers = HashMap::new();
        let table = lookup(&doc, "layers", path)?
            .as_table()
            .ok_or_else(|| TechError(format!("{}: [layers] is not a table", path.display())))?;
        for (name, pair) in table {
            let pair = pair.as_array().filter(|a| a.len() == 2).ok_or_else(|| {
                TechError(format!("{}: layer {} is not [layer, datatype]", path.display(), name))
            })?;
            let layer = pair[0].as_integer();
            let datatype = pair[1].as_integer();
            match (layer, datatype) {
                (Some(l), Some(d)) => layers.insert(name.clone(), (l as i16, d as i16)),
                _ => return Err(TechError(format!("{}: layer {} is not numeric", path.display(), name))),
            };
        }

        let mut rows = Vec::new();
        let list = lookup(&doc, "rule", path)?
            .as_array()
            .ok_or_else(|| TechError(format!("{}: [[rule]] is not a list", path.display())))?;
        for (index, row) in list.iter().enumerate() {
            let name = text(row, "name", path)
                .map_err(|e| TechError(format!("{} (rule {})", e, index + 1)))?;
            let kind = text(row, "kind", path)
                .map_err(|e| TechError(format!("{} (rule {})", e, name)))?;
            let raw = match kind.as_str() {
                "area" | "hole" => number(row, "value_um2", path)? * 1e6,
                "width" | "size" | "channel" | "spacing" | "enclosure" => nm(number(row, "value_um", path)?) as f64,
                // coverage rows measure no distance; the checker holds them and the generator draws to none
                "inside" | "straddle" | "holds" | "none" | "corner" => 0.0,
                other => {
                    return Err(TechError(format!(
                        "{}: rule {} has unknown kind {}",
                        path.display(),
                        name,
                        other
                    )))
                }
            };
            let relaxed = match kind.as_str() {
                "spacing" | "enclosure" => raw as i64 + margin,
                _ => raw.round() as i64,
            };
            rows.push(Rule { name, kind, value: relaxed });
        }
        Ok(Rules { margin, grid, layers, rows })
    }

    /// The relaxed value of a rule in nm; the generator asks only for rules that it draws to.
    pub fn get(&self, name: &str) -> Result<i64, TechError> {
        self.rows
            .iter()
            .find(|r| r.name == name)
            .map(|r| r.value)
            .ok_or_else(|| TechError(format!("rule table has no rule {}", name)))
    }
}

/// The row template in nm.
#[derive(Clone, Debug)]
pub struct Template {
    pub height: i64,
    pub grid: i64,
    pub site_name: String,
    pub site_width: i64,
    pub li1_pitch: i64,
    pub li1_offset: i64,
    pub rail_width: i64,
    pub li1_rail_width: i64,
    pub mcon_pitch: i64,
    pub mcon_offset: i64,
    pub nwell_y0: i64,
    pub nwell_y1: i64,
    pub nwell_overhang: i64,
    pub implant_split: i64,
    pub implant_overhang: i64,
    pub lvtn_y0: i64,
    pub lvtn_y1: i64,
    pub hvtp_y0: i64,
    pub hvtp_y1: i64,
    pub gate_licon_y0: i64,
    pub npc_y0: i64,
    pub npc_y1: i64,
    pub ndiff_top: i64,
    pub ndiff_bottom_min: i64,
    pub pdiff_bottom: i64,
    pub pdiff_top_max: i64,
    pub column_pitch: i64,
    pub gate_offset: i64,
    pub tap_cell: String,
    pub tap_sites: i64,
    pub met1_count: i64,
    pub met1_first: i64,
    pub met1_pitch: i64,
    pub met1_signal_first: i64,
    pub met1_signal_last: i64,
}

impl Template {
    pub fn read(path: &Path) -> Result<Template, TechError> {
        let doc = read_toml(path)?;
        let n = |key: &str| number(&doc, key, path).map(nm);
        Ok(Template {
            height: n("row.height_um")?,
            grid: n("row.grid_um")?,
            site_name: text(&doc, "site.name", path)?,
            site_width: n("site.width_um")?,
            li1_pitch: n("li1_tracks.pitch_um")?,
            li1_offset: n("li1_tracks.offset_um")?,
            rail_width: n("rails.width_um")?,
            li1_rail_width: n("rails.li1_width_um")?,
            mcon_pitch: n("rails.mcon_pitch_um")?,
            mcon_offset: n("rails.mcon_offset_um")?,
            nwell_y0: n("nwell.y0_um")?,
            nwell_y1: n("nwell.y1_um")?,
            nwell_overhang: n("nwell.side_overhang_um")?,
            implant_split: n("implants.split_y_um")?,
            implant_overhang: n("implants.edge_overhang_um")?,
            lvtn_y0: n("lvtn.y0_um")?,
            lvtn_y1: n("lvtn.y1_um")?,
            hvtp_y0: n("hvtp.y0_um")?,
            hvtp_y1: n("hvtp.y1_um")?,
            gate_licon_y0: n("gate_band.licon_y0_um")?,
            npc_y0: n("gate_band.npc_y0_um")?,
            npc_y1: n("gate_band.npc_y1_um")?,
            ndiff_top: n("diffusion.ndiff_top_um")?,
            ndiff_bottom_min: n("diffusion.ndiff_bottom_min_um")?,
            pdiff_bottom: n("diffusion.pdiff_bottom_um")?,
            pdiff_top_max: n("diffusion.pdiff_top_max_um")?,
            column_pitch: n("columns.pitch_um")?,
            gate_offset: n("columns.gate_offset_um")?,
            tap_cell: text(&doc, "taps.cell", path)?,
            tap_sites: number(&doc, "taps.sites", path)? as i64,
            met1_count: number(&doc, "met1_tracks.count", path)? as i64,
            met1_first: n("met1_tracks.first_um")?,
            met1_pitch: n("met1_tracks.pitch_um")?,
            met1_signal_first: number(&doc, "met1_tracks.signal_first", path)? as i64,
            met1_signal_last: number(&doc, "met1_tracks.signal_last", path)? as i64,
        })
    }

    /// x of li1 track k.
    pub fn track_x(&self, k: i64) -> i64 {
        self.li1_offset + self.li1_pitch * k
    }

    /// x of diffusion-contact column c.
    pub fn column_x(&self, c: i64) -> i64 {
        self.column_pitch * c
    }
}
