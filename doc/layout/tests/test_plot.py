import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import plot  # noqa: E402

ROOT = Path(__file__).resolve().parents[3]
SCRIPT = ROOT / "doc" / "layout" / "plot.py"
CASE = ROOT / "tests" / "cases" / "layout" / "two_level.txt"

# Opaque pixels in a layer's own colour
COLOURS = {name: 0xFF000000 | colour for name, _, _, colour, _ in plot.LAYERS}
MET1 = COLOURS["met1"]
MET4 = COLOURS["met4"]


def read_case():
    boxes, places, texts = [], [], []
    for line in CASE.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0] == "#":
            continue
        kind, cell, *rest = fields
        if kind == "box":
            boxes.append((cell, rest[0], db.DBox(*map(float, rest[1:]))))
        elif kind == "place":
            places.append((cell, rest[0], db.DVector(*map(float, rest[1:]))))
        elif kind == "text":
            texts.append((cell, rest[0], db.DText(rest[1], float(rest[2]), float(rest[3]))))
        else:
            raise ValueError(f"unknown line in {CASE}: {line}")
    return boxes, places, texts


def layer(layout, name):
    number, datatype = map(int, name.split("/"))
    return layout.layer(number, datatype)


def write_gds(path, flat=False):
    """The case as a two-level GDS, or with the leaf's boxes copied into the
    top cell by hand."""
    boxes, places, texts = read_case()
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {}
    for name in dict.fromkeys(cell for cell, _, _ in boxes + places):
        cells[name] = layout.create_cell(name)
    for cell, name, box in boxes:
        if not (flat and cell == "leaf"):
            cells[cell].shapes(layer(layout, name)).insert(box)
    for cell, child, origin in places:
        if flat:
            for owner, name, box in boxes:
                if owner == child:
                    cells[cell].shapes(layer(layout, name)).insert(box.moved(origin))
        else:
            transform = db.DCellInstArray(cells[child].cell_index(), db.DTrans(origin))
            cells[cell].insert(transform)
    for cell, name, text in texts:
        cells[cell].shapes(layer(layout, name)).insert(text)
    if flat:
        layout.delete_cell(cells["leaf"].cell_index())
    layout.write(str(path))
    return path


def run(gds, cell, png):
    return subprocess.run([sys.executable, str(SCRIPT), str(gds), cell, str(png)], capture_output=True, text=True)


def pixels(png):
    image = lay.PixelBuffer.read_png(str(png))
    return [image.pixel(x, y) for y in range(image.height()) for x in range(image.width())]


def test_two_levels_plot_as_flat(tmp_path):
    placed = run(write_gds(tmp_path / "placed.gds"), "top", tmp_path / "placed.png")
    flat = run(write_gds(tmp_path / "flat.gds", flat=True), "top", tmp_path / "flat.png")
    assert placed.returncode == 0, placed.stderr
    assert flat.returncode == 0, flat.stderr
    image = pixels(tmp_path / "placed.png")
    assert image == pixels(tmp_path / "flat.png")
    assert image.count(MET1) > 100


def test_other_top_cell_left_out(tmp_path):
    gds = write_gds(tmp_path / "placed.gds")
    result = run(gds, "top", tmp_path / "top.png")
    assert result.returncode == 0, result.stderr
    assert MET4 not in pixels(tmp_path / "top.png")

    result = run(gds, "other", tmp_path / "other.png")
    assert result.returncode == 0, result.stderr
    assert MET4 in pixels(tmp_path / "other.png")


def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "none.gds", "top", tmp_path / "none.png")
    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert not (tmp_path / "none.png").exists()


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(write_gds(tmp_path / "placed.gds").read_bytes()[:200])
    result = run(gds, "top", tmp_path / "garbled.png")
    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert not (tmp_path / "garbled.png").exists()


def test_cell_not_in_file_fails(tmp_path):
    result = run(write_gds(tmp_path / "placed.gds"), "nq_gm", tmp_path / "nq_gm.png")
    assert result.returncode == 1
    assert "no cell nq_gm" in result.stderr
    assert "top, other" in result.stderr or "other, top" in result.stderr
    assert not (tmp_path / "nq_gm.png").exists()


@pytest.mark.parametrize("name", ["68/5", "81/4"])
def test_nothing_drawn_fails(tmp_path, name):
    layout = db.Layout()
    cell = layout.create_cell("bare")
    cell.shapes(layer(layout, name)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "bare.gds"))
    result = run(tmp_path / "bare.gds", "bare", tmp_path / "bare.png")
    assert result.returncode == 1
    assert "nothing on the plotted layers" in result.stderr
