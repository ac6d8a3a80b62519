use crate::common;

#[test]
fn missing_ngspice_fails() {
    common::assert_fails_without_ngspice("c2_loop.sh", None);
}

#[test]
fn missing_deck_fails() {
    let output = common::run_script("c2_loop.sh", Some("tests/cases/loop/absent.sp"));
    let text = common::transcript(&output);
    assert!(!output.status.success(), "a missing deck must fail:\n{text}");
    assert!(text.contains("absent.sp is missing"), "{text}");
    assert!(!text.contains("oscillates"), "{text}");
}
