use std::collections::BTreeMap;
use std::path::Path;

use ritile::layout::{CellLayout, Rect};
use ritile::model::{build_units, Placement, Problem, Transistor};
use ritile::shapes::draw_logic;
use ritile::tech::{Rules, Template};

fn tech() -> (Rules, Template) {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    (
        Rules::read(&root.join("tech/sky130A_rules.toml")).unwrap(),
        Template::read(&root.join("tech/template.toml")).unwrap(),
    )
}

fn inverter(p_model: &str) -> CellLayout {
    let devices = vec![
        Transistor {
            name: "MN".into(),
            drain: "Y".into(),
            gate: "A".into(),
            source: "VGND".into(),
            is_p: false,
            model: "sky130_fd_pr__nfet_01v8_lvt".into(),
            w: 420,
            l: 150,
        },
        Transistor {
            name: "MP".into(),
            drain: "Y".into(),
            gate: "A".into(),
            source: "VPWR".into(),
            is_p: true,
            model: p_model.into(),
            w: 1000,
            l: 150,
        },
    ];
    let ports: Vec<String> = "A Y VGND VNB VPB VPWR".split(' ').map(String::from).collect();
    let problem = Problem {
        cell: "INV_T".into(),
        units: build_units(&devices, &ports).unwrap(),
        ground: "VGND".into(),
        power: "VPWR".into(),
        ports,
        sites: 3,
    };
    // unflipped: source at column 1, drain at column 2, trunk on track 2
    let placement = Placement {
        units: vec![(1, false)],
        pads: BTreeMap::from([("A".to_string(), 1)]),
        trunks: BTreeMap::from([("Y".to_string(), 2)]),
    };
    let (rules, tpl) = tech();
    draw_logic(&problem, &placement, &devices, &rules, &tpl).unwrap()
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
    let cell = inverter("sky130_fd_pr__pfet_01v8_hvt");
    let p = rects(&cell, "diff").into_iter().find(|r| r.y0 > 1500).unwrap();
    // hvtp starts at 1.86 um and must enclose the gate by 0.18 + 0.02 um
    assert_eq!(p.y0, 2060);
    assert_eq!(rects(&cell, "hvtp"), vec![Rect::new(0, 1860, 1440, 3330)]);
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
