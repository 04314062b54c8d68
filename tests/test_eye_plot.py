import numpy as np
import pytest

from model import measure
from model.eye_plot import clock_marks, plot_eye
from model.prbs import prbs7_bits

UI = 1e-9


def prbs_wave(bits=96, rise=100e-12, step=5e-12):
    """PRBS7 of +-100 mV with linear edges centred on whole UIs, so the eye centre is at UI/2."""
    levels = np.where(np.array(prbs7_bits(bits)) == 1, 0.1, -0.1)
    times = np.arange(bits) * UI
    corners = np.concatenate([[time + rise / 2, time + UI - rise / 2] for time in times])
    grid = np.arange(corners[0], corners[-1], step)
    return grid, np.interp(grid, corners, np.repeat(levels, 2))


def clock(rising, falling, count=80, height=0.18):
    """Crossings on every bit's centre, rising and falling by turns, late by the given offsets."""
    directions = np.where(np.arange(count) % 2 == 0, 1, -1)
    times = UI / 2 + (np.arange(count) + 4) * UI + np.where(directions == 1, rising, falling)
    return {"times": times, "directions": directions, "height": height,
            "top": height / 2, "bottom": -height / 2, "width_ui": 0.8}


@pytest.mark.parametrize("rising, falling", [(30e-12, -10e-12), (-10e-12, 30e-12)])
def test_clock_marks_fold_each_edge_onto_the_eye(rising, falling):
    marks = clock_marks(clock(rising, falling), UI / 2, UI)
    assert marks["rising"] == pytest.approx(np.full(40, rising), abs=1e-15)
    assert marks["falling"] == pytest.approx(np.full(40, falling), abs=1e-15)


def test_clock_marks_wrap_to_the_nearer_centre():
    marks = clock_marks(clock(0.6e-9, -0.45e-9), UI / 2, UI)
    assert marks["rising"] == pytest.approx(np.full(40, -0.4e-9), abs=1e-15)
    assert marks["falling"] == pytest.approx(np.full(40, -0.45e-9), abs=1e-15)


@pytest.mark.parametrize("change, message", [
    (lambda marks: marks.pop("top"), "need top"),
    (lambda marks: marks.update(times=np.array([])), "0 clock crossings"),
    (lambda marks: marks.update(directions=marks["directions"][:-1]), "79 edge directions"),
])
def test_clock_marks_missing_or_garbled(change, message):
    marks = clock(30e-12, -10e-12)
    change(marks)
    with pytest.raises(ValueError, match=message):
        clock_marks(marks, UI / 2, UI)


def test_eye_plot_labels_both_eyes(tmp_path):
    t, v = prbs_wave()
    path = tmp_path / "eye.png"
    opening = measure.eye(t, v, 4 * UI, 90 * UI, UI)
    drawn = plot_eye(t, v, 4 * UI, 90 * UI, opening["centre"], UI, path, "test eye", opening,
                     clock(22e-12, 14e-12, height=0.1513))
    assert opening["centre"] == pytest.approx(UI / 2, abs=1e-13)
    assert drawn["labels"] == [
        f"centred on the data: height {opening['height'] * 1e3:.1f} mV, width {opening['width_ui']:.3f} UI",
        "at the clock's crossings: height 151.3 mV, width 0.800 UI",
        "rising clock crossings, +22 to +22 ps",
        "falling clock crossings, +14 to +14 ps",
    ]
    assert drawn["clock_ps"]["rising"] == pytest.approx(np.full(40, 22.0), abs=1e-3)
    assert 0 < path.stat().st_size < 150_000


def test_eye_plot_without_a_clock_marks_nothing(tmp_path):
    t, v = prbs_wave()
    drawn = plot_eye(t, v, 4 * UI, 90 * UI, UI / 2, UI, tmp_path / "eye.png", "test eye")
    assert len(drawn["labels"]) == 1 and drawn["clock_ps"] == {}
