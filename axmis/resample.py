"""Resampled intervals"""

import numpy as np

from axmis.propagate import MIN_SAMPLES, finite_array
from axmis.regression import whole_number

PERCENTILES = (2.5, 97.5)

# The 2.5% tail holds a single resample at 40
MIN_RESAMPLES = 40


def interval(samples, statistic, count, seed):
    """2.5 and 97.5 percentiles of a statistic over resamples of whole samples, drawn with replacement.

    samples maps a name to an array whose first axis runs over the samples, and statistic takes the
    resampled arrays as keyword arguments of those names. A resample draws as many samples as there are.
    """
    count = whole_number(count, "count of resamples", MIN_RESAMPLES)
    seed = whole_number(seed, "seed", 0)
    if not samples:
        raise ValueError("no samples to resample")

    # Check the arrays against each other
    arrays = {name: finite_array(values, name, ndim=None) for name, values in samples.items()}
    for name, array in arrays.items():
        if array.ndim == 0:
            raise ValueError(f"{name} is a single number, not an array of samples")
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) != 1:
        shown = ", ".join(f"{name} {length}" for name, length in lengths.items())
        raise ValueError(f"sample counts differ: {shown}")
    total = lengths.popitem()[1]
    if total < MIN_SAMPLES:
        raise ValueError(f"{total} samples, at least {MIN_SAMPLES} are needed")

    # Resample and evaluate
    generator = np.random.default_rng(seed)
    values = []
    for number in range(count):
        picks = generator.integers(0, total, size=total)
        value = np.asarray(statistic(**{name: array[picks] for name, array in arrays.items()}), float)
        if not np.all(np.isfinite(value)):
            raise ValueError(f"resample {number} gives a statistic that is not finite")
        if values and value.shape != values[0].shape:
            raise ValueError(f"resample {number} gives a statistic of shape {value.shape}, "
                             f"the first gave {values[0].shape}")
        values.append(value)

    low, high = np.percentile(np.array(values), PERCENTILES, axis=0)
    return low, high


def overlap(first, second):
    """Whether two intervals (low, high) share a point, ends included."""
    return bool(first[0] <= second[1] and second[0] <= first[1])
