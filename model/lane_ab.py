import argparse
import sys

import numpy as np

from model import measure
from model.lane_report import emit

COLUMNS = ("time", "rx_dp", "rx_dn", "rx_cp", "rx_cn")
MATCH_WINDOW = 250e-12

# A crossing is taken as one in HS where both data pins are below the LP receivers' 450 mV
# and the pair is apart, which leaves out LP-11 and LP-00, whose differential is zero too.
LP_LEVEL = 0.45
HS_SPLIT = 0.04


def paired_crossings(times_a, edges_a, times_b, edges_b, window=MATCH_WINDOW):
    """Each clock crossing of run A with the nearest one of run B of the same direction.

    The two runs must hold the same crossings: a crossing of either run with no partner
    within the window is an error, because the two runs no longer carry the same clock.
    """
    times_a, times_b = np.asarray(times_a, float), np.asarray(times_b, float)
    edges_a, edges_b = np.asarray(edges_a), np.asarray(edges_b)
    if times_a.size == 0 or times_b.size == 0:
        raise ValueError("a run has no clock crossing")
    if times_a.size != times_b.size:
        raise ValueError(f"the runs hold {times_a.size} and {times_b.size} clock crossings")
    nearest = np.abs(times_a[:, None] - times_b[None, :]).argmin(axis=1)
    if np.unique(nearest).size != nearest.size:
        raise ValueError("two clock crossings of run A share their nearest one in run B")
    shift = times_b[nearest] - times_a
    if np.any(np.abs(shift) > window) or np.any(edges_b[nearest] != edges_a):
        raise ValueError("a clock crossing of run A has no partner of its direction in run B")
    return times_a, times_b[nearest]


def in_hs(waves, times):
    highest = np.interp(times, waves["time"], np.maximum(waves["rx_dp"], waves["rx_dn"]))
    split = np.interp(times, waves["time"], np.abs(waves["rx_dp"] - waves["rx_dn"]))
    return (highest < LP_LEVEL) & (split > HS_SPLIT)


def compare(waves_a, waves_b):
    """Clock shift (B less A) and data decisions, each run sampled at its own crossings."""
    crossings = []
    for waves in (waves_a, waves_b):
        crossings.append(measure.clock_crossings(waves["time"], waves["rx_cp"], waves["rx_cn"]))
    (times_a, edges_a), (times_b, edges_b) = crossings
    times_a, times_b = paired_crossings(times_a, edges_a, times_b, edges_b)

    bits_a, _ = measure.decide_bits(waves_a["time"], waves_a["rx_dp"] - waves_a["rx_dn"], times_a)
    bits_b, _ = measure.decide_bits(waves_b["time"], waves_b["rx_dp"] - waves_b["rx_dn"], times_b)
    hs = in_hs(waves_a, times_a) & in_hs(waves_b, times_b)
    shift = times_b - times_a
    return {
        "crossings": int(times_a.size),
        "hs_crossings": int(hs.sum()),
        "decisions_differing": int(np.count_nonzero(bits_a != bits_b)),
        "hs_decisions_differing": int(np.count_nonzero((bits_a != bits_b) & hs)),
        "clock_shift_mean_ps": float(shift.mean() * 1e12),
        "clock_shift_least_ps": float(shift.min() * 1e12),
        "clock_shift_most_ps": float(shift.max() * 1e12),
        "hs_clock_shift_least_ps": float(shift[hs].min() * 1e12) if hs.any() else float("nan"),
        "hs_clock_shift_most_ps": float(shift[hs].max() * 1e12) if hs.any() else float("nan"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.lane_ab",
                                     description="Two lane runs compared at the receiver.")
    parser.add_argument("reference", help="lane_waves.txt of the reference run (A)")
    parser.add_argument("candidate", help="lane_waves.txt of the changed run (B)")
    arguments = parser.parse_args(argv)
    try:
        waves_a = measure.read_waves(arguments.reference, COLUMNS)
        waves_b = measure.read_waves(arguments.candidate, COLUMNS)
        for name, value in compare(waves_a, waves_b).items():
            emit(name, value)
    except (ValueError, OSError) as error:
        print(f"lane_ab: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
