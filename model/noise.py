"""Sense noise of one draw as a seeded piecewise-linear record, the same in every deck that uses it."""

import zlib

import numpy as np

GRID_S = 0.5e-6


def generator(draw, corner):
    """A generator seeded by the draw number and the corner's name."""
    if draw < 1:
        raise ValueError(f"draw numbers start at 1, not {draw}")
    return np.random.default_rng([draw, zlib.crc32(corner.encode())])


def record(draw, corner, sigma_v, stop_s, grid_s=GRID_S):
    """Times and values of the noise, independent samples of sigma_v on a fixed grid from zero to stop_s."""
    if sigma_v < 0 or stop_s <= 0:
        raise ValueError(f"noise of {sigma_v} V up to {stop_s} s")
    times = np.arange(int(np.ceil(stop_s / grid_s - 1e-9)) + 1) * grid_s
    return times, generator(draw, corner).normal(0.0, 1.0, times.size) * sigma_v


def write(path, draw, corner, sigma_v, stop_s, grid_s=GRID_S):
    """The record as a file for XSPICE's filesource, a time and a value a line."""
    times, values = record(draw, corner, sigma_v, stop_s, grid_s)
    with open(path, "w") as out:
        for time, value in zip(times, values):
            out.write(f"{time:.6e} {value:.6e}\n")
    return path
