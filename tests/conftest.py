import ast
import importlib.util
import os
import shutil
import subprocess

import pytest

from bigrid import cells, checks
from bigrid.backend import own_backend
from bigrid.cli import build_all
from bigrid.views.cell import write_views

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = os.path.join(ROOT, "cells", "prims.toml")
CASES = os.path.join(ROOT, "tests", "cases")
EXAMPLE = "example_mirror_and_row"


def load_example():
    spec = importlib.util.spec_from_file_location("mirror_and_row",
                                                  os.path.join(ROOT, "examples", "mirror_and_row.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every cell of the parameter file, the example and the sub-blocks of bigrid_tia, drawn once
    with each backend."""
    from bigrid.tia import blocks

    out = {}
    example = load_example()
    for backend in ("laygo2", "klayout"):
        folder = tmp_path_factory.mktemp(backend)
        names, used = build_all(PARAMS, str(folder), backend, log=lambda line: None)
        assert used == backend
        example.main(["--backend", backend, "--out", str(folder / "gds" / f"{EXAMPLE}.gds"),
                      "--lef", str(folder / "lef" / f"{EXAMPLE}.lef")])
        made = blocks.write_all(str(folder), backend_name=backend, log=lambda line: None)
        out[backend] = (str(folder), names + [EXAMPLE] + made)
    return out


def drawn(tmp_path, kind, params):
    """The cell built on the fallback backend and written, with the failure lines of the geometry
    checks."""
    cell = cells.build(own_backend(), kind, params)
    for folder in ("gds", "spice", "lef"):
        (tmp_path / folder).mkdir(exist_ok=True)
    write_views(cell, str(tmp_path), kind, params, "test")
    return cell, checks.run(str(tmp_path / "gds" / f"{params['name']}.gds"))


def patched_copy(tmp_path, fault):
    """bigrid and cells copied under TMP_PATH with tests/faults/FAULT.patch applied, and the
    environment that runs the copy's code."""
    copy = tmp_path / fault
    shutil.copytree(os.path.join(ROOT, "bigrid"), copy / "bigrid", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(os.path.join(ROOT, "cells"), copy / "cells")
    patch = os.path.join(ROOT, "tests", "faults", f"{fault}.patch")
    applied = subprocess.run(["patch", "-p1", "--forward", "-i", patch], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "offset" not in applied.stdout and "fuzz" not in applied.stdout, applied.stdout
    return copy, dict(os.environ, PYTHONPATH=str(copy))


def imported_modules(path, package):
    """Every bigrid module that the source at PATH imports, relative imports resolved from PACKAGE."""
    with open(path) as handle:
        tree = ast.parse(handle.read(), filename=path)
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            parts = package.split(".")
            base = parts[:len(parts) - node.level + 1] if node.level else []
            module = ".".join(base + ([node.module] if node.module else []))
            found |= {module} | {f"{module}.{alias.name}" for alias in node.names}
        elif isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names}
    return {name for name in found if name == "bigrid" or name.startswith("bigrid.")}
