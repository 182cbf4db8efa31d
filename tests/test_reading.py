# =============================================================================
# test_reading.py  Tests of the trimmed reading over temperature
# =============================================================================

from wastherm.core_fit import CoreFit
from wastherm.parameters import SWEEP, BlockRuns
from wastherm.reading import GRID, conversions, write_table
from wastherm.trim import two_point_trim, worst_error

CORE = CoreFit(vg0=0.979, vbe_tr=0.6236, eta=4.26, m=1.0, r=1.057, tr=27.0, vbe_residual=0.0, dvbe_residual=0.0)
RUNS = BlockRuns(tuple((temperature, CORE.vbe(temperature), CORE.dvbe(temperature), 0.0) for temperature in SWEEP),
                 gain=1e6, alpha=9.0, cint_ratio=10.0, vc=0.0, leak=0.0, cu=24.6e-15, cint_dvbe_ratio=10.0,
                 cross_vbe=0.0, cross_dvbe=0.0)


def test_grid_spans_the_range_in_quarter_degrees():
    assert len(GRID) == 341
    assert GRID[0] == 0.0 and GRID[-1] == 85.0
    assert all(later - earlier == 0.25 for earlier, later in zip(GRID, GRID[1:]))
    assert 10.0 in GRID and 75.0 in GRID


def test_trimmed_reading_stays_within_a_count():
    points = conversions(RUNS, CORE)
    assert [temperature for temperature, _ in points] == GRID
    assert all(later >= earlier for (_, earlier), (_, later) in zip(points, points[1:]))
    assert all(later > earlier for (_, earlier), (_, later) in zip(points[::4], points[4::4]))
    trim = two_point_trim(points)

    # about 0.7 C a count, and the curvature with alpha = 9 is a small part of it
    assert 0.6 < trim.slope < 0.8
    assert abs(worst_error(trim, points).error) <= trim.slope


def test_small_alpha_bends_the_reading():
    # with alpha = 1 the reference falls with temperature, past the 2 C limit
    bent = BlockRuns(RUNS.points, gain=1e6, alpha=1.0, cint_ratio=10.0 / 9.0, vc=0.0, leak=0.0, cu=24.6e-15,
                     cint_dvbe_ratio=10.0 / 9.0, cross_vbe=0.0, cross_dvbe=0.0)
    points = conversions(bent, CORE)
    assert abs(worst_error(two_point_trim(points), points).error) > 2.0


def test_table_holds_each_temperature(tmp_path):
    points = [(0.0, 416), (10.0, 430), (75.0, 523), (85.0, 538)]
    path = tmp_path / "trim.csv"
    write_table(path, points, two_point_trim(points))
    lines = path.read_text().splitlines()
    assert lines[0] == "temperature_c,count,reading_c,error_c"
    assert lines[2] == "10,430,10.0000,0.0000"
    assert len(lines) == 5


def test_fine_grid_finds_the_sawtooth_peak():
    # the 5 C points are a subset of the grid, so the grid's worst can only be
    # larger, and on a 0.7 C sawtooth it lies within a count of its peak
    points = conversions(RUNS, CORE)
    coarse = [point for point in points if point[0] in SWEEP]
    trim = two_point_trim(points)
    fine_worst = abs(worst_error(trim, points).error)
    assert fine_worst >= abs(worst_error(trim, coarse).error)
    assert trim.slope - 0.25 <= fine_worst <= trim.slope + 0.25
