"""The trim bench's figures from its printed levels: range, largest step and mean unit."""

import pytest
from benchfiles import ROOT, load, post_fails_quietly

post = load(ROOT / "benches" / "trim_post.py", "trim_post")

R_UNIT = 20000.0
LSB = 1e9 * 0.45 / R_UNIT / 2048          # nA


def ideal(unit=0.145):
    """Levels of a DAC whose every unit is the same, in nA, in the bench's order."""
    return [value * unit * LSB for value in post.values()]


def log_text(levels, r_unit=R_UNIT):
    lines = [f"r_unit_ohm = {r_unit:.10e}"]
    lines += [f"{post.label(index, value)} = {level:.10e}" for index, (value, level)
              in enumerate(zip(post.values(), levels))]
    return "\n".join(lines) + "\n"


def test_order_runs_from_minus_63_through_both_zeros():
    values = post.values()
    assert len(values) == 128 and values[0] == -63 and values[-1] == 63
    assert values[63] == 0 and values[64] == 0
    assert post.label(63, 0) == "level_m0_na" and post.label(64, 0) == "level_p0_na"


def test_ideal_dac():
    lsb, levels = post.read(log_text(ideal()))
    result = post.figures(lsb, levels)
    assert lsb == pytest.approx(LSB)
    assert result["unit_low_lsb"] == pytest.approx(0.145)
    assert result["unit_high_lsb"] == pytest.approx(0.145)
    assert result["step_lsb"] == pytest.approx(0.145)
    assert result["range_lsb"] == pytest.approx(63 * 0.145)


# a step just past and just inside the limit, anywhere in the range

@pytest.mark.parametrize("offset, fails", [(0.001, True), (-0.001, False)])
@pytest.mark.parametrize("where", [10, 63, 64, 120])
def test_step_at_its_limit(offset, fails, where):
    levels = ideal()
    jump = (0.25 + offset) * LSB - (levels[where] - levels[where - 1])
    levels = levels[:where] + [level + jump for level in levels[where:]]
    result = post.figures(LSB, levels)
    assert (result["step_lsb"] > 0.25) == fails


def test_a_step_of_either_sense_counts():
    levels = ideal()
    levels[40] -= 0.2 * LSB                 # a dip makes one step short and the next long
    assert post.figures(LSB, levels)["step_lsb"] == pytest.approx(0.345)


# range is the smaller reach, whichever sign has it

@pytest.mark.parametrize("short", ["sinking", "sourcing"])
def test_range_takes_the_weaker_sign(short):
    levels = ideal()
    if short == "sinking":
        levels = [level * 0.9 if index < 64 else level for index, level in enumerate(levels)]
    else:
        levels = [level * 0.9 if index >= 64 else level for index, level in enumerate(levels)]
    assert post.figures(LSB, levels)["range_lsb"] == pytest.approx(0.9 * 63 * 0.145)


@pytest.mark.parametrize("offset, fails", [(0.01, True), (-0.01, False)])
def test_range_at_its_limit(offset, fails):
    unit = (8 - offset) / 63
    result = post.figures(LSB, ideal(unit))
    assert (result["range_lsb"] < 8) == fails


# missing or garbled output

def broken_logs():
    good = log_text(ideal())
    lines = good.splitlines(keepends=True)
    return {
        "empty": "",
        "no unit resistor": "".join(line for line in lines if not line.startswith("r_unit_ohm")),
        "one level missing": "".join(line for line in lines if not line.startswith("level_p17_na")),
        "garbled": good.replace("level_m5_na = ", "level_m5_na = x", 1),
        "nan": good.replace(lines[10].split("=")[1].strip(), "nan", 1),
        "twice": good + lines[30],
        "negative resistor": good.replace(f"r_unit_ohm = {R_UNIT:.10e}", "r_unit_ohm = -2.0e+04"),
    }


@pytest.mark.parametrize("case", sorted(broken_logs()))
def test_broken_log_is_refused(case):
    with pytest.raises(post.LevelError):
        post.read(broken_logs()[case])


def test_wrong_level_count_is_refused():
    with pytest.raises(post.LevelError):
        post.figures(LSB, ideal()[:-1])


@pytest.mark.parametrize("case", ["missing file", "garbled"])
def test_post_fails_without_printing(tmp_path, capsys, case):
    post_fails_quietly(post, tmp_path, capsys, broken_logs()["garbled"] if case == "garbled" else None)


def test_post_prints_the_figures(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log_text(ideal(0.146)))
    assert post.main(tmp_path) == 0
    out = capsys.readouterr().out
    assert "step_lsb = 0.146" in out and "unit_high_lsb = 0.146" in out


# the unit window on each sign, whichever sign is off

@pytest.mark.parametrize("sign", ["sinking", "sourcing"])
@pytest.mark.parametrize("scale, low_fails, high_fails", [(1.04, False, True), (0.96, True, False)])
def test_unit_window_on_either_sign(sign, scale, low_fails, high_fails):
    levels = ideal()
    side = range(64) if sign == "sinking" else range(64, 128)
    levels = [level * scale if index in side else level for index, level in enumerate(levels)]
    result = post.figures(LSB, levels)
    assert result["unit_sink_lsb" if sign == "sinking" else "unit_source_lsb"] == pytest.approx(0.145 * scale)
    assert (result["unit_low_lsb"] < 0.14) == low_fails
    assert (result["unit_high_lsb"] > 0.15) == high_fails
