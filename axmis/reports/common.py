"""Shared text and plot helpers of the reports"""

import math
import re
from collections import Counter
from pathlib import Path

BIN = 0.05
RATIO_BIN = 0.05
BAR = 50
GARBLED = (KeyError, IndexError, TypeError, ValueError, AttributeError, ZeroDivisionError)


def pyplot(folder):
    """matplotlib's pyplot on the Agg backend, and the plot folder made."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return plt, folder


def size_label(name):
    """W/L in um of a device name (nfet_w0.84_l0.15 gives 0.84/0.15)."""
    match = re.search(r"_w([\d.]+)_l([\d.]+)$", name)
    return f"{match.group(1)}/{match.group(2)}" if match else name


def percent(value):
    return f"{value:+.1%}"


def significant(value):
    """Four significant figures, trailing zeros kept."""
    return f"{value:#.4g}".rstrip(".")


def histogram(errors, width=BIN, bar=BAR, edge="{:+7.1%}"):
    """Lines of # over bins of the given width, each bin holding its lower edge, and the steps per #."""
    # Round before the floor, so that an error on an edge is not lost to the division
    bins = [math.floor(round(error / width, 6)) for error in errors]
    counts = Counter(bins)
    scale = max(1, math.ceil(max(counts.values()) / bar))
    lines = []
    for index in range(min(bins), max(bins) + 1):
        count = counts.get(index, 0)
        bars = "#" * math.ceil(count / scale)
        label = f"{edge.format(index * width)} to {edge.format((index + 1) * width)}"
        lines.append(f"{label} | {bars:<{bar}} {count}")
    return lines, scale


def ratio_histogram(ratios, width=RATIO_BIN, bar=BAR):
    """Lines of # over bins from 0 to 1, each bin holding its upper edge, one bin above 1, and the samples per #."""
    top = round(1 / width)
    counts = [0] * (top + 1)
    for ratio in ratios:
        if ratio > 1:
            index = top
        else:
            # Round before the ceiling, so that a ratio on an edge stays in the bin below it
            index = min(top - 1, max(0, math.ceil(round(ratio / width, 6)) - 1))
        counts[index] += 1
    scale = max(1, math.ceil(max(counts) / bar))
    labels = [f"{index * width:.2f} to {(index + 1) * width:.2f}" for index in range(top)] + ["above 1"]
    lines = [f"{label:<12} | {'#' * math.ceil(count / scale):<{bar}} {count}" for label, count in zip(labels, counts)]
    return lines, scale


def per_mark(scale):
    return "one sample" if scale == 1 else f"{scale} samples, rounded up"


def listing(items):
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"
