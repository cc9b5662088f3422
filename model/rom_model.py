"""Charge-sharing ROM model"""

import math

import numpy as np

M = 4           # sense nodes joined in a read
K_RANGE = range(1, 8)
ROWS, GROUPS, BITS = 16, 4, 4


class ModelError(ValueError):
    pass


class Charge:
    """Charge held on one node against its voltage, from a simulated ramp."""

    def __init__(self, volts, coulombs, name="node"):
        volts, coulombs = np.asarray(volts, float), np.asarray(coulombs, float)
        if volts.ndim != 1 or len(volts) < 3 or len(volts) != len(coulombs):
            raise ModelError(f"{name}: need at least three matching voltage and charge points")
        if not np.all(np.isfinite(volts)) or not np.all(np.isfinite(coulombs)):
            raise ModelError(f"{name}: a voltage or charge is not a number")
        if np.any(np.diff(volts) <= 0):
            raise ModelError(f"{name}: voltages must rise")
        if np.any(np.diff(coulombs) < 0):
            raise ModelError(f"{name}: charge falls as the voltage rises")
        self.volts, self.coulombs, self.name = volts, coulombs, name

    def __call__(self, v):
        if np.any(np.asarray(v) < self.volts[0] - 1e-6) or np.any(np.asarray(v) > self.volts[-1] + 1e-6):
            raise ModelError(f"{self.name}: {v} V lies outside the ramp, {self.volts[0]} to {self.volts[-1]} V")
        return np.interp(v, self.volts, self.coulombs)

    def capacitance(self, v, step=0.02):
        low, high = max(v - step, self.volts[0]), min(v + step, self.volts[-1])
        return (self(high) - self(low)) / (high - low)

    @classmethod
    def linear(cls, farads, vdd, name="node"):
        volts = np.linspace(0, vdd, 13)
        return cls(volts, farads * volts, name)


def solve(function, low, high, tolerance=1e-7):
    """Root of a function that rises from below zero at low to above zero at high, by bisection."""
    f_low, f_high = function(low), function(high)
    if f_low > 0 or f_high < 0:
        raise ModelError(f"no root between {low} and {high} V ({f_low:.3e}, {f_high:.3e})")
    while high - low > tolerance:
        middle = (low + high) / 2
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def share(k, vdd, sense, reference, dummy, pass_level=None, switch=None, m=M):
    """Share levels (low side, dummies): K dummies from VDD, M sense nodes and C_H from 0 V.

    switch(v) is the charge that one share switch's channel and overlaps take from its ends as
    its gate rises at level v. It joins the shared charge while the switches are on. Half of it
    goes back onto the bus when they turn off, and the bus returns it at the next share.
    The NMOS switches carry charge onto the low side only up to their pass level. Above it the
    low side stops there and the dummies keep the rest of their charge.
    """
    switches = m + 1 + k

    def taken(v):
        return m * (sense(v) - sense(0)) + reference(v) - reference(0)

    def given(v):
        return k * (dummy(vdd) - dummy(v)) + switches * (switch(v) if switch else 0.0) / 2

    level = solve(lambda v: taken(v) - given(v), 0.0, vdd)
    if pass_level is None or level <= pass_level:
        return level, level
    held = switches * (switch(pass_level) if switch else 0.0) / 2
    dummies = solve(lambda v: taken(pass_level) - k * (dummy(vdd) - dummy(v)) - held, pass_level, vdd)
    return pass_level, dummies


def vcs(k, vdd, sense, reference, dummy, pass_level=None, switch=None, m=M):
    """Sense-node level once the share switches are off: each takes half its switch's charge."""
    low, _ = share(k, vdd, sense, reference, dummy, pass_level, switch, m)
    if not switch:
        return low
    return low - switch(low) / 2 / sense.capacitance(low)


def ideal_vcs(k, vdd, m=M):
    return k / (m + 1 + k) * vdd


def vref(level, reference, low_reference):
    """C_H at the share level joined to C_L from 0 V."""
    held = reference(level) + low_reference(0)
    return solve(lambda v: reference(v) + low_reference(v) - held, 0.0, level)


def error_pct(model, measured):
    if measured <= 0:
        raise ModelError(f"the transistors' V_CS is {measured} V")
    return abs(model - measured) / measured * 100


def bitline_energy(k, vdd, sense, reference, dummy, pass_level=None, switch=None, m=M, zeros=M):
    """Energy from vpre for one read. A share read refills the K dummies. A full-swing read refills
    each sense node whose bit was a '0' from 0 V, while the '1' nodes and C_H stay at VDD."""
    _, dummies = share(k, vdd, sense, reference, dummy, pass_level, switch, m)
    shared = vdd * k * (dummy(vdd) - dummy(dummies))
    full = vdd * zeros * (sense(vdd) - sense(0))
    return shared, full


def read_energy(vdd, switched, bitline):
    """Energy of one read: every block's switched capacitance charged from 0 V to VDD, and the
    bitline energy from vpre. A block may hand back a little charge, as an idle dummy's held gate
    does, so a slightly negative capacitance is kept."""
    if not all(math.isfinite(farads) for farads in switched.values()) or not math.isfinite(bitline):
        raise ModelError("a block's switched capacitance or the bitline energy is not a number")
    return sum(switched.values()) * vdd ** 2 + bitline


# Read-fail probability

def normal_tail(x):
    """P(X > x) for a standard normal X."""
    return 0.5 * math.erfc(x / math.sqrt(2))


def column(word, bit):
    """Array column of one bit of a word: bit i of word group c is column 4i+c."""
    return BITS * bit + word % GROUPS


def column_zeros(words):
    zeros = [0] * (GROUPS * BITS)
    for word, value in enumerate(words):
        for bit in range(BITS):
            if not value >> bit & 1:
                zeros[column(word, bit)] += 1
    return zeros


def amplifier_margins(words, level, reference_error, worst_loss, worst_zeros, addresses=None):
    """Worst '1' and '0' margins that each amplifier sees over the words read (every word by default).

    A '1' loses a share of V_CS to the '0' cells of its column, in proportion to their number, with
    worst_loss on the column of worst_zeros cells. A '0' is taken as fully discharged at sae.
    """
    zeros = column_zeros(words)
    reference = level / 2 + reference_error
    margins = []
    for bit in range(BITS):
        one = zero = math.inf
        for word in addresses if addresses is not None else range(len(words)):
            value = words[word]
            if value >> bit & 1:
                loss = worst_loss * zeros[column(word, bit)] / worst_zeros if worst_zeros else 0.0
                one = min(one, level * (1 - max(loss, 0.0)) - reference)
            else:
                zero = min(zero, reference)
        margins.append((one, zero))
    return margins


def read_fail(words, level, reference_error, offset_sigma, noise_sigma, worst_loss=0.0, worst_zeros=15, addresses=None):
    """Probability that some word of the code misreads: each amplifier's offset is fixed for the
    part, the noise is drawn again at every read, and both add as Gaussians."""
    if offset_sigma < 0 or noise_sigma < 0:
        raise ModelError("a sigma is negative")
    sigma = math.hypot(offset_sigma, noise_sigma)

    # Sum the logs of the passing probabilities, so that a fail far below 1e-16 is kept
    log_passing = 0.0
    for one, zero in amplifier_margins(words, level, reference_error, worst_loss, worst_zeros, addresses):
        if sigma == 0:
            fail = float(one <= 0 or zero <= 0)
        else:
            fail = min(1.0, normal_tail(one / sigma) + normal_tail(zero / sigma))
        if fail >= 1.0:
            return 1.0
        log_passing += math.log1p(-fail)
    return max(0.0, -math.expm1(log_passing))


def calibrated_k(fail_by_k, guard=1, k_max=7):
    """The K that the start-up search most likely picks: the first K that reads, one guard step up."""
    for k in sorted(fail_by_k):
        if fail_by_k[k] < 0.5:
            return min(k + guard, k_max)
    return k_max
