"""20 to 80% edges of one driver pin and its pad capacitance from an AC run."""

import argparse
import math
import sys

import numpy as np

from model.measure import _check_window, crossings, read_waves


def levels(t, v, start, stop):
    """Low and high settled levels: the 5th and 95th percentiles of the window."""
    _check_window(t, start, stop)
    inside = (t >= start) & (t <= stop)
    low, high = np.percentile(np.asarray(v)[inside], [5, 95])
    if not high > low:
        raise ValueError(f"no swing between {start:.4g} and {stop:.4g} s")
    return low, high


def edge_times(t, v, start, stop):
    """Worst 20 to 80% rise and fall times in the window, as (rise, fall) in s.

    Each rising edge is timed from its 20% crossing to the next 80% crossing, each
    falling edge from 80% to the next 20%. A window with no complete edge of either
    direction is an error.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    low, high = levels(t, v, start, stop)
    lower = low + 0.2 * (high - low)
    upper = low + 0.8 * (high - low)
    inside = (t >= start) & (t <= stop)
    t, v = t[inside], v[inside]

    rises = _spans(crossings(t, v, lower, +1), crossings(t, v, upper, +1))
    falls = _spans(crossings(t, v, upper, -1), crossings(t, v, lower, -1))
    if not rises or not falls:
        raise ValueError(f"{len(rises)} rising and {len(falls)} falling edges "
                         f"between {start:.4g} and {stop:.4g} s")
    return max(rises), max(falls)


def _spans(begins, ends):
    spans = []
    for begin in begins:
        later = ends[ends > begin]
        if later.size:
            spans.append(float(later[0] - begin))
    return spans


def capacitance(frequency, current_imag):
    """Capacitance from the imaginary part of a 1 V AC source's current.

    ngspice's source current flows from its + node through the source, so a
    capacitor on the + node draws -j omega C.
    """
    if not frequency > 0:
        raise ValueError(f"frequency {frequency} Hz")
    farad = -current_imag / (2 * math.pi * frequency)
    if not farad > 0:
        raise ValueError(f"no capacitance in an imaginary current of {current_imag} A")
    return farad


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("waves")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--ac-current-imag", type=float, required=True)
    parser.add_argument("--frequency", type=float, required=True)
    args = parser.parse_args(argv)

    waves = read_waves(args.waves, required=("pad",))
    scale = next(iter(waves))
    rise, fall = edge_times(waves[scale], waves["pad"], args.start, args.stop)
    print(f"rise_ps = {rise * 1e12:.2f}")
    print(f"fall_ps = {fall * 1e12:.2f}")
    print(f"pad_ff = {capacitance(args.frequency, args.ac_current_imag) * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
