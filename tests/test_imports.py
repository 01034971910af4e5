"""Imports run one way: the kit data never pulls in the calculations above it."""

import subprocess
import sys
from pathlib import Path

import pytest

from wader import hand, tech

ROOT = Path(__file__).resolve().parents[1]


def modules_after(module):
    probe = f"import sys, {module}; print(' '.join(sorted(sys.modules)))"
    result = subprocess.run([sys.executable, "-c", probe], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return set(result.stdout.split())


def test_tech_alone_leaves_hand_unloaded():
    loaded = modules_after("wader.tech")
    assert "wader.tech" in loaded
    assert "wader.hand" not in loaded


def test_hand_loads_tech():
    assert "wader.tech" in modules_after("wader.hand")


def test_res_length_lives_in_hand_only():
    assert not hasattr(tech, "res_length")
    width = 1.41
    length = hand.res_length(width, 20e3)
    per_um = hand.unit_resistance(width, 1.0, 30.0) - hand.unit_resistance(width, 0.0, 30.0)
    assert hand.unit_resistance(width, length, 30.0) == pytest.approx(20e3, abs=per_um * tech.GRID / 2)
    assert length == tech.snap(length)
