# ==========================================================================
# mash.py  bit-true model of the MASH 1-1-1 modulator
# ==========================================================================

import math

import numpy as np

ACCUMULATOR_BITS = 20
MODULUS = 1 << ACCUMULATOR_BITS
BASES = (24, 25, 26)
CHAIN_OFFSET = 16


class Mash111:
    """Three cascaded accumulators with the usual cancellation network.

    Stage 2 adds the new residue of stage 1 and stage 3 that of stage 2, in
    the same sample, exactly as the RTL does. The state starts at zero, as
    after reset.
    """

    def __init__(self, frac):
        if not isinstance(frac, (int, np.integer)) or not 0 <= frac < MODULUS:
            raise ValueError(f"fraction {frac!r} is not a {ACCUMULATOR_BITS}-bit integer")
        self.frac = int(frac)
        self.accumulators = [0, 0, 0]
        self.carry2_last = 0
        self.carry3_last = 0
        self.carry3_before = 0

    def step(self):
        carries = []
        addend = self.frac
        for stage in range(3):
            total = self.accumulators[stage] + addend
            carries.append(total >> ACCUMULATOR_BITS)
            self.accumulators[stage] = total & (MODULUS - 1)
            addend = self.accumulators[stage]
        carry1, carry2, carry3 = carries

        output = (carry1
                  + carry2 - self.carry2_last
                  + carry3 - 2 * self.carry3_last + self.carry3_before)

        self.carry2_last = carry2
        self.carry3_before = self.carry3_last
        self.carry3_last = carry3
        return output


def modulator_output(frac, count):
    """The first count outputs after reset, each -3 to +4."""
    if count < 0:
        raise ValueError("negative sample count")
    mash = Mash111(frac)
    return np.array([mash.step() for _ in range(count)], dtype=int)


def ratio_sequence(base, frac, count):
    """Instantaneous ratios base + y, in the order the chain receives them."""
    if base not in BASES:
        raise ValueError(f"integer base {base} is not one of {BASES}")
    return base + modulator_output(frac, count)


def divider_words(ratios):
    """Words p = ratio - 16 delivered to the chain."""
    return np.asarray(ratios, dtype=int) - CHAIN_OFFSET


def split_ratio(ratio):
    """Integer base and 20-bit fraction for a requested N, e.g. 25.6."""
    base = math.floor(ratio)
    frac = round((ratio - base) * MODULUS)
    if frac == MODULUS:
        base, frac = base + 1, 0
    if base not in BASES:
        raise ValueError(f"N = {ratio} needs base {base}, outside {BASES}")
    return base, frac


def mean_ratio(base, frac):
    """Exact long-run ratio of a base and fraction."""
    return base + frac / MODULUS
