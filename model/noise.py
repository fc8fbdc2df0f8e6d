"""Sense noise of one draw as a seeded piecewise-linear record, the same in every deck that uses it."""

import math
import zlib

import numpy as np

GRID_S = 0.5e-6


def generator(draw, corner):
    """A generator seeded by the draw number and the corner's name."""
    if draw < 1:
        raise ValueError(f"draw numbers start at 1, not {draw}")
    return np.random.default_rng([draw, zlib.crc32(corner.encode())])


def record(draw, corner, sigma_v, stop_s, grid_s=GRID_S):
    """Times and values of the noise, independent samples of sigma_v on a fixed grid from zero to stop_s.

    The values are rounded as the record's file holds them, so that a deck and a search outside
    it read the same numbers.
    """
    if sigma_v < 0 or stop_s <= 0:
        raise ValueError(f"noise of {sigma_v} V up to {stop_s} s")
    times = np.arange(int(np.ceil(stop_s / grid_s - 1e-9)) + 1) * grid_s
    values = generator(draw, corner).normal(0.0, 1.0, times.size) * sigma_v
    return times, np.array([float(f"{value:.6e}") for value in values])


def write(path, draw, corner, sigma_v, stop_s, grid_s=GRID_S):
    """The record as a file for XSPICE's filesource, a time and a value a line."""
    times, values = record(draw, corner, sigma_v, stop_s, grid_s)
    with open(path, "w") as out:
        for time, value in zip(times, values):
            out.write(f"{time:.6e} {value:.6e}\n")
    return path


class Comparisons:
    """The noise that one draw's record adds to each comparison of the sense chain.

    The preamp input follows the record, linear between its points. While az is high the stored
    level follows it through a first-order lag of tau_az_s, and holds when az falls, so a
    comparison sees the record at the latch less the lagged record at az falling.
    """

    def __init__(self, draw, corner, sigma_v, stop_s, tau_az_s, grid_s=GRID_S):
        self.times, self.values = record(draw, corner, sigma_v, stop_s, grid_s)
        self.tau = tau_az_s

    def at(self, time_s):
        if not 0 <= time_s <= self.times[-1]:
            raise ValueError(f"{time_s} s lies outside the noise record")
        return float(np.interp(time_s, self.times, self.values))

    def stored(self, time_s):
        """The lagged record at time_s. It starts 40 lags earlier, where any start has died away."""
        start = max(0.0, time_s - 40 * self.tau)
        points = [start, *self.times[(self.times > start) & (self.times < time_s)], time_s]
        level = self.at(start)
        for left, right in zip(points, points[1:]):
            slope = (self.at(right) - self.at(left)) / (right - left)
            ramp_left = self.at(left) - slope * self.tau
            level = self.at(right) - slope * self.tau + (level - ramp_left) * math.exp(-(right - left) / self.tau)
        return level

    def __call__(self, az_s, latch_s):
        return self.at(latch_s) - self.stored(az_s)
