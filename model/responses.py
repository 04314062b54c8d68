import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import measure

UI = measure.UI
PERIOD = 2 * UI  # one period of the 500 MHz clocks
GRID = 5e-12
LEAD = 1e-9  # a step is kept from this long before its launch
NO_SWING = 1e-3  # a step's final value below which it has no edge to time


@dataclass
class Step:
    """A step response on a uniform grid, continued past its window to its final value.

    Past the window the deficit to the final value decays as a t^-b, fitted to the
    second half of the window, which is how skin loss and slow rail currents
    settle. A deficit that changes sign there is not fitted and the last value is
    held instead.
    """
    start: float
    step: float
    values: np.ndarray
    final: float
    tail_a: float = 0.0
    tail_b: float = 0.0

    @classmethod
    def fit(cls, start, step, values, final=None):
        values = np.asarray(values, dtype=float)
        if values.size < 8:
            raise ValueError(f"a step response needs at least 8 samples, got {values.size}")
        if final is None:
            return cls(start, step, values, float(values[-1]))
        times = start + step * np.arange(values.size)
        half = times > times[-1] / 2
        deficit = final - values[half]
        if times[-1] <= 0 or not (np.all(deficit > 0) or np.all(deficit < 0)):
            return cls(start, step, values, float(values[-1]))
        slope, _ = np.polyfit(np.log(times[half]), np.log(np.abs(deficit)), 1)
        tail_b = max(-slope, 0.0)
        tail_a = (final - values[-1]) * times[-1] ** tail_b
        return cls(start, step, values, float(final), float(tail_a), float(tail_b))

    @property
    def end(self):
        return self.start + self.step * (self.values.size - 1)

    def __call__(self, tau):
        tau = np.asarray(tau, dtype=float)
        inside = np.interp(tau, self.start + self.step * np.arange(self.values.size),
                           self.values, left=0.0, right=self.values[-1])
        late = tau > self.end
        if self.tail_a and late.any():
            inside = np.where(late, self.final - self.tail_a * np.maximum(tau, self.end) ** -self.tail_b,
                              inside)
        return inside

    def pack(self, name):
        return {f"{name}_values": self.values,
                f"{name}_shape": np.array([self.start, self.step, self.final, self.tail_a, self.tail_b])}

    @classmethod
    def unpack(cls, data, name):
        start, step, final, tail_a, tail_b = data[f"{name}_shape"]
        return cls(float(start), float(step), np.asarray(data[f"{name}_values"]), float(final),
                   float(tail_a), float(tail_b))


# FILES

def read_settings(run):
    path = Path(run) / "model_settings.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: model settings not found")
    try:
        settings = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    needed = ("corner", "vdd", "vddhs", "pu_code", "pd_code", "delay_code", "codes",
              "step_start_ns", "step_window_ns", "fall_window_ns", "nibbles", "first_load_ns", "path_ns",
              "vdd_drop", "rails_step_ns")
    missing = [key for key in needed if key not in settings]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return settings


def _uniform(t, values, start, stop, step=GRID):
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the run "
                         f"({t[0]:.4g} to {t[-1]:.4g} s)")
    grid = np.arange(start, stop + step / 2, step)
    return np.interp(grid, t, values)


# STEP DECKS

def step_responses(waves, lane, vdd, start, window, fall_window):
    """Far-end responses to a rising step at one lane's mux output, and the waves
    after the falling step that ends its window.

    Times count from the mux output's crossing of vdd/2, where the path deck's
    launch times are taken too. Returns the stepping pair's own step from its
    settled low level, the other pair's crosstalk, the die supply currents'
    responses, the low levels and the two launch times.
    """
    t = waves["time"]
    mux = waves[f"{lane}_mux"]
    rises = measure.crossings(t, mux, vdd / 2, direction=+1)
    falls = measure.crossings(t, mux, vdd / 2, direction=-1)
    rises, falls = rises[rises > start - LEAD], falls[falls > start - LEAD]
    if rises.size != 1 or falls.size != 1:
        raise ValueError(f"the {lane} mux crosses vdd/2 {rises.size} time(s) up and "
                         f"{falls.size} down after {start * 1e9:.2f} ns, not once each")
    launch, fall = float(rises[0]), float(falls[0])
    if not window / 2 < fall - launch < 2 * window:
        raise ValueError(f"the {lane} mux falls {(fall - launch) * 1e9:.2f} ns after it rises")
    before = (t > launch - 4e-9) & (t < launch - LEAD / 2)
    if not before.any():
        raise ValueError("no samples before the step to take its settled level from")
    responses = {"launch": launch, "fall_launch": fall}
    for name, (plus, minus) in {"data": ("rx_dp", "rx_dn"), "clock": ("rx_cp", "rx_cn")}.items():
        signal = waves[plus] - waves[minus]
        low = float(np.mean(signal[before]))
        responses[name + "_low"] = low
        responses[name] = _uniform(t, signal - low, launch - LEAD, fall - LEAD)
        responses[name + "_fall"] = _uniform(t, signal - low, fall - LEAD,
                                             min(fall + fall_window, t[-1]))
    for rail, column in (("vdd", "i(vvdd)"), ("vddhs", "i(vvddhs)")):
        current = -waves[column]
        responses["i_" + rail] = _uniform(t, current - np.mean(current[before]), launch - LEAD, fall - LEAD)
    return responses


def read_step(run, lane, settings):
    columns = ("time", "rx_dp", "rx_dn", "rx_cp", "rx_cn", "data_mux", "clock_mux", "i(vvdd)", "i(vvddhs)")
    waves = measure.read_waves(Path(run) / f"{lane}_step_waves.txt", columns)
    return step_responses(waves, lane, settings["vdd"], settings["step_start_ns"] * 1e-9,
                          settings["step_window_ns"] * 1e-9, settings["fall_window_ns"] * 1e-9)


def fall_delay(rising, after_fall, gap, step=GRID):
    """How much later the falling step reaches its middle than the rising one.

    after_fall holds the waves from LEAD before the falling launch on, relative to
    the low level, so the rising step still settling underneath is taken out first.
    """
    # A step with no swing, as from a dead driver, has no edge to time, and any
    # delay leaves its closed eye as it is.
    if abs(rising.final) < NO_SWING:
        return 0.0
    tau = -LEAD + step * np.arange(len(after_fall))
    falling = np.asarray(after_fall) - rising(tau + gap)
    middle = -rising.final / 2
    below = np.flatnonzero(falling < middle)
    if below.size == 0:
        raise ValueError("the falling step never reaches its middle")
    if below[0] == 0:
        raise ValueError("the falling step is past its middle before it starts")
    grid = np.arange(rising.start, rising.end, 1e-12)
    rise_middle = grid[np.argmax(rising(grid) >= rising.final / 2)]
    index = below[0]
    fall_middle = np.interp(middle, falling[[index, index - 1]], tau[[index, index - 1]])
    return float(fall_middle - rise_middle)


# PATH DECK

def _circular_mean(phases, period=PERIOD):
    return measure.circular_mean(phases, period)


def data_edges(t, v, level, gaps=(3 * UI, 5 * UI)):
    """Launch phases of the data mux edges, by direction and slot parity.

    The path deck sends 1100 0110 over and over, so each direction has one edge
    at an even slot, 3 UI after the last one, and one at an odd slot, 5 UI after.
    Each is the delay from its slot's start in bench time (even slots start at
    every ck500i rise), modulo one clock period.
    """
    times, signs = measure._signed_crossings(t, v, level, 0.0)
    phases = {}
    for direction, sign in (("rise", 1), ("fall", -1)):
        edges = times[signs == sign]
        if edges.size < 4:
            raise ValueError(f"{edges.size} {direction} edges of the data mux, need 4")
        gap = np.diff(edges)
        short = np.abs(gap - gaps[0]) < 0.3 * UI
        long = np.abs(gap - gaps[1]) < 0.3 * UI
        if not np.all(short | long) or not short.any() or not long.any():
            text = ", ".join(f"{value * 1e9:.2f}" for value in gap)
            raise ValueError(f"data mux {direction} edges {text} ns apart, not the "
                             "3 and 5 UI of the path pattern")
        later = edges[1:]
        phases[f"even_{direction}"] = _circular_mean(later[short])
        phases[f"odd_{direction}"] = _circular_mean(later[long] - UI)
    return phases


def clock_edges(t, v, level):
    times, signs = measure._signed_crossings(t, v, level, 0.0)
    phases = {}
    for direction, sign in (("rise", 1), ("fall", -1)):
        edges = times[signs == sign]
        if edges.size < 2:
            raise ValueError(f"{edges.size} {direction} edges of the clock mux, need 2")
        phases[direction] = _circular_mean(edges)
    return phases


def read_path(run, settings, name="path_waves.txt"):
    codes = settings["codes"]
    columns = ("time", "data_mux", "clock_mux", "i(vvdd_data)", "i(vvdd_clock)") + tuple(
        f"delayed{code}" for code in codes)
    waves = measure.read_waves(Path(run) / name, columns)
    t = waves["time"]
    keep = t > 8e-9  # the serialiser's latches start in any state
    t = t[keep]
    vdd = settings["vdd"] - (settings["vdd_drop"] if "low" in name else 0.0)
    level = vdd / 2
    path = {"data": data_edges(t, waves["data_mux"][keep], level),
            "clock": clock_edges(t, waves["clock_mux"][keep], level)}
    delays = {}
    for code in codes:
        delays[code] = clock_edges(t, waves[f"delayed{code}"][keep], level)
    path["delay"] = delays

    # the last 8 ns, one period of the pattern, of each lane's clocking current
    start = t[-1] - 8e-9
    grid = np.arange(0, 8e-9, GRID)
    for lane in ("data", "clock"):
        values = np.interp(start + grid, t, -waves[f"i(vvdd_{lane})"][keep])
        path[f"i_{lane}"] = values - values.mean()
    path["i_start"] = start
    return path


# RAILS DECK

def read_rails(run, settings):
    waves = measure.read_waves(Path(run) / "rails_waves.txt",
                               ("time", "die_vdd", "die_vddhs", "die_vss"))
    t = waves["time"]
    vdd = waves["die_vdd"] - waves["die_vss"]
    vddhs = waves["die_vddhs"] - waves["die_vss"]
    first, second = (value * 1e-9 for value in settings["rails_step_ns"])
    responses = {}
    for source, (start, stop) in {"vdd": (first, second), "vddhs": (second, t[-1])}.items():
        for rail, signal in (("vdd", vdd), ("vddhs", vddhs)):
            before = (t > start - 0.5e-9) & (t < start)
            if not before.any():
                raise ValueError(f"no rails sample before the {source} step")
            values = _uniform(t, signal - np.mean(signal[before]), start, stop - GRID, 10e-12)
            responses[f"{rail}_from_{source}"] = -values / 1e-3  # ohms: drop per load current
    return responses
