// the pass case makes trybuild run cargo build, which evaluates the size assertions
#[test]
fn illegal_devices_do_not_compile() {
    let cases = trybuild::TestCases::new();
    cases.pass("tests/compile_pass/*.rs");
    cases.compile_fail("tests/compile_fail/*.rs");
}
