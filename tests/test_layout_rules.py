import math
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from cases import layout_rule_cases as cases
from tsuga_lna.layout_rules import LayoutError, check, free_runs

ROOT = Path(__file__).parent.parent
LINE = re.compile(r"^[a-z0-9_]+ = [-0-9.a-z]+(, [a-z0-9_]+ = [-0-9.a-z]+)*$")


@pytest.fixture
def measure(tmp_path):
    def run(library, name="case"):
        return check(cases.write(library, tmp_path, name))
    return run


def spacing(report, key):
    return next(result for result in report.spacing if result.key == key)


def run_script(*arguments):
    return subprocess.run([sys.executable, "-m", "tsuga_lna.layout_rules", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


# LU.b

def test_n_plus_19p9_um_from_a_tie_holds(measure):
    report = measure(cases.lu_b_island(20.9))
    assert report.latchup.figure == pytest.approx(19.9, abs=0.005)
    assert report.latchup.places == []
    assert report.latchup.extra["worst_x_um"] == pytest.approx(20.9, abs=0.01)
    assert report.latchup.extra["worst_y_um"] == pytest.approx(5.0, abs=1.0)


def test_n_plus_20p1_um_from_a_tie_breaks(measure):
    report = measure(cases.lu_b_island(21.1))
    assert report.latchup.figure == pytest.approx(20.1, abs=0.005)
    assert len(report.latchup.places) == 1
    assert report.latchup.places[0].startswith("LU.b: 20.100 um from the nearest pSD tie at (21.100, ")
    assert "in N+ Activ at (3.000, 4.000) to (21.100, 6.000)" in report.latchup.places[0]


@pytest.mark.parametrize("distances", [(12.0, 17.0), (17.0, 12.0)])
def test_worst_distance_is_the_larger_of_two(measure, distances):
    report = measure(cases.lu_b_islands(*distances))
    assert report.latchup.figure == pytest.approx(17.0, abs=0.005)
    assert report.latchup.places == []


@pytest.mark.parametrize("distances", [(21.0, 25.0), (25.0, 21.0)])
def test_every_place_beyond_20_um_is_listed(measure, distances):
    report = measure(cases.lu_b_islands(*distances))
    assert report.latchup.figure == pytest.approx(25.0, abs=0.005)
    assert sorted(float(re.search(r"LU.b: ([0-9.]+) um from", place).group(1))
                  for place in report.latchup.places) == pytest.approx([21.0, 25.0], abs=0.005)


def test_distance_is_euclidean(measure):
    holds = measure(cases.lu_b_diagonal(13.0))
    breaks = measure(cases.lu_b_diagonal(15.0))
    assert holds.latchup.figure == pytest.approx(13 * math.sqrt(2), abs=0.005)
    assert holds.latchup.places == []
    assert breaks.latchup.figure == pytest.approx(15 * math.sqrt(2), abs=0.005)
    assert len(breaks.latchup.places) == 1


@pytest.mark.parametrize("right, distance, violations", [(44.0, 21.5, 1), (41.0, 20.0, 0)])
def test_farthest_point_between_two_ties(measure, right, distance, violations):
    report = measure(cases.lu_b_between_ties(right))
    assert report.latchup.figure == pytest.approx(distance, abs=0.005)
    assert report.latchup.extra["worst_x_um"] == pytest.approx((right + 1) / 2, abs=0.01)
    assert len(report.latchup.places) == violations


def test_corner_outside_a_45_degree_edge_is_not_n_plus(measure):
    report = measure(cases.lu_b_triangle())
    assert report.latchup.figure == pytest.approx(12.0, abs=0.005)


def test_channel_under_gate_poly_is_not_n_plus(measure):
    report = measure(cases.lu_b_gate(with_poly=True))
    assert report.latchup.figure == pytest.approx(18.0, abs=0.005)
    assert report.latchup.places == []


def test_same_activ_without_gate_breaks(measure):
    report = measure(cases.lu_b_gate(with_poly=False))
    assert report.latchup.figure == pytest.approx(22.0, abs=0.005)
    assert len(report.latchup.places) == 1


def test_n_plus_inside_nwell_is_not_checked(measure):
    report = measure(cases.lu_b_nwell_edge(nwell_left=19.0))
    assert report.latchup.figure == pytest.approx(18.0, abs=0.005)
    assert report.latchup.places == []


def test_n_plus_reaching_past_the_nwell_edge_breaks(measure):
    report = measure(cases.lu_b_nwell_edge(nwell_left=24.0))
    assert report.latchup.figure == pytest.approx(23.0, abs=0.005)
    assert len(report.latchup.places) == 1


def test_tie_counts_only_outside_nwell(measure):
    whole = measure(cases.lu_b_tie_under_nwell(0.0))
    half = measure(cases.lu_b_tie_under_nwell(5.0))
    assert whole.latchup.figure == pytest.approx(17.0, abs=0.005)
    assert whole.latchup.places == []
    assert half.latchup.figure == pytest.approx(22.0, abs=0.005)
    assert len(half.latchup.places) == 1


@pytest.mark.parametrize("layer", [cases.PWELL_BLOCK, cases.NSD_BLOCK])
def test_n_plus_under_a_block_layer_is_not_checked(measure, layer):
    report = measure(cases.lu_b_under_block(layer, block_left=19.0))
    assert report.latchup.figure == pytest.approx(18.0, abs=0.005)
    assert report.latchup.places == []


@pytest.mark.parametrize("far, distance, violations", [(19.0, 18.0, 0), (23.0, 22.0, 3)])
def test_cells_below_the_top_are_measured(measure, far, distance, violations):
    report = measure(cases.lu_b_in_subcells(far))
    assert report.latchup.figure == pytest.approx(distance, abs=0.005)
    assert len(report.latchup.places) == violations


def test_n_plus_without_any_tie_breaks(measure):
    report = measure(cases.lu_b_no_tie())
    assert report.latchup.figure == math.inf
    assert len(report.latchup.places) == 2


def test_ties_alone_hold(measure):
    report = measure(cases.lu_b_ties_only())
    assert report.latchup.figure == 0.0
    assert report.violations == 0


# Metal1, lines wider than 0.3 um

@pytest.mark.parametrize("space, run, violations", [
    (0.23, 2.0, 0),
    (0.22, 2.0, 0),
    (0.21, 2.0, 1),
    (0.21, 0.8, 0),
    (0.21, 1.0, 0),
    (0.21, 1.05, 1),
])
def test_metal1_beside_a_0p5_um_line(measure, space, run, violations):
    report = measure(cases.metal_pair("Metal1", 0.5, space, run, length=2.0))
    result = spacing(report, "m1_e")
    assert len(result.places) == violations
    assert report.metal_violations == violations
    if run > 1.0:
        assert result.figure == pytest.approx(space, abs=1e-6)


@pytest.mark.parametrize("width, violations", [(0.30, 0), (0.31, 1)])
def test_metal1_width_must_pass_0p3_um(measure, width, violations):
    report = measure(cases.metal_pair("Metal1", width, 0.21, 2.0))
    assert len(spacing(report, "m1_e").places) == violations


def test_metal1_violation_names_space_run_and_place(measure):
    report = measure(cases.metal_pair("Metal1", 0.5, 0.21, 2.0))
    place = spacing(report, "m1_e").places[0]
    assert "space 0.210 um" in place
    assert "2.000 um run" in place
    assert "(0.000, 0.500) to (2.000, 0.710)" in place


@pytest.mark.parametrize("spaces", [(0.25, 0.40), (0.40, 0.25)])
def test_smallest_metal1_space_is_reported(measure, spaces):
    report = measure(cases.metal1_pairs(*spaces))
    assert spacing(report, "m1_e").figure == pytest.approx(0.25, abs=1e-6)
    assert report.violations == 0


@pytest.mark.parametrize("spaces", [(0.20, 0.21), (0.21, 0.20)])
def test_each_metal1_violation_is_listed(measure, spaces):
    result = spacing(measure(cases.metal1_pairs(*spaces)), "m1_e")
    assert result.figure == pytest.approx(0.20, abs=1e-6)
    assert len(result.places) == 2


@pytest.mark.parametrize("space, violations", [(0.23, 0), (0.21, 1)])
def test_metal1_line_from_a_subcell(measure, space, violations):
    result = spacing(measure(cases.metal1_in_subcells(space)), "m1_e")
    assert result.figure == pytest.approx(space, abs=1e-6)
    assert len(result.places) == violations


def test_notch_in_one_shape_counts(measure):
    assert len(spacing(measure(cases.metal1_notch(0.21)), "m1_e").places) == 1
    assert len(spacing(measure(cases.metal1_notch(0.23)), "m1_e").places) == 0


def test_bridge_splits_the_parallel_run(measure):
    short = spacing(measure(cases.metal1_bridge(0.21, 2.0)), "m1_e")
    long = spacing(measure(cases.metal1_bridge(0.21, 4.2)), "m1_e")
    assert short.places == []
    assert short.figure is None
    assert len(long.places) == 2
    assert all("1.000 um run" not in place and "2.000 um run" in place for place in long.places)


def test_fin_under_the_neighbor_splits_the_parallel_run(measure):
    short = spacing(measure(cases.metal1_fin(0.21, 2.0)), "m1_e")
    long = spacing(measure(cases.metal1_fin(0.21, 4.2)), "m1_e")
    assert short.places == []
    assert len(long.places) == 2
    assert all("2.000 um run" in place for place in long.places)
    assert long.figure == pytest.approx(0.21, abs=1e-6)


@pytest.mark.parametrize("space, violations", [(0.23, 0), (0.21, 1)])
def test_metal1_at_45_degrees(measure, space, violations):
    result = spacing(measure(cases.metal1_diagonal(space)), "m1_e")
    assert result.figure == pytest.approx(space, abs=0.002)
    assert len(result.places) == violations


def test_free_runs_skip_nested_blocks():
    assert free_runs(0, 10, [(3, 4), (2, 6)]) == [(0, 2), (6, 10)]
    assert free_runs(0, 10, [(-1, 1), (9, 12)]) == [(1, 9)]
    assert free_runs(0, 10, [(-1, 11)]) == []


def test_no_neighbor_nearby_gives_no_space(measure):
    result = spacing(measure(cases.metal_pair("Metal1", 0.5, 2.0, 2.0)), "m1_e")
    assert result.figure is None
    assert result.places == []


# Metal2 to Metal5, lines wider than 0.39 um

@pytest.mark.parametrize("metal", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space, violations", [(0.25, 0), (0.23, 1)])
def test_upper_metal_beside_a_0p5_um_line(measure, metal, space, violations):
    report = measure(cases.metal_pair(metal, 0.5, space, 2.0))
    key = f"m{metal[-1]}_e"
    assert len(spacing(report, key).places) == violations
    assert spacing(report, key).figure == pytest.approx(space, abs=1e-6)
    assert report.metal_violations == violations


def test_0p35_um_line_is_wide_on_metal1_only(measure):
    assert len(spacing(measure(cases.metal_pair("Metal1", 0.35, 0.21, 2.0)), "m1_e").places) == 1
    assert measure(cases.metal_pair("Metal2", 0.35, 0.21, 2.0)).metal_violations == 0


# lines wider than 10 um over runs above 10 um

@pytest.mark.parametrize("metal", ["Metal1", "Metal3", "Metal5"])
@pytest.mark.parametrize("width, space, run, violations", [
    (12.0, 0.62, 15.0, 0),
    (12.0, 0.55, 15.0, 1),
    (12.0, 0.55, 9.0, 0),
    (9.5, 0.55, 15.0, 0),
])
def test_wide_and_long(measure, metal, width, space, run, violations):
    report = measure(cases.metal_pair(metal, width, space, run, length=15.0, neighbor=0.5))
    result = spacing(report, f"m{metal[-1]}_f")
    assert len(result.places) == violations
    assert report.metal_violations == violations
    if width > 10 and run > 10:
        assert result.figure == pytest.approx(space, abs=1e-6)


# TopMetal2 and TopMetal1

@pytest.mark.parametrize("width, space, run, violations", [
    (6.0, 5.2, 60.0, 0),
    (6.0, 5.0, 60.0, 0),
    (6.0, 4.8, 60.0, 1),
    (6.0, 4.8, 45.0, 0),
    (4.5, 4.8, 60.0, 0),
])
def test_topmetal2(measure, width, space, run, violations):
    report = measure(cases.topmetal2_pair(width, space, run))
    result = spacing(report, "tm2_br")
    assert len(result.places) == violations
    assert report.metal_violations == violations
    if width > 5 and run > 50:
        assert result.figure == pytest.approx(space, abs=1e-6)


def test_topmetal2_under_ind_is_left_out(measure):
    assert measure(cases.topmetal2_pair(6.0, 4.8, 60.0, under_ind=True)).violations == 0


def test_topmetal1_has_no_wide_line_rule(measure):
    report = measure(cases.topmetal1_pair(2.0))
    assert report.violations == 0
    assert not any(result.key.startswith("tm1") for result in report.spacing)


# the script

def test_script_passes_and_prints_figures(tmp_path):
    result = run_script(cases.write(cases.lu_b_islands(12.0, 17.0), tmp_path, "pass"), "--cell", "case")
    lines = result.stdout.splitlines()
    assert result.returncode == 0, result.stdout + result.stderr
    assert lines[-1] == "LAYOUT RULES PASS"
    assert "lu_b_worst_um = 17.000" in lines[1]
    assert "lu_b_violations = 0" in lines[1]
    assert "metal_wide_space_violations = 0" in lines
    assert all(LINE.match(line) for line in lines[1:-1])


def test_script_fails_on_a_violation(tmp_path):
    result = run_script(cases.write(cases.metal_pair("Metal1", 0.5, 0.21, 2.0), tmp_path, "fail"))
    lines = result.stdout.splitlines()
    assert result.returncode == 1
    assert "m1_e_space_min_um = 0.210, m1_e_violations = 1" in lines
    assert "metal_wide_space_violations = 1" in lines
    assert any(line.startswith("M1.e: Metal1 space 0.210 um") for line in lines)
    assert lines[-1] == "LAYOUT RULES FAIL: 1 violation"


def test_script_fails_without_a_tie(tmp_path):
    result = run_script(cases.write(cases.lu_b_no_tie(), tmp_path, "no_tie"))
    lines = result.stdout.splitlines()
    assert result.returncode == 1
    assert "lu_b_worst_um = inf, lu_b_violations = 2" in lines
    assert lines[-1] == "LAYOUT RULES FAIL: 2 violations"


def test_missing_gds_fails(tmp_path):
    result = run_script(tmp_path / "lna_core.gds")
    assert result.returncode == 2
    assert "no GDS file at" in result.stderr
    assert result.stdout.splitlines()[-1].startswith("LAYOUT RULES NOT RUN")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    result = run_script(path)
    assert result.returncode == 2
    assert "not a GDSII stream" in result.stderr


def test_truncated_gds_fails(tmp_path):
    whole = cases.write(cases.lu_b_island(10.0), tmp_path, "whole").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    result = run_script(path)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_missing_cell_fails(tmp_path):
    result = run_script(cases.write(cases.lu_b_island(10.0), tmp_path, "case"), "--cell", "lna_core")
    assert result.returncode == 2
    assert "no cell named lna_core" in result.stderr


def test_gds_without_cells_fails(tmp_path):
    path = tmp_path / "empty.gds"
    gdstk.Library().write_gds(str(path))
    result = run_script(path)
    assert result.returncode == 2
    assert "holds no cell" in result.stderr


def test_two_top_cells_need_a_cell_name(tmp_path):
    path = cases.write(cases.two_top_cells(), tmp_path, "two")
    with pytest.raises(LayoutError, match="needs --cell"):
        check(path)
    assert run_script(path, "--cell", "case").returncode == 0


@pytest.mark.parametrize("drawing, message", [
    (cases.no_activ, "no Activ"),
    (cases.no_metal, "no metal"),
])
def test_layout_without_activ_or_metal_fails(tmp_path, drawing, message):
    result = run_script(cases.write(drawing(), tmp_path, "empty"))
    assert result.returncode == 2
    assert message in result.stderr
