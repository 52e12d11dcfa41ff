use gds21::{GdsElement, GdsLibrary, GdsStruct};
use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};

/// Folder of the per-cell files, under the folder of the merged ones.
pub const OWN: &str = "cell";

#[derive(Debug)]
pub enum MergeError {
    Read { path: PathBuf, message: String },
    /// `placed_in` is None for the top cell itself.
    NoFile { cell: String, placed_in: Option<String>, path: PathBuf },
    NoStructure { cell: String, placed_in: Option<String>, path: PathBuf },
    Conflict { name: String, first: PathBuf, second: PathBuf },
    Units { path: PathBuf, top: PathBuf },
    Cycle(Vec<String>),
    Write { path: PathBuf, message: String },
}

impl fmt::Display for MergeError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            MergeError::Read { path, message } => write!(f, "{}: {message}", path.display()),
            MergeError::NoFile { cell, placed_in: Some(parent), path } => {
                write!(f, "{parent} places {cell}, but {} is missing", path.display())
            }
            MergeError::NoFile { cell, placed_in: None, path } => write!(f, "{cell}: {} is missing", path.display()),
            MergeError::NoStructure { cell, placed_in: Some(parent), path } => {
                write!(f, "{parent} places {cell}, but {} holds no structure {cell}", path.display())
            }
            MergeError::NoStructure { cell, placed_in: None, path } => {
                write!(f, "{cell}: {} holds no structure {cell}", path.display())
            }
            MergeError::Conflict { name, first, second } if first == second => {
                write!(f, "{} holds two different structures named {name}", first.display())
            }
            MergeError::Conflict { name, first, second } => {
                write!(f, "structure {name} differs between {} and {}", first.display(), second.display())
            }
            MergeError::Units { path, top } => {
                write!(f, "{} has other units than {}", path.display(), top.display())
            }
            MergeError::Cycle(names) => write!(f, "cells place each other: {}", names.join(" > ")),
            MergeError::Write { path, message } => write!(f, "{}: {message}", path.display()),
        }
    }
}

pub fn own_file(dir: &Path, cell: &str) -> PathBuf {
    dir.join(OWN).join(format!("{cell}.gds"))
}

fn read(path: &Path) -> Result<GdsLibrary, MergeError> {
    let bytes = std::fs::read(path).map_err(|e| MergeError::Read { path: path.into(), message: e.to_string() })?;

    // gds21 panics inside chrono on an impossible date, so the panic is caught
    // and reported as a parse failure.
    match std::panic::catch_unwind(move || GdsLibrary::from_bytes(bytes)) {
        Ok(Ok(lib)) => Ok(lib),
        Ok(Err(e)) => Err(MergeError::Read { path: path.into(), message: e.to_string() }),
        Err(_) => Err(MergeError::Read { path: path.into(), message: "the parser stopped on an invalid record".into() }),
    }
}

fn references(structure: &GdsStruct) -> Vec<&str> {
    let mut names: Vec<&str> = Vec::new();
    for element in &structure.elems {
        let name = match element {
            GdsElement::GdsStructRef(s) => s.name.as_str(),
            GdsElement::GdsArrayRef(a) => a.name.as_str(),
            _ => continue,
        };
        if !names.contains(&name) {
            names.push(name);
        }
    }
    names
}

struct Merger<'a> {
    dir: &'a Path,
    top: GdsLibrary,
    top_path: PathBuf,
    /// Every structure of every file read, with the file it came from first.
    pool: BTreeMap<String, (GdsStruct, PathBuf)>,
    /// Cells whose own file has been read.
    read: Vec<String>,
    /// Structures to write, every subcell ahead of its parents.
    order: Vec<String>,
    stack: Vec<String>,
}

impl Merger<'_> {
    fn add(&mut self, lib: &GdsLibrary, path: &Path) -> Result<(), MergeError> {
        if lib.units != self.top.units {
            return Err(MergeError::Units { path: path.into(), top: self.top_path.clone() });
        }
        for structure in &lib.structs {
            match self.pool.get(&structure.name) {
                Some((known, first)) if known.elems != structure.elems => {
                    return Err(MergeError::Conflict {
                        name: structure.name.clone(),
                        first: first.clone(),
                        second: path.into(),
                    });
                }
                Some(_) => {}
                None => {
                    self.pool.insert(structure.name.clone(), (structure.clone(), path.into()));
                }
            }
        }
        Ok(())
    }

    /// Reads the own file of `cell`, which must hold a structure of that name.
    fn load(&mut self, cell: &str, placed_in: &str) -> Result<(), MergeError> {
        if self.read.iter().any(|c| c == cell) {
            return Ok(());
        }
        let path = own_file(self.dir, cell);
        if !path.is_file() {
            return Err(MergeError::NoFile { cell: cell.into(), placed_in: Some(placed_in.into()), path });
        }
        let lib = read(&path)?;
        if !lib.structs.iter().any(|s| s.name == cell) {
            return Err(MergeError::NoStructure { cell: cell.into(), placed_in: Some(placed_in.into()), path });
        }
        self.add(&lib, &path)?;
        self.read.push(cell.into());
        Ok(())
    }

    fn visit(&mut self, cell: &str) -> Result<(), MergeError> {
        if let Some(at) = self.stack.iter().position(|c| c == cell) {
            let mut names = self.stack[at..].to_vec();
            names.push(cell.into());
            return Err(MergeError::Cycle(names));
        }
        if self.order.iter().any(|c| c == cell) {
            return Ok(());
        }
        self.stack.push(cell.into());
        let structure = self.pool[cell].0.clone();
        for child in references(&structure) {
            self.load(child, cell)?;
            self.visit(child)?;
        }
        self.stack.pop();
        self.order.push(cell.into());
        Ok(())
    }
}

/// The library of `top`, read from its own file under `dir`, with every
/// structure that it places, at any depth, read from that cell's own file.
pub fn merge(dir: &Path, top: &str) -> Result<GdsLibrary, MergeError> {
    let top_path = own_file(dir, top);
    if !top_path.is_file() {
        return Err(MergeError::NoFile { cell: top.into(), placed_in: None, path: top_path });
    }
    let lib = read(&top_path)?;
    if !lib.structs.iter().any(|s| s.name == top) {
        return Err(MergeError::NoStructure { cell: top.into(), placed_in: None, path: top_path });
    }

    let mut merger = Merger {
        dir,
        top: lib.clone(),
        top_path: top_path.clone(),
        pool: BTreeMap::new(),
        read: vec![top.into()],
        order: Vec::new(),
        stack: Vec::new(),
    };
    merger.add(&lib, &top_path)?;
    merger.visit(top)?;

    // The library record and its dates are those of the top cell's own file.
    let mut merged = merger.top;
    merged.structs = merger.order.iter().map(|name| merger.pool[name].0.clone()).collect();
    Ok(merged)
}

/// Writes `dir/TOP.gds` from the own files under `dir`, and returns the
/// number of structures in it. A stale merged file is removed first, so a
/// failed merge leaves no file of that cell.
pub fn write(dir: &Path, top: &str) -> Result<usize, MergeError> {
    let path = dir.join(format!("{top}.gds"));
    if path.exists() {
        std::fs::remove_file(&path).map_err(|e| MergeError::Write { path: path.clone(), message: e.to_string() })?;
    }
    let merged = merge(dir, top)?;
    merged.save(&path).map_err(|e| MergeError::Write { path: path.clone(), message: e.to_string() })?;
    Ok(merged.structs.len())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::{self, Cell, Placed};
    use crate::geom::{Layout, Rect};
    use crate::tech::{MET1, MET2};

    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("nqgen-merge-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(dir.join(OWN)).unwrap();
        dir
    }

    fn drawn(name: &str, shapes: &[(crate::geom::Layer, Rect)], placed: &[(&str, i64, i64)]) -> Cell {
        let mut layout = Layout::new(name);
        for &(layer, rect) in shapes {
            layout.add(layer, rect);
        }
        Cell {
            name: name.into(),
            ports: vec![],
            instances: vec![],
            subcells: vec![],
            drawn: true,
            layout,
            placed: placed.iter().map(|&(cell, x, y)| Placed { cell: cell.into(), x, y }).collect(),
            pins: vec![],
            matched: vec![],
        }
    }

    fn save(dir: &Path, cell: &Cell) {
        crate::write::gds(cell).save(own_file(dir, &cell.name)).unwrap();
    }

    fn child() -> Cell {
        drawn("nq_child", &[(MET1, Rect::new(0, 0, 500, 300)), (MET2, Rect::new(100, 50, 400, 250))], &[])
    }

    fn parent() -> Cell {
        drawn("nq_parent", &[(MET1, Rect::new(-1000, -1000, -500, -500))], &[("nq_child", 2000, 3000)])
    }

    fn err(result: Result<usize, MergeError>) -> String {
        match result {
            Ok(n) => panic!("merge passed with {n} structures"),
            Err(e) => e.to_string(),
        }
    }

    #[test]
    fn two_levels_read_back_at_the_offset() {
        let dir = scratch("two");
        save(&dir, &child());
        save(&dir, &parent());
        assert_eq!(write(&dir, "nq_parent").unwrap(), 2);

        let merged = GdsLibrary::load(dir.join("nq_parent.gds")).unwrap();
        let names: Vec<&str> = merged.structs.iter().map(|s| s.name.as_str()).collect();
        assert_eq!(names, ["nq_child", "nq_parent"]);

        let flat = crate::check::load_gds(&dir.join("nq_parent.gds"), "nq_parent").unwrap();
        let mut found: Vec<_> = flat.shapes.iter().map(|s| (s.layer, s.rect.x0, s.rect.y0, s.rect.x1, s.rect.y1)).collect();
        found.sort();
        let mut wanted = vec![
            (MET1, -1000, -1000, -500, -500),
            (MET1, 2000, 3000, 2500, 3300),
            (MET2, 2100, 3050, 2400, 3250),
        ];
        wanted.sort();
        assert_eq!(found, wanted);
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn three_levels_share_one_leaf() {
        let dir = scratch("three");
        save(&dir, &child());
        save(&dir, &drawn("nq_middle", &[], &[("nq_child", 0, 0), ("nq_child", 1000, 0)]));
        save(&dir, &drawn("nq_parent", &[], &[("nq_middle", 0, 5000), ("nq_child", 0, 0)]));
        assert_eq!(write(&dir, "nq_parent").unwrap(), 3);
        let flat = crate::check::load_gds(&dir.join("nq_parent.gds"), "nq_parent").unwrap();
        assert_eq!(flat.on(MET1).count(), 3);
        assert!(flat.on(MET1).any(|r| *r == Rect::new(1000, 5000, 1500, 5300)));
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn missing_subcell_file_names_both_cells() {
        let dir = scratch("missing");
        save(&dir, &parent());
        let message = err(write(&dir, "nq_parent"));
        assert!(message.contains("nq_parent places nq_child") && message.contains("nq_child.gds is missing"), "{message}");
        assert!(!dir.join("nq_parent.gds").exists());
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn reference_without_structure_names_both_cells() {
        let dir = scratch("nostruct");
        save(&dir, &parent());
        let other = drawn("nq_other", &[(MET1, Rect::new(0, 0, 10, 10))], &[]);
        crate::write::gds(&other).save(own_file(&dir, "nq_child")).unwrap();
        let message = err(write(&dir, "nq_parent"));
        assert!(message.contains("nq_parent places nq_child") && message.contains("holds no structure nq_child"), "{message}");
        assert!(!dir.join("nq_parent.gds").exists());
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn failed_merge_removes_a_stale_file() {
        let dir = scratch("stale");
        save(&dir, &child());
        save(&dir, &parent());
        write(&dir, "nq_parent").unwrap();
        std::fs::remove_file(own_file(&dir, "nq_child")).unwrap();
        err(write(&dir, "nq_parent"));
        assert!(!dir.join("nq_parent.gds").exists());
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn missing_or_empty_top_is_named() {
        let dir = scratch("top");
        let message = err(write(&dir, "nq_parent"));
        assert!(message.starts_with("nq_parent: ") && message.ends_with("nq_parent.gds is missing"), "{message}");
        crate::write::gds(&child()).save(own_file(&dir, "nq_parent")).unwrap();
        let message = err(write(&dir, "nq_parent"));
        assert!(message.contains("holds no structure nq_parent"), "{message}");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn garbled_subcell_file_fails() {
        let dir = scratch("garbled");
        save(&dir, &parent());
        std::fs::write(own_file(&dir, "nq_child"), b"\x00\x06\x00\x02\x00\x03garbage").unwrap();
        let message = err(write(&dir, "nq_parent"));
        assert!(message.contains("nq_child.gds"), "{message}");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    /// The parent's file carries its own copy of nq_child; the copy in
    /// nq_child's file is drawn differently.
    fn with_copy(dir: &Path, copy: &Cell) {
        save(dir, &child());
        let mut lib = crate::write::gds(&parent());
        lib.structs.push(crate::write::gds(copy).structs.remove(0));
        lib.save(own_file(dir, "nq_parent")).unwrap();
    }

    #[test]
    fn same_name_with_other_contents_fails() {
        let dir = scratch("conflict");
        let mut moved = child();
        moved.layout.shapes[0].rect = Rect::new(0, 0, 500, 305);
        with_copy(&dir, &moved);
        let message = err(write(&dir, "nq_parent"));
        assert!(message.starts_with("structure nq_child differs between"), "{message}");
        assert!(!dir.join("nq_parent.gds").exists());
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn same_name_with_same_contents_is_kept_once() {
        let dir = scratch("same");
        with_copy(&dir, &child());
        assert_eq!(write(&dir, "nq_parent").unwrap(), 2);
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn one_file_with_a_name_twice_fails() {
        let dir = scratch("twice");
        let mut lib = crate::write::gds(&child());
        let mut moved = child();
        moved.layout.shapes[1].rect = Rect::new(100, 50, 400, 255);
        lib.structs.push(crate::write::gds(&moved).structs.remove(0));
        lib.save(own_file(&dir, "nq_child")).unwrap();
        let message = err(write(&dir, "nq_child"));
        assert!(message.contains("holds two different structures named nq_child"), "{message}");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn cells_placing_each_other_fail() {
        let dir = scratch("cycle");
        save(&dir, &drawn("nq_child", &[], &[("nq_parent", 0, 0)]));
        save(&dir, &parent());
        let message = err(write(&dir, "nq_parent"));
        assert_eq!(message, "cells place each other: nq_parent > nq_child > nq_parent");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn other_units_fail() {
        let dir = scratch("units");
        let mut lib = crate::write::gds(&child());
        lib.units = gds21::GdsUnits::new(1e-3, 1e-8);
        lib.save(own_file(&dir, "nq_child")).unwrap();
        save(&dir, &parent());
        let message = err(write(&dir, "nq_parent"));
        assert!(message.contains("has other units than"), "{message}");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn second_run_is_byte_identical() {
        let runs: Vec<Vec<u8>> = ["again1", "again2"]
            .iter()
            .map(|name| {
                let dir = scratch(name);
                save(&dir, &child());
                save(&dir, &parent());
                write(&dir, "nq_parent").unwrap();
                let bytes = std::fs::read(dir.join("nq_parent.gds")).unwrap();
                std::fs::remove_dir_all(&dir).unwrap();
                bytes
            })
            .collect();
        assert_eq!(runs[0], runs[1]);
    }

    #[test]
    fn quad_without_subcells_merges_to_its_own_file() {
        let dir = scratch("quad");
        save(&dir, &cell::build("nq_quad").unwrap());
        assert_eq!(write(&dir, "nq_quad").unwrap(), 1);
        assert_eq!(std::fs::read(dir.join("nq_quad.gds")).unwrap(), std::fs::read(own_file(&dir, "nq_quad")).unwrap());
        std::fs::remove_dir_all(&dir).unwrap();
    }
}
