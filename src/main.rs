mod cell;
mod check;
mod device;
mod geom;
mod primitive;
mod route;
mod tech;
mod write;

use std::path::{Path, PathBuf};
use std::process::ExitCode;

const USAGE: &str = "usage: nqgen build [--out DIR] [CELL ...]
       nqgen check [--gds DIR] [CELL ...]";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.first().map(String::as_str) {
        Some("build") => build(&args[1..]),
        Some("check") => check(&args[1..]),
        _ => Err(USAGE.to_string()),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("nqgen: {message}");
            ExitCode::FAILURE
        }
    }
}

/// Splits `--flag DIR` from the cell names; no names means every cell.
fn parse(args: &[String], flag: &str, default: &str) -> Result<(PathBuf, Vec<String>), String> {
    let mut dir = PathBuf::from(default);
    let mut cells = Vec::new();
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        if arg == flag {
            dir = rest.next().ok_or(format!("{flag} needs a folder"))?.into();
        } else if arg.starts_with('-') {
            return Err(format!("unknown option {arg}\n{USAGE}"));
        } else {
            cells.push(arg.clone());
        }
    }
    if cells.is_empty() {
        cells = cell::CELLS.iter().map(|c| c.to_string()).collect();
    }
    Ok((dir, cells))
}

fn build(args: &[String]) -> Result<(), String> {
    let (out, names) = parse(args, "--out", "build")?;

    // Every cell is built in memory first, so a refused description writes nothing.
    let cells = names.iter().map(|n| cell::build(n).map_err(|e| e.to_string())).collect::<Result<Vec<_>, _>>()?;

    for kind in ["spice", "gds", "lef"] {
        std::fs::create_dir_all(out.join(kind)).map_err(|e| format!("{}: {e}", out.display()))?;
    }
    for c in &cells {
        let path = |kind: &str, ext: &str| out.join(kind).join(format!("{}.{ext}", c.name));
        std::fs::write(path("spice", "spice"), write::spice(c)).map_err(|e| e.to_string())?;
        std::fs::write(path("lef", "lef"), write::lef(c)).map_err(|e| e.to_string())?;
        write::gds(c).save(path("gds", "gds")).map_err(|e| format!("{}: {e:?}", c.name))?;
        println!("{}: {} devices, {} shapes", c.name, c.instances.len(), c.layout.shapes.len());
    }
    Ok(())
}

fn check(args: &[String]) -> Result<(), String> {
    let (dir, names) = parse(args, "--gds", "build/gds")?;
    let mut failed = 0;
    for name in &names {
        let description = cell::build(name).map_err(|e| e.to_string())?;
        let gds = dir.join(format!("{name}.gds"));
        match check_cell(&gds, &description) {
            Ok(lines) => lines.iter().for_each(|l| println!("{name}: {l}")),
            Err(message) => {
                println!("{name}: FAIL {message}");
                failed += 1;
            }
        }
    }
    if failed > 0 {
        return Err(format!("{failed} of {} cells failed the geometry checks", names.len()));
    }
    Ok(())
}

fn check_cell(gds: &Path, description: &cell::Cell) -> Result<Vec<String>, String> {
    let layout = check::load_gds(gds, &description.name).map_err(|e| e.to_string())?;
    let mut lines = vec![format!("ring closure: {}", check::ring_closure(&layout).map_err(|e| e.to_string())?)];
    for group in &description.matched {
        let report = check::centroid(&layout, group).map_err(|e| e.to_string())?;
        lines.push(format!("common centroid {}: {report}", group.name));
    }
    Ok(lines)
}
