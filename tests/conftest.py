import os

import pytest

from bigrid.cli import build_all

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = os.path.join(ROOT, "cells", "prims.toml")
CASES = os.path.join(ROOT, "tests", "cases")


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every cell of the parameter file, drawn once with each backend."""
    out = {}
    for backend in ("laygo2", "klayout"):
        folder = tmp_path_factory.mktemp(backend)
        names, used = build_all(PARAMS, str(folder), backend, log=lambda line: None)
        assert used == backend
        out[backend] = (str(folder), names)
    return out
