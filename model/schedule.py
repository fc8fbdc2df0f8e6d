"""calctrl's comparison instants in the model deck, for a search whose votes are taken outside the logic."""

import math

# CALCTRL'S TIMING, IN CYCLES
VOTES = 7
MAJORITY = (VOTES + 1) // 2
ROUNDING = 3   # comparisons at each code of the rounding step
WAIT_CODE = 260
WAIT_AZ = 240
WAIT_LATCH = 200

# MODEL DECK'S CLOCK AND START
# The NAND ring starts when its run input crosses half swing, falls half a period later and rises
# a period later. calctrl sees start on the first rising edge after it crosses half swing.
CLOCK_S = 50e-9
RING_START_S = 10.5e-9
START_S = 0.5005e-6


class Timing:
    """Clock edges of each comparison as calctrl steps through its states.

    Each comparison lowers az on one edge and samples cmp on an edge 1 + WAIT_LATCH later. The
    next comparison of the same decision lowers az WAIT_AZ edges after that sample, and the first
    of a new decision WAIT_CODE + WAIT_AZ after it, as after the start edge. The rounding step's
    first comparisons stay on bit 0's trial code and follow its decision after WAIT_AZ alone (held).
    """

    def __init__(self):
        self.start = int((START_S - RING_START_S) // CLOCK_S)
        self.next_az = self.start + WAIT_CODE + WAIT_AZ
        self.last_latch = None

    @staticmethod
    def time(edge):
        """Time of rising edge number `edge`, counted from the ring's first."""
        return RING_START_S + (edge + 1) * CLOCK_S

    def comparison(self):
        """az falling and the latch sample of the next comparison, in seconds."""
        az = self.next_az
        self.last_latch = az + 1 + WAIT_LATCH
        self.next_az = self.last_latch + WAIT_AZ
        return self.time(az), self.time(self.last_latch)

    def decided(self):
        """The last comparison ended its decision, so the code changes and settles."""
        if self.last_latch is None:
            raise ValueError("no comparison was taken")
        self.next_az = self.last_latch + WAIT_CODE + WAIT_AZ

    def held(self):
        """The code stays after the last decision, so the next comparison follows after WAIT_AZ alone."""
        if self.last_latch is None:
            raise ValueError("no comparison was taken")
        self.next_az = self.last_latch + WAIT_AZ

    @property
    def cycles(self):
        """Clock cycles from the start edge to the last sample, as the model counts them with cal_en high."""
        return 0 if self.last_latch is None else self.last_latch - self.start


def decide(signal_v, comparison_noise, timing):
    """One decision by calctrl's rule: comparisons until one side holds a majority of VOTES.

    comparison_noise(az_s, latch_s) gives what noise and offset add to signal_v in a comparison
    whose az falls at az_s and whose latch samples at latch_s. Returns (decision, comparisons).
    """
    if not math.isfinite(signal_v):
        raise ValueError(f"shift {signal_v} is not a number")
    ones = zeros = 0
    while max(ones, zeros) < MAJORITY:
        vote = signal_v + comparison_noise(*timing.comparison()) > 0
        ones += vote
        zeros += not vote
    timing.decided()
    return int(ones > zeros), ones + zeros


def pooled(signal_v, sign, comparison_noise, timing):
    """ROUNDING comparisons at one code of the rounding step, all taken, and then a code change.

    Returns how many agree with the sign (cmp equal to the sign, as for a kept bit).
    """
    if not math.isfinite(signal_v):
        raise ValueError(f"shift {signal_v} is not a number")
    agree = 0
    for _ in range(ROUNDING):
        vote = signal_v + comparison_noise(*timing.comparison()) > 0
        agree += vote == bool(sign)
    timing.decided()
    return agree
