"""bigrid build: every cell of a parameter file, with its GDS, sidecar, netlist and LEF."""

import argparse
import json
import os
import sys

from bigrid import cells, draw
from bigrid.grid import select_backend
from bigrid.tech import sky130 as tech
from bigrid.views import lef, spice


def build_all(params, out, backend_name=None, only=None, log=print):
    backend, reason = select_backend(backend_name)
    log(f"backend: {backend.name} ({reason})")
    entries = cells.read_params(params)
    if only:
        names = {entry["name"] for _, entry in entries}
        missing = sorted(set(only) - names)
        if missing:
            raise ValueError(f"{params}: no cell {missing}")
        entries = [(kind, entry) for kind, entry in entries if entry["name"] in only]
    for folder in ("gds", "spice", "lef"):
        os.makedirs(os.path.join(out, folder), exist_ok=True)
    built = []
    for kind, entry in entries:
        cell = cells.build(backend, kind, entry)
        gds = draw.write_gds(cell, os.path.join(out, "gds", f"{cell.name}.gds"))
        sidecar = dict(cell.record)
        sidecar.update({"kind": kind, "params": entry, "ports": cell.ports,
                        "units_of_length": "nm", "backend_reason": reason,
                        "grids": {"placement_nm": list(tech.PLACEMENT_PITCH),
                                  "finger_pitch_nm": cell.record.get("pitch_nm")},
                        "children": _children(cell)})
        with open(os.path.join(out, "gds", f"{cell.name}.json"), "w") as handle:
            json.dump(sidecar, handle, indent=1, sort_keys=True, default=int)
            handle.write("\n")
        with open(os.path.join(out, "spice", f"{cell.name}.spice"), "w") as handle:
            handle.write(spice.netlist(cell.name, cell.ports, cell.devices))
        with open(os.path.join(out, "lef", f"{cell.name}.lef"), "w") as handle:
            handle.write(lef.abstract(gds, cell.name, cell.ports, cell.bbox[2:]))
        log(f"built {cell.name} ({kind}, {len(cell.devices)} devices, backend {backend.name})")
        built.append(cell.name)
    return built, backend.name


def _children(cell):
    found = {}
    for child in cell.children.values():
        found[child.name] = child.record
        found.update(_children(child))
    return found


def sizing(args):
    from bigrid import tia
    from bigrid.sizing import ngspice, report

    corners = tuple(c for c in args.corners.split(",") if c)
    try:
        params = tia.read_params()
        results = report.run_all(params, args.work, corners, args.jobs)
        text = report.format_report(results)
        if args.faults:
            faults = report.fault_runs(params, os.path.join(args.work, "faults"), corners, args.jobs)
            text += "\n" + report.format_faults(results, faults)
        if args.lin:
            text += "\n" + report.format_lin(report.run_lin(params, args.work, corners, args.jobs))
    except (ValueError, ngspice.SimulationError) as error:
        print(f"error: {error}")
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(text + "\n")
    print(text)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bigrid")
    sub = parser.add_subparsers(dest="command", required=True)
    b = sub.add_parser("build", help="draw every cell of a parameter file")
    b.add_argument("--params", default="cells/prims.toml")
    b.add_argument("--out", default="build")
    b.add_argument("--backend", choices=["laygo2", "klayout"])
    b.add_argument("--only", nargs="*")
    sub.add_parser("backend", help="print the backend that the probe chooses")
    z = sub.add_parser("sizing", help="simulate the sized bigrid_tia beside the two-pole equations")
    z.add_argument("--corners", default="tt,ss,ff")
    z.add_argument("--work", default="build/sizing")
    z.add_argument("--out", default="build/sizing/report.md")
    z.add_argument("--faults", action="store_true", help="also predict the two spec faults")
    z.add_argument("--lin", action="store_true", help="also run the linearity pulse train at I_B = 300 nA")
    z.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    if args.command == "sizing":
        return sizing(args)

    if args.command == "backend":
        backend, reason = select_backend()
        print(f"{backend.name} ({reason})")
        return 0
    os.makedirs(args.out, exist_ok=True)
    with open(os.path.join(args.out, "build.log"), "a") as log_file:
        def log(line):
            print(line)
            log_file.write(line + "\n")
        try:
            build_all(args.params, args.out, args.backend, args.only, log)
        except ValueError as error:
            log(f"error: {error}")
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
