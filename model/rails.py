import numpy as np

from model import burst, measure
from model.responses import LEAD, PERIOD, UI, Step

GRID = 10e-12
WARM_UP = 60e-9  # the rails' ring from the start of the sum dies out in this time
EDGE_CHARGE = (2e-9, 3e-9)  # a transition's current is kept to here, tapered from the first time
PATTERN = 8e-9  # the path deck's pattern, the period of its clocking current
VDD_CORNER = 700e6


def drop(current, impedance, step=GRID):
    """Rail drop for a die current, by superposition of the rail's step response.

    impedance is the drop per ampere of a load step, sampled from the step on.
    Past its window it has settled, so the settled part is applied to the whole
    current and only the rest is convolved.
    """
    current = np.asarray(current, dtype=float)
    impedance = np.asarray(impedance, dtype=float)
    settled = impedance[-1]
    change = np.diff(current, prepend=current[0])
    ringing = np.convolve(change, impedance - settled)[:current.size]
    return ringing + settled * (current - current[0])


def transitions(response, times, grid):
    """Sum of one response launched at every given time."""
    total = np.zeros_like(grid)
    for time in times:
        total += response(grid - time)
    return total


def edge_current(values, step=5e-12):
    """A transition's supply current, kept for its first nanoseconds.

    Those hold the pre-driver's switching charge and the line's charging. After
    them the driver current settles as the line does, which depends on the state
    of the line rather than on the edge, and summed over a running clock it would
    build up without bound, so it is tapered off.
    """
    values = np.asarray(values, dtype=float)
    tau = -LEAD + step * np.arange(values.size)
    begin, end = EDGE_CHARGE
    taper = np.clip((end - tau) / (end - begin), 0.0, 1.0)
    kept = values * (0.5 - 0.5 * np.cos(np.pi * taper))
    return Step(-LEAD, step, kept, 0.0)


def payload_ripple(model, impedance, path, data, clock, bits, kinds):
    """Ripple on vddhs and vdd below 700 MHz over the PRBS bits of a burst.

    The die current is the lanes' clocking current from the path deck, one
    response of each clock transition from the clock step deck and one of each
    data transition from the data step deck (rising and falling taken alike,
    because a differential edge switches one pin up and one down either way).
    """
    data_times, _ = burst.edges(bits, model.data_phases)

    prbs = np.flatnonzero(kinds == "prbs")
    start, stop = prbs[0] * UI, (prbs[-1] + 2) * UI
    grid = np.arange(-burst.ZERO_BITS * UI - WARM_UP, stop + 5e-9, GRID)
    clock_times = []
    for count in range(int((grid[0] - 40e-9) // PERIOD), int(grid[-1] // PERIOD) + 1):
        clock_times += [count * PERIOD + path["clock"]["rise"], count * PERIOD + path["clock"]["fall"]]

    rails = {}
    for rail in ("vdd", "vddhs"):
        total = np.zeros_like(grid)
        for source, name in ((data, "data"), (clock, "clock")):
            response = edge_current(source[f"i_{rail}"])
            times = data_times if name == "data" else clock_times
            total += transitions(response, times, grid)
        if rail == "vdd":
            for lane in ("data", "clock"):
                phase = (grid - path["i_start"]) % PATTERN
                total += np.interp(phase, np.arange(path[f"i_{lane}"].size) * 5e-12, path[f"i_{lane}"],
                                   period=PATTERN)
        rails[rail] = total

    voltages = {}
    for rail in ("vdd", "vddhs"):
        voltages[rail] = -sum(drop(rails[source], impedance[f"{rail}_from_{source}"])
                              for source in ("vdd", "vddhs"))
    return {"vddhs": measure.ripple_pp(grid, voltages["vddhs"], start, stop),
            "vdd": measure.ripple_below_pp(grid, voltages["vdd"], start, stop, VDD_CORNER),
            "grid": grid, "voltages": voltages, "window": (start, stop)}
