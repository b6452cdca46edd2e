# ---------------------------------------------------------------------------
# test_plots.py  readers and output of the datasheet plots
# ---------------------------------------------------------------------------
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import plots  # noqa: E402
import system  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "plots"
VDD = 1.08


def write_columns(path, axis, traces):
    """A wrdata file: the axis repeated before each trace's columns."""
    rows = [" ".join(f"{axis[n]:.10e} {' '.join(f'{v:.10e}' for v in trace[n])}" for trace in traces)
            for n in range(len(axis))]
    path.write_text("\n".join(rows) + "\n")


@pytest.fixture
def run(tmp_path):
    """A run folder of three frequencies and a calibration of five rows."""
    freq = np.array([1e6, 2e6, 3e6])
    wanted = [np.column_stack((2 * np.ones(3), np.zeros(3)))] * 2
    image = [np.column_stack((np.zeros(3), 0.1 * np.ones(3)))] * 2
    write_columns(tmp_path / "wanted.dat", freq, wanted)
    write_columns(tmp_path / "image.dat", freq, image)
    (tmp_path / "header.spice").write_text(f"* ss_hot\n.temp 85\n.param vdd={VDD}\n.param iref=9e-06\n")
    time = np.array([0, 1, 2, 3, 4]) * 1e-6
    high = VDD * np.ones(5)
    signal = {name: np.zeros(5) for name in system.SAVED}
    signal["v(EN)"] = np.array([0, 0, 1, 1, 1]) * VDD
    signal["v(KICK)"] = np.array([0, 0, 0, 1, 1]) * VDD
    signal["v(DONE)"] = np.array([0, 0, 0, 0, 1]) * VDD
    signal["v(CODE5)"] = high
    signal["v(CODE0)"] = np.array([0, 0, 0, 0.95, 0.95]) * VDD
    write_columns(tmp_path / "cal.dat", time, [signal[name][:, None] for name in system.SAVED])
    return tmp_path


def test_response_in_megahertz_and_decibels(run):
    freq, wanted, image = plots.response(run)
    assert freq.tolist() == [1.0, 2.0, 3.0]
    assert wanted == pytest.approx(20 * np.log10(2) * np.ones(3))
    assert image == pytest.approx(-20 * np.ones(3))


@pytest.mark.parametrize("name", ["wanted.dat", "image.dat"])
def test_missing_or_garbled_response_fails(run, name):
    (run / name).write_text((run / name).read_text().replace("e+06", "e+0x", 1))
    with pytest.raises(measure.MeasureError, match="not numeric"):
        plots.response(run)
    (run / name).unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        plots.response(run)


def test_image_on_another_axis_fails(run):
    (run / "image.dat").write_text((run / "image.dat").read_text().replace("3.0000000000e+06", "4.0000000000e+06"))
    with pytest.raises(measure.MeasureError, match="different frequency axes"):
        plots.response(run)


def test_supply_from_the_header(run):
    assert plots.supply(run) == VDD


@pytest.mark.parametrize("text, message", [
    (".param iref=9e-06\n", "0 .param vdd"),
    (".param vdd=1.2\n.param vdd=1.08\n", "2 .param vdd"),
    (".param vdd={supply}\n", "not a number"),
    (".param vdd=12\n", "outside 0.5 to 2 V"),
])
def test_unreadable_supply_fails(run, text, message):
    (run / "header.spice").write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        plots.supply(run)


def test_calibration_code_and_events(run):
    time, code, _, events = plots.calibration(run)
    assert time.tolist() == pytest.approx([0, 1, 2, 3, 4])
    assert code.tolist() == [32, 32, 32, 33, 33]
    assert events == pytest.approx({"EN": 1.5, "KICK": 2.5, "DONE": 3.5})


def test_calibration_without_done_or_header_fails(run):
    (run / "cal.dat").write_text("\n".join((run / "cal.dat").read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(measure.MeasureError, match="no rising edge"):
        plots.calibration(run)
    (run / "header.spice").unlink()
    with pytest.raises(measure.MeasureError, match="header.spice is missing"):
        plots.calibration(run)


def test_garbled_calibration_fails(run):
    lines = (run / "cal.dat").read_text().splitlines()
    (run / "cal.dat").write_text("\n".join(lines[:2] + [lines[2][:40]] + lines[3:]) + "\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        plots.calibration(run)


def test_dies_of_the_case():
    errors = plots.dies(CASE)
    assert errors.size == 1000
    assert np.all(np.abs(errors) < 10)


@pytest.mark.parametrize("text, message", [
    ("", "fewer than two"),
    ("1.5\n", "fewer than two"),
    ("1.5\n-2.0 0.3\n", ":2 is not one number"),
    ("1.5\nabc\n", ":2 is not one number"),
    ("1.5\nnan\n", "nan or inf"),
])
def test_garbled_dies_fail(tmp_path, text, message):
    (tmp_path / "dies.txt").write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        plots.dies(tmp_path)


def test_missing_dies_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        plots.dies(tmp_path)


def png_size(path):
    """Width and height from a PNG's IHDR chunk."""
    head = path.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


@pytest.mark.parametrize("plot", ["passband", "calibration", "histogram"])
def test_small_png_and_its_caption(run, tmp_path, capsys, plot):
    folder = CASE if plot == "histogram" else run
    png = tmp_path / f"{plot}.png"
    plots.main([plot, str(png), str(folder), "--source", "case run"])
    width, height = png_size(png)
    assert width <= 800 and height <= 500 and png.stat().st_size < 100_000
    assert capsys.readouterr().out.strip() == f"{png}: {folder}; case run"


def test_plot_without_source_or_with_two_folders_fails(run):
    with pytest.raises(SystemExit):
        plots.main(["calibration", str(run / "out.png"), str(run)])
    with pytest.raises(SystemExit):
        plots.main(["calibration", str(run / "out.png"), str(run), str(run), "--source", "x"])
