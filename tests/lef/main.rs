use std::path::Path;
use std::process::Command;

fn macro_lines(text: &str) -> Vec<&str> {
    text.lines().map(str::trim).filter(|line| line.starts_with("MACRO ")).collect()
}

fn semicolon_free(path: &Path) {
    let text = std::fs::read_to_string(path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let lines = macro_lines(&text);
    assert!(!lines.is_empty(), "{} has no MACRO line", path.display());
    for line in lines {
        assert!(!line.ends_with(';'), "{}: '{line}' ends in a semicolon", path.display());
    }
}

#[test]
fn written_lef_has_no_semicolon_after_the_macro_name() {
    let out = std::env::temp_dir().join(format!("nqgen-lef-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&out);
    let status = Command::new(env!("CARGO_BIN_EXE_nqgen")).args(["build", "--out", out.to_str().unwrap()]).status().unwrap();
    assert!(status.success());
    let built = out.join("lef/nq_quad.lef");
    let text = std::fs::read_to_string(&built).unwrap();
    assert_eq!(macro_lines(&text), ["MACRO nq_quad"]);
    semicolon_free(&built);
    std::fs::remove_dir_all(&out).unwrap();
}

#[test]
fn committed_lefs_have_no_semicolon_after_the_macro_name() {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("lef");
    let mut count = 0;
    for entry in std::fs::read_dir(&folder).unwrap() {
        let path = entry.unwrap().path();
        if path.extension().is_some_and(|e| e == "lef") {
            semicolon_free(&path);
            count += 1;
        }
    }
    assert!(count > 0, "no LEF in {}", folder.display());
}

#[test]
fn bad_case_is_caught() {
    let case = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/lef/nq_quad_macro_semicolon.lef");
    let text = std::fs::read_to_string(&case).unwrap();
    assert_eq!(macro_lines(&text), ["MACRO nq_quad ;"]);
    assert!(std::panic::catch_unwind(|| semicolon_free(&case)).is_err());
}
