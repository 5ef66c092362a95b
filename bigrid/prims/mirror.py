"""Current mirror: a diode-connected reference and an output device, sources on the rail."""

from bigrid import tech
from bigrid.prims import pattern as patterns
from bigrid.prims.array import array


def mirror(backend, name, device, w, l, fingers, ratio, pattern, dummies):
    """IN is the diode-connected reference (A), OUT the mirrored drain (B)."""
    units = {"A": ratio[0], "B": ratio[1]}
    rows = patterns.expand(name, units, pattern, dummies)
    rail = "VSS" if tech.device(device).polarity == "n" else "VDD"
    nets = {"A": {"d": "IN", "g": "IN", "s": rail}, "B": {"d": "OUT", "g": "IN", "s": rail}}
    return array(backend, name, device, w, l, fingers, rows, nets, rail, ["IN", "OUT", rail],
                 source_to_bulk=rail)
