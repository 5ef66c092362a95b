"""MOS row: units of one or more devices on one diffusion, with end dummies, inside a guard ring."""

from bigrid.prims.array import array


def row(backend, name, device, w, l, fingers, row_pattern, nets, bulk, ports, source_to_bulk=None):
    """One row of units, its gates joined above the diffusion and its dummies' below, in a ring."""
    if "/" in row_pattern:
        raise ValueError(f"{name}: a row is one line of units, the pattern {row_pattern!r} has several")
    return array(backend, name, device, w, l, fingers, [row_pattern], nets, bulk, ports, source_to_bulk)
