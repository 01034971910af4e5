"""Largest trim step of the sign-magnitude trim DAC under unit mismatch."""

import math

import numpy as np

from r2r_model import StudyError, checked_levels

MAGNITUDE_BITS = 6
UNITS = (1 << MAGNITUDE_BITS) - 1
UNIT_LSB = 0.2          # 2.2 nA against the 11 nA output LSB
SIGMA = 0.08
STEP_LIMIT = 0.25
DACS = 10_000
PER_CHIP = 8
SEED = 1


def largest_step(levels):
    """Largest |step| between adjacent codes, one figure per DAC."""
    return np.abs(np.diff(checked_levels(levels), axis=-1)).max(axis=-1)


def monotonic(levels):
    return (np.diff(checked_levels(levels), axis=-1) >= 0).all(axis=-1)


# Unit selection per magnitude
def binary():
    select = np.zeros((UNITS + 1, UNITS), bool)
    for magnitude in range(UNITS + 1):
        for bit in range(MAGNITUDE_BITS):
            if magnitude >> bit & 1:
                select[magnitude, (1 << bit) - 1:(1 << (bit + 1)) - 1] = True
    return select


def segmented(binary_bits=3):
    select = np.zeros((UNITS + 1, UNITS), bool)
    lower = (1 << binary_bits) - 1
    segment = 1 << binary_bits
    for magnitude in range(UNITS + 1):
        upper, low = divmod(magnitude, segment)
        for bit in range(binary_bits):
            if low >> bit & 1:
                select[magnitude, (1 << bit) - 1:(1 << (bit + 1)) - 1] = True
        select[magnitude, lower:lower + upper * segment] = True
    return select


def thermometer():
    return np.tri(UNITS + 1, UNITS, -1, dtype=bool)


def signed_levels(units, select, mirror_gain=1.0):
    """Levels from -63 to -0 and +0 to +63, in the unit of units.

    The negative side sinks the units directly and the positive side
    sources them through the PMOS mirror.
    """
    magnitude = units @ select.T.astype(float)
    return np.concatenate([-magnitude[:, ::-1], mirror_gain * magnitude], axis=1)


def main():
    rng = np.random.default_rng(SEED)
    units = UNIT_LSB * (1 + SIGMA * rng.standard_normal((DACS, UNITS)))

    for name, select in (("binary", binary()), ("segmented", segmented()),
                         ("thermometer", thermometer())):
        levels = signed_levels(units, select)
        step = largest_step(levels)
        fails = step > STEP_LIMIT
        chips = ~fails.reshape(-1, PER_CHIP).any(axis=1)
        print(f"share_step_over_{name} = {fails.mean():.4f}")
        print(f"share_nonmonotonic_{name} = {(~monotonic(levels)).mean():.4f}")
        print(f"yield_8dacs_{name} = {chips.mean():.4f}")
        print(f"step_lsb_p50_{name} = {np.median(step):.4f}")
        print(f"step_lsb_max_{name} = {step.max():.4f}")

    # Hand figures: the 31 to 32 carry of the binary DAC alone, and any one of
    # the 63 thermometer units above 1.25 times its nominal value
    tail = lambda z: 0.5 * math.erfc(z / math.sqrt(2))
    carry_sigma = UNIT_LSB * SIGMA * math.sqrt(UNITS)
    print(f"hand_share_step_over_binary_carry32 = {tail((STEP_LIMIT - UNIT_LSB) / carry_sigma):.4f}")
    unit_over = tail((STEP_LIMIT / UNIT_LSB - 1) / SIGMA)
    print(f"hand_share_step_over_thermometer = {1 - (1 - unit_over) ** UNITS:.4f}")
    print(f"hand_yield_8dacs_thermometer = {(1 - unit_over) ** (UNITS * PER_CHIP):.4f}")

    # Largest thermometer unit that keeps 99 % of chips inside the limit
    low, high = 0.0, 10.0
    for _ in range(60):
        z = (low + high) / 2
        low, high = (z, high) if (1 - tail(z)) ** (UNITS * PER_CHIP) < 0.99 else (low, z)
    print(f"hand_unit_lsb_thermometer_yield99 = {STEP_LIMIT / (1 + SIGMA * high):.4f}")


if __name__ == "__main__":
    main()
