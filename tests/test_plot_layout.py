"""Picture of a drawn cell."""

import pytest

from tools import plot_layout


def test_draws_a_small_cell(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("sample")
    metal = layout.layer(8, 0)
    cell.shapes(metal).insert(db.Box(0, 0, 4000, 1000))
    cell.shapes(layout.layer(1, 0)).insert(db.Box(500, 200, 3500, 800))
    gds = tmp_path / "sample.gds"
    layout.write(str(gds))

    picture = tmp_path / "sample.png"
    size = plot_layout.plot(gds, picture, 200)
    print(f"picture of {size} bytes")
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert size > 0


def test_missing_gds_fails(tmp_path):
    with pytest.raises(SystemExit):
        plot_layout.plot(tmp_path / "absent.gds", tmp_path / "absent.png", 200)
