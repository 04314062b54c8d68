import argparse
import sys
from pathlib import Path

import numpy as np

from model import bathtub, burst, measure, rails
from model.burst import launch, payload_bits
from model.responses import PERIOD, UI, Step, fall_delay, read_path, read_rails, read_settings, read_step

HISTORY = 2000  # bits, and clock periods, of history summed; older ones are lumped
PRECURSORS = 3
OFFSETS = np.arange(-UI, UI + 1e-13, 2e-12)


# LAUNCH TIMES

def symmetric_launch(slots, data_phases):
    """Launch time of a boundary when its direction is free: the mean of both."""
    slots = np.asarray(slots)
    even = (data_phases["even_rise"] + data_phases["even_fall"]) / 2
    odd = (data_phases["odd_rise"] + data_phases["odd_fall"]) / 2
    return slots * UI + np.where(slots % 2 == 0, even, odd)


# CLOCK AT THE RECEIVER

def periodic(step, rise, fall, times):
    """Steady response to a clock that has run for HISTORY periods from its low
    level: one pulse a period, from each rising launch to the falling one after it.
    """
    times = np.asarray(times, dtype=float)
    fall = rise + (fall - rise) % PERIOD
    total = np.zeros_like(times)
    counts = np.arange(-HISTORY, int(np.ceil((times.max() - rise) / PERIOD)) + 1)
    for chunk in np.array_split(counts, -(-counts.size // 200)):
        shifted = times[None, :] - chunk[:, None] * PERIOD
        total += (step(shifted - rise) - step(shifted - fall)).sum(axis=0)
    return total


def clock_at_receiver(clock_step, crosstalk_step, low, clock_phases):
    """Far-end clock crossings and the crosstalk it puts on the data pair.

    Returns crossing phases (bench time modulo one period), or None for a clock
    that never crosses 0 V both ways, and the crosstalk as a function of phase.
    """
    # The wave stands on the settled low level of the clock step deck and is sliced
    # at 0 V, as the receiver does. With duty error its mean is off 0 V, so it is
    # never recentred on it.
    grid = np.arange(0, 2 * PERIOD, 1e-12)
    rise, fall = clock_phases["rise"], clock_phases["fall"]
    wave = low + periodic(clock_step, rise, fall, grid)
    times, signs = measure._signed_crossings(grid, wave, 0.0, 0.0)
    if (signs == 1).any() and (signs == -1).any():
        crossing = {"rise": float(times[signs == 1][0] % PERIOD), "fall": float(times[signs == -1][0] % PERIOD)}
    else:
        crossing = None

    # the data step deck holds the clock lane low, so the crosstalk counts from there
    crosstalk_grid = np.arange(0, PERIOD, 1e-12)
    crosstalk = periodic(crosstalk_step, rise, fall, crosstalk_grid)
    return crossing, crosstalk_grid, crosstalk


def crosstalk_at(grid, crosstalk, times):
    return np.interp(np.asarray(times) % PERIOD, grid, crosstalk, period=PERIOD)


# PEAK DISTORTION

def worst_levels(step, data_phases, times, slot):
    """Lowest 1 and highest 0 of the bit in slot at the given bench times, over
    every pattern of the bits around it.

    Each bit boundary launches the step of its own direction, so a bit's cursor
    depends on its neighbours. The search goes bit by bit and keeps the worst
    level so far of the patterns that end on a 1 and of those that end on a 0.
    Every bit older than the history adds at most half of the step still to come.
    """
    times = np.atleast_1d(np.asarray(times, dtype=float))
    boundaries = slot + np.arange(-HISTORY, PRECURSORS + 2)
    before, after = np.zeros(boundaries.size), np.ones(boundaries.size)
    rises = step(times[None, :] - launch(boundaries, before, after, data_phases)[:, None])
    falls = step(times[None, :] - launch(boundaries, after, before, data_phases)[:, None])
    rest = np.abs(step.final - np.minimum(rises[0], falls[0])) / 2

    levels = {}
    for bit, worst, barred in ((1, np.minimum, np.inf), (0, np.maximum, -np.inf)):
        one = np.full(times.size, step.final / 2)
        zero = -one
        for boundary, rise, fall in zip(boundaries, rises, falls):
            one, zero = worst(one, zero + rise), worst(zero, one - fall)
            if boundary == slot:
                # the sampled bit itself
                if bit:
                    zero = np.full(times.size, barred)
                else:
                    one = np.full(times.size, barred)
        levels[bit] = worst(one, zero)
    return levels[1] - rest, levels[0] + rest


def combine(levels, crosstalk, closure):
    """Top and bottom of the sampled slots together, each with its crosstalk.

    One slicer decides every slot, so the top is the lowest slot's and the bottom
    the highest slot's. Each gives up half of closure, the rail ripple's share.
    """
    tops = [levels[slot][0] + crosstalk[slot] for slot in levels]
    bottoms = [levels[slot][1] + crosstalk[slot] for slot in levels]
    return np.min(tops, axis=0) - closure / 2, np.max(bottoms, axis=0) + closure / 2


def worst_eye(step, data_phases, samples, crosstalk, closure):
    """Worst-case eye height of the sampled slots together, less closure.

    samples maps a slot (0 even, 1 odd) to its sampling times; crosstalk maps it to
    the crosstalk at those times.
    """
    levels = {slot: worst_levels(step, data_phases, times, slot) for slot, times in samples.items()}
    top, bottom = combine(levels, crosstalk, closure)
    return top - bottom


def clearance(top, bottom):
    """How far the eye clears the receiver's 0 V slicing level, open where positive."""
    return np.minimum(top, -bottom)


def opening(offsets, heights):
    """Edges of the open eye around offset 0, interpolated where the height is 0."""
    offsets, heights = np.asarray(offsets), np.asarray(heights)
    centre = int(np.argmin(np.abs(offsets)))
    if heights[centre] <= 0:
        return 0.0, 0.0
    left, right = centre, centre
    while left > 0 and heights[left - 1] > 0:
        left -= 1
    while right < heights.size - 1 and heights[right + 1] > 0:
        right += 1
    early = offsets[left] if left == 0 else np.interp(0, heights[[left - 1, left]], offsets[[left - 1, left]])
    late = offsets[right] if right == heights.size - 1 else np.interp(
        0, heights[[right + 1, right]], offsets[[right + 1, right]])
    return float(early), float(late)


# MODEL

class Model:
    """Everything the budget needs at one corner, from the block simulations."""

    def __init__(self, step, data_phases, crossing, crosstalk_grid, crosstalk, delays,
                 sensitivity, vddhs, settings):
        self.step = step
        self.data_phases = data_phases
        self.crossing = crossing
        self.crosstalk_grid = crosstalk_grid
        self.crosstalk = crosstalk
        self.delays = delays
        self.sensitivity = sensitivity
        self.vddhs = vddhs
        self.settings = settings
        self.ripple = {"vddhs": 0.0, "vdd": 0.0}
        self.code = settings["delay_code"]
        self.fall = {"data": 0.0, "clock": 0.0}

    # sampling instants of an even (0) and an odd (1) bit at slot 0 and 1
    def samples(self, code=None, offset=0.0):
        code = self.code if code is None else code
        reference = self.settings["delay_code"]
        shift = {edge: self.delays[code][edge] - self.delays[reference][edge] for edge in ("rise", "fall")}
        centre = {slot: symmetric_launch([slot], self.data_phases)[0] + self.step_delay() + UI / 2
                  for slot in (0, 1)}
        times = {}
        for slot, edge in ((0, "rise"), (1, "fall")):
            if self.crossing is None:
                times[slot] = centre[slot] + offset
                continue
            phase = self.crossing[edge] + shift[edge]
            times[slot] = centre[slot] + measure.wrap(phase - centre[slot], PERIOD) + offset
        return times, shift

    def step_delay(self):
        """Time from launch to the far-end step's 50% point."""
        grid = np.arange(self.step.start, self.step.end, 1e-12)
        return float(grid[np.argmax(self.step(grid) >= self.step.final / 2)])

    def closure(self, height_without):
        return height_without * (self.ripple["vddhs"] / 2) / self.vddhs

    def levels(self, code=None, offsets=OFFSETS):
        """Worst-case top and bottom at each sampling offset from the clock crossings."""
        base, shift = self.samples(code)
        levels = {slot: worst_levels(self.step, self.data_phases, base[slot] + offsets, slot) for slot in base}
        crosstalk = {slot: crosstalk_at(self.crosstalk_grid, self.crosstalk,
                                        base[slot] - shift["rise" if slot == 0 else "fall"] + offsets)
                     for slot in base}
        top, bottom = combine(levels, {slot: 0.0 for slot in base}, 0.0)
        return combine(levels, crosstalk, self.closure(np.maximum(top - bottom, 0)))

    def heights(self, code=None, offsets=OFFSETS):
        top, bottom = self.levels(code, offsets)
        return top - bottom

    def supply_timing(self):
        """Timing error from vdd ripple: each path moves by its sensitivity times half
        the ripple either way, and the two see the ripple half a UI apart, so their
        moves are taken as independent and added.
        """
        sensitivity = abs(self.sensitivity["data"]) + abs(self.sensitivity["clock"])
        return sensitivity * self.ripple["vdd"]

    def pick_code(self):
        scores = {}
        for code in self.settings["codes"]:
            early, late = opening(OFFSETS, clearance(*self.levels(code)))
            open_eye = late > early and self.crossing is not None
            scores[code] = min(-early, late) if open_eye else -np.inf
        best = max(scores.values())
        self.code = min(code for code, score in scores.items() if score == best)
        return scores

    def budget(self, jitter=bathtub.JITTER, rate=bathtub.RATE):
        top, bottom = self.levels()
        heights = top - bottom
        centre = int(np.argmin(np.abs(OFFSETS)))
        early, late = opening(OFFSETS, clearance(top, bottom))
        supply = self.supply_timing()
        if self.crossing is None:
            # A clock that never crosses 0 V leaves the sampling instant unknown, so
            # the eye is the worst over every instant of the bit and has no width.
            return {"height": float(heights.min()), "width_ui": 0.0, "early": 0.0, "late": 0.0,
                    "margin_ui": float(bathtub.margin(0.0, 0.0, jitter, rate)) / UI,
                    "supply_timing": supply, "heights": heights}
        early, late = early + supply / 2, late - supply / 2
        width = max(late - early, 0.0)
        margin = bathtub.margin(early, late, jitter, rate)
        return {"height": float(heights[centre]), "width_ui": width / UI, "early": early,
                "late": late, "margin_ui": margin / UI, "supply_timing": supply,
                "heights": heights}

    def prbs_samples(self, kinds):
        """Indices, parities and clock sampling instants of a burst's PRBS bits, and
        the clock's shift at the code in use.
        """
        chosen = np.flatnonzero(kinds == "prbs")
        if chosen.size == 0:
            raise ValueError("the burst holds no PRBS bits")
        if self.crossing is None:
            raise ValueError("the model's clock crossings are not finite: its clock never crosses 0 V")
        base, shift = self.samples()
        parity = chosen % 2
        times = np.where(parity == 0, base[0], base[1]) + (chosen - parity) * UI
        if not np.all(np.isfinite(times)):
            raise ValueError("the model's clock crossings are not finite")
        return chosen, parity, times, shift

    def prbs_eye(self, bits, kinds):
        """Eye over the PRBS bits of a burst, each sampled where the modelled clock
        samples it. The burst starts at an even slot after an HS-zero of zeros.
        """
        chosen, parity, times, shift = self.prbs_samples(kinds)
        edges, signs = burst.edges(bits, self.data_phases)
        clock_shift = np.where(parity == 0, shift["rise"], shift["fall"])
        waves = -self.step.final / 2 + np.sum(
            signs[None, :] * self.step(times[:, None] - edges[None, :]), axis=1)
        values = waves + crosstalk_at(self.crosstalk_grid, self.crosstalk, times - clock_shift)
        picked = bits[chosen]
        if not ((picked == 1).any() and (picked == 0).any()):
            raise ValueError("the PRBS bits hold no 1 or no 0")
        clean = waves[picked == 1].min() - waves[picked == 0].max()
        top, bottom = values[picked == 1].min(), values[picked == 0].max()
        return {"height": float(top - bottom - self.closure(max(clean, 0.0))),
                "top": float(top), "bottom": float(bottom)}

    def centred_clock(self, bits, kinds, step=1e-12):
        """Clock crossings of the PRBS bits from the centre of the model's data
        folded over them, positive when the clock is after it.

        The data is folded as the lane bench folds its own, from half a UI before
        the first PRBS bit's clock crossing to half a UI after the last one's.
        """
        chosen, parity, times, _ = self.prbs_samples(kinds)
        start, stop = times[0] - UI / 2, times[-1] + UI / 2

        # The clock's crosstalk is left out: it moves rising and falling data
        # crossings the opposite ways, so the centre hardly moves.
        grid = np.arange(start - UI, stop + UI, step)
        wave = burst.received(self.step, bits, self.data_phases, grid)
        folded = measure.eye(grid, wave, start, stop, UI, (times, bits[chosen]))
        offsets = measure.clock_offsets(times, np.where(parity == 0, 1, -1), folded["centre"], UI)
        return {"rising": offsets["rising"][0], "falling": offsets["falling"][0],
                "centre": folded["centre"]}


# BUILD AND STORE

def build(run):
    settings = read_settings(run)
    data = read_step(run, "data", settings)
    clock = read_step(run, "clock", settings)
    start = -1e-9
    step = Step.fit(start, 5e-12, data["data"], final=-2 * data["data_low"])
    clock_step = Step.fit(start, 5e-12, clock["clock"], final=-2 * clock["clock_low"])
    crosstalk_step = Step.fit(start, 5e-12, clock["data"])
    nominal = read_path(run, settings)
    low = read_path(run, settings, "path_low_waves.txt")
    # delay per volt of vdd, each path averaged over its edges
    sensitivity = {lane: float(np.mean([measure.wrap(low[lane][key] - nominal[lane][key], PERIOD)
                                        for key in nominal[lane]])) / settings["vdd_drop"]
                   for lane in ("data", "clock")}

    # a falling edge is the rising step inverted and moved by its own delay
    fall = {"data": fall_delay(step, data["data_fall"], data["fall_launch"] - data["launch"]),
            "clock": fall_delay(clock_step, clock["clock_fall"], clock["fall_launch"] - clock["launch"])}
    for key in ("even_fall", "odd_fall"):
        nominal["data"][key] += fall["data"]
    nominal["clock"]["fall"] += fall["clock"]
    crossing, grid, crosstalk = clock_at_receiver(clock_step, crosstalk_step, clock["clock_low"],
                                                  nominal["clock"])
    model = Model(step, nominal["data"], crossing, grid, crosstalk, nominal["delay"],
                  sensitivity, settings["vddhs"], settings)
    model.fall = fall

    # rail ripple over the model's own burst, at the code in use
    impedance = read_rails(run, settings)
    bits, kinds = payload_bits()
    ripple = rails.payload_ripple(model, impedance, nominal, data, clock, bits, kinds)
    model.ripple = {"vddhs": ripple["vddhs"], "vdd": ripple["vdd"]}
    return model


def save(model, path):
    arrays = {**model.step.pack("step"), "crosstalk_grid": model.crosstalk_grid,
              "crosstalk": model.crosstalk}
    scalars = {
        "crossing_rise": np.nan if model.crossing is None else model.crossing["rise"],
        "crossing_fall": np.nan if model.crossing is None else model.crossing["fall"],
        "vddhs": model.vddhs, "code": model.code, "reference_code": model.settings["delay_code"],
        "ripple_vddhs": model.ripple["vddhs"], "ripple_vdd": model.ripple["vdd"],
        "sensitivity_data": model.sensitivity["data"], "sensitivity_clock": model.sensitivity["clock"],
    }
    for key, value in model.data_phases.items():
        scalars[f"data_{key}"] = value
    for code, edges in model.delays.items():
        for edge, value in edges.items():
            scalars[f"delay_{code}_{edge}"] = value
    np.savez(path, **arrays, **{key: np.array(value) for key, value in scalars.items()})


def load_model(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: model file not found")
    with np.load(path) as data:
        try:
            step = Step.unpack(data, "step")
            phases = {key[5:]: float(data[key]) for key in data.files if key.startswith("data_")}
            delays = {}
            for key in data.files:
                if key.startswith("delay_"):
                    _, code, edge = key.split("_")
                    delays.setdefault(int(code), {})[edge] = float(data[key])
            settings = {"delay_code": int(data["reference_code"]), "codes": sorted(delays)}
            crossing = {"rise": float(data["crossing_rise"]), "fall": float(data["crossing_fall"])}
            if not all(np.isfinite(value) for value in crossing.values()):
                crossing = None
            model = Model(step, phases, crossing,
                          np.asarray(data["crosstalk_grid"]), np.asarray(data["crosstalk"]), delays,
                          {"data": float(data["sensitivity_data"]), "clock": float(data["sensitivity_clock"])},
                          float(data["vddhs"]), settings)
            model.code = int(data["code"])
            model.ripple = {"vddhs": float(data["ripple_vddhs"]), "vdd": float(data["ripple_vdd"])}
        except KeyError as error:
            raise ValueError(f"{path}: missing {error}") from None
    return model


def prbs_eye(model, records):
    """Model eye over the PRBS bits of a lane run's own burst."""
    return model.prbs_eye(*payload_bits(records))


def centred_clock(model, records):
    """Model clock from its own centred eye over the PRBS bits of a lane run's burst."""
    return model.centred_clock(*payload_bits(records))


def clock_offset_error(model_offsets, lane_offsets):
    """The model's clock offset less the middle of the lane's range, for each
    direction, and the larger of the two by magnitude.

    lane_offsets maps each direction to its earliest and latest offset.
    """
    errors = {}
    for edge in ("rising", "falling"):
        if edge not in model_offsets or edge not in lane_offsets:
            raise ValueError(f"no {edge} clock offset to compare")
        early, late = lane_offsets[edge]
        error = model_offsets[edge] - (early + late) / 2
        if not np.isfinite(error):
            raise ValueError(f"the {edge} clock offsets are not finite")
        errors[edge] = float(error)
    worst = max(errors.values(), key=abs)
    return errors, worst


# REPORT

def emit(prefix, name, value):
    text = str(value) if isinstance(value, (int, np.integer)) else f"{value:.6g}"
    print(f"{prefix}{name} = {text}", flush=True)


def report(model, prefix="", bathtub_png=None):
    scores = model.pick_code()
    result = model.budget()
    emit(prefix, "clock_delay_code", int(model.code))
    for code in sorted(scores):
        emit(prefix, f"clock_margin_code{code}_ps", scores[code] * 1e12)
    emit(prefix, "eye_height_mv", result["height"] * 1e3)
    crosstalk, model.crosstalk = model.crosstalk, np.zeros_like(model.crosstalk)
    emit(prefix, "eye_height_without_crosstalk_mv", model.budget()["height"] * 1e3)
    model.crosstalk = crosstalk
    emit(prefix, "eye_width_ui", result["width_ui"])
    emit(prefix, "timing_margin_ui", result["margin_ui"])
    emit(prefix, "eye_early_ps", result["early"] * 1e12)
    emit(prefix, "eye_late_ps", result["late"] * 1e12)
    if model.crossing is None:
        print("budget: the modelled clock at the receiver never crosses 0 V both ways, so the eye "
              "is the worst over every sampling instant", file=sys.stderr, flush=True)
        emit(prefix, "clock_crossings", 0)
    else:
        emit(prefix, "clock_offset_ps", -(result["early"] + result["late"]) / 2 * 1e12)
        _, shift = model.samples()
        high = (model.crossing["fall"] + shift["fall"] - model.crossing["rise"] - shift["rise"]) % PERIOD
        emit(prefix, "clock_duty_error_ps", (high - PERIOD / 2) * 1e12)
    emit(prefix, "supply_timing_ps", result["supply_timing"] * 1e12)
    for lane in ("data", "clock"):
        emit(prefix, f"{lane}_delay_ps_per_mv", model.sensitivity[lane] * 1e9)
    emit(prefix, "vddhs_ripple_mv", model.ripple["vddhs"] * 1e3)
    emit(prefix, "vdd_ripple_mv", model.ripple["vdd"] * 1e3)
    emit(prefix, "step_mv", model.step.final * 1e3)
    for lane in ("data", "clock"):
        emit(prefix, f"{lane}_fall_delay_ps", model.fall[lane] * 1e12)
    base, shift = model.samples()
    for slot, edge in ((0, "rise"), (1, "fall")):
        value = crosstalk_at(model.crosstalk_grid, model.crosstalk, base[slot] - shift[edge])
        emit(prefix, "crosstalk_mv", float(value) * 1e3)
    if model.crossing is not None:
        emit(prefix, "burst_eye_height_mv", model.prbs_eye(*payload_bits())["height"] * 1e3)
    if bathtub_png:
        bathtub.plot(result["early"], result["late"], bathtub_png,
                     f"Bathtub, corner {model.settings.get('corner', '')} (model estimate)")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.budget",
                                     description="Peak-distortion budget from the model's block runs.")
    parser.add_argument("run", help="folder holding the block decks' waves and model_settings.json")
    parser.add_argument("--prefix", default="", help="put before every figure name")
    parser.add_argument("--save", help="write the model here (npz) for the lane's comparison")
    parser.add_argument("--bathtub-png", help="plot the bathtub here")
    arguments = parser.parse_args(argv)
    try:
        model = build(arguments.run)
        report(model, arguments.prefix, arguments.bathtub_png)
        if arguments.save:
            save(model, arguments.save)
    except (ValueError, OSError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
