"""The sub-blocks of bigrid_tia, each a bigrid primitive or a row of primitives drawn from the sizes in
cells/bigrid_tia.toml, and the comparison of their devices with the schematic's."""

import argparse
import os
import re
import shlex
import sys

import numpy as np

from bigrid import cells, tech
from bigrid.design import Cell, grid_record, select_backend
from bigrid.library import as_instance, cell_size, template_size
from bigrid.tia import sizer
from bigrid.views.cell import write_views

BULK = {"n": "VSS", "p": "VDD"}

# SUB-BLOCKS: each part is one primitive; a letter names a device of the schematic
BLOCKS = {
    "tia_input": [{"kind": "array", "devices": {"A": "M1"}, "unit_fingers": 3, "rows": 2}],
    "tia_cascode": [{"kind": "array", "devices": {"A": "M2"}, "unit_fingers": 3, "rows": 1}],
    "tia_feedback": [{"kind": "array", "devices": {"A": "MPF", "B": "MP0"}, "pattern": "interdigitated"}],
    "tia_id_source": [{"kind": "array", "devices": {"A": "MD1", "B": "MD2"}, "pattern": "interdigitated"}],
    "tia_ib_sink": [{"kind": "array", "devices": {"A": "MB1A", "B": "MB1B"}, "pattern": "AB", "part": "mb1"},
                    {"kind": "array", "devices": {"A": "MB2A", "B": "MB2B"}, "pattern": "AB", "part": "mb2"}],
    "tia_filter_d": [{"kind": "resistor", "devices": {"R": "RFD"}, "segments": 15, "part": "r"},
                     {"kind": "capacitor", "devices": {"A": "CFD"}, "rows": 4, "part": "c"}],
    "tia_filter_b": [{"kind": "resistor", "devices": {"R": "RFB"}, "segments": 15, "part": "r"},
                     {"kind": "capacitor", "devices": {"A": "CFB"}, "rows": 4, "part": "c"}],
}
STACKED = {"tia_ib_sink"}      # parts placed one above the other rather than side by side
GAP = 200           # placement pitches (2 um) between the parts of a block, for its met3 columns


class BlockError(ValueError):
    pass


# PARAMETERS OF EACH PART
def array_params(name, part, design):
    """The array entry of a part, as cells/prims.toml writes one, from the schematic's devices."""
    devices = {letter: design["devices"][device] for letter, device in part["devices"].items()}
    first = next(iter(devices.values()))
    for letter, device in devices.items():
        for key in ("model", "l", "finger_w", "b"):
            if device[key] != first[key]:
                raise BlockError(f"{name}: {part['devices'][letter]} has {key} = {device[key]!r}, "
                                 f"unlike {part['devices']['A']} ({first[key]!r}); one array holds one "
                                 "device type, size and bulk")
    units = {letter: device["units"] for letter, device in devices.items()}
    fingers = first["fingers"]
    if "unit_fingers" in part:
        total = first["fingers"] * first["units"]
        fingers = part["unit_fingers"]
        if len(devices) != 1 or total % fingers or (total // fingers) % part["rows"]:
            raise BlockError(f"{name}: {total} fingers of {part['devices']['A']} do not fill "
                             f"{part['rows']} rows of whole units of {fingers} fingers")
        per_row = total // fingers // part["rows"]
        units = {"A": total // fingers}
        pattern = "/".join(["A" * per_row] * part["rows"])
    else:
        if any(device["fingers"] != fingers for device in devices.values()):
            raise BlockError(f"{name}: the devices of one array take one finger count a unit")
        pattern = part["pattern"]
    return {"name": f"{name}_{part['part']}" if "part" in part else name,
            "device": first["model"], "w": first["finger_w"], "l": first["l"], "fingers": fingers,
            "units": units, "gates": "separate", "pattern": pattern, "dummies": 1,
            "nets": {letter: {key: device[key] for key in "dgs"} for letter, device in devices.items()},
            "bulk": first["b"]}


def resistor_params(name, part, design):
    """The resistor entry of a part: the whole squares whose drawn value lies within 1 % of the
    schematic device's resistance in the kit's model."""
    from bigrid.prims import passives

    device = design["devices"][part["devices"]["R"]]
    ohms = tech.sky130.xhigh_po_resistance(device["l"])
    return {"name": f"{name}_{part['part']}", "squares": passives.squares_for(ohms, part["segments"]),
            "segments": part["segments"], "nets": [device["p"], device["n"], device["b"]]}


def capacitor_params(name, part, design):
    """The capacitor entry of a part: the schematic device's fingers in equal rows, its gate and
    the rail that its drain, source and bulk share."""
    device = design["devices"][part["devices"]["A"]]
    if not device["d"] == device["s"] == device["b"]:
        raise BlockError(f"{name}: {part['devices']['A']} has drain {device['d']}, source {device['s']} "
                         f"and bulk {device['b']}; a MOS capacitor joins all three")
    return {"name": f"{name}_{part['part']}", "device": device["model"], "w": device["finger_w"],
            "l": device["l"], "fingers": device["fingers"] * device["units"], "rows": part["rows"],
            "gate": device["g"], "rail": device["b"]}


def part_params(name, part, design):
    makers = {"array": array_params, "resistor": resistor_params, "capacitor": capacitor_params}
    if part["kind"] not in makers:
        raise BlockError(f"{name}: part kind {part['kind']!r} is not drawn")
    return makers[part["kind"]](name, part, design)


def build_part(backend, name, part, design):
    from bigrid.prims import passives

    params = part_params(name, part, design)
    if part["kind"] == "array":
        return cells.build(backend, "array", params), params
    if part["kind"] == "resistor":
        cell = passives.resistor(backend, params["name"], params["squares"], params["segments"],
                                 ports=tuple(params["nets"]))
        return cell, params
    w, l = (cells.nm(params[key], key, params["name"]) for key in ("w", "l"))
    cell = passives.mos_capacitor(backend, params["name"], params["device"], w, l, params["fingers"],
                                  params["rows"], gate=params["gate"], rail=params["rail"])
    return cell, params


def _rename(devices, letters, counts):
    """Device names of the schematic in the netlist: M1_0, M1_1, ... and DUMMY_0, ..."""
    for device in devices:
        if device["dummy"]:
            stem = "DUMMY"
        elif device.get("kind") == "resistor":
            stem = letters["R"]
        else:
            stem = letters[device["name"][1]]
        number = counts.get(stem, 0)
        counts[stem] = number + 1
        device["name"] = f"{stem}_{number}"


# BLOCKS
def build(backend, name, design):
    """The sub-block NAME as a cell, with the child cells it places (empty for a one-part block)."""
    if name not in BLOCKS:
        raise BlockError(f"no sub-block {name!r}; the sub-blocks are {', '.join(BLOCKS)}")
    parts = [build_part(backend, name, part, design) for part in BLOCKS[name]]
    counts = {}
    for (cell, _), part in zip(parts, BLOCKS[name]):
        _rename(cell.devices, part["devices"], counts)
    if len(parts) == 1:
        cell, params = parts[0]
        cell.record["block"] = {"devices": BLOCKS[name][0]["devices"], "params": params}
        return cell, []
    placer = column_of if name in STACKED else row_of
    return placer(backend, name, parts), [cell for cell, _ in parts]


def row_of(backend, name, parts):
    """Parts placed left to right GAP apart on the placement grid; a net on two parts is joined on
    met2 and a met3 column in the gap between them, and every port is labelled once."""
    grids = tech.grids(backend)
    placement, metal = grids["placement"], grids["routing_23"]
    cell = Cell(name, backend)
    placed = []
    x = 0
    for index, (part, params) in enumerate(parts):
        inst = as_instance(backend, part, f"P{index}", params)
        cell.place(inst, placement, [x, 0])
        x += int(template_size(part)[0]) // int(placement.vgrid.range[1]) + GAP
        placed.append(inst)

    # NETS ON TWO PARTS
    ports = _ports(parts)
    columns = _gap_columns(metal, placed)
    for net in ports:
        holders = [inst for inst in placed if net in inst.pins]
        for left, right in zip(holders, holders[1:]):
            index = placed.index(left)
            if placed.index(right) != index + 1:
                raise BlockError(f"{name}: net {net} joins parts that are not neighbours")
            a = cell.mn_of(metal, left.pins[net], "top_right")
            b = cell.mn_of(metal, right.pins[net], "bottom_left")
            if a[1] == b[1]:
                cell.route(metal, [a, b], net)
                continue
            column = columns[index].pop(0)
            cell.route(metal, [a, [column, a[1]], [column, b[1]], b], net,
                       via_tag=[False, True, True, False])

    _finish(cell, parts, placed, ports, placement, metal)
    right = placed[-1]
    cell.size = [int(right.xy[0]) + int(template_size(parts[-1][0])[0]),
                 max(int(template_size(part)[1]) for part, _ in parts)]
    cell.keepout = [0, 0]
    return cell


def column_of(backend, name, parts):
    """Parts placed bottom to top, abutting on the placement grid; a net on two parts is joined by
    a met3 column through both pins, where neither part draws met3 of its own."""
    grids = tech.grids(backend)
    placement, metal = grids["placement"], grids["routing_23"]
    cell = Cell(name, backend)
    placed = []
    y = 0
    for index, (part, params) in enumerate(parts):
        if part.record.get("met3", {}).get("nets"):
            raise BlockError(f"{name}: part {part.name} joins rows on met3, which a column of parts "
                             "would cross")
        inst = as_instance(backend, part, f"P{index}", params)
        cell.place(inst, placement, [0, y])
        y += int(template_size(part)[1]) // int(placement.hgrid.range[1])
        placed.append(inst)
    ports = _ports(parts)
    for net in ports:
        holders = [inst for inst in placed if net in inst.pins]
        for lower, upper in zip(holders, holders[1:]):
            a0, a1 = (cell.mn_of(metal, lower.pins[net], c) for c in ("bottom_left", "top_right"))
            b0, b1 = (cell.mn_of(metal, upper.pins[net], c) for c in ("bottom_left", "top_right"))
            low, high = max(a0[0], b0[0]), min(a1[0], b1[0])
            if low > high:
                raise BlockError(f"{name}: the pins of {net} share no met3 column")
            column = (low + high) // 2
            cell.route(metal, [[column, a0[1]], [column, b0[1]]], net, via_tag=[True, True])
    _finish(cell, parts, placed, ports, placement, metal)
    cell.size = [max(int(template_size(part)[0]) for part, _ in parts),
                 int(placed[-1].xy[1]) + int(template_size(parts[-1][0])[1])]
    cell.keepout = [0, 0]
    return cell


def _ports(parts):
    """Every part's ports, each once, in the parts' order."""
    ports = []
    for part, _ in parts:
        ports += [net for net in part.ports if net not in ports]
    return ports


def _finish(cell, parts, placed, ports, placement, metal):
    """Each port labelled once, on the pin box of the first part that has it, the grids and the
    device list."""
    # A resistor's port spans one met3 column, so on the block grid its pin would have no width;
    # the pin is drawn on a grid of the placement pitch instead.
    fine = tech.tracks.cell_routing(cell.backend, tech.PLACEMENT_PITCH[0])
    for net in ports:
        holder = next(inst for inst in placed if net in inst.pins)
        cell.pin(net, fine, [cell.mn_of(fine, holder.pins[net], "bottom_left"),
                             cell.mn_of(fine, holder.pins[net], "top_right")])
    cell.record["grids"] = {g.name: grid_record(g) for g in (placement, metal)}
    cell.ports = ports
    cell.devices = [device for part, _ in parts for device in part.devices]


def _gap_columns(metal, placed):
    """The met3 columns inside the gap after each part, the middle one first."""
    found = []
    for left, right in zip(placed, placed[1:]):
        x0 = int(left.xy[0]) + int(left.unit_size[0])
        x1 = int(right.xy[0])
        pitch = int(metal.vgrid.range[1])
        inside = [k for k in range(-(-x0 // pitch) + 1, x1 // pitch) if x0 + pitch <= k * pitch <= x1 - pitch]
        middle = len(inside) // 2
        found.append(sorted(inside, key=lambda k: abs(k - inside[middle])) if inside else [])
    return found


def templates(where=None, params=sizer.PARAMS):
    """TemplateLibrary of the sub-blocks drawn from a sizes file, on the backend of WHERE."""
    from bigrid.design import resolve

    backend = resolve(where)
    design = sizer.read_params(params)
    library = backend.TemplateLibrary(name="bigrid_tia")
    for name in BLOCKS:
        cell, _ = build(backend, name, design)

        def make(cell=cell, name=name):
            def bbox(params=None):
                return np.array([[0, 0], template_size(cell)])

            def pins(params=None):
                return as_instance(backend, cell, None, params).pins

            def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
                return as_instance(backend, cell, name, params, transform)
            return backend.UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate,
                                               name=name)
        library.append(make())
    return library


# DEVICES AGAINST THE SCHEMATIC
INSTANCE = re.compile(r"^X(\S+)\s+(.*)$")


def read_netlist(text, where):
    """Devices of a SPICE netlist (continuation lines joined): name -> {model, nets, params}."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BlockError(f"{where}: a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    subckts = [line for line in lines if line.lower().startswith(".subckt")]
    if len(subckts) != 1 or not any(line.lower().startswith(".ends") for line in lines):
        raise BlockError(f"{where}: not one .subckt with its .ends")
    ports = subckts[0].split()[2:]
    devices = {}
    for line in lines:
        if line.startswith("."):
            continue
        found = INSTANCE.match(line)
        if not found:
            raise BlockError(f"{where}: cannot read the line {line!r}")
        try:
            words = shlex.split(found.group(2))
        except ValueError as error:
            raise BlockError(f"{where}: cannot read the line {line!r} ({error})") from None
        values = {}
        nets = []
        for word in words:
            if "=" in word:
                key, _, value = word.partition("=")
                values[key.lower()] = value.strip("'")
            else:
                nets.append(word)
        if len(nets) < 4:
            raise BlockError(f"{where}: device {found.group(1)} has fewer than three nets and a model")
        model = nets.pop().removeprefix("sky130_fd_pr__")
        if found.group(1) in devices:
            raise BlockError(f"{where}: device {found.group(1)} is named twice")
        devices[found.group(1)] = {"model": model, "nets": nets, "params": values}
    return ports, devices


def _number(value, key, name, where):
    try:
        return float(value)
    except (TypeError, ValueError):
        raise BlockError(f"{where}: {name} has {key} = {value!r}, not a number") from None


def expected_devices(name):
    """The schematic's devices that the sub-block NAME draws."""
    return [device for part in BLOCKS[name] for device in part["devices"].values()]


def compare(block_text, schematic_text, expected, ports=None, where="block"):
    """Differences between a sub-block's devices and the schematic's devices of the same names.

    The block's fingers are grouped by name (M1_0, M1_1, ... for M1), its dummies (DUMMY_k) left
    out, and it must hold exactly the EXPECTED devices, each matching the schematic's in model,
    W a finger, L, the number of fingers and its nets, the block's nets read through PORTS (block
    net to schematic net). A finger's source and drain may be either way round. An empty list is
    a match.
    """
    block_ports, block = read_netlist(block_text, where)
    _, schematic = read_netlist(schematic_text, "schematic")
    ports = ports or {}
    unknown = sorted(set(ports) - set(block_ports))
    if unknown:
        raise BlockError(f"{where}: the port map names {unknown}, which are not ports of the block")
    groups = {}
    for name, device in block.items():
        stem, _, number = name.rpartition("_")
        if not stem or not number.isdigit():
            raise BlockError(f"{where}: device {name} is not named DEVICE_NUMBER")
        if stem != "DUMMY":
            groups.setdefault(stem, []).append(device)
    differences = [f"{stem}: not drawn" for stem in expected if stem not in groups]
    for stem, fingers in sorted(groups.items()):
        if stem not in expected:
            differences.append(f"{stem}: drawn, but not a device of this sub-block")
        elif stem not in schematic:
            differences.append(f"{stem}: not in the schematic")
        else:
            differences += _compare_device(stem, fingers, schematic[stem], ports, where)
    return differences


def compare_files(name, block_path, schematic_path=sizer.NETLIST, ports=None):
    """compare() on the sub-block NAME's netlist file and the schematic's netlist file."""
    texts = []
    for path in (block_path, schematic_path):
        try:
            with open(path) as handle:
                texts.append(handle.read())
        except (OSError, UnicodeDecodeError) as error:
            raise BlockError(f"{path}: cannot be read ({error})") from None
    return compare(texts[0], texts[1], expected_devices(name), ports, where=block_path)


def _mapped(nets, ports):
    return [ports.get(net, net) for net in nets]


def _compare_device(stem, fingers, reference, ports, where):
    found = []
    model = reference["model"]
    if any(finger["model"] != model for finger in fingers):
        models = sorted({finger["model"] for finger in fingers})
        return [f"{stem}: model {', '.join(models)} against {model}"]
    if model.startswith("res_"):
        return _compare_resistor(stem, fingers, reference, ports, where)
    nf = int(_number(reference["params"].get("nf", 1), "nf", stem, "schematic"))
    w_total = _number(reference["params"].get("w"), "W", stem, "schematic")
    length = _number(reference["params"].get("l"), "L", stem, "schematic")
    if len(fingers) != nf:
        found.append(f"{stem}: {len(fingers)} fingers against nf = {nf}")
    for key, want in (("w", w_total / nf), ("l", length)):
        values = sorted({_number(f["params"].get(key), key.upper(), stem, where) for f in fingers})
        if any(abs(value - want) > 1e-6 for value in values):
            found.append(f"{stem}: {key.upper()} a finger {', '.join(f'{v:g}' for v in values)} um "
                         f"against {want:g} um")
    d, g, s, b = reference["nets"][:4]
    for finger in fingers:
        if len(finger["nets"]) != 4:
            found.append(f"{stem}: a finger with {len(finger['nets'])} nets")
            break
        fd, fg, fs, fb = _mapped(finger["nets"], ports)
        wrong = []
        if {fd, fs} != {d, s}:
            wrong.append(f"drain and source {fd}, {fs} against {d}, {s}")
        if fg != g:
            wrong.append(f"gate {fg} against {g}")
        if fb != b:
            wrong.append(f"bulk {fb} against {b}")
        if wrong:
            found.append(f"{stem}: " + "; ".join(wrong))
            break
    return found


def _compare_resistor(stem, segments, reference, ports, where):
    """Segments in series from the schematic's p to its n, on its body net, whose resistance in the
    kit's model lies within 1 % of the schematic device's."""
    p, n, b = reference["nets"][:3]
    length = _number(reference["params"].get("l"), "L", stem, "schematic")
    found = []
    ends = {}
    for segment in segments:
        a, z, body = _mapped(segment["nets"][:3], ports)
        if body != b:
            return [f"{stem}: body {body} against {b}"]
        for net in (a, z):
            ends[net] = ends.get(net, 0) + 1
    odd = sorted(net for net, count in ends.items() if count % 2)
    if odd != sorted({p, n}):
        found.append(f"{stem}: the segments end on {', '.join(odd) or 'no net'} against {p} and {n}")
    drawn = sum(tech.sky130.xhigh_po_resistance(_number(seg["params"].get("l"), "L", stem, where))
                for seg in segments)
    wanted = tech.sky130.xhigh_po_resistance(length)
    if abs(drawn - wanted) > 0.01 * wanted:
        found.append(f"{stem}: {drawn:.0f} ohm drawn against {wanted:.0f} ohm")
    return found


# VIEWS
def write_all(out, params=sizer.PARAMS, backend_name=None, only=None, log=print):
    """GDS, sidecar, netlist and LEF of every sub-block, and GDS and sidecar of the parts it places."""
    backend, reason = select_backend(backend_name)
    design = sizer.read_params(params)
    for folder in ("gds", "spice", "lef"):
        os.makedirs(os.path.join(out, folder), exist_ok=True)
    names = list(BLOCKS) if not only else only
    built = []
    for name in names:
        cell, children = build(backend, name, design)
        for child, part in zip(children, BLOCKS[name]):
            write_views(child, out, part["kind"], part_params(name, part, design), reason,
                        "bigrid.tia.blocks", views=False)
        write_views(cell, out, "block", {"name": name, "sizes": os.path.relpath(params, sizer.ROOT)},
                    reason, "bigrid.tia.blocks")
        log(f"built {name} (sub-block, {len(cell.devices)} devices, backend {backend.name})")
        built.append(name)
    return built


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bigrid.tia.blocks",
                                     description="draw the sub-blocks of bigrid_tia from its sizes file")
    parser.add_argument("--params", default=sizer.PARAMS)
    parser.add_argument("--out", default="build")
    parser.add_argument("--backend", choices=["laygo2", "klayout"])
    parser.add_argument("--only", nargs="*")
    args = parser.parse_args(argv)
    try:
        write_all(args.out, args.params, args.backend, args.only)
    except (ValueError, OSError) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
