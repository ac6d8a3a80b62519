use std::path::PathBuf;

use ritile::cdl::{parse_cdl, read_cdl, Kind, Netlist};

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/cdl").join(name)
}

fn read(name: &str) -> Netlist {
    read_cdl(&case(name)).unwrap_or_else(|e| panic!("{e}"))
}

/// Reads a case that must fail and checks that the message names the file, the line and the fault.
fn fails(name: &str, line: usize, words: &str) {
    let error = read_cdl(&case(name)).expect_err(&format!("{name} must not parse"));
    let text = error.to_string();
    assert_eq!(error.line, Some(line), "{text}");
    assert!(text.contains(name), "the message must name the file: {text}");
    assert!(text.contains(&format!(":{line}:")), "the message must name line {line}: {text}");
    assert!(text.contains(words), "the message must say '{words}': {text}");
}

#[test]
fn inverter() {
    let cell = read("inv.cdl");
    assert_eq!(cell.name, "INV_1");
    assert_eq!(cell.ports, ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]);
    assert_eq!(cell.devices.len(), 2);

    let nfet = &cell.devices[0];
    assert_eq!((nfet.name.as_str(), nfet.kind), ("MN", Kind::N));
    assert_eq!([&nfet.drain, &nfet.gate, &nfet.source, &nfet.body], ["Y", "A", "VGND", "VNB"]);
    assert_eq!(nfet.model, "sky130_fd_pr__nfet_01v8_lvt");
    assert_eq!((nfet.w_um, nfet.l_um), (0.42, 0.15));

    let pfet = &cell.devices[1];
    assert_eq!((pfet.name.as_str(), pfet.kind), ("MP", Kind::P));
    assert_eq!(pfet.model, "sky130_fd_pr__pfet_01v8");
    assert_eq!((pfet.w_um, pfet.l_um), (1.2, 0.15));
}

#[test]
fn continuations_instances_and_comments() {
    let cell = read("continued.cdl");
    assert_eq!(cell.name, "C2_1");
    assert_eq!(cell.ports.len(), 7);
    let names: Vec<&str> = cell.devices.iter().map(|d| d.name.as_str()).collect();
    assert_eq!(names, ["XN1", "XN2", "mp1", "mp2"]);

    let lower = &cell.devices[1];
    assert_eq!((lower.drain.as_str(), lower.source.as_str()), ("n1", "VGND"));
    assert_eq!(lower.model, "sky130_fd_pr__nfet_01v8_lvt");
    assert_eq!((lower.w_um, lower.l_um), (0.42, 0.15));
    assert_eq!(cell.devices[3].model, "sky130_fd_pr__pfet_01v8_hvt");
    assert_eq!(cell.devices[3].kind, Kind::P);
}

#[test]
fn cell_without_devices() {
    let cell = read("tap.cdl");
    assert_eq!(cell.name, "TAP");
    assert_eq!(cell.ports, ["VGND", "VNB", "VPB", "VPWR"]);
    assert!(cell.devices.is_empty());
}

#[test]
fn missing_ends() {
    fails("missing_ends.cdl", 2, "has no .ENDS");
}

#[test]
fn unknown_device() {
    fails("unknown_device.cdl", 3, "unknown device model nokit_nfet");
}

#[test]
fn device_without_width() {
    fails("no_w.cdl", 5, "MP has no W");
}

#[test]
fn device_without_length() {
    fails("no_l.cdl", 3, "MN has no L");
}

#[test]
fn bad_number() {
    fails("bad_number.cdl", 3, "bad number in W=0.4.2");
}

#[test]
fn wrong_net_count() {
    fails("net_count.cdl", 4, "MP has 3 nets");
}

#[test]
fn second_subckt() {
    fails("second_subckt.cdl", 6, "a second .SUBCKT");
}

#[test]
fn multiplier_above_one() {
    fails("multiplier.cdl", 3, "M=2 is not supported");
}

#[test]
fn missing_file() {
    let error = read_cdl(&case("absent.cdl")).expect_err("an absent file must fail");
    assert!(error.to_string().contains("absent.cdl"), "{error}");
}

#[test]
fn garbled_statements() {
    let file = PathBuf::from("garbled.cdl");
    let cases = [
        ("MN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=1 L=1\n", 1, "before any .SUBCKT"),
        (".SUBCKT C A\n+\n.ENDS\n.SUBCKT\n", 4, "a second .SUBCKT"),
        ("+ W=1\n", 1, "continuation"),
        (".SUBCKT C A\nR1 A B 1k\n.ENDS\n", 2, "unsupported element R1"),
        (".SUBCKT C A\n.PARAM X=1\n.ENDS\n", 2, "unsupported card"),
        (".SUBCKT C A\n.ENDS\nMN A A A A sky130_fd_pr__nfet_01v8 W=1 L=1\n", 3, "after .ENDS"),
        (".SUBCKT C A\n.ENDS D\n", 2, "does not close"),
        (".SUBCKT C A A\n.ENDS\n", 1, "port A twice"),
        (".SUBCKT C A\nMN A A A A sky130_fd_pr__nfet_01v8 W=-1 L=1\n.ENDS\n", 2, "bad number"),
        (".SUBCKT C A\nMN A A A A sky130_fd_pr__nfet_01v8 W=1u L=1\n.ENDS\n", 2, "bad number"),
        (".SUBCKT C A\nMN A A A A sky130_fd_pr__nfet_01v8 W=1 L=1 AD=2\n.ENDS\n", 2, "unknown parameter"),
        (".SUBCKT C A\nMN A A A A sky130_fd_pr__nfet_01v8 W=1 W=2 L=1\n.ENDS\n", 2, "twice"),
        (".SUBCKT C A\nMN A A A A sky130_fd_pr__nfet_01v8 W=1 NF=2 L=1\n.ENDS\n", 2, "NF=2"),
        (".SUBCKT C A\nMN A A A A A sky130_fd_pr__nfet_01v8 W=1 L=1\n.ENDS\n", 2, "has 5 nets"),
        (".SUBCKT C A\nMN A A A A W=1 sky130_fd_pr__nfet_01v8 L=1\n.ENDS\n", 2, "after the parameters"),
        (".SUBCKT C A\nM1 A A A A sky130_fd_pr__nfet_01v8 W=1 L=1\nm1 A A A A sky130_fd_pr__nfet_01v8 W=1 L=1\n.ENDS\n", 3, "named twice"),
    ];
    for (text, line, words) in cases {
        let error = parse_cdl(text, &file).expect_err(&format!("must fail: {text}"));
        let message = error.to_string();
        assert_eq!(error.line, Some(line), "{message} for {text:?}");
        assert!(message.starts_with(&format!("garbled.cdl:{line}: ")), "{message}");
        assert!(message.contains(words), "'{words}' missing in '{message}'");
    }

    let empty = parse_cdl("* nothing\n", &file).expect_err("a file with no cell must fail");
    assert_eq!(empty.to_string(), "garbled.cdl: no .SUBCKT in the file");
}

#[test]
fn multiplier_of_one_and_spaced_parameters() {
    let text = ".SUBCKT C A\nMN A A A A sky130_fd_pr__nfet_01v8 W = 0.5 L =0.15 M=1 NF=1.0\n.ENDS\n";
    let cell = parse_cdl(text, &PathBuf::from("spaced.cdl")).unwrap();
    assert_eq!((cell.devices[0].w_um, cell.devices[0].l_um), (0.5, 0.15));
}

#[test]
fn pin_directions_come_from_pininfo() {
    let cell = read("pininfo.cdl");
    assert_eq!(cell.directions[0], ("A".to_string(), 'I'));
    assert_eq!(cell.directions[1], ("X".to_string(), 'O'));
    assert_eq!(cell.directions.len(), 6);
    assert_eq!(ritile::generate::inputs(&cell), ["A"]);
    // without the line, an input is a port that reaches gates and no diffusion
    let plain = read("inv.cdl");
    assert!(plain.directions.is_empty());
    assert_eq!(ritile::generate::inputs(&plain), ["A"]);
}

#[test]
fn a_pininfo_direction_outside_i_o_b_fails() {
    fails("pininfo_direction.cdl", 3, "X:Q is not PORT:I, PORT:O or PORT:B");
}

#[test]
fn a_pininfo_name_that_is_no_port_fails() {
    fails("pininfo_stranger.cdl", 3, "names Z, which is no port of BUF_T");
}
