"""Behavioural model of the two complementary R-2R ladders, with its linearity measures."""

import numpy as np

BITS = 12
R = 20e3
VREFP = 1.05
VREFM = 0.15
VCM = 0.6


class StudyError(ValueError):
    pass


def _codes(codes, bits):
    codes = np.atleast_1d(np.asarray(codes))
    if codes.ndim != 1 or codes.size == 0 or not np.issubdtype(codes.dtype, np.integer):
        raise StudyError(f"codes: expected a list of integers, got {codes!r}")
    if codes.min() < 0 or codes.max() >= 1 << bits:
        raise StudyError(f"codes: outside 0 to {(1 << bits) - 1}")
    return codes.astype(np.int64)


def solve(codes, vos=0.0, rw=0.0, bits=BITS, r=R, codes_b=None, ta=False, tb=False):
    """Current into the iout source for each code, in A.

    Ladder B takes the complement code unless codes_b is given. A nonzero rw
    puts rw / 2 in each of the iout and vcm trunks, shared by both ladders.
    """
    codes = _codes(codes, bits)
    codes_b = (1 << bits) - 1 - codes if codes_b is None else _codes(codes_b, bits)
    if codes_b.shape != codes.shape:
        raise StudyError("codes_b: not the same length as codes")
    if rw < 0 or not np.isfinite(rw) or not np.isfinite(vos):
        raise StudyError(f"rw, vos: {rw!r}, {vos!r} are not usable")

    # A trunk below 1 mOhm swamps the ladder conductances and the solve loses
    # its digits, so we refuse it. Pass 0 for ideal trunks.
    if 0 < rw < 1e-3:
        raise StudyError(f"rw: {rw!r} Ohm is below 1 mOhm, use 0")

    # Nodes 0 to 3 are held (vrefp, vrefm, the iout and vcm sources). Without
    # trunk resistance the ladders end on the sources themselves.
    count = len(codes)
    free_ladder = bits - 1
    wired = rw > 0
    first_a, first_b = 4, 4 + free_ladder
    iout = 4 + 2 * free_ladder if wired else 2
    vcm = iout + 1 if wired else 3
    nodes = 4 + 2 * free_ladder + (2 if wired else 0)
    g = np.zeros((count, nodes, nodes))
    rows = np.arange(count)

    def stamp(a, b, conductance, where=None):
        where = np.ones(count, bool) if where is None else where
        value = np.where(where, conductance, 0.0)
        g[rows, a, a] += value
        g[rows, b, b] += value
        g[rows, a, b] -= value
        g[rows, b, a] -= value

    # Ladders
    for ref, first, code, term in ((0, first_a, codes, ta), (1, first_b, codes_b, tb)):
        node = [first + k for k in range(free_ladder)] + [ref]
        for k in range(bits - 1):
            stamp(node[k], node[k + 1], 1 / r)
        for k in range(bits):
            on = (code >> k) & 1 == 1
            stamp(node[k], iout, 1 / (2 * r), on)
            stamp(node[k], vcm, 1 / (2 * r), ~on)
        stamp(node[0], iout if term else vcm, 1 / (2 * r))

    # Trunks
    if wired:
        stamp(iout, 2, 2 / rw)
        stamp(vcm, 3, 2 / rw)

    fixed = np.array([VREFP, VREFM, VCM + vos, VCM])
    free = slice(4, nodes)
    rhs = -g[:, free, :4] @ fixed
    volts = np.empty((count, nodes))
    volts[:, :4] = fixed
    volts[:, free] = np.linalg.solve(g[:, free, free], rhs[..., None])[..., 0]

    # Current that the network drives into the iout source
    return -np.einsum("cn,cn->c", g[:, 2, :], volts)


def checked_levels(values):
    values = np.asarray(values, dtype=float)
    if values.ndim < 1 or values.shape[-1] < 2:
        raise StudyError("levels: need at least two codes")
    if not np.all(np.isfinite(values)):
        raise StudyError("levels: not every value is a finite number")
    return values


def lsb(currents):
    currents = checked_levels(currents)
    span = (currents[..., -1] - currents[..., 0]) / (currents.shape[-1] - 1)
    if np.any(span == 0):
        raise StudyError("levels: end points are equal, no LSB")
    return span


def inl(currents):
    """End-point INL of every code, in LSB."""
    currents = checked_levels(currents)
    step = lsb(currents)[..., None]
    line = currents[..., :1] + step * np.arange(currents.shape[-1])
    return (currents - line) / step


def dnl(currents):
    currents = checked_levels(currents)
    return np.diff(currents, axis=-1) / lsb(currents)[..., None] - 1


def worst(values):
    """Largest magnitude, keeping its sign."""
    values = np.asarray(values, dtype=float).reshape(-1)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise StudyError("worst: no finite values")
    return float(values[np.argmax(np.abs(values))])


def carry_steps(currents, bits=BITS):
    """Steps 2^k - 1 to 2^k for k = 1 .. bits-1."""
    currents = checked_levels(currents)
    if currents.shape[-1] != 1 << bits:
        raise StudyError(f"levels: {currents.shape[-1]} codes, expected {1 << bits}")
    return np.array([currents[(1 << k)] - currents[(1 << k) - 1] for k in range(1, bits)])


def weights_from_zero(currents, bits=BITS):
    currents = checked_levels(currents)
    return np.array([currents[1 << k] - currents[0] for k in range(bits)])


def weights_from_midscale(currents, bits=BITS):
    """Bits below the MSB as changes from midscale, the MSB as I(mid) - I(0)."""
    currents = checked_levels(currents)
    mid = 1 << (bits - 1)
    lower = [currents[mid + (1 << k)] - currents[mid] for k in range(bits - 1)]
    return np.array(lower + [currents[mid] - currents[0]])


def sweep(base, weights):
    """Behavioural sweep over every code from a base current and branch weights."""
    weights = np.asarray(weights, dtype=float)
    if weights.ndim != 1 or weights.size == 0 or not np.all(np.isfinite(weights)) \
            or not np.isfinite(base):
        raise StudyError("weights: not a list of finite numbers")
    codes = np.arange(1 << weights.size)
    bits = (codes[:, None] >> np.arange(weights.size)) & 1
    return base + bits @ weights


def carry_error(direct, swept, bits=BITS):
    """Carry steps of the sweep against the direct solve, in LSB of the direct solve."""
    return (carry_steps(swept, bits) - carry_steps(direct, bits)) / lsb(direct)
