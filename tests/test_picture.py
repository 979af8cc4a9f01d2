import struct
import subprocess
import sys

import klayout.db as db
import klayout.lay as lay
import pytest

from jacketcells import picture


def _gds(path):
    """A top cell with met1 boxes and a met2 child cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    met1 = layout.layer(68, 20)
    met2 = layout.layer(69, 20)
    top = layout.create_cell("TOP")
    child = layout.create_cell("CHILD")
    child.shapes(met2).insert(db.DBox(0, 0, 2, 1))
    for x in (0, 4, 8):
        top.shapes(met1).insert(db.DBox(x, 0, x + 1, 4))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(3, 1.5))))
    layout.write(str(path))
    return path


def _chunks(png):
    """Each PNG chunk as (kind, data), in file order."""
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    found, place = [], 8
    while place < len(data):
        length, = struct.unpack(">I", data[place:place + 4])
        found.append((data[place + 4:place + 8], data[place + 8:place + 8 + length]))
        place += 12 + length
    return found


def _texts(png):
    return dict(data.split(b"\0", 1) for kind, data in _chunks(png) if kind == b"tEXt")


@pytest.fixture
def gds(tmp_path):
    return _gds(tmp_path / "small.gds")


def test_picture_has_the_asked_width_and_is_not_blank(gds, tmp_path, capsys):
    png = tmp_path / "small.png"
    assert picture.main([str(gds), str(png), "--width", "640"]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert f"wrote {png}, 640 x " in printed
    assert "cell TOP 9.00 x 4.00 um" in printed

    header = _chunks(png)[0]
    assert header[0] == b"IHDR"
    width, height = struct.unpack(">II", header[1][:8])
    assert width == 640

    image = lay.PixelBuffer.read_png(str(png))
    assert (image.width(), image.height()) == (width, height)
    background = image.pixel(0, 0)
    colours = {}
    for y in range(height):
        for x in range(width):
            colour = image.pixel(x, y)
            colours[colour] = colours.get(colour, 0) + 1
    drawn = width * height - colours[background]
    print(f"{drawn} of {width * height} pixels drawn in {len(colours) - 1} colours")
    assert drawn > 0.01 * width * height
    assert len(colours) > 3


def test_first_text_chunk_names_the_generator(gds, tmp_path):
    png = tmp_path / "small.png"
    assert picture.main([str(gds), str(png), "--width", "400"]) == 0
    chunks = _chunks(png)
    assert chunks[1][0] == b"tEXt"
    keyword, value = chunks[1][1].split(b"\0", 1)
    assert keyword == b"Software"
    assert value.startswith(picture.GENERATOR.encode())
    assert _texts(png)[b"Title"] == b"TOP"


def test_cell_option_picks_that_cell(gds, tmp_path, capsys):
    png = tmp_path / "child.png"
    assert picture.main([str(gds), str(png), "--cell", "CHILD", "--width", "400"]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "cell CHILD 2.00 x 1.00 um" in printed
    assert _texts(png)[b"Title"] == b"CHILD"


def _garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a layout\n")
    return path


def _truncated(tmp_path):
    path = tmp_path / "truncated.gds"
    path.write_bytes(_gds(tmp_path / "whole.gds").read_bytes()[:60])
    return path


REFUSALS = {
    "missing file": lambda tmp_path, gds: [str(tmp_path / "none.gds")],
    "text file": lambda tmp_path, gds: [str(_garbled(tmp_path))],
    "truncated GDS": lambda tmp_path, gds: [str(_truncated(tmp_path))],
    "unknown cell": lambda tmp_path, gds: [str(gds), "--cell", "NONE"],
    "width 99": lambda tmp_path, gds: [str(gds), "--width", "99"],
    "width 8001": lambda tmp_path, gds: [str(gds), "--width", "8001"],
    "fractional width": lambda tmp_path, gds: [str(gds), "--width", "640.5"],
    "negative width": lambda tmp_path, gds: [str(gds), "--width", "-640"],
    "word for width": lambda tmp_path, gds: [str(gds), "--width", "wide"],
}


@pytest.mark.parametrize("case", REFUSALS)
def test_refusal_writes_nothing(case, gds, tmp_path, capsys):
    arguments = REFUSALS[case](tmp_path, gds)
    png = tmp_path / "refused.png"
    status = picture.main(arguments[:1] + [str(png)] + arguments[1:])
    error = capsys.readouterr().err
    print(f"{case}: {error.strip()}")
    assert status == 2
    assert len(error.splitlines()) == 1
    assert error.startswith(picture.GENERATOR)
    assert not png.exists()


def test_refusal_exit_status_from_the_command_line(tmp_path):
    png = tmp_path / "refused.png"
    done = subprocess.run([sys.executable, "-m", picture.GENERATOR, str(_garbled(tmp_path)), str(png)],
                          capture_output=True, text=True, timeout=60)
    print(done.stderr.strip())
    assert done.returncode == 2
    assert len(done.stderr.splitlines()) == 1
    assert done.stdout == ""
    assert not png.exists()
