"""Measures of the behavioural studies in benches/study."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

STUDY = Path(__file__).resolve().parents[1] / "benches" / "study"
sys.path.insert(0, str(STUDY))


def load(name):
    spec = importlib.util.spec_from_file_location(f"study_{name}", STUDY / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model = load("r2r_model")
trim = load("trim_step_mc")


# Ladder solve against the hand formula
def test_ideal_ladder_matches_hand_formula():
    codes = np.array([0, 1, 2048, 4095])
    expected = 22.5e-6 * (2 * codes - 4095) / 4096
    assert np.allclose(model.solve(codes), expected, rtol=0, atol=1e-15)


def test_offset_moves_code_1365_by_two_over_r():
    shift = model.solve([0, 1365]) - model.solve([0, 1365], vos=1e-3)
    assert shift[1] - shift[0] == pytest.approx(2e-3 / model.R, rel=1e-3)


@pytest.mark.parametrize("arguments", [
    dict(codes=[4096]), dict(codes=[-1]), dict(codes=[0.5]), dict(codes=[]), dict(codes="garbled"),
    dict(codes=[0], vos=float("nan")), dict(codes=[0], rw=-1.0), dict(codes=[0], rw=1e-6),
])
def test_solve_refuses_bad_input(arguments):
    with pytest.raises(ValueError):
        model.solve(**arguments)


# INL and DNL
def test_inl_just_past_one_lsb():
    assert model.worst(model.inl([0, 1, 3.0001, 3])) == pytest.approx(1.0001)
    assert model.worst(model.inl([0, 1, 2.9999, 3])) == pytest.approx(0.9999)


def test_dnl_of_a_bent_line():
    assert np.allclose(model.dnl([0, 1, 2.5, 3]), [0, 0.5, -0.5])


def test_worst_in_both_orders():
    assert model.worst([0.3, -0.7]) == model.worst([-0.7, 0.3]) == -0.7
    assert model.worst([0.7, -0.3]) == model.worst([-0.3, 0.7]) == 0.7


@pytest.mark.parametrize("levels", [[1.0], [0, float("nan"), 1], [2, 2, 2], "garbled"])
def test_inl_refuses_bad_levels(levels):
    with pytest.raises(ValueError):
        model.inl(levels)


def test_worst_refuses_empty():
    with pytest.raises(ValueError):
        model.worst([])


# Weights and carries
def line():
    return np.arange(4096, dtype=float)


def test_weights_rebuild_a_straight_line():
    for weights in (model.weights_from_zero(line()), model.weights_from_midscale(line())):
        assert np.allclose(weights, 2.0 ** np.arange(12))
        assert np.allclose(model.sweep(0.0, weights), line())


def bumped(steps):
    swept = line()
    for code, size in steps.items():
        swept[code:] += size
    return swept


def test_carry_error_just_past_limit_in_both_orders():
    for steps in ({1024: -0.05, 2048: 0.1001}, {1024: 0.1001, 2048: -0.05}):
        error = model.carry_error(line(), bumped(steps))
        assert model.worst(error) == pytest.approx(0.1001)
    assert model.worst(model.carry_error(line(), bumped({2048: 0.0999}))) < 0.1


def test_carry_error_refuses_short_sweep():
    with pytest.raises(ValueError):
        model.carry_error(line(), line()[:2048])


# Trim step
def test_step_just_past_limit():
    assert trim.largest_step([0, 0.2, 0.4501])[()] > 0.25
    assert trim.largest_step([0, 0.2, 0.4499])[()] < 0.25


def test_step_in_both_orders():
    assert trim.largest_step([0, 0.3, 0.5]) == pytest.approx(0.3)
    assert trim.largest_step([0, 0.2, 0.5]) == pytest.approx(0.3)


def test_falling_step_is_non_monotonic_and_counts():
    assert not trim.monotonic([0, 0.2, -0.1])
    assert trim.largest_step([0, 0.2, -0.1]) == pytest.approx(0.3)
    assert trim.monotonic([0, 0.2, 0.2])


@pytest.mark.parametrize("levels", [[0.2], [0, float("nan")], "garbled"])
def test_step_refuses_bad_levels(levels):
    with pytest.raises(ValueError):
        trim.largest_step(levels)


def test_unit_selections():
    for select in (trim.binary(), trim.segmented(), trim.thermometer()):
        assert select.sum(axis=1).tolist() == list(range(64))
    assert not (trim.binary()[31] & trim.binary()[32]).any()
    assert (trim.thermometer()[31] <= trim.thermometer()[32]).all()


def test_signed_levels_keep_both_zeros():
    units = np.full((1, 63), 0.2)
    levels = trim.signed_levels(units, trim.thermometer())
    assert levels.shape == (1, 128)
    assert levels[0, 63] == levels[0, 64] == 0
    assert trim.largest_step(levels)[0] == pytest.approx(0.2)
