mod cell;
mod check;
mod device;
mod geom;
mod merge;
mod mim;
mod primitive;
mod route;
mod tech;
mod write;

use std::path::{Path, PathBuf};
use std::process::ExitCode;

const USAGE: &str = "usage: nqgen build [--out DIR] [CELL ...]
       nqgen merge [--gds DIR] [CELL ...]
       nqgen check [--gds DIR] [CELL ...]";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.first().map(String::as_str) {
        Some("build") => build(&args[1..]),
        Some("merge") => merge_cells(&args[1..]),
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
        cells = cell::names().iter().map(|c| c.to_string()).collect();
    }
    Ok((dir, cells))
}

fn build(args: &[String]) -> Result<(), String> {
    let (out, names) = parse(args, "--out", "build")?;

    // Every cell is built and flattened in memory first, so a refused
    // description writes nothing.
    let mut cells = Vec::new();
    for name in &names {
        let c = cell::build(name).map_err(|e| e.to_string())?;
        let flat = cell::flatten(&c).map_err(|e| format!("{name}: {e}"))?;
        cells.push((c, flat));
    }

    let own = out.join("gds").join(merge::OWN);
    for folder in [out.join("spice"), own, out.join("lef")] {
        std::fs::create_dir_all(&folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    }
    for (c, flat) in &cells {
        println!("{}", write_views(&out, c, flat)?);
    }
    Ok(())
}

/// A schematic-only cell gets its SPICE view and nothing else. The GDS file
/// holds the cell's own shapes and its references, and `nqgen merge` adds
/// the subcells.
fn write_views(out: &Path, c: &cell::Cell, flat: &geom::Layout) -> Result<String, String> {
    let path = |kind: &str, ext: &str| out.join(kind).join(format!("{}.{ext}", c.name));
    std::fs::write(path("spice", "spice"), write::spice(c)).map_err(|e| e.to_string())?;
    if !c.drawn {
        return Ok(format!("{}: {} devices, {} subcells, SPICE only (no layout yet)", c.name, c.instances.len(), c.subcells.len()));
    }
    std::fs::write(path("lef", "lef"), write::lef(c, flat)).map_err(|e| e.to_string())?;
    let gds = merge::own_file(&out.join("gds"), &c.name);
    write::gds(c).save(&gds).map_err(|e| format!("{}: {e:?}", c.name))?;
    let (devices, shapes, references) = (c.instances.len(), c.layout.shapes.len(), c.placed.len());
    Ok(format!("{}: {devices} devices, {shapes} shapes, {references} references", c.name))
}

fn merge_cells(args: &[String]) -> Result<(), String> {
    let (dir, names) = parse(args, "--gds", "build/gds")?;
    for name in &names {
        let description = cell::build(name).map_err(|e| e.to_string())?;
        if !description.drawn {
            println!("{name}: SKIP no layout yet (schematic only), nothing merged");
            continue;
        }
        let structures = merge::write(&dir, name).map_err(|e| format!("merge of {name}: {e}"))?;
        let noun = if structures == 1 { "structure" } else { "structures" };
        println!("{name}: {structures} {noun} into {}", dir.join(format!("{name}.gds")).display());
    }
    Ok(())
}

fn check(args: &[String]) -> Result<(), String> {
    let (dir, names) = parse(args, "--gds", "build/gds")?;
    let mut failed = 0;
    for name in &names {
        let description = cell::build(name).map_err(|e| e.to_string())?;
        match check_cell(&dir, &description) {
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

fn check_cell(dir: &Path, description: &cell::Cell) -> Result<Vec<String>, String> {
    if !description.drawn {
        return Ok(vec!["SKIP no layout yet (schematic only), ring closure and common centroid not checked".into()]);
    }
    let gds = dir.join(format!("{}.gds", description.name));
    let layout = check::load_gds(&gds, &description.name).map_err(|e| e.to_string())?;
    let rings = check::ring_closure(&layout).map_err(|e| e.to_string())?;
    let supply = |usage: route::Use| {
        description.pins.iter().find(|p| p.usage == usage).map(|p| p.name.clone()).ok_or(format!("{} has no {usage:?} pin", description.name))
    };
    check::tie_supplies(&rings, &supply(route::Use::Ground)?, &supply(route::Use::Power)?).map_err(|e| e.to_string())?;
    let mut lines = vec![format!("ring closure: {rings}")];
    for group in &description.matched {
        let report = check::centroid(&layout, group).map_err(|e| e.to_string())?;
        lines.push(format!("common centroid {}: {report}", group.name));
    }
    Ok(lines)
}

#[cfg(test)]
mod tests {
    use super::*;
    use cell::{CellDesc, Group, Member};
    use device::Kind;

    fn schematic_only() -> cell::Cell {
        let desc = CellDesc {
            name: "nq_sketch",
            ports: &["A", "B"],
            groups: vec![Group {
                name: "cap",
                kind: Kind::CapMim,
                w: "5",
                l: "5",
                fingers: 1,
                multiplier: 2,
                pattern: None,
                share: cell::Share::Drain,
                centroid: cell::Centroid::EachRow,
                devices: vec![Member { name: "C1", letter: None, nets: &["A", "B"] }],
            }],
            subcells: vec![],
            layout: None,
        };
        cell::elaborate(&desc).unwrap()
    }

    #[test]
    fn schematic_only_cell_is_skipped_aloud() {
        let missing = std::env::temp_dir().join(format!("nqgen-nokit-{}", std::process::id()));
        let lines = check_cell(&missing, &schematic_only()).unwrap();
        assert_eq!(lines.len(), 1);
        assert!(lines[0].starts_with("SKIP no layout"), "{}", lines[0]);
    }

    #[test]
    fn schematic_only_cell_writes_spice_only() {
        let out = std::env::temp_dir().join(format!("nqgen-sketch-{}", std::process::id()));
        for kind in ["spice", "gds/cell", "lef"] {
            std::fs::create_dir_all(out.join(kind)).unwrap();
        }
        let sketch = schematic_only();
        let line = write_views(&out, &sketch, &cell::flatten(&sketch).unwrap()).unwrap();
        assert!(line.contains("SPICE only"), "{line}");
        let spice = std::fs::read_to_string(out.join("spice/nq_sketch.spice")).unwrap();
        assert!(spice.contains("XC1_2 A B sky130_fd_pr__cap_mim_m3_1 W=5 L=5"), "{spice}");
        assert!(!out.join("gds/cell/nq_sketch.gds").exists() && !out.join("lef/nq_sketch.lef").exists());
        std::fs::remove_dir_all(&out).unwrap();
    }

    #[test]
    fn drawn_cell_without_gds_fails() {
        let missing = std::env::temp_dir().join(format!("nqgen-nokit-{}", std::process::id()));
        assert!(check_cell(&missing, &cell::build("nq_quad").unwrap()).is_err());
    }
}
