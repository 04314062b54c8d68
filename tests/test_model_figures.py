import json
import shutil

import numpy as np
import pytest

from model import budget, rails, responses
from model.responses import LEAD, UI, Step

VDD, VDDHS = 1.8, 0.4
PHASES = {"even_rise": 0.0, "even_fall": 0.0, "odd_rise": 0.0, "odd_fall": 0.0}
SETTINGS = {
    "corner": "tt", "vdd": VDD, "vddhs": VDDHS, "pu_code": 12, "pd_code": 12, "delay_code": 4,
    "codes": list(range(8)), "step_start_ns": 26, "step_window_ns": 24, "fall_window_ns": 3,
    "nibbles": [[1, 1, 0, 0], [0, 1, 1, 0]], "first_load_ns": 2.025, "path_ns": 24, "vdd_drop": 0.05,
    "rails_step_ns": [1, 51],
}


def ramp(times, start, length, height):
    return height * np.clip((np.asarray(times) - start) / length, 0.0, 1.0)


def pulse(times, start, length, height, edge=10e-12):
    return ramp(times, start - edge / 2, edge, height) - ramp(times, start + length - edge / 2, edge, height)


def write_waves(path, columns):
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="%.12e",
               header=" ".join(columns), comments="")


# MODEL ON A SETTLED STEP

def flat_model(swing=0.38, crosstalk=0.0, sensitivity=(0.0, 0.0)):
    """Model whose step rises linearly over the first 100 ps and is sampled 500 ps
    after launch, so every sampled bit has settled to plus or minus half the swing.

    crosstalk is added at the rising clock crossings and taken off at the falling ones.
    """
    times = np.arange(-1e-9, 30e-9, 5e-12)
    step = Step.fit(-1e-9, 5e-12, ramp(times, 0.0, 100e-12, swing), final=swing)
    grid = np.arange(0, 2e-9, 1e-12)
    delays = {code: {"rise": code * 15e-12, "fall": code * 15e-12} for code in range(8)}
    settings = {"delay_code": 4, "codes": list(range(8))}
    return budget.Model(step, dict(PHASES), {"rise": 0.5e-9, "fall": 1.5e-9}, grid,
                        np.where(grid < 1e-9, crosstalk, -crosstalk), delays,
                        {"data": sensitivity[0], "clock": sensitivity[1]}, VDDHS, settings)


# RIPPLE CLOSURE

@pytest.mark.parametrize("ripple, vddhs, share", [(0.008, 0.4, 0.01), (0.008, 0.2, 0.02), (0.002, 0.4, 0.0025)])
def test_closure_is_half_the_ripple_over_vddhs(ripple, vddhs, share):
    model = flat_model()
    model.vddhs = vddhs
    model.ripple["vddhs"] = ripple
    assert model.closure(0.3) == pytest.approx(share * 0.3, rel=1e-12)


def test_ripple_closes_the_budget_height_by_one_percent():
    # 8 mV of vddhs ripple on 0.4 V
    model = flat_model()
    assert model.budget()["height"] == pytest.approx(0.38, abs=1e-12)
    model.ripple["vddhs"] = 0.008
    assert model.budget()["height"] == pytest.approx(0.3762, abs=1e-12)


@pytest.mark.parametrize("crosstalk", [0.01, -0.01])
def test_closure_is_taken_on_the_height_without_crosstalk(crosstalk):
    # 380 mV less twice the 10 mV crosstalk less 1% of 380 mV
    model = flat_model(crosstalk=crosstalk)
    model.ripple["vddhs"] = 0.008
    assert model.budget()["height"] == pytest.approx(0.3562, abs=1e-12)
    assert model.prbs_eye(*budget.payload_bits())["height"] == pytest.approx(0.3562, abs=1e-12)


def test_ripple_closes_the_burst_eye_by_one_percent():
    bits, kinds = budget.payload_bits()
    model = flat_model(0.198)
    assert model.prbs_eye(bits, kinds)["height"] == pytest.approx(0.198, abs=1e-12)
    model.ripple["vddhs"] = 0.008
    eye = model.prbs_eye(bits, kinds)
    assert eye["height"] == pytest.approx(0.19602, abs=1e-12)
    assert (eye["top"], eye["bottom"]) == pytest.approx((0.099, -0.099), abs=1e-12)


# SUPPLY TIMING

@pytest.mark.parametrize("data, clock, ripple, expected", [
    (0.39e-9, 0.39e-9, 7.2e-3, 5.616e-12),
    (0.2e-9, 0.6e-9, 10e-3, 8e-12),
    (0.6e-9, 0.2e-9, 10e-3, 8e-12),
    (-0.3e-9, 0.5e-9, 10e-3, 8e-12),
    (0.5e-9, -0.3e-9, 10e-3, 8e-12),
])
def test_supply_timing_adds_both_paths(data, clock, ripple, expected):
    # each path moves by its sensitivity times half the ripple either way, so
    # the two together span (|data| + |clock|) times the ripple
    model = flat_model(sensitivity=(data, clock))
    model.ripple["vdd"] = ripple
    assert model.supply_timing() == pytest.approx(expected, rel=1e-9)


def test_supply_timing_comes_off_both_sides_of_the_width():
    quiet = flat_model(sensitivity=(0.39e-9, 0.39e-9)).budget()
    model = flat_model(sensitivity=(0.39e-9, 0.39e-9))
    model.ripple["vdd"] = 7.2e-3
    noisy = model.budget()
    assert quiet["supply_timing"] == 0.0
    assert noisy["supply_timing"] == pytest.approx(5.616e-12, rel=1e-9)
    assert noisy["early"] - quiet["early"] == pytest.approx(2.808e-12, abs=1e-18)
    assert quiet["late"] - noisy["late"] == pytest.approx(2.808e-12, abs=1e-18)
    assert quiet["width_ui"] - noisy["width_ui"] == pytest.approx(0.005616, abs=1e-9)
    assert noisy["height"] == quiet["height"]


def test_supply_timing_needs_vdd_ripple():
    model = flat_model(sensitivity=(0.39e-9, 0.39e-9))
    model.ripple["vddhs"] = 0.02
    assert model.supply_timing() == 0.0


# PAYLOAD RIPPLE

IMPEDANCE = {"vdd_from_vdd": 0.5, "vddhs_from_vdd": 0.2, "vdd_from_vddhs": 0.05, "vddhs_from_vddhs": 1.0}


def resistive(values):
    """Rail step responses that settle within the first 10 ps sample."""
    return {name: np.concatenate(([0.0], np.full(4999, value))) for name, value in values.items()}


def edge_currents(vdd=None, vddhs=None):
    """Supply currents of a step deck's edge, from LEAD before its launch."""
    tau = -LEAD + 5e-12 * np.arange(4801)
    zero = np.zeros_like(tau)
    return {"i_vdd": zero if vdd is None else vdd(tau), "i_vddhs": zero if vddhs is None else vddhs(tau)}


def clocking(data=0.0, clock=0.0, rise=0.4e-9, fall=1.4e-9):
    """Path figures with a sine of each lane's clocking current, 125 and 250 MHz."""
    phase = 5e-12 * np.arange(1600)
    return {"clock": {"rise": rise, "fall": fall}, "i_start": 0.0,
            "i_data": data * np.sin(2 * np.pi * phase / 8e-9),
            "i_clock": clock * np.sin(2 * np.pi * phase / 4e-9)}


def payload(impedance=IMPEDANCE, path=None, data=None, clock=None):
    bits, kinds = budget.payload_bits()
    return rails.payload_ripple(flat_model(), resistive(impedance), path or clocking(),
                                data or edge_currents(), clock or edge_currents(), bits, kinds)


@pytest.mark.parametrize("lane", ["data", "clock"])
@pytest.mark.parametrize("across, back", [(0.2, 0.05), (0.05, 0.2)])
def test_clocking_current_ripples_both_rails(lane, across, back):
    # 1 mA amplitude on vdd: 2 mA peak to peak through 0.5 ohm on vdd and through
    # the coupling from vdd into vddhs, whichever way round the coupling is larger
    impedance = dict(IMPEDANCE, vddhs_from_vdd=across, vdd_from_vddhs=back)
    ripple = payload(impedance, clocking(**{lane: 1e-3}))
    assert ripple["vdd"] == pytest.approx(1.0e-3, rel=1e-3)
    assert ripple["vddhs"] == pytest.approx(2e-3 * across, rel=1e-3)


def test_both_lanes_clocking_currents_add():
    # at 125 and 250 MHz in phase, sin x + sin 2x spans 2 x 1.7602 of its amplitude
    ripple = payload(path=clocking(data=1e-3, clock=1e-3))
    assert ripple["vdd"] == pytest.approx(2 * 1.76017 * 0.5e-3, rel=1e-3)


def test_data_edges_draw_vddhs_at_every_transition():
    # 1 mA for 1.5 ns at each rising and falling edge: two overlap after a lone
    # bit, none are left after a run of two, so 2 mA peak to peak through 1 ohm
    data = edge_currents(vddhs=lambda tau: pulse(tau, 0.0, 1.5e-9, 1e-3))
    ripple = payload(data=data)
    assert ripple["vddhs"] == pytest.approx(2e-3, rel=1e-3)
    start, stop = ripple["window"]
    inside = (ripple["grid"] >= start) & (ripple["grid"] <= stop)
    voltage = ripple["voltages"]["vddhs"][inside]
    assert voltage.max() == pytest.approx(0.0, abs=1e-9)
    assert voltage.min() == pytest.approx(-2e-3, rel=1e-3)


def test_clock_edges_draw_at_both_crossings():
    # 1 mA for 0.5 ns at each rise and fall of a 500 MHz clock averages 0.5 mA,
    # which sits 0.5 mV below the rail through 1 ohm
    clock = edge_currents(vddhs=lambda tau: pulse(tau, 0.0, 0.5e-9, 1e-3))
    ripple = payload(clock=clock)
    start, stop = ripple["window"]
    inside = (ripple["grid"] >= start) & (ripple["grid"] < stop)
    assert np.mean(ripple["voltages"]["vddhs"][inside]) == pytest.approx(-0.5e-3, rel=5e-3)
    assert ripple["vddhs"] == pytest.approx(1e-3, rel=1e-3)


def test_edge_current_is_dropped_after_three_ns():
    # a current that never settles is kept whole for 2 ns and gone by 3 ns
    tau = -LEAD + 5e-12 * np.arange(4801)
    kept = rails.edge_current(np.where(tau > 0, 1e-3, 0.0))
    assert kept(np.array([1.9e-9, 2.5e-9, 3.1e-9, 20e-9])) == pytest.approx([1e-3, 0.5e-3, 0.0, 0.0], abs=1e-9)


# SYNTHETIC BLOCK RUNS

LAUNCH, FALL_LAUNCH = 26.5e-9, 50.5e-9  # mux crossings of vdd/2 in the step decks
ARRIVAL = 1.5e-9  # launch to the far-end ramp, which takes 200 ps
LOW = -0.19
EXTRA_FALL = {"data": 30e-12, "clock": -20e-12}
DATA_PHASES = {"even_rise": 0.30e-9, "even_fall": 0.33e-9, "odd_rise": 0.26e-9, "odd_fall": 0.28e-9}
CLOCK_PHASES = {"rise": 0.35e-9, "fall": 1.37e-9}
LATER_AT_LOW_VDD = {"data": 20e-12, "clock": 25e-12}


def crosstalk_bump(times, start, height):
    return ramp(times, start, 200e-12, height) - ramp(times, start + 200e-12, 200e-12, height)


def step_deck(lane, vdd_current=2e-3, vddhs_current=1e-3):
    """Step deck waves: this lane's pair steps up at 26.5 ns and down at 50.5 ns,
    the other pair carries a 12 mV crosstalk bump at each edge, and each rail draws
    its steady current plus a pulse of the given size after the rising launch.
    """
    t = np.arange(0, 54e-9 + 1e-15, 5e-12)
    mux = ramp(t, LAUNCH - 40e-12, 80e-12, VDD) - ramp(t, FALL_LAUNCH - 40e-12, 80e-12, VDD)
    own = LOW + ramp(t, LAUNCH + ARRIVAL, 200e-12, -2 * LOW) - ramp(
        t, FALL_LAUNCH + ARRIVAL + EXTRA_FALL[lane], 200e-12, -2 * LOW)
    other = LOW + crosstalk_bump(t, LAUNCH + 1.4e-9, 0.012) - crosstalk_bump(t, FALL_LAUNCH + 1.4e-9, 0.012)
    pairs = {"data": own if lane == "data" else other, "clock": own if lane == "clock" else other}
    return {
        "time": t,
        "v(rx_dp)": 0.2 + pairs["data"] / 2, "v(rx_dn)": 0.2 - pairs["data"] / 2,
        "v(rx_cp)": 0.2 + pairs["clock"] / 2, "v(rx_cn)": 0.2 - pairs["clock"] / 2,
        "v(data_mux)": mux if lane == "data" else 0 * t,
        "v(clock_mux)": mux if lane == "clock" else 0 * t,
        "i(vvdd)": -(5e-3 + pulse(t, LAUNCH + 50e-12, 300e-12, vdd_current)),
        "i(vvddhs)": -(2e-3 + pulse(t, LAUNCH + 100e-12, 500e-12, vddhs_current)),
    }


def edges_of(times, level, rises, falls, edge):
    wave = np.zeros_like(times)
    for time in rises:
        wave += ramp(times, time - edge / 2, edge, level)
    for time in falls:
        wave -= ramp(times, time - edge / 2, edge, level)
    return wave


def code_phase(code, edge):
    return (0.6e-9 if edge == "rise" else 1.61e-9) + code * 15e-12


def path_deck(low=False, data_current=1e-3, clock_current=0.0, edge=100e-12):
    """Path deck waves: 1100 0110 on the data mux, a 500 MHz clock, each code's
    clock 15 ps later than the one before, and a clocking current on vdd of the
    data lane at 125 MHz and of the clock lane at 250 MHz, of the given amplitudes.
    The run at low vdd swings to 1.75 V and is later by LATER_AT_LOW_VDD.
    """
    level = VDD - (SETTINGS["vdd_drop"] if low else 0.0)
    late = LATER_AT_LOW_VDD if low else {"data": 0.0, "clock": 0.0}
    t = np.arange(0, 24e-9 + 1e-15, 5e-12)
    rises, falls, previous = [], [], 0
    for slot, bit in enumerate([1, 1, 0, 0, 0, 1, 1, 0] * 3):
        if bit != previous:
            parity = "even" if slot % 2 == 0 else "odd"
            direction = "rise" if bit else "fall"
            (rises if bit else falls).append(slot * UI + DATA_PHASES[f"{parity}_{direction}"] + late["data"])
        previous = bit
    periods = 2 * UI * np.arange(12)
    columns = {
        "time": t,
        "v(data_mux)": edges_of(t, level, rises, falls, edge),
        "v(clock_mux)": edges_of(t, level, periods + CLOCK_PHASES["rise"] + late["clock"],
                                 periods + CLOCK_PHASES["fall"] + late["clock"], edge),
        "i(vvdd_data)": -(3e-3 + data_current * np.sin(2 * np.pi * t / 8e-9)),
        "i(vvdd_clock)": -(2e-3 + clock_current * np.sin(2 * np.pi * t / 4e-9)),
    }
    for code in SETTINGS["codes"]:
        columns[f"v(delayed{code})"] = edges_of(t, level, periods + code_phase(code, "rise") + late["clock"],
                                                periods + code_phase(code, "fall") + late["clock"], edge)
    return columns


def impedance_step(tau, peak, settled, peak_at):
    """Drop per ampere after a load step: up to peak at peak_at, settled from 3 peak_at."""
    return np.interp(tau, [0.0, peak_at, 3 * peak_at], [0.0, peak, settled], left=0.0)


FLAT_RAILS = {name: (value, value, 10e-12) for name, value in IMPEDANCE.items()}
RINGING_RAILS = {"vdd_from_vdd": (1.0, 0.5, 0.5e-9), "vddhs_from_vdd": (0.2, 0.2, 10e-12),
                 "vdd_from_vddhs": (0.05, 0.05, 10e-12), "vddhs_from_vddhs": (2.0, 1.0, 0.3e-9)}


def rails_deck(shapes=RINGING_RAILS, stop=100e-9):
    """Rails deck waves: 1 mA on vdd at 1 ns, then on vddhs at 51 ns. vss bounces by
    0.3 mV at each step, and both rails are written against ground as ngspice does.
    """
    t = np.arange(0, stop + 1e-15, 10e-12)
    first, second = (value * 1e-9 for value in SETTINGS["rails_step_ns"])
    vss = 2e-3 + ramp(t, first, 10e-12, 0.3e-3) + ramp(t, second, 10e-12, 0.3e-3)

    def drop(rail):
        return 1e-3 * sum(impedance_step(t - start, *shapes[f"{rail}_from_{source}"])
                          for source, start in (("vdd", first), ("vddhs", second)))

    return {"time": t, "v(die_vdd)": vss + VDD - drop("vdd"), "v(die_vddhs)": vss + VDDHS - drop("vddhs"),
            "v(die_vss)": vss}


def write_run(folder, vddhs_current=0.0, clocking=1e-3):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_settings.json").write_text(json.dumps(SETTINGS))
    for lane in ("data", "clock"):
        write_waves(folder / f"{lane}_step_waves.txt", step_deck(lane, 0.0, vddhs_current))
    write_waves(folder / "path_waves.txt", path_deck(data_current=clocking))
    write_waves(folder / "path_low_waves.txt", path_deck(low=True, data_current=clocking))
    write_waves(folder / "rails_waves.txt", rails_deck(FLAT_RAILS))
    return folder


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """A whole model run with no edge currents and resistive rails."""
    return write_run(tmp_path_factory.mktemp("model_run"))


@pytest.fixture
def damaged(run, tmp_path):
    """A copy of the run to damage one file of."""
    return shutil.copytree(run, tmp_path / "run")


# STEP RESPONSES

def tau_of(values, step=5e-12):
    return -LEAD + step * np.arange(len(values))


@pytest.mark.parametrize("lane, other", [("data", "clock"), ("clock", "data")])
def test_step_responses_known_waves(lane, other):
    waves = {name[2:-1] if name.startswith("v(") else name: values
             for name, values in step_deck(lane).items()}
    found = responses.step_responses(waves, lane, VDD, 26e-9, 24e-9, 3e-9)
    assert found["launch"] == pytest.approx(LAUNCH, abs=1e-16)
    assert found["fall_launch"] == pytest.approx(FALL_LAUNCH, abs=1e-16)
    assert found[f"{lane}_low"] == pytest.approx(LOW, abs=1e-12)
    assert found[f"{other}_low"] == pytest.approx(LOW, abs=1e-12)

    # the own step from its low level, the other pair's crosstalk, from LEAD before launch
    tau = tau_of(found[lane])
    assert tau[-1] == pytest.approx(FALL_LAUNCH - LAUNCH - LEAD, abs=1e-15)
    assert found[lane] == pytest.approx(ramp(tau, ARRIVAL, 200e-12, 0.38), abs=1e-9)
    assert found[other] == pytest.approx(crosstalk_bump(tau, 1.4e-9, 0.012), abs=1e-9)

    # after the falling launch the step comes back down, later by its extra delay
    tau = tau_of(found[f"{lane}_fall"])
    assert tau[-1] == pytest.approx(3e-9, abs=1e-15)
    assert found[f"{lane}_fall"] == pytest.approx(
        0.38 - ramp(tau, ARRIVAL + EXTRA_FALL[lane], 200e-12, 0.38), abs=1e-9)
    assert found[f"{other}_fall"] == pytest.approx(-crosstalk_bump(tau, 1.4e-9, 0.012), abs=1e-9)

    # supply currents drawn from the die, without their steady part
    tau = tau_of(found["i_vdd"])
    assert found["i_vdd"] == pytest.approx(pulse(tau, 50e-12, 300e-12, 2e-3), abs=1e-12)
    assert found["i_vddhs"] == pytest.approx(pulse(tau, 100e-12, 500e-12, 1e-3), abs=1e-12)


def test_read_step_from_file(tmp_path):
    write_waves(tmp_path / "clock_step_waves.txt", step_deck("clock"))
    found = responses.read_step(tmp_path, "clock", SETTINGS)
    assert found["launch"] == pytest.approx(LAUNCH, abs=1e-16)
    assert found["clock"][-1] == pytest.approx(0.38, abs=1e-9)
    assert found["i_vddhs"].max() == pytest.approx(1e-3, abs=1e-12)


@pytest.mark.parametrize("change, message", [
    ("missing", "clock_step_waves.txt: wave file not found"),
    ("column", r"missing column\(s\) i\(vvddhs\)"),
    ("garbled", r"clock_step_waves.txt:6: non-numeric"),
    ("short", "fewer than two data lines"),
    ("second_step", "crosses vdd/2 2 time"),
    ("early_fall", "falls 4.00 ns after it rises"),
    ("no_lead", "no samples before the step"),
    ("truncated", "crosses vdd/2 1 time"),
    ("cut", "lies outside the run"),
])
def test_read_step_missing_or_garbled(tmp_path, change, message):
    waves = step_deck("clock")
    t = waves["time"]
    if change == "second_step":
        waves["v(clock_mux)"] = waves["v(clock_mux)"] - ramp(t, 40e-9, 80e-12, VDD) + ramp(t, 41e-9, 80e-12, VDD)
    if change == "early_fall":
        waves["v(clock_mux)"] = ramp(t, LAUNCH - 40e-12, 80e-12, VDD) - ramp(t, LAUNCH + 4e-9 - 40e-12,
                                                                          80e-12, VDD)
    if change == "no_lead":
        waves = {name: values[t > LAUNCH - 0.4e-9] for name, values in waves.items()}
    if change == "truncated":
        waves = {name: values[t < 45e-9] for name, values in waves.items()}
    if change == "cut":
        waves = {name: values[t > LAUNCH - 0.8e-9] for name, values in waves.items()}
    path = tmp_path / "clock_step_waves.txt"
    if change != "missing":
        write_waves(path, waves)
    if change == "column":
        text = path.read_text()
        path.write_text(text.replace("i(vvddhs)", "i(vvhs)", 1))
    if change == "garbled":
        lines = path.read_text().splitlines()
        lines[5] = lines[5].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    if change == "short":
        path.write_text(path.read_text().splitlines()[0] + "\n")
    with pytest.raises((ValueError, FileNotFoundError), match=message):
        responses.read_step(tmp_path, "clock", SETTINGS)


@pytest.mark.parametrize("lane", ["data", "clock"])
def test_fall_delay_known(lane):
    waves = {name[2:-1] if name.startswith("v(") else name: values
             for name, values in step_deck(lane).items()}
    found = responses.step_responses(waves, lane, VDD, 26e-9, 24e-9, 3e-9)
    rising = Step.fit(-LEAD, 5e-12, found[lane], final=-2 * found[f"{lane}_low"])
    delay = responses.fall_delay(rising, found[f"{lane}_fall"], found["fall_launch"] - found["launch"])
    # the rising step's middle is found on a 1 ps grid
    assert delay == pytest.approx(EXTRA_FALL[lane], abs=1.01e-12)


# PATH DECK

def test_read_path_known_phases_and_currents(tmp_path):
    write_waves(tmp_path / "path_waves.txt", path_deck(clock_current=0.5e-3))
    path = responses.read_path(tmp_path, SETTINGS)
    assert path["data"] == pytest.approx(DATA_PHASES, abs=1e-16)
    assert path["clock"] == pytest.approx(CLOCK_PHASES, abs=1e-16)
    for code in SETTINGS["codes"]:
        assert path["delay"][code] == pytest.approx(
            {edge: code_phase(code, edge) for edge in ("rise", "fall")}, abs=1e-16)

    # the last 8 ns of the clocking currents drawn from vdd, without their mean
    assert path["i_start"] == pytest.approx(16e-9, abs=1e-18)
    phase = 5e-12 * np.arange(path["i_data"].size)
    assert phase[-1] == pytest.approx(8e-9, abs=5.01e-12)
    assert path["i_data"] == pytest.approx(1e-3 * np.sin(2 * np.pi * phase / 8e-9), abs=1e-7)
    assert path["i_clock"] == pytest.approx(0.5e-3 * np.sin(2 * np.pi * phase / 4e-9), abs=1e-7)


def test_read_path_at_low_vdd_reads_its_own_half_level(tmp_path):
    # the edges take 100 ps to 1.75 V, so a threshold of 0.9 V would move
    # rises 1.4 ps later and falls 1.4 ps earlier
    write_waves(tmp_path / "path_low_waves.txt", path_deck(low=True))
    path = responses.read_path(tmp_path, SETTINGS, "path_low_waves.txt")
    assert path["data"] == pytest.approx({key: value + 20e-12 for key, value in DATA_PHASES.items()},
                                         abs=1e-16)
    assert path["clock"] == pytest.approx({key: value + 25e-12 for key, value in CLOCK_PHASES.items()},
                                          abs=1e-16)


@pytest.mark.parametrize("change, message", [
    ("missing", "path_waves.txt: wave file not found"),
    ("column", r"missing column\(s\) delayed7"),
    ("garbled", r"path_waves.txt:9: non-finite"),
    ("pattern", "not the 3 and 5 UI"),
    ("stuck_code", "0 rise edges of the clock mux"),
    ("stuck_clock", "0 rise edges of the clock mux"),
])
def test_read_path_missing_or_garbled(tmp_path, change, message):
    waves = path_deck()
    t = waves["time"]
    if change == "pattern":
        waves["v(data_mux)"] = np.where(t % 2e-9 < 1e-9, VDD, 0.0)
    if change == "stuck_code":
        waves["v(delayed3)"] = 0 * t
    if change == "stuck_clock":
        waves["v(clock_mux)"] = 0 * t + VDD
    if change == "column":
        del waves["v(delayed7)"]
    path = tmp_path / "path_waves.txt"
    if change != "missing":
        write_waves(path, waves)
    if change == "garbled":
        lines = path.read_text().splitlines()
        lines[8] = lines[8].rsplit(" ", 1)[0] + " nan"
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises((ValueError, FileNotFoundError), match=message):
        responses.read_path(tmp_path, SETTINGS)


# RAILS DECK

def test_read_rails_known_responses(tmp_path):
    write_waves(tmp_path / "rails_waves.txt", rails_deck())
    found = responses.read_rails(tmp_path, SETTINGS)
    assert sorted(found) == sorted(RINGING_RAILS)
    for name, shape in RINGING_RAILS.items():
        tau = 10e-12 * np.arange(found[name].size)
        assert found[name] == pytest.approx(impedance_step(tau, *shape), abs=1e-9), name
    assert found["vdd_from_vdd"].size == 5000
    assert found["vdd_from_vdd"][50] == pytest.approx(1.0, abs=1e-9)
    assert found["vddhs_from_vddhs"][-1] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("change, message", [
    ("missing", "rails_waves.txt: wave file not found"),
    ("column", r"missing column\(s\) die_vss"),
    ("garbled", r"rails_waves.txt:4: 3 fields"),
    ("cut", "lies outside the run"),
    ("no_lead", "no rails sample before the vdd step"),
])
def test_read_rails_missing_or_garbled(tmp_path, change, message):
    waves = rails_deck(stop=40e-9 if change == "cut" else 100e-9)
    if change == "column":
        del waves["v(die_vss)"]
    if change == "no_lead":
        waves = {name: values[waves["time"] > 1.001e-9] for name, values in waves.items()}
    path = tmp_path / "rails_waves.txt"
    if change != "missing":
        write_waves(path, waves)
    if change == "garbled":
        lines = path.read_text().splitlines()
        lines[3] = lines[3].rsplit(" ", 1)[0]
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises((ValueError, FileNotFoundError), match=message):
        responses.read_rails(tmp_path, SETTINGS)


# BUILD

def test_build_known_figures(run):
    model = budget.build(run)
    assert model.vddhs == VDDHS
    assert model.step.final == pytest.approx(0.38, abs=1e-9)
    assert model.step(np.array([1.6e-9]))[0] == pytest.approx(0.19, abs=1e-9)
    assert model.step_delay() == pytest.approx(1.6e-9, abs=1.01e-12)

    # falling edges later by their own extra delay, data and clock apart
    assert model.fall["data"] == pytest.approx(30e-12, abs=1.01e-12)
    assert model.fall["clock"] == pytest.approx(-20e-12, abs=1.01e-12)
    assert model.data_phases["even_rise"] == pytest.approx(DATA_PHASES["even_rise"], abs=1e-16)
    assert model.data_phases["odd_rise"] == pytest.approx(DATA_PHASES["odd_rise"], abs=1e-16)
    for key in ("even_fall", "odd_fall"):
        assert model.data_phases[key] == pytest.approx(DATA_PHASES[key] + model.fall["data"], abs=1e-16)
    for code in SETTINGS["codes"]:
        assert model.delays[code]["rise"] == pytest.approx(code_phase(code, "rise"), abs=1e-16)

    # 20 and 25 ps later at 50 mV below vdd
    assert model.sensitivity["data"] == pytest.approx(0.4e-9, rel=1e-6)
    assert model.sensitivity["clock"] == pytest.approx(0.5e-9, rel=1e-6)

    # 1 mA of 125 MHz clocking current through 0.5 ohm on vdd and 0.2 ohm into vddhs
    assert model.ripple["vdd"] == pytest.approx(1.0e-3, rel=1e-3)
    assert model.ripple["vddhs"] == pytest.approx(0.4e-3, rel=1e-3)
    assert model.supply_timing() == pytest.approx(0.9e-12, rel=1e-3)


def test_budget_prints_the_known_figures(run, tmp_path, capsys):
    saved = tmp_path / "model.npz"
    assert budget.main([str(run), "--prefix", "model_", "--save", str(saved)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["model_step_mv"]) == pytest.approx(380, abs=1e-6)
    assert float(figures["model_data_delay_ps_per_mv"]) == pytest.approx(0.4, rel=1e-5)
    assert float(figures["model_clock_delay_ps_per_mv"]) == pytest.approx(0.5, rel=1e-5)
    assert float(figures["model_data_fall_delay_ps"]) == pytest.approx(30, abs=1.01)
    assert float(figures["model_clock_fall_delay_ps"]) == pytest.approx(-20, abs=1.01)
    assert float(figures["model_vdd_ripple_mv"]) == pytest.approx(1.0, rel=1e-3)
    assert float(figures["model_vddhs_ripple_mv"]) == pytest.approx(0.4, rel=1e-3)
    assert float(figures["model_supply_timing_ps"]) == pytest.approx(0.9, rel=1e-3)

    loaded = budget.load_model(saved)
    assert loaded.ripple == pytest.approx({"vdd": 1.0e-3, "vddhs": 0.4e-3}, rel=1e-3)
    assert loaded.sensitivity == pytest.approx({"data": 0.4e-9, "clock": 0.5e-9}, rel=1e-6)
    assert loaded.vddhs == VDDHS and loaded.code == int(figures["model_clock_delay_code"])


def test_build_takes_the_edge_currents(tmp_path):
    # 1 mA on vddhs from 100 to 600 ps after every data and clock launch and no
    # clocking current. Even data edges fall in the clock's rising pulses and odd
    # ones in its falling pulses, and nothing flows from 960 to 1360 ps of each
    # period, so 2 mA peak to peak through 1 ohm.
    model = budget.build(write_run(tmp_path / "run", vddhs_current=1e-3, clocking=0.0))
    assert model.ripple["vddhs"] == pytest.approx(2e-3, rel=1e-3)


@pytest.mark.parametrize("name", ["data_step_waves.txt", "clock_step_waves.txt", "path_waves.txt",
                                  "path_low_waves.txt", "rails_waves.txt", "model_settings.json"])
def test_build_fails_on_each_missing_file(damaged, name):
    (damaged / name).unlink()
    with pytest.raises(FileNotFoundError, match=name):
        budget.build(damaged)
