"""Where the sub-blocks of bigrid_tia will sit: rows of sub-blocks drawn at their built sizes, the
sketch of doc/layout.md and the table of their areas."""

import argparse
import os
import subprocess
import sys
import tomllib

from bigrid.design import select_backend
from bigrid.library import template_size
from bigrid.tia import blocks, sizer

# ROWS, bottom to top, each left to right
ROWS = [
    ["tia_filter_b"],
    ["tia_ib_sink"],
    ["tia_input", "tia_feedback", "tia_cascode", "tia_id_source"],
    ["tia_filter_d"],
]
CHANNEL = 4.0       # um between rows, for the met2 and met3 between sub-blocks
# PINS on the left and right edges, each beside the sub-block it serves
PINS = {"left": [("IN", "tia_input", 0.3), ("FB", "tia_input", -0.3), ("VSS", "tia_filter_b", 0.0)],
        "right": [("OUTV", "tia_id_source", 0.25), ("OUTI", "tia_id_source", -0.25),
                  ("VCAS", "tia_ib_sink", 1.0), ("VF", "tia_ib_sink", 0.0), ("V0", "tia_ib_sink", -1.0),
                  ("IB", "tia_ib_sink", -2.0), ("ID", "tia_ib_sink", -3.0), ("VDD", "tia_filter_d", 0.0)]}
PIN_STEP = 6.0      # um between the bias pins in the sketch
LIMITS = os.path.join(sizer.ROOT, "signoff", "tia.limits.toml")
LABELS = {"tia_input": "M1", "tia_cascode": "M2", "tia_feedback": "MP_f\nMP_0",
          "tia_id_source": "MD1, MD2", "tia_ib_sink": "I_B sink MB1, MB2",
          "tia_filter_d": "RFD, CFD", "tia_filter_b": "RFB, CFB"}


def sizes(params=sizer.PARAMS, backend_name="klayout"):
    """Each sub-block's template size in um, from a fresh build."""
    backend, _ = select_backend(backend_name)
    design = sizer.read_params(params)
    found = {}
    for name in blocks.BLOCKS:
        cell, _ = blocks.build(backend, name, design)
        found[name] = tuple(value / 1000 for value in template_size(cell))
    return found


def places(found):
    """Lower-left corner of each sub-block, rows left-aligned and CHANNEL apart."""
    missing = sorted(set(blocks.BLOCKS) - {name for row in ROWS for name in row})
    if missing:
        raise ValueError(f"the floorplan places no {', '.join(missing)}")
    corners = {}
    y = 0.0
    for row in ROWS:
        x = 0.0
        for name in row:
            corners[name] = (x, y)
            x += found[name][0] + CHANNEL
        y += max(found[name][1] for name in row) + CHANNEL
    return corners


def area_limit(path=LIMITS):
    """The maximum of the specification's area row (um2)."""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: cannot read the specification's limits ({error})") from None
    found = [row for row in rows if isinstance(row, dict) and row.get("name") == "area"]
    if len(found) != 1 or not isinstance(found[0].get("max"), (int, float)) or found[0].get("unit") != "um2":
        raise ValueError(f"{path}: no single area row with a maximum in um2")
    return float(found[0]["max"])


def table(found, limit=None):
    lines = ["| sub-block | devices | width (um) | height (um) | area (um2) |",
             "|---|---|---|---|---|"]
    total = 0.0
    for name in blocks.BLOCKS:
        w, h = found[name]
        total += w * h
        lines.append(f"| {name} | {', '.join(blocks.expected_devices(name))} | {w:.2f} | {h:.2f} | {w * h:.0f} |")
    lines.append(f"| sum | | | | {total:.0f} |")
    corners = places(found)
    width = max(corners[n][0] + found[n][0] for n in corners)
    height = max(corners[n][1] + found[n][1] for n in corners)
    lines.append("")
    limit = area_limit() if limit is None else limit
    lines.append(f"The sum is {100 * total / limit:.0f} % of the stretch row's {limit:.0f} um2. "
                 f"The floorplan's bounding box is {width:.1f} um by {height:.1f} um ({width * height:.0f} um2).")
    return "\n".join(lines)


def sketch(found, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.patches import Rectangle

    corners = places(found)
    width = max(corners[n][0] + found[n][0] for n in corners)
    height = max(corners[n][1] + found[n][1] for n in corners)
    figure, axes = pyplot.subplots(figsize=(7, 4.2), dpi=90)
    for name, (x, y) in corners.items():
        w, h = found[name]
        axes.add_patch(Rectangle((x, y), w, h, facecolor="#dde7f2", edgecolor="#2b4a6f"))
        axes.text(x + w / 2, y + h / 2, LABELS[name], ha="center", va="center", fontsize=6)
    for side, pins in PINS.items():
        x = -2 if side == "left" else width + 2
        for pin, beside, shift in pins:
            w, h = found[beside]
            step = PIN_STEP if beside == "tia_ib_sink" else h
            y = corners[beside][1] + h / 2 + shift * step
            axes.text(x, y, pin, ha="right" if side == "left" else "left", va="center", fontsize=7,
                      color="#7a2a2a")
    axes.set_xlim(-15, width + 15)
    axes.set_ylim(-3, height + 3)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title("bigrid_tia floorplan, sub-blocks at their built sizes", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None, "Description": "generated by python3 -m bigrid.tia.floorplan"})
    pyplot.close(figure)


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              cwd=sizer.ROOT, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bigrid.tia.floorplan",
                                     description="the floorplan sketch and area table of bigrid_tia's sub-blocks")
    parser.add_argument("--params", default=sizer.PARAMS)
    parser.add_argument("--png", help="write the sketch here")
    args = parser.parse_args(argv)
    try:
        found = sizes(args.params)
        text = table(found)
        if args.png:
            sketch(found, args.png)
    except (ValueError, OSError) as error:
        print(f"error: {error}")
        return 1
    print(f"(python3 -m bigrid.tia.floorplan at commit {commit()})\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
