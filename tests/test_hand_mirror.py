"""Kit MOS mismatch reader and the weak-inversion Pelgrom sigma."""

import math
import re

import pytest

from wader import hand
from wader.tech import model_library

CONSTANT = re.compile(r"(sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt\s*=\s*)\S+")


def kit_copy(folder, garble=lambda text: text):
    """The kit library with models_global.spice swapped for a copy in folder."""
    library = model_library()
    lines = []
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"]:
            source = library.parent / words[1]
            if source.name == "models_global.spice":
                copy = folder / source.name
                copy.write_text(garble(source.read_text()))
                source = copy
            line = f".include {source}"
        lines.append(line)
    path = folder / "sky130.lib.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# reader
@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_threshold_mismatch_found_and_positive(device):
    value = hand.mos_mismatch(device)["vth0"]
    assert math.isfinite(value) and value > 0


def test_unknown_device_raises():
    with pytest.raises(ValueError, match="nokit_fet"):
        hand.mos_mismatch("nokit_fet")


def test_missing_library_raises(tmp_path):
    with pytest.raises(ValueError, match="missing.lib.spice"):
        hand.mos_mismatch("nfet_01v8_lvt", tmp_path / "missing.lib.spice")


def test_clean_copy_reads_like_the_kit(tmp_path):
    assert hand.mos_mismatch("nfet_01v8_lvt", kit_copy(tmp_path)) == hand.mos_mismatch("nfet_01v8_lvt")


def test_garbled_constant_raises(tmp_path):
    library = kit_copy(tmp_path, lambda text: CONSTANT.sub(r"\g<1>5.4x56e-03", text, count=1))
    with pytest.raises(ValueError, match=re.escape(str(tmp_path / "models_global.spice"))):
        hand.mos_mismatch("nfet_01v8_lvt", library)


def test_garbled_mismatch_factor_raises(tmp_path):
    library = kit_copy(tmp_path)
    library.write_text(library.read_text().replace(".param mismatch_factor=1", ".param mismatch_factor=one"))
    with pytest.raises(ValueError, match=re.escape(str(library))):
        hand.mos_mismatch("nfet_01v8_lvt", library)


# Pelgrom sigma
def test_sigma_falls_as_root_area():
    base = hand.weak_inversion_sigma("nfet_01v8_lvt", 0.5, 6.0, 26.0)
    assert hand.weak_inversion_sigma("nfet_01v8_lvt", 1.0, 6.0, 26.0) == pytest.approx(base / math.sqrt(2))
    assert hand.weak_inversion_sigma("nfet_01v8_lvt", 0.5, 12.0, 26.0) == pytest.approx(base / math.sqrt(2))


def test_sigma_is_gm_over_id_times_threshold_spread():
    coefficient = hand.mos_mismatch("nfet_01v8_lvt")["vth0"]
    assert hand.weak_inversion_sigma("nfet_01v8_lvt", 1.0, 4.0, 25.0) == pytest.approx(25.0 * coefficient / 2.0)


@pytest.mark.parametrize("arguments", [(0.0, 6.0, 26.0), (0.5, -6.0, 26.0), (0.5, 6.0, float("nan")),
                                       ("wide", 6.0, 26.0)])
def test_sigma_refuses_bad_input(arguments):
    with pytest.raises(ValueError):
        hand.weak_inversion_sigma("nfet_01v8_lvt", *arguments)
