# =============================================================================
# test_waveform.py  Tests of the ngspice file readers
# =============================================================================

import pytest

from wastherm.waveform import MeasurementError, crossings, read_raw_last, read_values, read_wrdata, value_at


def test_wrdata_pairs(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text(" 0.0 1.0 0.0 5.0\n 1.0 2.0 1.0 6.0\n")
    time, columns = read_wrdata(path, ["a", "b"])
    assert time == [0.0, 1.0]
    assert columns == {"a": [1.0, 2.0], "b": [5.0, 6.0]}


def test_wrdata_wrong_width_and_text(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("0.0 1.0 0.0\n")
    with pytest.raises(MeasurementError, match="columns"):
        read_wrdata(path, ["a", "b"])
    path.write_text("0.0 1.0\n1.0 nan\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["a"])
    with pytest.raises(MeasurementError, match="no such"):
        read_wrdata(tmp_path / "none.dat", ["a"])


def test_values_take_the_last(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("vbe = 0.61\nother line\nVBE = 0.62\ndvbe = 5.4e-2\n")
    assert read_values(path, ["vbe", "dvbe"]) == {"vbe": 0.62, "dvbe": 0.054}
    with pytest.raises(MeasurementError, match="gain"):
        read_values(path, ["gain"])
    path.write_text("vbe = failed\n")
    with pytest.raises(MeasurementError):
        read_values(path, ["vbe"])


def test_interpolation_and_crossings():
    time, values = [0.0, 1.0, 2.0], [0.0, 1.0, 0.0]
    assert value_at(time, values, 0.25) == pytest.approx(0.25)
    assert crossings(time, values, 0.5) == [pytest.approx(0.5)]
    assert crossings(time, values, 0.5, rising=False) == [pytest.approx(1.5)]
    with pytest.raises(MeasurementError):
        value_at(time, values, 3.0)


RAW = """Title: power_up at tt
Date: Fri Dec 25 12:00:00  2026
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
	0	time	time
	1	v(vbe)	voltage
	2	v(dvbe)	voltage
Values:
 0	0.000000000000000e+00
	0.000000000000000e+00
	0.000000000000000e+00

 1	4.000000000000000e-04
	6.235960000000000e-01
	5.504420000000000e-02
"""


def test_raw_takes_the_last_point(tmp_path):
    path = tmp_path / "power_up.raw"
    path.write_text(RAW)
    assert read_raw_last(path) == {"time": 4e-4, "v(vbe)": 0.623596, "v(dvbe)": 0.0550442}


def test_raw_cut_short_or_not_raw_fails(tmp_path):
    path = tmp_path / "power_up.raw"
    path.write_text(RAW.rsplit("\t", 1)[0] + "\n")
    with pytest.raises(MeasurementError, match="whole points"):
        read_raw_last(path)
    path.write_text("Binary:\n")
    with pytest.raises(MeasurementError, match="not an ASCII raw"):
        read_raw_last(path)
    with pytest.raises(MeasurementError, match="no such"):
        read_raw_last(tmp_path / "none.raw")
