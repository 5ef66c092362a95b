"""GDS, sidecar, netlist and LEF of one built cell."""

import json
import os

from bigrid import draw, library
from bigrid.tech import sky130 as tech
from bigrid.views import lef, spice


def write_views(cell, out, kind, params, reason, generator="bigrid build", views=True):
    """GDS, sidecar, netlist (from the device list) and LEF of one built cell; with views False
    only the GDS and sidecar, for a part that a block places."""
    size = library.cell_size(cell)
    gds = draw.write_gds(cell.design, os.path.join(out, "gds", f"{cell.name}.gds"))
    sidecar = dict(cell.record)
    sidecar.update({"kind": kind, "params": params, "ports": cell.ports, "size": size,
                    "template_keepout": list(cell.keepout),
                    "units_of_length": "nm", "backend_reason": reason,
                    "placement_pitch_nm": list(tech.PLACEMENT_PITCH)})
    with open(os.path.join(out, "gds", f"{cell.name}.json"), "w") as handle:
        json.dump(sidecar, handle, indent=1, sort_keys=True, default=int)
        handle.write("\n")
    if not views:
        return
    with open(os.path.join(out, "spice", f"{cell.name}.spice"), "w") as handle:
        handle.write(spice.netlist(cell.name, cell.ports, cell.devices, generator))
    with open(os.path.join(out, "lef", f"{cell.name}.lef"), "w") as handle:
        handle.write(lef.abstract(gds, cell.name, cell.ports, size, generator))
