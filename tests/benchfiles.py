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
