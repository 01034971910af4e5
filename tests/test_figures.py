"""The reader of figures that ngspice prints."""

import pytest

from wader.figures import FigureError, parse_figures

NAMES = ("r_ohm", "i(vm0)")


def test_reads_the_figures_named_and_skips_the_rest():
    text = "Circuit: * bench\nr_ohm = 1.997e+04\n  i(vm0)   =   -4.5e-08  \nother = x\n"
    assert parse_figures(text, NAMES) == {"r_ohm": 19970.0, "i(vm0)": -4.5e-08}


@pytest.mark.parametrize("text", [
    "",
    "Circuit: * bench\nNo. of Data Rows : 1\n",
    "r_ohm = \ni(vm0) = 1e-05\n",
    "r_ohm = 1.99e+0x4\ni(vm0) = 1e-05\n",
    "r_ohm = nan\ni(vm0) = 1e-05\n",
    "r_ohm = inf\ni(vm0) = 1e-05\n",
    "r_ohm = 19970\nr_ohm = 19970\ni(vm0) = 1e-05\n",
    "i(vm0) = 1e-05\n",
])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(FigureError):
        parse_figures(text, NAMES)


def test_message_names_the_source():
    with pytest.raises(FigureError, match="run.log printed no r_ohm and 1 more"):
        parse_figures("", NAMES, source="run.log")
