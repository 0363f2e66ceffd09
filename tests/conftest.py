"""Shared test fixtures"""

import os
from pathlib import Path

import pytest

from murqo import cli, quadrature, sizing

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "build" / "characterisation" / "sg13_lv_nmos.json"


SIZED = {}


def sized_core(spec):
    """The core as murqo size sizes it, its coupling width from the committed coupling table.

    The search takes most of a minute, so each specification is sized once for the whole session.
    """
    key = repr(spec)
    if key not in SIZED:
        budget = quadrature.Budget(quadrature.read_table(ROOT / quadrature.TABLE), spec.coupling.sigma_guard)
        SIZED[key] = sizing.size_core(spec, sizing.load_table(TABLE), budget)
    return SIZED[key]


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """The sized core's views, built from the specification into a folder of their own."""
    folder = tmp_path_factory.mktemp("build")
    here = Path.cwd()
    os.chdir(ROOT)
    try:
        for command in ("size", "views"):
            print(f"building: murqo {command} into {folder}", flush=True)
            assert cli.main(["--build", str(folder), "--table", str(TABLE), command]) == 0
    finally:
        os.chdir(here)
    return folder
