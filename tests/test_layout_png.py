import os
import struct
import subprocess
import sys
import zlib
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts/layout_png.py"

PYTHON = os.environ.get("PYTHON_EXE") or sys.executable
VIA2 = (0xE0, 0x70, 0x00)


def run(*args):
    return subprocess.run([PYTHON, str(SCRIPT), *map(str, args)], capture_output=True, text=True, timeout=60)


def paeth(left, up, corner):
    guess = left + up - corner
    return min((abs(guess - left), 0, left), (abs(guess - up), 1, up), (abs(guess - corner), 2, corner))[2]


def read_png(path):
    """Columns, rows and RGB pixels of an 8-bit, non-interlaced RGB or RGBA PNG."""
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    chunks, offset = {}, 8
    while offset < len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        chunks[kind] = chunks.get(kind, b"") + data[offset + 8:offset + 8 + length]
        offset += 12 + length
    columns, rows, depth, colour, _, _, interlace = struct.unpack(">IIBBBBB", chunks[b"IHDR"])
    assert depth == 8 and colour in (2, 6) and interlace == 0
    size = 3 if colour == 2 else 4
    raw = zlib.decompress(chunks[b"IDAT"])
    stride = columns * size
    previous, pixels = bytearray(stride), []
    for row in range(rows):
        kind, line = raw[row * (stride + 1)], bytearray(raw[row * (stride + 1) + 1:(row + 1) * (stride + 1)])
        for i in range(stride):
            left = line[i - size] if i >= size else 0
            corner = previous[i - size] if i >= size else 0
            line[i] = (line[i] + [0, left, previous[i], (left + previous[i]) // 2,
                                  paeth(left, previous[i], corner)][kind]) & 0xFF
        pixels.extend(tuple(line[i:i + 3]) for i in range(0, stride, size))
        previous = line
    return columns, rows, pixels


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    library = gdstk.Library()
    device = library.new_cell("device")
    device.add(gdstk.rectangle((0, 0), (8, 3), layer=65, datatype=20))
    device.add(gdstk.rectangle((3, -1), (5, 4), layer=66, datatype=20))
    device.add(gdstk.rectangle((0.5, 0.5), (2.5, 2.5), layer=67, datatype=20))
    device.add(gdstk.rectangle((0, 5), (8, 7), layer=68, datatype=20))
    device.add(gdstk.rectangle((6, 5), (8, 7), layer=69, datatype=44))
    device.add(gdstk.Label("VT", (1, 6), layer=68, texttype=5))

    top = library.new_cell("top")
    top.add(gdstk.Reference(device, (0, 0), columns=2, rows=1, spacing=(10, 0)))
    top.add(gdstk.rectangle((-1, -2), (19, 8), layer=64, datatype=20))

    library.new_cell("empty")
    markers = library.new_cell("markers")
    markers.add(gdstk.rectangle((0, 0), (4, 4), layer=125, datatype=44))
    path = tmp_path_factory.mktemp("layout_png") / "sample.gds"
    library.write_gds(str(path))
    return path


@pytest.mark.parametrize("width", [None, 400])
def test_cell_renders_at_the_asked_width(gds, tmp_path, width):
    png = tmp_path / "top.png"
    result = run(gds, png, "--cell", "top", *(["--width", width] if width else []))
    assert result.returncode == 0, result.stderr
    assert png.stat().st_size < 150_000
    columns, rows, pixels = read_png(png)
    assert columns == (width or 900)
    assert 0.3 * columns < rows < 0.8 * columns
    assert sum(pixel != (255, 255, 255) for pixel in pixels) > 0.2 * len(pixels)
    assert len(set(pixels)) >= 6
    assert pixels.count(VIA2) > 0.001 * len(pixels)


@pytest.mark.parametrize("args, message", [
    (["missing.gds", "out.png"], "no such file"),
    ([None, "out.png", "--cell", "nosuch"], "no cell nosuch"),
    ([None, "out.png", "--cell", "empty"], "no shapes"),
    ([None, "out.png", "--cell", "markers"], "no shapes"),
    ([None, "out.png"], "top cells"),
])
def test_bad_input_fails_in_one_line(gds, tmp_path, args, message):
    args = [gds if arg is None else arg for arg in args]
    args[1] = tmp_path / args[1]
    if args[0] == "missing.gds":
        args[0] = tmp_path / "missing.gds"
    result = run(*args)
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
    assert message in result.stderr
    assert not (tmp_path / "out.png").exists()
