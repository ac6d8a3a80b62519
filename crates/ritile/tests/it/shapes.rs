use std::path::Path;

use ritile::layout::{CellLayout, Rect};
use ritile::model::Transistor;
use ritile::plan::plan_cell;
use ritile::route;
use ritile::shapes::draw_logic;
use ritile::tech::{Rules, Template, TechError};

fn tech() -> (Rules, Template) {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    (
        Rules::read(&root.join("tech/sky130A_rules.toml")).unwrap(),
        Template::read(&root.join("tech/template.toml")).unwrap(),
    )
}

fn inverter(p_model: &str) -> CellLayout {
    sized("sky130_fd_pr__nfet_01v8_lvt", 420, p_model, 1000).unwrap()
}

/// An inverter of the given devices, drawn at a fixed placement.
fn sized(n_model: &str, n_w: i64, p_model: &str, p_w: i64) -> Result<CellLayout, TechError> {
    sized_long(n_model, n_w, p_model, p_w, 150)
}

/// As `sized`, with both gates of length l.
fn sized_long(n_model: &str, n_w: i64, p_model: &str, p_w: i64, l: i64) -> Result<CellLayout, TechError> {
    let devices = vec![
        Transistor {
            name: "MN".into(),
            drain: "Y".into(),
            gate: "A".into(),
            source: "VGND".into(),
            is_p: false,
            model: n_model.into(),
            w: n_w,
            l,
        },
        Transistor {
            name: "MP".into(),
            drain: "Y".into(),
            gate: "A".into(),
            source: "VPWR".into(),
            is_p: true,
            model: p_model.into(),
            w: p_w,
            l,
        },
    ];
    let ports: Vec<String> = "A Y VGND VNB VPB VPWR".split(' ').map(String::from).collect();
    let (rules, tpl) = tech();
    let plan = plan_cell("INV_T", &devices, &ports, "VGND", "VPWR").map_err(|e| TechError(e.0))?;
    let routing = route::build(&plan, &devices, &ports, "VGND", "VPWR", &rules, &tpl).map_err(|e| TechError(e.0))?;
    // the constructive answer leaves the unit unflipped: source at column 1, drain at column 2
    let values = route::construct(&routing, 10_000).values.expect("an inverter routes");
    let answer = routing.answer(&values);
    draw_logic(&routing, &answer, &devices, &["A".to_string()], &rules, &tpl)
}

fn rects(cell: &CellLayout, layer: &str) -> Vec<Rect> {
    cell.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
}

#[test]
fn inverter_diffusions_sit_on_their_bands() {
    let cell = inverter("sky130_fd_pr__pfet_01v8");
    let diff = rects(&cell, "diff");
    assert_eq!(diff.len(), 2);
    assert!(diff.contains(&Rect::new(315, 710, 1125, 1130)), "{:?}", diff);
    assert!(diff.contains(&Rect::new(315, 1860, 1125, 2860)), "{:?}", diff);
}

#[test]
fn hvt_pfet_starts_where_hvtp_encloses_its_gate() {
    let cell = sized("sky130_fd_pr__nfet_01v8_lvt", 420, "sky130_fd_pr__pfet_01v8_hvt", 870).unwrap();
    let p = rects(&cell, "diff").into_iter().find(|r| r.y0 > 1500).unwrap();
    // hvtp spans 1.86 to 3.13 um and must enclose the gate by 0.18 + 0.02 um
    assert_eq!((p.y0, p.y1), (2060, 2930));
    assert_eq!(rects(&cell, "hvtp"), vec![Rect::new(0, 1860, 1440, 3130)]);

    let error = sized("sky130_fd_pr__nfet_01v8_lvt", 420, "sky130_fd_pr__pfet_01v8_hvt", 875).unwrap_err();
    assert!(error.0.contains("875 nm wide, more than the 870 nm that its band holds"), "{error}");
    sized("sky130_fd_pr__nfet_01v8_lvt", 420, "sky130_fd_pr__pfet_01v8", 1205).expect("a standard pfet fills the band");
}

#[test]
fn lvt_nfet_ends_where_lvtn_encloses_its_gate() {
    let cell = sized("sky130_fd_pr__nfet_01v8_lvt", 730, "sky130_fd_pr__pfet_01v8", 1000).unwrap();
    let n = rects(&cell, "diff").into_iter().find(|r| r.y1 < 1500).unwrap();
    // lvtn spans 0.20 to 1.46 um, so the widest lvt nfet starts at 0.40 um
    assert_eq!((n.y0, n.y1), (400, 1130));
    assert_eq!(rects(&cell, "lvtn"), vec![Rect::new(0, 200, 1440, 1460)]);

    let error = sized("sky130_fd_pr__nfet_01v8_lvt", 735, "sky130_fd_pr__pfet_01v8", 1000).unwrap_err();
    assert!(error.0.contains("735 nm wide, more than the 730 nm that its band holds"), "{error}");
    sized("sky130_fd_pr__nfet_01v8", 865, "sky130_fd_pr__pfet_01v8", 1000).expect("a standard nfet reaches further down");
}

#[test]
fn devices_the_row_cannot_hold_are_refused() {
    let error = sized("sky130_fd_pr__nfet_01v8_lvt", 415, "sky130_fd_pr__pfet_01v8", 1000).unwrap_err();
    assert!(error.0.contains("MN is 415 nm wide, under the 420 nm of difftap.2"), "{error}");
    sized("sky130_fd_pr__nfet_01v8_lvt", 420, "sky130_fd_pr__pfet_01v8", 420).expect("0.42 um is the least width");

    let error = sized("sky130_fd_pr__nfet_01v8_lvt", 420, "sky130_fd_pr__pfet_01v8_lvt", 1000).unwrap_err();
    assert!(error.0.contains("MP is sky130_fd_pr__pfet_01v8_lvt"), "{error}");
    let error = sized("sky130_fd_pr__nfet_01v8_hvt", 420, "sky130_fd_pr__pfet_01v8", 1000).unwrap_err();
    assert!(error.0.contains("MN is sky130_fd_pr__nfet_01v8_hvt"), "{error}");
}

#[test]
fn gate_length_is_held_to_what_the_column_pitch_takes() {
    // 0.48 um pitch less a 0.17 um licon and twice the relaxed 0.075 um of licon.11 leaves 0.16 um
    sized_long("sky130_fd_pr__nfet_01v8_lvt", 420, "sky130_fd_pr__pfet_01v8", 1000, 160).expect("0.16 um fits");
    let error = sized_long("sky130_fd_pr__nfet_01v8_lvt", 420, "sky130_fd_pr__pfet_01v8", 1000, 165).unwrap_err();
    assert!(error.0.contains("MN has L = 165 nm, and the column pitch takes 150 to 160 nm"), "{error}");
    let error = sized_long("sky130_fd_pr__nfet_01v8_lvt", 420, "sky130_fd_pr__pfet_01v8", 1000, 145).unwrap_err();
    assert!(error.0.contains("L = 145 nm"), "{error}");
}

#[test]
fn rail_mcons_keep_their_size_inside_the_taller_li1_rails() {
    let cell = inverter("sky130_fd_pr__pfet_01v8");
    let mcons = rects(&cell, "mcon");
    assert_eq!(mcons.len(), 6);
    for cut in &mcons {
        assert_eq!((cut.width(), cut.height()), (170, 170), "{:?}", cut);
    }
    let rails: Vec<Rect> = rects(&cell, "li1").into_iter().filter(|r| r.width() == 1440).collect();
    assert_eq!(rails, vec![Rect::new(0, -105, 1440, 105), Rect::new(0, 3225, 1440, 3435)]);
}

#[test]
fn pins_lie_on_li1_track_centres() {
    let cell = inverter("sky130_fd_pr__pfet_01v8");
    for pin in rects(&cell, "li1_pin") {
        let centre = (pin.x0 + pin.x1) / 2;
        assert_eq!((centre - 240) % 480, 0, "pin {:?} is off a track", pin);
    }
}

#[test]
fn contacts_double_where_the_diffusion_is_wide_enough() {
    let cell = inverter("sky130_fd_pr__pfet_01v8");
    let cuts = rects(&cell, "licon1");
    let in_band = |low: i64, high: i64| cuts.iter().filter(|c| c.y0 >= low && c.y1 <= high).count();
    // 0.42 um of n diffusion takes one licon a node, 1.00 um of p diffusion takes two
    assert_eq!(in_band(700, 1140), 2);
    assert_eq!(in_band(1850, 2870), 4);
    // the input pad's licon sits in the gate band
    assert_eq!(in_band(1360, 1530), 1);
}

#[test]
fn one_band_takes_one_threshold_type() {
    // hvtp spans the whole cell, so a standard pfet beside an hvt one would turn hvt as well
    let (rules, tpl) = tech();
    let device = |name: &str, d: &str, g: &str, s: &str, is_p: bool, model: &str| Transistor {
        name: name.into(),
        drain: d.into(),
        gate: g.into(),
        source: s.into(),
        is_p,
        model: model.into(),
        w: 420,
        l: 150,
    };
    let devices = vec![
        device("MN1", "n", "A", "VGND", false, "sky130_fd_pr__nfet_01v8"),
        device("MP1", "n", "A", "VPWR", true, "sky130_fd_pr__pfet_01v8_hvt"),
        device("MN2", "X", "n", "VGND", false, "sky130_fd_pr__nfet_01v8"),
        device("MP2", "X", "n", "VPWR", true, "sky130_fd_pr__pfet_01v8"),
    ];
    let error = ritile::shapes::check_devices("MIXED", &devices, &rules, &tpl).unwrap_err();
    assert!(error.0.contains("the p band mixes sky130_fd_pr__pfet_01v8 and sky130_fd_pr__pfet_01v8_hvt"), "{error}");
}
