"""The technology layer: unit templates and grids drawn from the SKY130 rules, in nm."""

from bigrid.tech.sky130 import PLACEMENT_PITCH, device
from bigrid.tech.tracks import grids, row_grids
from bigrid.tech.units import templates

__all__ = ["PLACEMENT_PITCH", "device", "grids", "row_grids", "templates"]
