"""Guard ring on its own: p+ tap in the substrate around NMOS, n+ tap in an n-well around PMOS."""

from bigrid import tech
from bigrid.design import Cell, grid_record
from bigrid.tech import units


def ring(backend, name, hole_w, hole_h, polarity, net):
    """A closed tap ring around a hole of at least hole_w by hole_h nm, its bulk strap on met2."""
    library = tech.templates(backend)
    placement = tech.tracks.placement(backend)
    metal = tech.tracks.cell_routing(backend)
    pitch = tech.PLACEMENT_PITCH
    cell = Cell(name, backend)
    span = [units.ring_span(hole_w, pitch[0]), units.ring_span(hole_h, pitch[1])]
    guard = library["ring"].generate(name="RING", params={
        "polarity": polarity, "net": net, "pitch": list(pitch), "span": span})
    cell.place(guard, placement, [0, 0], role="ring")

    # BULK STRAP ON THE LOWER SIDE
    start = cell.mn_of(metal, guard.pins["ring"], "bottom_left")
    end = cell.mn_of(metal, guard.pins["ring"], "top_right")
    cell.route(metal, [start, end], net, via_tag=[True, True])
    cell.pin(net, metal, [start, end])

    record_ring(cell, guard, library)
    cell.record["grids"] = {g.name: grid_record(g) for g in (placement, metal)}
    cell.ports = [net]
    cell.devices = []
    cell.size = [int(v) for v in guard.bbox[1]]
    cell.keepout = units.keepout(polarity)
    return cell


def record_ring(cell, ring, library):
    """The ring's entry in the sidecar, every box moved to where the ring is placed."""
    info = dict(library["ring"].plan(ring.params).info)
    ox, oy = (int(v) for v in ring.xy)

    def moved(box):
        x0, y0, x1, y1 = box
        return [x0 + ox, y0 + oy, x1 + ox, y1 + oy]

    for key in ("outer", "interior"):
        info[key] = moved(info[key])
    for key in ("holes", "tap_rows"):
        info[key] = [moved(box) for box in info[key]]
    cell.record["rings"].append(info)
