"""Current mirror: a reference and an output device on one row, sources on the rail."""

from bigrid import tech
from bigrid.prims import pattern as patterns
from bigrid.prims.row import row


def mirror(backend, name, device, w, l, fingers, ratio, pattern, dummies):
    """IN is the diode-connected reference (A), OUT the mirrored drain (B)."""
    units = {"A": ratio[0], "B": ratio[1]}
    if pattern == "common_centroid":
        raise ValueError(f"{name}: a mirror is one row; common_centroid patterns are for arrays, "
                         "so give interdigitated or the row itself (such as DABBAD)")
    if fingers % 2:
        raise ValueError(f"{name}: {fingers} fingers a unit leaves drains at unit edges; the two "
                         "devices of a mirror share diffusion only with an even count")
    text = patterns.interdigitated(units) if pattern == "interdigitated" else pattern
    rows, _ = patterns.parse(text, units, dummies)
    if len(rows) != 1:
        raise ValueError(f"{name}: a mirror is one row, the pattern has {len(rows)}")
    patterns.check_centroid(rows, fingers, name)
    rail = "VSS" if tech.device(device).polarity == "n" else "VDD"
    nets = {"A": {"d": "IN", "g": "IN", "s": rail}, "B": {"d": "OUT", "g": "IN", "s": rail}}
    return row(backend, name, device, w, l, fingers, rows[0], nets, rail, ["IN", "OUT", rail],
               source_to_bulk=rail)
