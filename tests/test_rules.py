"""Known-answer layouts for the latch-up and wide-metal measurement."""

import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from tools import rules

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
GATPOLY = (5, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)


def draw(path, boxes, cell="TOP"):
    """Write one cell with the given (layer, box in um) shapes."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, (left, bottom, right, top_edge) in boxes:
        top.shapes(layout.layer(*layer)).insert(kdb.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return path


def run(gds, *options):
    """Run the script, echo its output and return (exit code, rule -> fields)."""
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), *options],
                            capture_output=True, text=True)
    print(result.stderr, end="")
    print(result.stdout, end="")
    rows = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        rows[fields[0]] = fields
    return result.returncode, rows


def figure(rows, rule):
    return float(rows[rule][2])


def violations(rows, rule):
    fields = rows[rule]
    return int(fields[fields.index("violations") + 1])


def tie_and_nplus(far_edge):
    """A 1 um tie at the origin and an N+ strip in line with it up to far_edge."""
    return [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2)), (ACTIV, (2, 0, far_edge, 1))]


def line_and_neighbour(layer, width, space, run_length, neighbour_width):
    """A wide line and a neighbour beside it over the given run."""
    left = width + space
    return [(layer, (0, 0, width, run_length)),
            (layer, (left, 0, left + neighbour_width, run_length))]


# latch-up tie distance

@pytest.mark.parametrize("radius", [1, 500, 20000, 300000])
def test_disc_stays_inside_its_circle(radius):
    print(f"\ndisc of radius {radius} dbu")
    polygon = rules.disc(radius)
    reach = [abs(complex(point.x, point.y)) for point in polygon.each_point_hull()]
    print(f"{len(reach)} vertices, {min(reach):.2f} to {max(reach):.2f} dbu from the centre")
    assert max(reach) <= radius
    assert min(reach) >= radius - 1.5


def test_nplus_within_19_um_of_a_tie_passes(tmp_path):
    print("\nN+ area whose farthest point is 19 um from the tie")
    code, rows = run(draw(tmp_path / "lu_19.gds", tie_and_nplus(20)))
    assert figure(rows, "LU.b") == pytest.approx(19.0, abs=0.005)
    assert violations(rows, "LU.b") == 0
    assert code == 0


def test_nplus_reaching_21_um_from_a_tie_fails(tmp_path):
    print("\nN+ area whose farthest point is 21 um from the tie")
    code, rows = run(draw(tmp_path / "lu_21.gds", tie_and_nplus(22)))
    assert figure(rows, "LU.b") == pytest.approx(21.0, abs=0.005)
    assert violations(rows, "LU.b") == 1
    assert rows["LU.b"][-1] == "FAIL"
    assert code == 1


def test_nplus_inside_an_nwell_is_not_measured(tmp_path):
    print("\nthe far end of the strip is an n-well tap, so it is not measured")
    boxes = tie_and_nplus(22) + [(NWELL, (15, -1, 23, 2))]
    code, rows = run(draw(tmp_path / "lu_nwell.gds", boxes))
    assert figure(rows, "LU.b") == pytest.approx(14.0, abs=0.005)
    assert code == 0


def finger_with_ties(length, ends):
    """A 4 um wide N+ finger of the given length, 0.21 um (Act.b) from a 1 um
    tie at its lower end and, for ends = 2, at its upper end too."""
    gap = 0.21
    boxes = [(ACTIV, (0, 0, 4, length))]
    ties = [(-gap - 1, -gap)] + ([(length + gap, length + gap + 1)] if ends == 2 else [])
    for low, high in ties:
        boxes += [(ACTIV, (0, low, 4, high)), (PSD, (0, low, 4, high))]
    return boxes


@pytest.mark.parametrize("length, ends, farthest, count, code", [
    (40, 2, 20.21, 1, 1), (40, 1, 40.21, 1, 1), (20, 2, 10.21, 0, 0), (20, 1, 20.21, 1, 1)],
    ids=["40um_both_ends", "40um_one_end", "20um_both_ends", "20um_one_end"])
def test_finger_tied_at_its_ends(tmp_path, length, ends, farthest, count, code):
    print(f"\n{length} um finger tied at {ends} end(s), farthest N+ point {farthest} um")
    result, rows = run(draw(tmp_path / "finger.gds", finger_with_ties(length, ends)))
    assert figure(rows, "LU.b") == pytest.approx(farthest, abs=0.005)
    assert violations(rows, "LU.b") == count
    assert result == code


# wide-metal spacing

@pytest.mark.parametrize("layer, rule, width, space, count, code", [
    (METAL1, "M1.e", 0.35, 0.21, 1, 1), (METAL1, "M1.e", 0.35, 0.23, 0, 0),
    (METAL2, "M2.e", 0.4, 0.23, 1, 1), (METAL2, "M2.e", 0.4, 0.25, 0, 0)])
def test_beside_a_wide_line(tmp_path, layer, rule, width, space, count, code):
    print(f"\n{rule}: {space} um beside a {width} um line over 1.1 um")
    boxes = line_and_neighbour(layer, width, space, 1.1, 0.2)
    result, rows = run(draw(tmp_path / "wide.gds", boxes))
    assert figure(rows, rule) == pytest.approx(space, abs=1e-6)
    assert violations(rows, rule) == count
    assert result == code


@pytest.mark.parametrize("space", [0.21, 0.23])
def test_metal1_short_run_is_not_a_wide_space(tmp_path, space):
    print(f"\nMetal1 at {space} um beside a 0.35 um line over 0.9 um")
    boxes = line_and_neighbour(METAL1, 0.35, space, 0.9, 0.2)
    code, rows = run(draw(tmp_path / "m1_e_short.gds", boxes))
    assert rows["M1.e"][2].startswith(">")
    assert violations(rows, "M1.e") == 0
    assert code == 0


@pytest.mark.parametrize("layer, rule", [(METAL1, "M1.f"), (METAL2, "M2.f")],
                         ids=["metal1", "metal2"])
@pytest.mark.parametrize("space, count, code", [(0.55, 1, 1), (0.65, 0, 0)])
def test_beside_a_line_above_10_um(tmp_path, layer, rule, space, count, code):
    print(f"\n{rule}: {space} um beside a 10.5 um line over 10.5 um")
    boxes = line_and_neighbour(layer, 10.5, space, 10.5, 0.3)
    result, rows = run(draw(tmp_path / "wide_10.gds", boxes))
    assert figure(rows, rule) == pytest.approx(space, abs=1e-6)
    assert violations(rows, rule) == count
    assert result == code


@pytest.mark.parametrize("space, count, code", [(4.9, 1, 1), (5.1, 0, 0)])
def test_topmetal2_beside_a_wide_line(tmp_path, space, count, code):
    print(f"\nTopMetal2 at {space} um beside a 5.5 um line over 55 um")
    boxes = line_and_neighbour(TOPMETAL2, 5.5, space, 55, 2.0)
    result, rows = run(draw(tmp_path / "tm2_br.gds", boxes))
    assert figure(rows, "TM2.bR") == pytest.approx(space, abs=1e-6)
    assert violations(rows, "TM2.bR") == count
    assert result == code


# inputs that cannot be measured

def test_missing_gds_fails(tmp_path):
    print("\nGDS that does not exist")
    code, rows = run(tmp_path / "absent.gds")
    assert code == 2
    assert rows == {}


def test_garbled_gds_fails(tmp_path):
    print("\ntext file named as a GDS")
    path = tmp_path / "garbled.gds"
    path.write_text("HEADER 600\nBGNLIB\nthis is not a layout\n")
    code, rows = run(path)
    assert code == 2
    assert rows == {}


def test_truncated_gds_fails(tmp_path):
    print("\nGDS cut off in its first cell")
    whole = draw(tmp_path / "whole.gds", tie_and_nplus(20))
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole.read_bytes()[:80])
    code, rows = run(path)
    assert code == 2
    assert rows == {}


def test_cell_without_measured_layers_fails(tmp_path):
    print("\ncell with poly only")
    code, rows = run(draw(tmp_path / "poly.gds", [(GATPOLY, (0, 0, 1, 1))]))
    assert code == 2
    assert rows == {}


def test_named_cell_is_measured(tmp_path):
    print("\ncell picked by name, and a name that is not there")
    path = draw(tmp_path / "named.gds", tie_and_nplus(20), cell="core")
    code, rows = run(path, "--cell", "core")
    assert figure(rows, "LU.b") == pytest.approx(19.0, abs=0.005)
    assert code == 0
    code, rows = run(path, "--cell", "buffer")
    assert code == 2
