"""Geometry checks of built cells, read from the GDS, the sidecar and the technology's grids."""

import os

from bigrid.checks import centroid, dummies, grid, pins, ring
from bigrid.checks.layout import CheckError, load

CHECKS = {"grid": grid.check, "centroid": centroid.check, "dummies": dummies.check, "ring": ring.check,
          "pins": pins.check}


def run(gds_path, sidecar_path=None, checks=None):
    """Failure lines of the named checks (all of them by default) on one built cell.

    A check that cannot run gives a failure line too, never a pass.
    """
    names = list(CHECKS) if checks is None else list(checks)
    unknown = [name for name in names if name not in CHECKS]
    if unknown:
        raise ValueError(f"unknown checks {unknown}: use {', '.join(CHECKS)}")
    try:
        cell = load(gds_path, sidecar_path)
    except CheckError as error:
        name = os.path.splitext(os.path.basename(gds_path))[0]
        return [f"{name}: {check}: cannot run, {error}" for check in names]
    failures = []
    for check in names:
        try:
            failures += CHECKS[check](cell)
        except CheckError as error:
            failures.append(f"{cell.name}: {check}: cannot run, {error}")
        except Exception as error:      # a crash fails the check rather than skip it
            failures.append(f"{cell.name}: {check}: cannot run, {type(error).__name__}: {error}")
    return failures


def main(paths, out=print):
    """bigrid check: one line a failure and a summary; 1 on any failure, 0 otherwise."""
    failures = []
    for path in paths:
        failures += run(path)
    for line in failures:
        out(line)
    failed = sorted({line.split(":", 1)[0] for line in failures})
    out(f"bigrid check: {len(paths)} cell{'' if len(paths) == 1 else 's'}, {len(failures)} "
        f"failure{'' if len(failures) == 1 else 's'}"
        + (f" in {', '.join(failed)}" if failed else ""))
    return 1 if failures or not paths else 0
