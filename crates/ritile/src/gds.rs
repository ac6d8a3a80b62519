// GDS view of one cell, in 1 nm database units, and a reader for reading it back.

use std::collections::HashMap;
use std::fmt;
use std::path::{Path, PathBuf};

use gds21::{GdsBoundary, GdsDateTime, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use crate::layout::{CellLayout, Rect};

/// Library name written into every cell's GDS.
pub const LIBRARY: &str = "ritile";

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct GdsViewError {
    pub file: PathBuf,
    pub message: String,
}

impl fmt::Display for GdsViewError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}: {}", self.file.display(), self.message)
    }
}

impl std::error::Error for GdsViewError {}

/// Writes `cell` as one structure; `layers` maps each layer name to its GDS layer and datatype.
pub fn write_gds(cell: &CellLayout, layers: &HashMap<String, (i16, i16)>, path: &Path) -> Result<(), GdsViewError> {
    let fail = |message: String| GdsViewError { file: path.to_path_buf(), message };
    let layer = |name: &str| {
        layers.get(name).copied().ok_or_else(|| fail(format!("{}: layer {name} is not in the layer map", cell.name)))
    };

    let mut structure = GdsStruct::new(cell.name.as_str());
    for shape in &cell.shapes {
        let (number, datatype) = layer(&shape.layer)?;
        let r = shape.rect;
        if r.width() <= 0 || r.height() <= 0 {
            return Err(fail(format!("{}: empty rectangle on {}: {:?}", cell.name, shape.layer, r)));
        }
        let corners = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)];
        let xy = corners.iter().map(|&(x, y)| point(x, y)).collect::<Option<Vec<GdsPoint>>>().ok_or_else(|| {
            fail(format!("{}: rectangle on {} is outside the GDS range: {:?}", cell.name, shape.layer, r))
        })?;
        structure.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: number,
            datatype,
            xy,
            ..Default::default()
        }));
    }
    for label in &cell.labels {
        let (number, texttype) = layer(&label.layer)?;
        let xy = point(label.x, label.y)
            .ok_or_else(|| fail(format!("{}: label {} is outside the GDS range", cell.name, label.text)))?;
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: number,
            texttype,
            xy,
            ..Default::default()
        }));
    }

    // A fixed date keeps the file the same from run to run.
    let mut library = GdsLibrary::new(LIBRARY);
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(structure);
    library.set_all_dates(GdsDateTime { year: 100, month: 1, day: 1, hour: 0, minute: 0, second: 0 });

    if let Some(parent) = path.parent().filter(|p| !p.as_os_str().is_empty()) {
        std::fs::create_dir_all(parent).map_err(|e| fail(format!("cannot create the folder: {e}")))?;
    }
    library.save(path).map_err(|e| fail(format!("cannot write the GDS: {e}")))
}

fn point(x: i64, y: i64) -> Option<GdsPoint> {
    Some(GdsPoint::new(i32::try_from(x).ok()?, i32::try_from(y).ok()?))
}

/// One cell read back from GDS, with rectangles and texts as (layer, datatype) pairs.
#[derive(Clone, Debug, PartialEq)]
pub struct GdsCell {
    pub library: String,
    pub name: String,
    /// (user unit in database units, database unit in metres)
    pub units: (f64, f64),
    pub rects: Vec<((i16, i16), Rect)>,
    pub texts: Vec<((i16, i16), String, i64, i64)>,
}

/// Reads a GDS file that holds exactly one structure of rectangles and texts.
pub fn read_gds(path: &Path) -> Result<GdsCell, GdsViewError> {
    let fail = |message: String| GdsViewError { file: path.to_path_buf(), message };
    if !path.is_file() {
        return Err(fail("no such file".into()));
    }
    let library = GdsLibrary::open(path).map_err(|e| fail(format!("cannot read the GDS: {e}")))?;
    let [structure] = library.structs.as_slice() else {
        return Err(fail(format!("holds {} structures, not one", library.structs.len())));
    };

    let mut cell = GdsCell {
        library: library.name.clone(),
        name: structure.name.clone(),
        units: (library.units.0, library.units.1),
        rects: Vec::new(),
        texts: Vec::new(),
    };
    for element in &structure.elems {
        match element {
            GdsElement::GdsBoundary(boundary) => {
                let rect = rectangle(&boundary.xy).ok_or_else(|| {
                    fail(format!(
                        "{}: a boundary on {}/{} is not a rectangle",
                        cell.name, boundary.layer, boundary.datatype
                    ))
                })?;
                cell.rects.push(((boundary.layer, boundary.datatype), rect));
            }
            GdsElement::GdsTextElem(text) => {
                cell.texts.push(((text.layer, text.texttype), text.string.clone(), text.xy.x as i64, text.xy.y as i64));
            }
            other => return Err(fail(format!("{}: unexpected element {:?}", cell.name, other))),
        }
    }
    Ok(cell)
}

/// The rectangle of a closed five-point boundary whose edges are all horizontal or vertical.
fn rectangle(points: &[GdsPoint]) -> Option<Rect> {
    if points.len() != 5 || points[0] != points[4] {
        return None;
    }
    let xs: Vec<i64> = points.iter().map(|p| p.x as i64).collect();
    let ys: Vec<i64> = points.iter().map(|p| p.y as i64).collect();
    let rect = Rect::new(*xs.iter().min()?, *ys.iter().min()?, *xs.iter().max()?, *ys.iter().max()?);
    let on_corner = points[..4]
        .iter()
        .all(|p| (p.x as i64 == rect.x0 || p.x as i64 == rect.x1) && (p.y as i64 == rect.y0 || p.y as i64 == rect.y1));
    let axis_aligned = points.windows(2).all(|w| w[0].x == w[1].x || w[0].y == w[1].y);
    (on_corner && axis_aligned && rect.width() > 0 && rect.height() > 0).then_some(rect)
}
