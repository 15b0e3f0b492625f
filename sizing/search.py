"""Least-area split of a mismatch budget"""

import math
from dataclasses import dataclass
from typing import Callable

from scipy.optimize import brentq

GOLDEN = (math.sqrt(5) - 1) / 2
SCALE_RANGE = (1e-3, 1e3)


class SearchError(Exception):
    pass


def golden_section(function, low, high, tolerance=1e-10, limit=300):
    """Point of [low, high] where a unimodal function is least."""
    left, right = low, high
    inner_left = right - GOLDEN * (right - left)
    inner_right = left + GOLDEN * (right - left)
    value_left, value_right = function(inner_left), function(inner_right)
    for _ in range(limit):
        if right - left <= tolerance:
            break
        if value_left <= value_right:
            right, inner_right, value_right = inner_right, inner_left, value_left
            inner_left = right - GOLDEN * (right - left)
            value_left = function(inner_left)
        else:
            left, inner_left, value_left = inner_left, inner_right, value_right
            inner_right = left + GOLDEN * (right - left)
            value_right = function(inner_right)
    return (left + right) / 2


@dataclass
class Group:
    """A group whose devices are all scaled in area by one factor at a fixed W/L."""
    name: str
    area: Callable[[float], float]
    variance: Callable[[float], float]


def scale_at(group, multiplier):
    """Scale that minimises area + multiplier * variance, searched in log scale."""
    def cost(log_scale):
        scale = math.exp(log_scale)
        return group.area(scale) + multiplier * group.variance(scale)
    low, high = (math.log(bound) for bound in SCALE_RANGE)
    return math.exp(golden_section(cost, low, high))


def least_area(groups, budget):
    """Scales of the groups that meet a variance budget with the least total area.

    Every group is set where its area grows as fast per unit of variance saved, which the
    golden-section search finds for a given multiplier. The multiplier is then solved for
    the budget.
    """
    if budget <= 0:
        raise SearchError("the fixed terms alone exceed the target")

    def excess(log_multiplier):
        multiplier = math.exp(log_multiplier)
        return math.log(sum(group.variance(scale_at(group, multiplier)) for group in groups) / budget)

    low, high = -80.0, 80.0
    if excess(high) > 0:
        raise SearchError(f"the target can't be met within a scale of {SCALE_RANGE[1]:g}")
    if excess(low) < 0:
        return {group.name: SCALE_RANGE[0] for group in groups}
    log_multiplier = brentq(excess, low, high, xtol=1e-12, maxiter=200)
    return {group.name: scale_at(group, math.exp(log_multiplier)) for group in groups}


def lagrange_split(variances, areas, budget):
    """Closed-form scales for variances V/a and areas A a: a = sqrt(V/A) sum(sqrt(V A))/budget."""
    total = sum(math.sqrt(variance * area) for variance, area in zip(variances, areas))
    return [math.sqrt(variance / area) * total / budget for variance, area in zip(variances, areas)]


def least(options, key):
    """Option with the smallest key; ties go to the first in sorted order of their names."""
    if not options:
        raise SearchError("no option to choose from")
    return min(options, key=lambda option: (key(option), option.name))
