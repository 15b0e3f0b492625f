"""Sigma over mean of a Monte Carlo run"""

import glob
import math
import os
import re

import numpy as np
from scipy.stats import chi2


class SampleError(Exception):
    pass


def read_sample(path, figure):
    if not os.path.isfile(path):
        raise SampleError(f"sample output not found: {path}")
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text.startswith(figure):
                continue
            match = re.fullmatch(rf"{figure} = ([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)", text)
            if not match:
                raise SampleError(f"{path}:{number}: garbled line '{text}'")
            values.append(float(match.group(1)))
    if len(values) != 1:
        raise SampleError(f"{path}: {len(values)} values of {figure}, one expected")
    return values[0]


def read_samples(folder, corner, count, figure="iout_ua"):
    """One value a sample, from the post.log of each of samples 1 to count."""
    found = glob.glob(os.path.join(folder, f"{corner}_sample_*"))
    if len(found) != count:
        raise SampleError(f"{folder}: {len(found)} samples at {corner}, {count} expected")
    return np.array([read_sample(os.path.join(folder, f"{corner}_sample_{index}", "post.log"), figure)
                     for index in range(1, count + 1)])


def sigma_over_mean(values, confidence=0.95):
    """Sigma/mean and the chi-square interval of sigma, both over the sample mean.

    The mean's own spread is left out of the interval, because at 200 samples of a 1% ratio
    it moves the ratio by under 0.1% of its value.
    """
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise SampleError("at least two samples are needed")
    if not np.all(np.isfinite(values)):
        raise SampleError("a sample is not a finite number")
    mean = values.mean()
    if mean <= 0:
        raise SampleError(f"the mean {mean:g} is not positive")
    ratio = values.std(ddof=1) / mean
    freedom = values.size - 1
    tail = (1 - confidence) / 2
    low = ratio * math.sqrt(freedom / chi2.ppf(1 - tail, freedom))
    high = ratio * math.sqrt(freedom / chi2.ppf(tail, freedom))
    return ratio, low, high
