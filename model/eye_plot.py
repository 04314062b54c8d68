import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.collections import LineCollection

from model import measure


def plot_eye(t, vdiff, start, stop, centre, ui, path, title, opening=None):
    """Folded eye two UI wide, centred on the eye centre, in mV and ps.

    opening is the result of measure.eye for the same window; without it the
    eye is measured here with bits decided at the centre.
    """
    if opening is None:
        opening = measure.eye(t, vdiff, start, stop, ui)
    height, width_ui = opening["height"], opening["width_ui"]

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

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    axes.add_collection(LineCollection(traces, colors="tab:blue", linewidths=0.5, alpha=0.3))
    axes.autoscale()

    # height at the centre, width across zero
    axes.annotate("", xy=(0, opening["top"] * 1e3), xytext=(0, opening["bottom"] * 1e3),
                  arrowprops={"arrowstyle": "<->", "color": "tab:red"})
    half = width_ui * ui * 1e12 / 2
    axes.annotate("", xy=(half, 0), xytext=(-half, 0),
                  arrowprops={"arrowstyle": "<->", "color": "tab:green"})
    axes.text(0.02, 0.97, f"height {height * 1e3:.1f} mV\nwidth {width_ui:.3f} UI",
              transform=axes.transAxes, va="top", fontsize=8,
              bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8})

    axes.set_xlabel("time from eye centre (ps)")
    axes.set_ylabel("differential (mV)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
