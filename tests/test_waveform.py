"""wrdata reader checks"""

import math
import shutil
import subprocess

import numpy as np
import pytest

from irota import measure
from irota.waveform import WaveformError, read_wrdata

NAMES = ["v(ck0)", "v(ck1)", "i(vdd)"]


def write(path, names, rows):
    """Write rows the way ngspice's wrdata lays them out."""
    lines = ["".join(f" {name:<15}" for name in ["time", *names])]
    lines += ["".join(f"{value: .8e} " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def table(points=50):
    time = np.arange(points) * 10e-12
    return np.column_stack([time, 0.9 + 0.9 * np.sin(2e9 * time), 0.9 - 0.9 * np.sin(2e9 * time),
                            np.full(points, -2.5e-3)])


@pytest.fixture
def good(tmp_path):
    return write(tmp_path / "good.txt", NAMES, table())


# Normal reading

def test_read_gives_time_and_vectors(good):
    wave = read_wrdata(good, NAMES)
    rows = table()
    assert len(wave) == 50
    np.testing.assert_allclose(wave.time, rows[:, 0], rtol=1e-8)
    np.testing.assert_allclose(wave["v(ck0)"], rows[:, 1], rtol=1e-8)
    np.testing.assert_allclose(wave["v(ck1)"], rows[:, 2], rtol=1e-8)
    np.testing.assert_allclose(wave["i(vdd)"], -2.5e-3)
    assert wave.scale == "time"


def test_names_ignore_case(good):
    wave = read_wrdata(good, ["V(CK0)", "v(Ck1)", "I(VDD)"])
    assert "v(ck0)" in wave and "V(CK1)" in wave
    np.testing.assert_array_equal(wave["V(Ck0)"], wave["v(ck0)"])
    with pytest.raises(KeyError, match="no vector 'v\\(ck2\\)'"):
        wave["v(ck2)"]


def test_read_a_single_name(tmp_path):
    path = write(tmp_path / "one.txt", ["v(out)"], table()[:, :2])
    np.testing.assert_allclose(read_wrdata(path, "v(out)")["v(out)"], table()[:, 1], rtol=1e-8)


# Missing and damaged files

def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such waveform file"):
        read_wrdata(tmp_path / "absent.txt", NAMES)


@pytest.mark.parametrize("text", ["", "\n\n  \n"])
def test_empty_file(tmp_path, text):
    path = tmp_path / "empty.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match="empty"):
        read_wrdata(path, NAMES)


def test_header_without_rows(tmp_path):
    path = write(tmp_path / "header.txt", NAMES, [])
    with pytest.raises(WaveformError, match="no data rows"):
        read_wrdata(path, NAMES)


@pytest.mark.parametrize("names", [["v(ck0)", "v(ck2)", "i(vdd)"], ["v(ck0)", "v(ck1)"],
                                   ["v(ck0)", "v(ck1)", "i(vdd)", "v(ck3)"], ["v(ck1)", "v(ck0)", "i(vdd)"]])
def test_header_must_match(good, names):
    with pytest.raises(WaveformError, match="do not match"):
        read_wrdata(good, names)


def test_file_without_names_is_refused(tmp_path):
    path = tmp_path / "bare.txt"
    path.write_text("\n".join(" ".join(f"{value:.8e}" for value in row) for row in table()) + "\n")
    with pytest.raises(WaveformError, match="wr_vecnames"):
        read_wrdata(path, NAMES)


def test_truncated_file(good):
    text = good.read_text()
    good.write_text(text[:len(text) - 40])
    with pytest.raises(WaveformError, match="line 51: 2 columns instead of 4 .truncated"):
        read_wrdata(good, NAMES)


@pytest.mark.parametrize("word", ["1.2e-0x", "nan", "inf", "\x00\x7f"])
def test_garbled_value(good, word):
    lines = good.read_text().splitlines()
    words = lines[20].split()
    words[2] = word
    lines[20] = " ".join(words)
    good.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="line 21: .* is not a finite number"):
        read_wrdata(good, NAMES)


@pytest.mark.parametrize("shift", [-1e-15, -5e-12, -1e-9])
def test_time_must_not_go_back(tmp_path, shift):
    rows = table()
    rows[30, 0] = rows[29, 0] + shift
    path = write(tmp_path / "time.txt", NAMES, rows)
    with pytest.raises(WaveformError, match="line 32: time .* goes back"):
        read_wrdata(path, NAMES)


def test_repeated_time_point_is_read(tmp_path):
    # Repeat a point as wrdata does at a breakpoint, on a ramp with a known crossing
    time = np.array([0, 10, 20, 20, 30, 40]) * 1e-12
    ramp = np.array([0.0, 0.2, 0.4, 0.4, 0.6, 0.8])
    rows = np.column_stack([time, ramp, 0.8 - ramp, np.full(len(time), -1e-3)])
    wave = read_wrdata(write(tmp_path / "breakpoint.txt", NAMES, rows), NAMES)
    assert len(wave) == 6
    assert wave.time[2] == wave.time[3]

    # Cross at exactly 25 ps rising and falling
    rise = measure.crossings(wave.time, wave["v(ck0)"], 0.5, "rise")
    fall = measure.crossings(wave.time, wave["v(ck1)"], 0.3, "fall")
    np.testing.assert_allclose(rise, [25e-12], atol=1e-18)
    np.testing.assert_allclose(fall, [25e-12], atol=1e-18)
    assert len(measure.crossings(wave.time, wave["v(ck0)"], 0.5, "fall")) == 0


def test_repeated_point_at_a_crossing(tmp_path):
    # Put the repeat exactly on the level, so one crossing is counted once
    time = np.array([0, 10, 10, 20]) * 1e-12
    value = np.array([0.0, 0.5, 0.5, 1.0])
    rows = np.column_stack([time, value, value, value])
    wave = read_wrdata(write(tmp_path / "level.txt", NAMES, rows), NAMES)
    np.testing.assert_allclose(measure.crossings(wave.time, wave["v(ck0)"], 0.5, "rise"), [10e-12], atol=1e-18)


def test_errors_are_value_errors():
    assert issubclass(WaveformError, ValueError)


# Real ngspice output

def test_ngspice_rc_step(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / "rc.sp").write_text("""rc step into 1 ns
v1 in 0 pulse(0 1 1n 1p 1p 10n 20n)
r1 in out 1k
c1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 5p 6n 0 5p
wrdata rc.txt v(in) v(out) i(v1)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=60)
    wave = read_wrdata(tmp_path / "rc.txt", ["v(in)", "v(out)", "i(v1)"])

    # Check the time constant at 1 - 1/e
    start = measure.crossings(wave.time, wave["v(in)"], 0.5)[0]
    settle = measure.crossings(wave.time, wave["v(out)"], 1 - 1 / math.e)[0]
    assert settle - start == pytest.approx(1e-9, abs=5e-12)

    # Check that the source delivers the charge on the capacitor
    energy = 1e-12 * 1.0 * wave["v(out)"][-1]
    power = measure.delivered_power(wave.time, wave["i(v1)"], wave["v(in)"], 0.5e-9, 6e-9)
    assert power == pytest.approx(energy / 5.5e-9, rel=1e-2)
