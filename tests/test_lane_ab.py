import numpy as np
import pytest

from model.lane_ab import compare, main, paired_crossings

UI = 1e-9
STEP = 1e-12
BITS = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0]


def lane(clock_delay=0.0, flip=None, bits=BITS, delay_from=None, late=0.0, lp_until=0.0):
    """Receiver pins: a 500 MHz clock whose crossings sit in the data's bit centres.

    The clock is a sine of 0.2 V, delayed by clock_delay, or by late from time delay_from on.
    The data is a 0.2 V NRZ pair with 100 ps linear edges, with both pins at 1.2 V (LP-11)
    before lp_until.
    """
    t = np.arange(0, (len(bits) + 1) * UI, STEP)
    delay = np.full_like(t, clock_delay)
    if delay_from is not None:
        delay[t >= delay_from] = late
    clock = 0.1 * np.sin(np.pi * (t - UI / 2 - delay) / UI)
    levels = np.array(bits, dtype=float)
    if flip is not None:
        levels[flip] = 1 - levels[flip]
    levels = np.concatenate([levels, levels[-1:]])
    index = np.minimum((t // UI).astype(int), len(levels) - 1)
    edge = np.clip((t - index * UI) / 100e-12, 0, 1)
    previous = np.concatenate([levels[:1], levels[:-1]])[index]
    data = previous + (levels[index] - previous) * edge
    lp = t < lp_until
    return {"time": t, "rx_cp": 0.2 + clock / 2, "rx_cn": 0.2 - clock / 2,
            "rx_dp": np.where(lp, 1.2, 0.2 + 0.1 * (data - 0.5)),
            "rx_dn": np.where(lp, 1.2, 0.2 - 0.1 * (data - 0.5))}


def test_later_clock_gives_a_positive_shift():
    result = compare(lane(), lane(clock_delay=3e-12))
    assert result["clock_shift_mean_ps"] == pytest.approx(3.0, abs=0.05)
    assert result["decisions_differing"] == 0
    assert result["crossings"] == result["hs_crossings"] > 10


def test_lp11_crossings_are_not_hs_crossings():
    result = compare(lane(lp_until=4 * UI), lane(lp_until=4 * UI, clock_delay=2e-12))
    assert result["crossings"] - result["hs_crossings"] == 4
    assert result["hs_clock_shift_most_ps"] == pytest.approx(2.0, abs=0.05)


def test_runs_in_the_other_order_give_the_negative_shift():
    result = compare(lane(clock_delay=3e-12), lane())
    assert result["clock_shift_mean_ps"] == pytest.approx(-3.0, abs=0.05)


@pytest.mark.parametrize("first, second", [(2e-12, 5e-12), (5e-12, 2e-12)])
def test_least_and_most_shift_in_either_order(first, second):
    candidate = lane(clock_delay=first, delay_from=8 * UI, late=second)
    result = compare(lane(), candidate)
    assert result["clock_shift_least_ps"] == pytest.approx(min(first, second) * 1e12, abs=0.05)
    assert result["clock_shift_most_ps"] == pytest.approx(max(first, second) * 1e12, abs=0.05)


def test_flipped_bit_is_counted_once():
    result = compare(lane(), lane(flip=6))
    assert result["decisions_differing"] == 1
    assert result["hs_decisions_differing"] == 1


def test_runs_with_different_clocks_fail():
    with pytest.raises(ValueError):
        compare(lane(), lane(clock_delay=400e-12))
    with pytest.raises(ValueError):
        compare(lane(), lane(bits=BITS[:-4]))


def test_pairing_needs_the_same_direction():
    with pytest.raises(ValueError):
        paired_crossings([1e-9, 2e-9], [1, -1], [1e-9, 2e-9], [-1, 1])


def write(path, waves):
    names = ["time", "rx_dp", "rx_dn", "rx_cp", "rx_cn"]
    rows = np.column_stack([waves[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row)
                                                         for row in rows[::5]) + "\n")


def test_command_prints_the_figures(tmp_path, capsys):
    write(tmp_path / "a.txt", lane())
    write(tmp_path / "b.txt", lane(clock_delay=4e-12))
    assert main([str(tmp_path / "a.txt"), str(tmp_path / "b.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["clock_shift_mean_ps"]) == pytest.approx(4.0, abs=0.1)
    assert printed["decisions_differing"] == "0"


def test_missing_or_garbled_file_fails(tmp_path, capsys):
    write(tmp_path / "a.txt", lane())
    assert main([str(tmp_path / "a.txt"), str(tmp_path / "absent.txt")]) == 1
    (tmp_path / "bad.txt").write_text("time rx_dp rx_dn rx_cp rx_cn\n0 1 2 x 4\n1 1 2 3 4\n")
    assert main([str(tmp_path / "a.txt"), str(tmp_path / "bad.txt")]) == 1
    (tmp_path / "short.txt").write_text("time rx_dp rx_dn\n0 1 2\n1 1 2\n")
    assert main([str(tmp_path / "a.txt"), str(tmp_path / "short.txt")]) == 1
