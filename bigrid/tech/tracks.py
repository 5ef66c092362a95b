"""Placement and routing grids of the SKY130 layers, in nm."""

from collections import namedtuple

import numpy as np

from bigrid.backend import resolve
from bigrid.tech import sky130 as tech
from bigrid.tech import units
from bigrid.tech.sky130 import rule

RowGrids = namedtuple("RowGrids", "pitch offset placement li1 metal")


def _routing(backend, name, x, y, vertical, horizontal, stack, offset=0):
    """A RoutingGrid with one track per pitch in x (vertical wires, the first at offset) and in y
    (horizontal wires).

    vertical and horizontal are (layer, width, extension); stack is the via template.
    """
    cm = backend.CircularMapping
    vgrid = backend.OneDimGrid(name=f"{name}_x", scope=[0, x], elements=[offset])
    hgrid = backend.OneDimGrid(name=f"{name}_y", scope=[0, y], elements=[0])
    (vlayer, vwidth, vext), (hlayer, hwidth, hext) = vertical, horizontal
    return backend.RoutingGrid(
        name=name, vgrid=vgrid, hgrid=hgrid,
        vwidth=cm([vwidth]), hwidth=cm([hwidth]),
        vextension=cm([vext]), hextension=cm([hext]),
        vlayer=cm([[vlayer, "drawing"]], dtype=object), hlayer=cm([[hlayer, "drawing"]], dtype=object),
        pin_vlayer=cm([[vlayer, "pin"]], dtype=object), pin_hlayer=cm([[hlayer, "pin"]], dtype=object),
        viamap=backend.CircularMappingArray(np.array([[stack]], dtype=object), dtype=object),
        primary_grid="horizontal",
        vextension0=cm([vext]), hextension0=cm([hext]))


def _stacks(backend):
    return {name: units.make_template(backend, name, lambda params, plan=stack(): plan)
            for name, stack in units.STACKS.items()}


def placement(backend, name="placement", pitch=tech.PLACEMENT_PITCH, offset=0):
    x = backend.OneDimGrid(name=f"{name}_x", scope=[0, pitch[0]], elements=[offset])
    y = backend.OneDimGrid(name=f"{name}_y", scope=[0, pitch[1]], elements=[0])
    return backend.PlacementGrid(name=name, vgrid=x, hgrid=y)


def block_routing(backend):
    """met2 along x on the track lines and met3 along y, for routing between primitives."""
    return _routing(
        backend, "routing_23", tech.TRACK_PITCH["met3"], units.TRACK,
        ("met3", units.M3_WIDTH, units.VIA2_M3[1] // 2),
        ("met2", units.M2_WIDTH, rule("via2") // 2 + rule("m2_enc_via2_end")),
        _stacks(backend)["via_m2_m3"])


def cell_routing(backend, step=units.TRACK):
    """met1 along y and met2 along x on one pitch, for the guard ring's bulk strap."""
    return _routing(
        backend, f"routing_12_p{step}", step, units.TRACK,
        ("met1", units.VIA1_M1[0], units.STRIP_WIDTH // 2),
        ("met2", units.M2_WIDTH, rule("via") // 2 + rule("m2_enc_via_end")),
        _stacks(backend)["via_m1_m2"])


def row_grids(where, device, length):
    """The grids of a row whose finger pitch follows L: columns on the S/D strips, lines on the
    tracks. The columns are offset so that a row's first strip sits at the rules' reach from its
    ring, and the offset, which follows the device as well as L, is part of every grid's name."""
    backend = resolve(where)
    stacks = _stacks(backend)
    pitch = units.finger_pitch(device, length)
    offset = units.row_offset(device, length)
    name = f"p{pitch}_o{offset}"
    return RowGrids(
        pitch, offset,
        placement(backend, f"placement_{name}", (pitch, units.TRACK), offset),
        _routing(backend, f"routing_li1_{name}", pitch, units.TRACK,
                 ("li1", units.LI_WIDTH, units.LI_WIDTH // 2),
                 ("li1", units.LI_WIDTH, units.LI_WIDTH // 2), stacks["mcon_li1_m1"], offset),
        _routing(backend, f"routing_12_{name}", pitch, units.TRACK,
                 ("met1", units.STRIP_WIDTH, units.STRIP_WIDTH // 2),
                 ("met2", units.M2_WIDTH, rule("via") // 2 + rule("m2_enc_via_end")),
                 stacks["via_m1_m2"], offset))


def grids(where=None, rows=()):
    """GridLibrary with the placement grid, the block routing grid and, for each (device, L) in
    rows, the finger-pitch grids of that row."""
    backend = resolve(where)
    library = backend.GridLibrary(name="bigrid_grids")
    library.append(placement(backend))
    library.append(block_routing(backend))
    library.append(cell_routing(backend))
    for device, length in rows:
        made = row_grids(backend, device, length)
        for grid in (made.placement, made.li1, made.metal):
            if grid.name not in library.keys():
                library.append(grid)
    return library
