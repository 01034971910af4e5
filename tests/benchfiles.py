"""Shared by the testbench tests: loading bench scripts and reading limits from the sign-off configuration."""

import importlib.util
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "r2r.toml"

# ngspice settings of the sign-off runs
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def limit(row):
    rows = tomllib.loads(CONFIG.read_text())["spec"]
    return next(spec["max"] for spec in rows if spec["name"] == row)


def run_deck(folder, bench, header):
    """ngspice on the bench's deck under header lines of our own; its standard output."""
    import os
    import shutil
    import subprocess

    import pytest

    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not on PATH")
    (folder / ".spiceinit").write_text(SPICEINIT)
    body = bench.read_text().split("\n", 1)[1]
    (folder / "run.sp").write_text("\n".join(header) + "\n" + body)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([program, "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, env=environment)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def post_fails_quietly(post, folder, printed, text=None):
    """A post script's main on a folder without run.log (text None) or with a garbled one: exit 1, nothing printed."""
    if text is not None:
        (folder / "run.log").write_text(text)
    assert post.main(folder) == 1
    assert printed.readouterr().out == ""
