"""Current mirror: a diode-connected reference and an output device, sources on the rail."""

from bigrid import tech
from bigrid.prims import pattern as patterns
from bigrid.prims.array import array


def expand(name, units, pattern, dummies, fingers):
    """Rows of a pattern given by name (interdigitated, common_centroid) or written out, checked
    for its counts, its dummies and its clean centroid."""
    try:
        if pattern == "interdigitated":
            text = patterns.interdigitated(units)
        elif pattern == "common_centroid":
            text = patterns.common_centroid(units)
        else:
            text = pattern
        rows, _ = patterns.parse(text, units, dummies)
    except ValueError as error:
        raise ValueError(f"{name}: {error}") from None
    patterns.check_centroid(rows, fingers, name)
    return rows


def mirror(backend, name, device, w, l, fingers, ratio, pattern, dummies):
    """IN is the diode-connected reference (A), OUT the mirrored drain (B)."""
    units = {"A": ratio[0], "B": ratio[1]}
    rows = expand(name, units, pattern, dummies, fingers)
    rail = "VSS" if tech.device(device).polarity == "n" else "VDD"
    nets = {"A": {"d": "IN", "g": "IN", "s": rail}, "B": {"d": "OUT", "g": "IN", "s": rail}}
    return array(backend, name, device, w, l, fingers, rows, nets, rail, ["IN", "OUT", rail],
                 source_to_bulk=rail)
