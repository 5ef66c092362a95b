#!/usr/bin/env python3
"""A laygo2 generator that places a bigrid NMOS mirror and a bigrid PMOS row and wires them.

The PMOS row is the mirror's load: its drain joins the mirror's output on a met3 track.
"""

import argparse
import json
import os

import bigrid
from bigrid import draw, tech
from bigrid.design import describe, select_backend
from bigrid.tech.sky130 import PLACEMENT_PITCH as PITCH
from bigrid.views import lef

MIRROR = {"name": "mirror_n_1to4", "device": "nfet_01v8", "w": 2.0, "l": 1.0, "fingers": 2,
          "ratio": [1, 4], "pattern": "interdigitated", "dummies": 1}
LOAD = {"name": "row_pfet_01v8_w2_l1", "device": "pfet_01v8", "w": 2.0, "l": 1.0, "fingers": 2,
        "units": 4, "dummies": 1}
GAP = 300           # placement pitches between the two cells
RISE = 3            # track lines the load sits above the mirror
PORTS = ["IN", "OUT", "G", "S", "B", "VSS"]


def generate(backend):
    dsn = backend.Design(name="example_mirror_and_row", libname="bigrid_examples")

    # TEMPLATES AND GRIDS, on the design's own backend
    templates = bigrid.templates(dsn)
    grids = tech.grids(dsn)
    pg = grids["placement"]
    r23 = grids["routing_23"]

    # PLACEMENT
    mirror = templates["mirror"].generate(name="MN", params=MIRROR)
    load = templates["row"].generate(name="MP", params=LOAD)
    dsn.place(mirror, pg, [0, 0])
    dsn.place(load, pg, pg.mn.bottom_right(mirror) + [GAP, RISE])

    # ROUTING: OUT of the mirror to D of the load on a met3 track between them
    out_right = r23.mn(mirror.pins["OUT"])[1]
    d_left = r23.mn(load.pins["D"])[0]
    track = (out_right[0] + d_left[0]) // 2
    dsn.route_via_track(r23, [out_right, d_left], track=[track, None])

    # PINS
    dsn.pin(name="OUT", grid=r23, mn=[[track, out_right[1]], [track, d_left[1]]], netname="OUT")
    for inst, pin, net in ((mirror, "IN", "IN"), (mirror, "VSS", "VSS"), (load, "G", "G"),
                           (load, "S", "S"), (load, "B", "B")):
        dsn.pin(name=net, grid=r23, mn=r23.mn(inst.pins[pin]), netname=net)
    return dsn, grids


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/gds/example_mirror_and_row.gds")
    parser.add_argument("--lef", help="also write the LEF abstract here")
    parser.add_argument("--sidecar", help="where to write the sidecar (default: beside the GDS)")
    parser.add_argument("--backend", choices=["laygo2", "klayout"])
    args = parser.parse_args(argv)
    backend, reason = select_backend(args.backend)
    dsn, grids = generate(backend)
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    draw.write_gds(dsn, args.out)
    record = describe(dsn, grids["placement"], [grids["routing_23"]])
    record.update({"backend_reason": reason, "ports": PORTS, "units_of_length": "nm"})
    with open(args.sidecar or os.path.splitext(args.out)[0] + ".json", "w") as handle:
        json.dump(record, handle, indent=1, sort_keys=True)
        handle.write("\n")
    if args.lef:
        size = [-(-int(v) // step) * step for v, step in zip(dsn.bbox[1], PITCH)]
        with open(args.lef, "w") as handle:
            handle.write(lef.abstract(args.out, dsn.name, PORTS, size, "examples/mirror_and_row.py"))
    print(f"wrote {args.out} ({backend.name} backend, {reason})")
    return dsn


if __name__ == "__main__":
    main()
