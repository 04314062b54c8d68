import math
from pathlib import Path

import numpy as np

from model.prbs import byte_bits

UI = 1e-9
SYNC = [0, 0, 0, 1, 1, 1, 0, 1]
SENT_KINDS = ("sync", "prbs", "slow")


# INPUT FILES

def _column_name(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def _find_bad_line(path, lines, size):
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != size:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {size}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field in "
                             f"'{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: non-finite value")


def read_waves(path, required=()):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: wave file not found")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].split():
        raise ValueError(f"{path}:1: no header line")
    names = [_column_name(word) for word in lines[0].split()]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}:1: repeated column name in {names}")
    missing = [name for name in required if name not in names]
    if missing:
        raise ValueError(f"{path}:1: missing column(s) {', '.join(missing)}")

    # fast parse first, then a line-by-line pass only to name a bad line
    body = [line for line in lines[1:] if line.strip()]
    if len(body) < 2:
        raise ValueError(f"{path}: fewer than two data lines")
    good = all(len(line.split()) == len(names) for line in body)
    try:
        table = np.array(" ".join(body).split(), dtype=float)
        good = good and np.isfinite(table).all()
    except ValueError:
        good = False
    if not good:
        _find_bad_line(path, lines, len(names))
        raise ValueError(f"{path}: unreadable table")
    table = table.reshape(len(body), len(names)).T
    waves = dict(zip(names, table))
    scale = waves[names[0]]
    if np.any(np.diff(scale) < 0):
        raise ValueError(f"{path}: column {names[0]} is not increasing")
    return waves


def read_sent(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: sent-byte file not found")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if len(fields) != 2 or len(fields[1]) != 2:
            raise ValueError(f"{where}: expected 'kind xx', got '{line.strip()}'")
        kind, text = fields
        try:
            byte = int(text, 16)
        except ValueError:
            raise ValueError(f"{where}: '{text}' is not a hex byte") from None
        if kind not in SENT_KINDS:
            raise ValueError(f"{where}: unknown kind '{kind}'")

        # sync once and first, then prbs, then slow
        previous = SENT_KINDS.index(records[-1][0]) if records else -1
        if kind == "sync" and (records or byte != 0xB8):
            raise ValueError(f"{where}: sync must be the first line and b8")
        if not records and kind != "sync":
            raise ValueError(f"{where}: first line must be 'sync b8'")
        if SENT_KINDS.index(kind) < previous:
            raise ValueError(f"{where}: '{kind}' after '{records[-1][0]}'")
        records.append((kind, byte))
    if not records:
        raise ValueError(f"{path}: no sent bytes")
    return records


def sent_bits(records, kinds=("prbs", "slow")):
    return [bit for kind, byte in records if kind in kinds
            for bit in byte_bits(byte)]


# CROSSINGS AND DECISIONS

def _check_window(t, t0, t1):
    if not t1 > t0:
        raise ValueError(f"empty window {t0:.4g} to {t1:.4g} s")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window {t0:.4g} to {t1:.4g} s lies outside the "
                         f"data ({t[0]:.4g} to {t[-1]:.4g} s)")


def _signed_crossings(t, v, level, hysteresis):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    above = v > 0
    interval = np.flatnonzero(above[:-1] != above[1:])
    times = t[interval] - v[interval] * (t[interval + 1] - t[interval]) / (
        v[interval + 1] - v[interval])
    signs = np.where(above[interval + 1], 1, -1)
    if hysteresis <= 0 or interval.size == 0:
        return times, signs

    # Schmitt states, so a wiggle inside the band gives no extra edge; each
    # edge keeps the time of its last plain crossing
    state = np.where(v > hysteresis, 1, np.where(v < -hysteresis, -1, 0))
    known = np.maximum.accumulate(np.where(state != 0, np.arange(v.size), 0))
    held = state[known]
    switch = np.flatnonzero((held[:-1] * held[1:]) == -1) + 1
    keep = []
    for index in switch:
        sign = held[index]
        candidates = np.flatnonzero((interval < index) & (signs == sign))
        keep.append(candidates[-1])
    keep = np.array(keep, dtype=int)
    return times[keep], signs[keep]


def crossings(t, v, level=0.0, direction=0, hysteresis=0.0):
    times, signs = _signed_crossings(t, v, level, hysteresis)
    if direction == 0:
        return times
    return times[signs == np.sign(direction)]


def clock_crossings(t, clock_p, clock_n, hysteresis=0.01):
    """Both edges of the differential clock, with +1 for rising and -1 for falling.

    The 10 mV hysteresis stops a wiggle at the crossing from adding a sample.
    """
    vdiff = np.asarray(clock_p) - np.asarray(clock_n)
    return _signed_crossings(t, vdiff, 0.0, hysteresis)


def decide_bits(t, vdiff, sample_times):
    sample_times = np.asarray(sample_times, dtype=float)
    if sample_times.size and (sample_times.min() < t[0] or sample_times.max() > t[-1]):
        raise ValueError("sample times lie outside the data")
    voltages = np.interp(sample_times, t, vdiff)
    return (voltages > 0).astype(int), voltages


def find_sync(bits, pattern=SYNC, start=0):
    bits = np.asarray(bits, dtype=int)
    size = len(pattern)
    for index in range(start, len(bits) - size + 1):
        if np.array_equal(bits[index:index + size], pattern):
            return index + size
    text = "".join(str(bit) for bit in pattern)
    raise ValueError(f"no sync {text} found from bit {start} on "
                     f"({len(bits)} bits decided)")


def compare_bits(received, sent):
    received = np.asarray(received, dtype=int)
    sent = np.asarray(sent, dtype=int)
    for name, bits in (("received", received), ("sent", sent)):
        if np.any((bits != 0) & (bits != 1)):
            raise ValueError(f"{name} bits hold values other than 0 and 1")
    checked = min(received.size, sent.size)
    errors = int(np.count_nonzero(received[:checked] != sent[:checked]))
    return errors, checked


# EYE AND CLOCK PLACEMENT

def wrap(offset, ui=UI):
    return (np.asarray(offset) + ui / 2) % ui - ui / 2


def circular_mean(phases, ui=UI):
    angle = 2 * np.pi * np.asarray(phases) / ui
    mean = math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))
    return (mean * ui / (2 * np.pi)) % ui


def circular_spread(phases, ui=UI):
    """Peak-to-peak of phases on the circle: UI less the widest empty gap."""
    ordered = np.sort(np.asarray(phases) % ui)
    gaps = np.diff(np.append(ordered, ordered[0] + ui))
    return ui - gaps.max()


def eye(t, vdiff, start, stop, ui=UI, reference=None):
    """Fold the data between start and stop and measure the eye.

    Without reference the bits are decided at the centre phase. That cannot
    show a closed eye, so give reference = (times, bits) of the known bits
    and each centre sample takes the bit whose time is within UI/2 of it.
    """
    _check_window(t, start, stop)
    edges = crossings(t, vdiff)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise ValueError(f"{edges.size} data crossing(s) between "
                         f"{start:.4g} and {stop:.4g} s, need 2")
    centre = (circular_mean(edges, ui) + ui / 2) % ui
    width_ui = 1 - circular_spread(edges, ui) / ui

    first = start + (centre - start) % ui
    samples = np.arange(first, stop, ui)
    bits, voltages = decide_bits(t, vdiff, samples)
    if reference is not None:
        times, known = (np.asarray(item) for item in reference)
        nearest = np.abs(samples[:, None] - times[None, :]).argmin(axis=1)
        close = np.abs(samples - times[nearest]) < ui / 2
        bits, voltages = known[nearest][close], voltages[close]
    if not (bits == 1).any() or not (bits == 0).any():
        raise ValueError("eye window holds no 1 or no 0 bit")
    top, bottom = voltages[bits == 1].min(), voltages[bits == 0].max()
    return {"height": float(top - bottom), "width_ui": float(width_ui),
            "top": float(top), "bottom": float(bottom),
            "centre": float(centre), "crossings": int(edges.size),
            "samples": int(voltages.size)}


def sampled_eye(t, vdiff, times, directions, bits):
    """Eye at the clock's crossings, where the receiver decides.

    One slicer decides at both clock edges, so the eye is the lowest one at
    either edge less the highest zero at either edge. A crosstalk or duty
    offset that differs between the edges therefore closes it.
    """
    times = np.asarray(times, dtype=float)
    directions = np.asarray(directions)
    bits = np.asarray(bits, dtype=int)
    if not times.size == directions.size == bits.size:
        raise ValueError(f"{times.size} sampling times, {directions.size} edge "
                         f"directions and {bits.size} bits do not match")
    _, voltages = decide_bits(t, vdiff, times)
    result = {}
    for edge, sign in (("rising", 1), ("falling", -1)):
        chosen = directions == sign
        ones, zeros = voltages[chosen & (bits == 1)], voltages[chosen & (bits == 0)]
        if ones.size == 0 or zeros.size == 0:
            raise ValueError(f"no 1 or no 0 bit sampled at a {edge} clock edge")
        result[edge] = {"top": float(ones.min()), "bottom": float(zeros.max()),
                        "height": float(ones.min() - zeros.max())}
    top = min(result[edge]["top"] for edge in ("rising", "falling"))
    bottom = max(result[edge]["bottom"] for edge in ("rising", "falling"))
    result.update(top=top, bottom=bottom, height=top - bottom, samples=int(times.size))
    return result


def clock_width(t, vdiff, times, ui=UI):
    """Eye width against the clock: the widest window around every clock
    crossing that no data crossing enters.

    Each window runs from the last data crossing within one UI before its
    clock crossing to the first one within one UI after it. Inside a run of
    equal bits a side has no crossing and does not bound the eye.
    """
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise ValueError("no clock crossing to measure the width against")
    _check_window(t, times.min() - ui, times.max() + ui)
    edges = crossings(t, vdiff)
    if edges.size < 2:
        raise ValueError(f"{edges.size} data crossing(s) in the waves, need 2")
    index = np.searchsorted(edges, times)
    before = np.where(index > 0, edges[np.maximum(index - 1, 0)] - times, -np.inf)
    after = np.where(index < edges.size, edges[np.minimum(index, edges.size - 1)] - times, np.inf)
    before = before[before > -ui]
    after = after[after < ui]
    if before.size == 0 or after.size == 0:
        raise ValueError("no data crossing within one UI of the clock crossings")
    early, late = float(before.max()), float(after.min())
    return {"early": early, "late": late, "width_ui": (late - early) / ui}


def clock_offsets(times, directions, centre, ui=UI):
    """Clock crossings against the eye centre, positive when the clock is late."""
    offsets = wrap(np.asarray(times) - centre, ui)
    directions = np.asarray(directions)
    result = {}
    for edge, sign in (("rising", 1), ("falling", -1)):
        chosen = offsets[directions == sign]
        if chosen.size == 0:
            raise ValueError(f"no {edge} clock crossing to place")
        result[edge] = (float(chosen.min()), float(chosen.max()))
    return result


# LEVELS, RIPPLE AND ENERGY

def slow_levels(t, dp, dn, ones_times, zeros_times, settled=4):
    """Settled far-end amplitude and common mode over the last bits of each run."""
    levels = {}
    for polarity, times in (("ones", ones_times), ("zeros", zeros_times)):
        times = np.asarray(times, dtype=float)
        if times.size < settled:
            raise ValueError(f"run of {polarity} has {times.size} bits, "
                             f"need {settled}")
        times = times[-settled:]
        if times[0] < t[0] or times[-1] > t[-1]:
            raise ValueError(f"run of {polarity} lies outside the data")
        p = np.interp(times, t, dp)
        n = np.interp(times, t, dn)
        levels[polarity] = (float(abs(np.mean(p - n))), float(np.mean((p + n) / 2)))
    return levels


def _window(t, v, t0, t1):
    t = np.asarray(t, dtype=float)
    _check_window(t, t0, t1)
    inside = (t > t0) & (t < t1)
    if not inside.any():
        raise ValueError(f"window {t0:.4g} to {t1:.4g} s holds no sample")
    times = np.concatenate(([t0], t[inside], [t1]))
    return times, np.interp(times, t, v)


def ripple_pp(t, v, t0, t1):
    _, values = _window(t, v, t0, t1)
    return float(values.max() - values.min())


def low_pass(t, v, t0, t1, corner, step=5e-12, guard=5e-9):
    """v between t0 and t1 through a zero-phase fourth-order Butterworth magnitude.

    The record is resampled on a uniform grid with a guard on each side, and the
    line between its ends is taken out before the FFT and put back after it, so
    the ends do not wrap into each other.
    """
    t = np.asarray(t, dtype=float)
    start, stop = max(t0 - guard, t[0]), min(t1 + guard, t[-1])
    _check_window(t, t0, t1)
    grid = np.arange(start, stop, step)
    values = np.interp(grid, t, v)
    trend = values[0] + (values[-1] - values[0]) * (grid - grid[0]) / (grid[-1] - grid[0])
    spectrum = np.fft.rfft(values - trend)
    frequency = np.fft.rfftfreq(grid.size, step)
    spectrum *= 1 / np.sqrt(1 + (frequency / corner) ** 8)
    filtered = np.fft.irfft(spectrum, grid.size) + trend
    inside = (grid >= t0) & (grid <= t1)
    return grid[inside], filtered[inside]


def ripple_below_pp(t, v, t0, t1, corner=700e6):
    """Peak to peak of the part of v below corner, between t0 and t1."""
    _, filtered = low_pass(t, v, t0, t1, corner)
    if filtered.size < 2:
        raise ValueError(f"window {t0:.4g} to {t1:.4g} s is too short to filter")
    return float(filtered.max() - filtered.min())


def energy(t, power, t0, t1):
    times, values = _window(t, power, t0, t1)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)))


def energy_per_bit(t, power, t0, t1, bits):
    if bits <= 0:
        raise ValueError(f"energy per bit needs a positive bit count, got {bits}")
    return energy(t, power, t0, t1) / bits


def energy_split(t, voltages, supplies, parts, t0, t1, tolerance=1e-3):
    """Energy of each rail and of each part between t0 and t1.

    voltages and supplies give each rail's source voltage and the current that
    the source delivers. parts give each part's currents drawn from the rails,
    as {part: {rail: current}}. A part is charged the source's voltage times its
    own current, so the parts of one rail add up to that rail's energy. The split
    raises where a rail's parts, or all parts together, miss the sources' energy
    by more than tolerance of the whole.
    """
    t = np.asarray(t, dtype=float)
    if set(voltages) != set(supplies):
        raise ValueError(f"rails with a voltage ({', '.join(sorted(voltages))}) and with a "
                         f"supply current ({', '.join(sorted(supplies))}) differ")
    if not parts:
        raise ValueError("no part to split the energy over")

    def power(rail, current, name):
        values = [np.asarray(voltages[rail], dtype=float), np.asarray(current, dtype=float)]
        for value in values:
            if value.shape != t.shape:
                raise ValueError(f"{name} on {rail} has {value.size} samples, the time has {t.size}")
            if not np.isfinite(value).all():
                raise ValueError(f"{name} on {rail} holds a non-finite value")
        return values[0] * values[1]

    rails = {rail: energy(t, power(rail, supplies[rail], "the supply"), t0, t1) for rail in supplies}
    total = sum(rails.values())
    if not total > 0:
        raise ValueError(f"the supplies deliver {total:.4g} J between {t0:.4g} and {t1:.4g} s")

    shares = {}
    for part, currents in parts.items():
        if not currents:
            raise ValueError(f"part {part} draws from no rail")
        for rail, current in currents.items():
            if rail not in rails:
                raise ValueError(f"part {part} draws from {rail}, which has no supply")
            shares[part, rail] = energy(t, power(rail, current, f"part {part}"), t0, t1)

    for rail, delivered in rails.items():
        drawn = sum(value for (_, name), value in shares.items() if name == rail)
        if abs(drawn - delivered) > tolerance * total:
            raise ValueError(f"the parts draw {drawn:.6g} J from {rail}, whose supply delivers "
                             f"{delivered:.6g} J")
    lanes = {part: sum(value for (name, _), value in shares.items() if name == part) for part in parts}
    error = (sum(lanes.values()) - total) / total
    if abs(error) > tolerance:
        raise ValueError(f"the parts draw {100 * error:+.3g}% of the supplies' energy")
    return {"rails": rails, "parts": lanes, "shares": shares, "total": total, "error": error}


def window_swings(t, v, edges, names):
    """Peak to peak of v in each named window, each running from one edge to the next."""
    edges = np.asarray(edges, dtype=float)
    if len(names) != edges.size - 1:
        raise ValueError(f"{len(names)} window names for {edges.size} edges")
    if not np.isfinite(edges).all() or np.any(np.diff(edges) <= 0):
        text = ", ".join(f"{edge * 1e9:.3f}" for edge in edges)
        raise ValueError(f"window edges {text} ns are not in time order")
    return {name: ripple_pp(t, v, start, stop)
            for name, start, stop in zip(names, edges[:-1], edges[1:])}


def lp01_command(t, lp_dp, lp_dn):
    """First fall of the dp LP control through half its high level after LP-11."""
    t = np.asarray(t, dtype=float)
    signals = [np.asarray(lp_dp, dtype=float), np.asarray(lp_dn, dtype=float)]
    levels = [signal.max() / 2 for signal in signals]
    if min(levels) <= 0:
        raise ValueError("an LP control never goes high")
    high = np.flatnonzero((signals[0] > levels[0]) & (signals[1] > levels[1]))
    if high.size == 0:
        raise ValueError("the LP controls are never high together (no LP-11)")
    fall = _first_after(crossings(t, signals[0], levels[0], direction=-1), t[high[0]])
    if fall is None:
        raise ValueError("the dp LP control never falls after LP-11 (no LP-01 command)")
    return fall


def lp00_start(t, lp_dp, lp_dn):
    """First time both LP controls sit below half their high level after LP-11.

    The search starts once both have been high, because logic outputs can read
    low at time zero before the first event.
    """
    t = np.asarray(t, dtype=float)
    signals = [np.asarray(lp_dp, dtype=float), np.asarray(lp_dn, dtype=float)]
    levels = [signal.max() / 2 for signal in signals]
    if min(levels) <= 0:
        raise ValueError("an LP control never goes high")
    low = (signals[0] < levels[0]) & (signals[1] < levels[1])
    high = (signals[0] > levels[0]) & (signals[1] > levels[1])
    if not high.any():
        raise ValueError("the LP controls are never high together (no LP-11)")
    after = np.flatnonzero(low & (np.arange(t.size) > np.argmax(high)))
    if after.size == 0:
        raise ValueError("the LP controls never go low together (no LP-00)")

    # the later of the two falling edges
    index = after[0]
    start = t[index - 1]
    for signal, level in zip(signals, levels):
        before, now = signal[index - 1], signal[index]
        if before >= level:
            fraction = (before - level) / (before - now)
            start = max(start, t[index - 1] + fraction * (t[index] - t[index - 1]))
    return float(start)


# NEAR-END LP AND HS TIMING

LP_HIGH = 0.88
LP_LOW = 0.45
HS_DETECT = 0.1  # differential that marks a driven HS state
HYSTERESIS = 0.05


def _first_after(times, start):
    later = times[times > start]
    return float(later[0]) if later.size else None


def _pins(t, dp, dn):
    return (np.asarray(t, dtype=float), np.asarray(dp, dtype=float),
            np.asarray(dn, dtype=float))


def lp_entry(t, dp, dn):
    """LP-01 and LP-00 entry: dp, then dn, falling through 450 mV after LP-11."""
    t, dp, dn = _pins(t, dp, dn)
    high = np.flatnonzero((dp > LP_HIGH) & (dn > LP_HIGH))
    if high.size == 0:
        raise ValueError("tx_dp and tx_dn are never above 880 mV together (no LP-11)")

    lp01 = _first_after(crossings(t, dp, LP_LOW, direction=-1), t[high[0]])
    if lp01 is None:
        raise ValueError("tx_dp never falls through 450 mV after LP-11 (no LP-01)")
    if np.interp(lp01, t, dn) < LP_HIGH:
        raise ValueError(f"tx_dn is below 880 mV when tx_dp falls at {lp01 * 1e9:.3f} ns, "
                         "so LP-01 is missing or the pins are swapped")

    lp00 = _first_after(crossings(t, dn, LP_LOW, direction=-1), lp01)
    if lp00 is None:
        raise ValueError(f"tx_dn never falls through 450 mV after LP-01 at "
                         f"{lp01 * 1e9:.3f} ns (no LP-00)")
    return lp01, lp00


def hs_entry(t, dp, dn, lp00, ui=UI):
    """HS start (HS-zero driven) and sync start, both after LP-00 entry."""
    t, dp, dn = _pins(t, dp, dn)
    vdiff = dp - dn

    # The tail of the dn fall wanders through 100 mV on its way into LP-00,
    # so only a rise from below 50 mV to above 150 mV counts as HS start.
    start = _first_after(crossings(t, -vdiff, HS_DETECT, +1, HYSTERESIS), lp00)
    if start is None:
        raise ValueError(f"tx_dn - tx_dp never rises through 100 mV after LP-00 entry "
                         f"at {lp00 * 1e9:.3f} ns (no HS-zero)")

    # LP-00 straight into HS data, or swapped HS polarity, would otherwise
    # pass for an HS start found somewhere inside the sync
    early = np.flatnonzero((t > lp00) & (t < start) & (vdiff > HS_DETECT))
    if early.size:
        raise ValueError(f"tx_dp - tx_dn is above 100 mV at {t[early[0]] * 1e9:.3f} ns, "
                         "before the HS-zero (no LP-00 ahead of HS, or pins swapped)")

    first_one = _first_after(crossings(t, vdiff, 0.0, +1, HYSTERESIS), start)
    if first_one is None:
        raise ValueError(f"tx_dp - tx_dn never rises through 0 V after HS start "
                         f"at {start * 1e9:.3f} ns (no sync)")
    sync = first_one - SYNC.index(1) * ui

    # sync bits read at their centres
    centres = sync + (np.arange(len(SYNC)) + 0.5) * ui
    if centres[-1] > t[-1]:
        raise ValueError("the waves end inside the sync at the transmitter")
    bits = (np.interp(centres, t, vdiff) > 0).astype(int)
    if not np.array_equal(bits, SYNC):
        text = "".join(str(bit) for bit in bits)
        raise ValueError(f"tx_dp - tx_dn reads {text} from the sync start at "
                         f"{sync * 1e9:.3f} ns, not 00011101")
    return start, float(sync)


def lp11_return(t, dp, dn, after):
    """First time after a given time that both pins are above 880 mV."""
    t, dp, dn = _pins(t, dp, dn)
    back = np.flatnonzero((t > after) & (dp > LP_HIGH) & (dn > LP_HIGH))
    if back.size == 0:
        raise ValueError(f"tx_dp and tx_dn never return above 880 mV after "
                         f"{after * 1e9:.3f} ns (no LP-11)")
    index = back[0]
    if index == 0:
        return float(t[0])

    # the later of the two rising edges, interpolated
    time = t[index - 1]
    for pin in (dp, dn):
        before, now = pin[index - 1], pin[index]
        if before <= LP_HIGH:
            time = max(time, t[index - 1] + (LP_HIGH - before) / (now - before) * (t[index] - t[index - 1]))
    return float(time)


def hs_trail(t, dp, dn, start, ui=UI):
    """Last payload edge and trail end between HS start and the return to LP-11."""
    t, dp, dn = _pins(t, dp, dn)
    back = np.flatnonzero((t > start) & (dp > LP_HIGH) & (dn > LP_HIGH))
    if back.size == 0:
        raise ValueError(f"tx_dp and tx_dn never return above 880 mV after HS start "
                         f"at {start * 1e9:.3f} ns (no LP-11 after the trail)")
    inside = (t >= start) & (np.arange(t.size) <= back[0])
    times, vdiff = t[inside], (dp - dn)[inside]

    # A data edge crosses the 100 mV band in a fraction of a bit, so the trail
    # ends at the first stay in the band of half a UI or more. The disable
    # transient, termination noise and skewed LP-11 edges come after it and
    # are never searched for the last sign change.
    magnitude = np.abs(vdiff)
    falls = crossings(times, magnitude, HS_DETECT, direction=-1)
    rises = crossings(times, magnitude, HS_DETECT, direction=+1)
    next_rise = np.append(rises, np.inf)[np.searchsorted(rises, falls)]
    quiet = falls[next_rise - falls >= ui / 2]
    if quiet.size == 0:
        raise ValueError(f"tx_dp - tx_dn never stays below 100 mV for half a UI between "
                         f"HS start at {start * 1e9:.3f} ns and LP-11 (no trail end)")
    end = float(quiet[0])

    changes = crossings(times, vdiff)
    changes = changes[changes < end]
    if changes.size == 0:
        raise ValueError(f"tx_dp - tx_dn never changes sign between HS start and the "
                         f"trail end at {end * 1e9:.3f} ns")
    return float(changes[-1]), end


# CLOCK LANE

def clock_duty_errors(t, clock_p, clock_n, start, stop, period=2 * UI, hysteresis=0.01):
    """High time less half the period for each whole period of the differential clock.

    A period runs from a rising crossing to the next one, so each value is half of the
    high time less the low time. Every period must lie within 10% of the nominal one.
    """
    t = np.asarray(t, dtype=float)
    _check_window(t, start, stop)
    times, signs = clock_crossings(t, clock_p, clock_n, hysteresis)
    inside = (times >= start) & (times <= stop)
    times, signs = times[inside], signs[inside]
    rising = np.flatnonzero(signs == 1)
    errors = []
    for first, second in zip(rising[:-1], rising[1:]):
        if second - first != 2:
            raise ValueError(f"clock crossings at {times[first] * 1e9:.3f} ns do not alternate")
        length = times[second] - times[first]
        if abs(length - period) > 0.1 * period:
            raise ValueError(f"clock period of {length * 1e12:.1f} ps at {times[first] * 1e9:.3f} ns, "
                             f"expected {period * 1e12:.0f} ps")
        errors.append(times[first + 1] - times[first] - length / 2)
    if len(errors) < 2:
        raise ValueError(f"{len(errors)} whole clock period(s) between {start * 1e9:.3f} and "
                         f"{stop * 1e9:.3f} ns, need 2")
    return np.array(errors)


def drive_overlaps(t, up, down, level, window=UI / 2):
    """Signed overlap of the up and down drives of one pin at each handover.

    Positive while both are above level (both legs on), negative for a gap in which both are
    off. Each crossing of up is paired with the nearest crossing of down, which must go the
    other way and lie within window of it.
    """
    up_times, up_signs = _signed_crossings(t, up, level, 0.0)
    down_times, down_signs = _signed_crossings(t, down, level, 0.0)
    if up_times.size == 0 or down_times.size == 0:
        raise ValueError("the up or down drive never crosses its half level")
    overlaps = []
    for time, sign in zip(up_times, up_signs):
        nearest = np.argmin(np.abs(down_times - time))
        if down_signs[nearest] == sign or abs(down_times[nearest] - time) > window:
            raise ValueError(f"no opposite down edge within {window * 1e12:.0f} ps of the up "
                             f"edge at {time * 1e9:.3f} ns")
        gap = down_times[nearest] - time
        overlaps.append(gap if sign > 0 else -gap)
    return np.array(overlaps)


def clock_entry(t, cp, cn, lp00, ui=UI):
    """HS start (HS-0 driven) and the first clock edge, both after LP-00 entry."""
    t, cp, cn = _pins(t, cp, cn)
    vdiff = cp - cn

    start = _first_after(crossings(t, -vdiff, HS_DETECT, +1, HYSTERESIS), lp00)
    if start is None:
        raise ValueError(f"tx_cn - tx_cp never rises through 100 mV after LP-00 entry "
                         f"at {lp00 * 1e9:.3f} ns (no HS-0)")
    early = np.flatnonzero((t > lp00) & (t < start) & (vdiff > HS_DETECT))
    if early.size:
        raise ValueError(f"tx_cp - tx_cn is above 100 mV at {t[early[0]] * 1e9:.3f} ns, "
                         "before the HS-0 (no LP-00 ahead of HS, or pins swapped)")

    # the first edge must start a clock, not a lone HS-1 or the release at the trail
    times, signs = _signed_crossings(t, vdiff, 0.0, HYSTERESIS)
    later = times > start
    times, signs = times[later], signs[later]
    if times.size < 3:
        raise ValueError(f"tx_cp - tx_cn crosses 0 V {times.size} time(s) after HS start "
                         f"at {start * 1e9:.3f} ns (no clock)")
    spacing = np.diff(times[:3])
    if signs[0] != 1 or np.any(np.abs(spacing - ui) > ui / 2):
        raise ValueError(f"the crossings after HS start at {start * 1e9:.3f} ns are not a "
                         f"{1 / (2 * ui) / 1e6:.0f} MHz clock")
    return start, float(times[0])


def select_margins(t, clock, data, level):
    """Margins of each data edge that may move only while clock is low.

    For each crossing of data, the time since the last falling crossing of clock and the
    time to the next rising one, both positive when the edge lies in the low half.
    """
    clock_times, clock_signs = _signed_crossings(t, clock, level, 0.0)
    data_times = crossings(t, data, level)
    if data_times.size == 0:
        raise ValueError("the data never crosses its half level")
    falls, rises = clock_times[clock_signs == -1], clock_times[clock_signs == 1]
    after_fall, before_rise = [], []
    for time in data_times:
        earlier, later = falls[falls < time], rises[rises > time]
        if earlier.size == 0 or later.size == 0:
            raise ValueError(f"no clock edge on both sides of the data edge at {time * 1e9:.3f} ns")
        after_fall.append(time - earlier[-1])
        before_rise.append(later[0] - time)
    return np.array(after_fall), np.array(before_rise)
