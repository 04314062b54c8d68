import math

import numpy as np
import pytest

from model.driver_edges import capacitance, edge_times, main


def trapezoid(rise, fall, period=2e-9, step=1e-12, cycles=3):
    """0.1 to 0.3 V square wave with linear edges of the given 0 to 100% times."""
    t = np.arange(0, cycles * period, step)
    phase = np.mod(t, period)
    half = period / 2
    v = np.where(phase < rise, phase / rise,
                 np.where(phase < half, 1.0,
                          np.where(phase < half + fall, 1 - (phase - half) / fall, 0.0)))
    return t, 0.1 + 0.2 * v


def test_linear_edges_give_sixty_percent_of_the_ramp():
    t, v = trapezoid(rise=100e-12, fall=200e-12)
    rise, fall = edge_times(t, v, 0.5e-9, 5.5e-9)
    assert rise == pytest.approx(60e-12, abs=1e-12)
    assert fall == pytest.approx(120e-12, abs=1e-12)


def test_slower_rise_is_reported_as_rise():
    t, v = trapezoid(rise=200e-12, fall=100e-12)
    rise, fall = edge_times(t, v, 0.5e-9, 5.5e-9)
    assert rise == pytest.approx(120e-12, abs=1e-12)
    assert fall == pytest.approx(60e-12, abs=1e-12)


def test_worst_edge_is_picked_in_either_order():
    # one rising edge stretched to a 300 ps ramp, first at 2 ns, then at 4 ns
    for slow_edge in (2e-9, 4e-9):
        t, v = trapezoid(rise=100e-12, fall=100e-12)
        phase = t - slow_edge
        ramp = (phase >= 0) & (phase < 300e-12)
        v[ramp] = 0.1 + 0.2 * phase[ramp] / 300e-12
        rise, fall = edge_times(t, v, 0.5e-9, 5.5e-9)
        assert rise == pytest.approx(180e-12, abs=2e-12)
        assert fall == pytest.approx(60e-12, abs=1e-12)


def test_flat_signal_fails():
    t = np.linspace(0, 4e-9, 100)
    with pytest.raises(ValueError):
        edge_times(t, np.full_like(t, 0.2), 0.5e-9, 3.5e-9)


def test_window_outside_data_fails():
    t, v = trapezoid(rise=100e-12, fall=100e-12)
    with pytest.raises(ValueError):
        edge_times(t, v, 0.5e-9, 9e-9)


def test_capacitance_of_one_picofarad():
    frequency = 500e6
    current = -2 * math.pi * frequency * 1e-12
    assert capacitance(frequency, current) == pytest.approx(1e-12, rel=1e-9)


def test_capacitance_sign_is_checked():
    with pytest.raises(ValueError):
        capacitance(500e6, 2 * math.pi * 500e6 * 1e-12)


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        main([str(tmp_path / "none.txt"), "--start", "0", "--stop", "1e-9",
              "--ac-current-imag=-1e-3", "--frequency", "5e8"])


def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(pad)\n0 0.1\n1e-12 x\n2e-12 0.2\n")
    with pytest.raises(ValueError):
        main([str(path), "--start", "0", "--stop", "2e-12",
              "--ac-current-imag=-1e-3", "--frequency", "5e8"])


def test_wave_file_end_to_end(tmp_path, capsys):
    t, v = trapezoid(rise=100e-12, fall=200e-12)
    path = tmp_path / "waves.txt"
    path.write_text("time v(pad)\n" + "\n".join(f"{a:.6e} {b:.6e}" for a, b in zip(t, v)))
    main([str(path), "--start", "0.5e-9", "--stop", "5.5e-9",
          f"--ac-current-imag={-2 * math.pi * 5e8 * 300e-15}", "--frequency", "5e8"])
    out = capsys.readouterr().out
    assert "rise_ps = 60.00" in out
    assert "fall_ps = 120.00" in out
    assert "pad_ff = 300.00" in out
