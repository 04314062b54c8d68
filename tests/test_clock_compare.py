import numpy as np
import pytest

from model import budget, burst, measure
from test_measure import report, synthetic_lane
from test_model_figures import flat_model

UI = 1e-9
CENTRE = 0.55e-9  # the flat model's data crosses 50 ps after each launch


def model_clock(rise=0.0, fall=0.0):
    """Flat model whose clock crosses rise and fall seconds after its data centre."""
    model = flat_model()
    model.crossing = {"rise": CENTRE + rise, "fall": CENTRE + UI + fall}
    return model


def saved(tmp_path, model):
    path = tmp_path / "model.npz"
    budget.save(model, path)
    return str(path)


# RECEIVED DATA

def test_received_crossings_follow_each_direction_launch():
    phases = {"even_rise": 0.0, "even_fall": 20e-12, "odd_rise": 5e-12, "odd_fall": 30e-12}
    model = flat_model()
    bits = np.array([1, 1, 0, 1, 0, 0, 1, 0, 0, 1])
    times = np.arange(-2e-9, 12e-9, 0.5e-12)
    wave = burst.received(model.step, bits, phases, times)
    rising = measure.crossings(times, wave, direction=+1)
    falling = measure.crossings(times, wave, direction=-1)
    assert rising == pytest.approx(np.array([0, 3, 6, 9]) * UI + [0, 5e-12, 0, 5e-12] + 50e-12, abs=0.01e-12)
    assert falling == pytest.approx(np.array([2, 4, 7]) * UI + [20e-12, 20e-12, 30e-12] + 50e-12,
                                    abs=0.01e-12)


# MODEL CLOCK FROM ITS CENTRED EYE

@pytest.mark.parametrize("rise, fall", [(0.0, 0.0), (12e-12, -7e-12), (-7e-12, 12e-12)])
def test_model_clock_from_its_centre(rise, fall):
    bits, kinds = burst.payload_bits()
    offsets = model_clock(rise, fall).centred_clock(bits, kinds)
    assert offsets["rising"] == pytest.approx(rise, abs=0.01e-12)
    assert offsets["falling"] == pytest.approx(fall, abs=0.01e-12)


def test_later_data_puts_the_clock_ahead_of_its_centre():
    model = model_clock()
    model.data_phases = {key: 15e-12 for key in model.data_phases}
    offsets = model.centred_clock(*burst.payload_bits())
    assert offsets["rising"] == pytest.approx(-15e-12, abs=0.01e-12)
    assert offsets["falling"] == pytest.approx(-15e-12, abs=0.01e-12)


def test_model_clock_at_the_code_in_use():
    # code 6 moves the rising crossing 30 ps and the falling one 42 ps from code 4
    model = model_clock()
    model.delays[6] = {"rise": 90e-12, "fall": 102e-12}
    model.code = 6
    offsets = model.centred_clock(*burst.payload_bits())
    assert offsets["rising"] == pytest.approx(30e-12, abs=0.01e-12)
    assert offsets["falling"] == pytest.approx(42e-12, abs=0.01e-12)


def test_model_clock_needs_prbs_bits():
    bits, kinds = burst.payload_bits()
    with pytest.raises(ValueError, match="no PRBS"):
        model_clock().centred_clock(bits, np.array(["slow"] * bits.size))


# OFFSET ERROR

@pytest.mark.parametrize("model_offsets, errors, worst", [
    ({"rising": 24e-12, "falling": 11e-12}, {"rising": 4e-12, "falling": -9e-12}, -9e-12),
    ({"rising": 11e-12, "falling": 24e-12}, {"rising": -9e-12, "falling": 4e-12}, -9e-12),
    ({"rising": 29e-12, "falling": 16e-12}, {"rising": 9e-12, "falling": -4e-12}, 9e-12),
    ({"rising": 16e-12, "falling": 29e-12}, {"rising": -4e-12, "falling": 9e-12}, 9e-12),
])
def test_offset_error_takes_the_worse_direction(model_offsets, errors, worst):
    # the lane's ranges both have their middle at 20 ps
    lane = {"rising": (15e-12, 25e-12), "falling": (10e-12, 30e-12)}
    found, larger = budget.clock_offset_error(model_offsets, lane)
    assert found == pytest.approx(errors, abs=1e-18)
    assert larger == pytest.approx(worst, abs=1e-18)


@pytest.mark.parametrize("model_offsets, lane", [
    ({"rising": 0.0}, {"rising": (0.0, 0.0), "falling": (0.0, 0.0)}),
    ({"rising": 0.0, "falling": 0.0}, {"rising": (0.0, 0.0)}),
    ({"rising": np.nan, "falling": 0.0}, {"rising": (0.0, 0.0), "falling": (0.0, 0.0)}),
])
def test_offset_error_needs_both_directions(model_offsets, lane):
    with pytest.raises(ValueError):
        budget.clock_offset_error(model_offsets, lane)


# LANE REPORT

@pytest.mark.parametrize("lane_shift, model_shift, error", [(10e-12, 0.0, -10.0), (0.0, 10e-12, 10.0)])
def test_lane_clock_later_than_the_model_is_negative(tmp_path, capsys, lane_shift, model_shift, error):
    lane = synthetic_lane(tmp_path, clock_shift=lane_shift)
    model = saved(tmp_path, model_clock(model_shift, model_shift))
    status, figures, err = report(capsys, *lane, "--model", model)
    assert status == 0, err
    assert figures["clock_offset_ps"] == pytest.approx([lane_shift * 1e12] * 4, abs=0.2)
    assert figures["model_centre_clock_offset_ps"] == pytest.approx([model_shift * 1e12] * 2, abs=0.01)
    assert figures["model_clock_offset_error_ps"] == pytest.approx([error], abs=0.2)


def test_rising_and_falling_are_compared_edge_by_edge(tmp_path, capsys):
    # the lane's falling crossings are 12 ps later than its rising ones, and so are the model's
    lane = synthetic_lane(tmp_path, clock_shift=8e-12, clock_duty=12e-12)
    model = saved(tmp_path, model_clock(8e-12, 20e-12))
    status, figures, err = report(capsys, *lane, "--model", model)
    assert status == 0, err
    assert figures["clock_offset_ps"] == pytest.approx([8, 8, 20, 20], abs=0.2)
    assert figures["model_centre_clock_offset_ps"] == pytest.approx([8, 20], abs=0.01)
    assert figures["model_clock_offset_error_ps"] == pytest.approx([0], abs=0.2)


@pytest.mark.parametrize("rise, fall, worst", [(4e-12, -9e-12, -9.0), (-9e-12, 4e-12, -9.0),
                                               (9e-12, -4e-12, 9.0), (-4e-12, 9e-12, 9.0)])
def test_lane_report_prints_the_worse_direction(tmp_path, capsys, rise, fall, worst):
    lane = synthetic_lane(tmp_path)
    status, figures, err = report(capsys, *lane, "--model", saved(tmp_path, model_clock(rise, fall)))
    assert status == 0, err
    assert figures["model_centre_clock_offset_ps"] == pytest.approx([rise * 1e12, fall * 1e12], abs=0.01)
    assert figures["model_clock_offset_error_ps"] == pytest.approx([worst], abs=0.2)


def test_lane_without_model_prints_no_clock_comparison(tmp_path, capsys):
    status, figures, err = report(capsys, *synthetic_lane(tmp_path))
    assert status == 0, err
    assert "model_centre_clock_offset_ps" not in figures and "model_clock_offset_error_ps" not in figures


# MISSING OR GARBLED MODEL

def test_missing_model_prints_no_clock_comparison(tmp_path, capsys):
    status, figures, err = report(capsys, *synthetic_lane(tmp_path), "--model", str(tmp_path / "none.npz"))
    assert status != 0
    assert "model_centre_clock_offset_ps" not in figures and "model_clock_offset_error_ps" not in figures


def test_model_without_its_falling_crossing_fails(tmp_path, capsys):
    path = saved(tmp_path, model_clock())
    with np.load(path) as data:
        kept = {key: data[key] for key in data.files if key != "crossing_fall"}
    np.savez(path, **kept)
    status, figures, err = report(capsys, *synthetic_lane(tmp_path), "--model", path)
    assert status != 0
    assert "missing 'crossing_fall" in err
    assert "model_clock_offset_error_ps" not in figures


def test_model_with_a_crossing_of_nan_fails(tmp_path, capsys):
    status, figures, err = report(capsys, *synthetic_lane(tmp_path), "--model",
                                  saved(tmp_path, model_clock(rise=np.nan)))
    assert status != 0
    assert "not finite" in err
    assert "model_clock_offset_error_ps" not in figures


def test_model_whose_data_never_crosses_fails(tmp_path, capsys):
    model = model_clock()
    model.step.values = np.zeros_like(model.step.values)
    model.step.final = 0.0
    status, figures, err = report(capsys, *synthetic_lane(tmp_path), "--model", saved(tmp_path, model))
    assert status != 0
    assert "0 data crossing(s)" in err
    assert "model_clock_offset_error_ps" not in figures
