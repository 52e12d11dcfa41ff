use std::process::Command;

fn nqgen(args: &[&str]) -> (bool, String) {
    let out = Command::new(env!("CARGO_BIN_EXE_nqgen")).args(args).output().unwrap();
    (out.status.success(), String::from_utf8_lossy(&out.stderr).into_owned())
}

fn scratch(name: &str) -> std::path::PathBuf {
    let dir = std::env::temp_dir().join(format!("nqgen-cli-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    dir
}

#[test]
fn unknown_cell_writes_nothing() {
    let out = scratch("unknown");
    let (ok, err) = nqgen(&["build", "--out", out.to_str().unwrap(), "nq_quad", "nq_nokit"]);
    assert!(!ok);
    assert!(err.contains("unknown cell 'nq_nokit'"), "{err}");
    assert!(!out.exists(), "a refused build wrote {}", out.display());
}

#[test]
fn build_then_check_passes() {
    let out = scratch("good");
    let (ok, err) = nqgen(&["build", "--out", out.to_str().unwrap()]);
    assert!(ok, "{err}");
    let gds = out.join("gds");
    let (ok, err) = nqgen(&["merge", "--gds", gds.to_str().unwrap()]);
    assert!(ok, "{err}");
    let (ok, err) = nqgen(&["check", "--gds", gds.to_str().unwrap()]);
    assert!(ok, "{err}");
    std::fs::remove_dir_all(&out).unwrap();
}

#[test]
fn check_reads_the_merged_file_only() {
    let out = scratch("unmerged");
    let (ok, err) = nqgen(&["build", "--out", out.to_str().unwrap(), "nq_quad"]);
    assert!(ok, "{err}");
    let (ok, err) = nqgen(&["check", "--gds", out.join("gds").to_str().unwrap(), "nq_quad"]);
    assert!(!ok && err.contains("failed the geometry checks"), "{err}");
    std::fs::remove_dir_all(&out).unwrap();
}

#[test]
fn merge_without_own_file_names_the_cell() {
    let out = scratch("unbuilt");
    let (ok, err) = nqgen(&["merge", "--gds", out.to_str().unwrap(), "nq_quad"]);
    assert!(!ok && err.contains("merge of nq_quad: nq_quad: "), "{err}");
    assert!(!out.join("nq_quad.gds").exists());
}

#[test]
fn check_without_gds_fails() {
    let out = scratch("missing");
    let (ok, err) = nqgen(&["check", "--gds", out.to_str().unwrap()]);
    assert!(!ok);
    assert!(err.contains("failed the geometry checks"), "{err}");
}

#[test]
fn unknown_option_fails() {
    let (ok, err) = nqgen(&["build", "--fast"]);
    assert!(!ok && err.contains("unknown option"), "{err}");
}
