// The row template, in nanometres.

use std::path::{Path, PathBuf};

use crate::rules::toml_error;
use crate::{nm, InputError};

#[derive(Clone, Debug)]
pub struct Template {
    pub path: PathBuf,
    pub height: i64,
    pub grid: i64,
    pub site_width: i64,
    pub li1_pitch: i64,
    pub li1_offset: i64,
    pub rail_width: i64,
    pub vgnd_y: i64,
    pub vpwr_y: i64,
    pub li1_rail_width: i64,
    pub nwell_y0: i64,
    pub nwell_y1: i64,
    pub nwell_overhang: i64,
    pub implant_split: i64,
    /// how far nsdm and psdm reach past the bottom and top row edges
    pub implant_overhang: i64,
    /// y of every met1 signal track, from the lowest
    pub met1_signal_tracks: Vec<i64>,
    pub gate_pitch: i64,
    pub gate_offset: i64,
    /// lowest and highest y of n and of p diffusion
    pub ndiff_band: (i64, i64),
    pub pdiff_band: (i64, i64),
    pub lvtn_band: (i64, i64),
    pub hvtp_band: (i64, i64),
    pub fill_cell: String,
    pub tap_cell: String,
    /// the farthest that diffusion may lie from a tap's centre along its row
    pub tap_reach: i64,
    /// the most that two taps of a row may stand apart, centre to centre
    pub tap_pitch: i64,
}

/// Keys of one parsed template, looked up by dotted name.
struct Keys<'a> {
    path: &'a Path,
    root: toml::Table,
}

impl Keys<'_> {
    fn value(&self, key: &str) -> Result<&toml::Value, InputError> {
        let (table, name) = key.split_once('.').unwrap_or(("", key));
        let section = self
            .root
            .get(table)
            .and_then(toml::Value::as_table)
            .ok_or_else(|| {
                InputError::new(self.path, format!("missing key {key} (no table [{table}])"))
            })?;
        section
            .get(name)
            .ok_or_else(|| InputError::new(self.path, format!("missing key {key}")))
    }

    /// A length in um, as whole nanometres.
    fn length(&self, key: &str) -> Result<i64, InputError> {
        let value = self.value(key)?;
        let um = value
            .as_float()
            .or_else(|| value.as_integer().map(|v| v as f64))
            .ok_or_else(|| InputError::new(self.path, format!("key {key} is not a number")))?;
        if !um.is_finite() || (um * 1000.0 - nm(um) as f64).abs() > 1e-6 {
            return Err(InputError::new(
                self.path,
                format!("key {key} = {um} is not a whole number of nanometres"),
            ));
        }
        Ok(nm(um))
    }

    fn positive(&self, key: &str) -> Result<i64, InputError> {
        let value = self.length(key)?;
        if value <= 0 {
            return Err(InputError::new(
                self.path,
                format!("key {key} must be positive"),
            ));
        }
        Ok(value)
    }

    fn not_negative(&self, key: &str) -> Result<i64, InputError> {
        let value = self.length(key)?;
        if value < 0 {
            return Err(InputError::new(
                self.path,
                format!("key {key} must not be negative"),
            ));
        }
        Ok(value)
    }

    /// A whole number.
    fn integer(&self, key: &str) -> Result<i64, InputError> {
        self.value(key)?
            .as_integer()
            .ok_or_else(|| InputError::new(self.path, format!("key {key} is not a whole number")))
    }

    fn text(&self, key: &str) -> Result<String, InputError> {
        let value = self.value(key)?;
        value
            .as_str()
            .map(str::to_string)
            .ok_or_else(|| InputError::new(self.path, format!("key {key} is not a string")))
    }
}

impl Template {
    pub fn load(path: &Path) -> Result<Template, InputError> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| InputError::new(path, format!("cannot read the row template: {e}")))?;
        Template::parse(path, &text)
    }

    pub fn parse(path: &Path, text: &str) -> Result<Template, InputError> {
        let root: toml::Table = toml::from_str(text).map_err(|e| toml_error(path, text, &e))?;
        let keys = Keys { path, root };
        let fail = |message: String| InputError::new(path, message);

        // met1 signal tracks
        let count = keys.integer("met1_tracks.count")?;
        let first = keys.length("met1_tracks.first_um")?;
        let pitch = keys.positive("met1_tracks.pitch_um")?;
        let lowest = keys.integer("met1_tracks.signal_first")?;
        let highest = keys.integer("met1_tracks.signal_last")?;
        if !(0 <= lowest && lowest <= highest && highest < count) {
            return Err(fail(format!(
                "met1_tracks.signal_first = {lowest} and signal_last = {highest} must lie in order within the {count} tracks of met1_tracks.count"
            )));
        }
        let met1_signal_tracks = (lowest..=highest).map(|k| first + pitch * k).collect();

        // diffusion bands
        let band = |low: &str, high: &str| -> Result<(i64, i64), InputError> {
            let (y0, y1) = (keys.length(low)?, keys.length(high)?);
            if y0 >= y1 {
                return Err(fail(format!("key {low} must lie below key {high}")));
            }
            Ok((y0, y1))
        };
        let ndiff_band = band("diffusion.ndiff_bottom_min_um", "diffusion.ndiff_top_um")?;
        let pdiff_band = band("diffusion.pdiff_bottom_um", "diffusion.pdiff_top_max_um")?;

        Ok(Template {
            path: path.to_path_buf(),
            height: keys.positive("row.height_um")?,
            grid: keys.positive("row.grid_um")?,
            site_width: keys.positive("site.width_um")?,
            li1_pitch: keys.positive("li1_tracks.pitch_um")?,
            li1_offset: keys.length("li1_tracks.offset_um")?,
            rail_width: keys.positive("rails.width_um")?,
            vgnd_y: keys.length("rails.vgnd_y_um")?,
            vpwr_y: keys.length("rails.vpwr_y_um")?,
            li1_rail_width: keys.positive("rails.li1_width_um")?,
            nwell_y0: keys.length("nwell.y0_um")?,
            nwell_y1: keys.length("nwell.y1_um")?,
            nwell_overhang: keys.length("nwell.side_overhang_um")?,
            implant_split: keys.length("implants.split_y_um")?,
            implant_overhang: keys.not_negative("implants.edge_overhang_um")?,
            met1_signal_tracks,
            gate_pitch: keys.positive("columns.pitch_um")?,
            gate_offset: keys.length("columns.gate_offset_um")?,
            ndiff_band,
            pdiff_band,
            lvtn_band: (keys.length("lvtn.y0_um")?, keys.length("lvtn.y1_um")?),
            hvtp_band: (keys.length("hvtp.y0_um")?, keys.length("hvtp.y1_um")?),
            fill_cell: keys.text("fill.cell")?,
            tap_cell: keys.text("taps.cell")?,
            tap_reach: keys.length("taps.reach_um")?,
            tap_pitch: keys.integer("taps.max_pitch_sites")? * keys.length("site.width_um")?,
        })
    }
}
