import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.collections import LineCollection
from matplotlib.lines import Line2D

from model import measure

CLOCK_KEYS = ("times", "directions", "height", "top", "bottom")
EDGES = (("rising", 1, "tab:orange"), ("falling", -1, "tab:purple"))


def clock_marks(clock, centre, ui):
    """Clock crossings folded onto the eye, in seconds from its centre, by edge."""
    missing = [key for key in CLOCK_KEYS if key not in clock]
    if missing:
        raise ValueError(f"clock marks need {', '.join(missing)}")
    times = np.asarray(clock["times"], dtype=float)
    directions = np.asarray(clock["directions"])
    if times.size == 0 or times.size != directions.size:
        raise ValueError(f"{times.size} clock crossings and {directions.size} edge directions to mark")
    offsets = measure.wrap(times - centre, ui)
    return {edge: offsets[directions == sign] for edge, sign, _ in EDGES}


def plot_eye(t, vdiff, start, stop, centre, ui, path, title, opening=None, clock=None):
    """Folded eye two UI wide, centred on the eye centre, in mV and ps.

    opening is the result of measure.eye for the same window; without it the
    eye is measured here with bits decided at the centre. clock holds the
    receiver's sampling instants (times, directions) and the eye measured there
    (height, top, bottom, and width_ui if known); with it the instants are
    marked and that eye is drawn beside the centred one.
    Returns the labels written on the plot and the clock marks in ps.
    """
    if opening is None:
        opening = measure.eye(t, vdiff, start, stop, ui)
    height, width_ui = opening["height"], opening["width_ui"]
    marks = clock_marks(clock, centre, ui) if clock is not None else {}

    # one trace per UI, from one UI before each centre to one after
    first = start + (centre - start) % ui
    offsets = np.linspace(-ui, ui, 201)
    traces = []
    for middle in np.arange(first, stop, ui):
        times = middle + offsets
        if times[0] < t[0] or times[-1] > t[-1]:
            continue
        traces.append(np.column_stack((offsets * 1e12, np.interp(times, t, vdiff) * 1e3)))
    if not traces:
        raise ValueError("no full trace between start and stop to plot")

    figure, axes = plt.subplots(figsize=(5.6, 3.6), dpi=100)
    axes.add_collection(LineCollection(traces, colors="tab:blue", linewidths=0.5, alpha=0.3))
    axes.autoscale()

    # centred eye: height at the centre, width across zero
    axes.annotate("", xy=(0, opening["top"] * 1e3), xytext=(0, opening["bottom"] * 1e3),
                  arrowprops={"arrowstyle": "<->", "color": "tab:red"})
    half = width_ui * ui * 1e12 / 2
    axes.annotate("", xy=(half, 0), xytext=(-half, 0),
                  arrowprops={"arrowstyle": "<->", "color": "tab:green"})
    labels = [f"centred on the data: height {height * 1e3:.1f} mV, width {width_ui:.3f} UI"]
    handles = [Line2D([], [], color="tab:red", label=labels[0])]

    # eye at the clock's crossings, and the crossings as bands and ticks
    if clock is not None:
        where = float(np.mean(np.concatenate(list(marks.values())))) * 1e12
        axes.annotate("", xy=(where, clock["top"] * 1e3), xytext=(where, clock["bottom"] * 1e3),
                      arrowprops={"arrowstyle": "<->", "color": "black"})
        text = f"at the clock's crossings: height {clock['height'] * 1e3:.1f} mV"
        if "width_ui" in clock:
            text += f", width {clock['width_ui']:.3f} UI"
        labels.append(text)
        handles.append(Line2D([], [], color="black", label=text))
        for edge, _, colour in EDGES:
            values = marks[edge] * 1e12
            if values.size == 0:
                continue
            axes.axvspan(values.min(), values.max(), color=colour, alpha=0.25, linewidth=0)
            axes.vlines(values, 0.0, 0.06, transform=axes.get_xaxis_transform(), colors=colour,
                        linewidths=0.8)
            text = f"{edge} clock crossings, {values.min():+.0f} to {values.max():+.0f} ps"
            labels.append(text)
            handles.append(Line2D([], [], color=colour, linewidth=3, alpha=0.6, label=text))
    axes.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, -0.2), fontsize=7,
                frameon=False)

    axes.set_xlabel("time from the data's eye centre (ps)")
    axes.set_ylabel("differential (mV)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.savefig(path, bbox_inches="tight")
    plt.close(figure)
    return {"labels": labels, "clock_ps": {edge: values * 1e12 for edge, values in marks.items()}}
