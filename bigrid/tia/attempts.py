import argparse
import contextlib
import copy
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from bigrid.sizing import ngspice
from bigrid.tia import report, sizer
from bigrid.tia.study import StudyError, commit_line

COMMAND = "python3 -m bigrid.tia.attempts"
WORK = "/tmp/attempts"
OUT = os.path.join(sizer.ROOT, "doc", "sizing_attempts.md")
JOBS = 2
CORNERS = ("tt", "ss", "ff")

# THE ATTEMPTS
# Each is size() with some inputs and design choices changed from the values of the first row,
# which are those bigrid_tia was sized with before the kit's compatibility mode.
BEFORE = {"i_d": 150e-6, "kappa": 0.05, "RATIO": 8, "MD.fingers": 5}
ATTEMPTS = (
    ("sizes of the first sizing, tables in the mode", {}),
    ("MD1 and MD2 at L = 0.35 um", {"MD.l": 0.35}),
    ("MP_f and MP_0 at L = 0.5 um", {"MP.l": 0.5}),
    ("MP_f and MP_0 at L = 1 um", {"MP.l": 1.0}),
    ("I_D 170 uA", {"i_d": 170e-6}),
    ("I_D 175 uA", {"i_d": 175e-6}),
    ("I_D 175 uA, MD units of 6 fingers", {"i_d": 175e-6, "MD.fingers": 6}),
    ("I_D 180 uA", {"i_d": 180e-6}),
    ("I_D 185 uA through 1:16, MD units of 3 fingers", {"i_d": 185e-6, "RATIO": 16, "MD.fingers": 3}),
    ("the same, M1 at L = 0.25 um", {"i_d": 185e-6, "RATIO": 16, "MD.fingers": 3, "M1.l": 0.25}),
    ("I_D 185 uA through 1:16, kappa 0.035", {"i_d": 185e-6, "RATIO": 16, "MD.fingers": 3, "kappa": 0.035}),
    ("I_D 185 uA through 1:16, kappa 0.03 (committed)", {"i_d": 185e-6, "RATIO": 16, "MD.fingers": 3, "kappa": 0.03}),
    ("I_D 185 uA through 1:16, kappa 0.025", {"i_d": 185e-6, "RATIO": 16, "MD.fingers": 3, "kappa": 0.025}),
    ("I_D 185 uA through 1:16, kappa 0.02", {"i_d": 185e-6, "RATIO": 16, "MD.fingers": 3, "kappa": 0.02}),
    ("I_D 190 uA through 1:16, kappa 0.03", {"i_d": 190e-6, "RATIO": 16, "MD.fingers": 3, "kappa": 0.03}),
)
INPUTS = ("i_d", "kappa")


@contextlib.contextmanager
def choices(changes):
    """The design choices of bigrid.tia.sizer with CHANGES applied, put back on leaving."""
    names = {key.partition(".")[0] for key in changes}
    unknown = sorted(name for name in names if not hasattr(sizer, name))
    unknown += sorted(key for key in changes
                      if "." in key and key.partition(".")[0] not in unknown
                      and key.partition(".")[2] not in getattr(sizer, key.partition(".")[0]))
    if unknown:
        raise StudyError(f"bigrid.tia.sizer has no design choice {', '.join(unknown)}")
    saved = {name: copy.deepcopy(getattr(sizer, name)) for name in names}
    try:
        for key, value in changes.items():
            name, _, field = key.partition(".")
            if field:
                getattr(sizer, name)[field] = value
            else:
                setattr(sizer, name, value)
        yield
    finally:
        for name, value in saved.items():
            setattr(sizer, name, value)


def prepare(number, label, changes, work):
    """Size one attempt and write its netlist and bias, or say why size() refused it."""
    settings = {**BEFORE, **changes}
    inputs = {key: settings.pop(key) for key in INPUTS}
    folder = os.path.join(work, f"attempt{number}")
    try:
        with choices(settings):
            design = sizer.size(**inputs)
        os.makedirs(folder, exist_ok=True)
        netlist = os.path.join(folder, f"{sizer.CELL}.spice")
        bias = os.path.join(folder, "bias.inc")
        sizer.write_views(design, schematic_path=os.path.join(folder, f"{sizer.CELL}.sch"), netlist_path=netlist)
        sizer.write_bias(design, path=bias, command=COMMAND)
    except (ValueError, ngspice.SimulationError, OSError) as error:
        return {"label": label, "refused": str(error)}
    return {"label": label, "design": design, "folder": folder, "netlist": netlist, "bias": bias}


def simulate(attempt):
    """Every R_f and the linearity train at the three corners, summed up as the rows judge them."""
    if "refused" in attempt:
        return attempt
    design, folder = attempt["design"], attempt["folder"]
    try:
        results = report.run_all(design, folder, CORNERS, 1, netlist=attempt["netlist"], bias=attempt["bias"])
        lin = report.run_lin(design, folder, CORNERS, 1, netlist=attempt["netlist"], bias=attempt["bias"])
    except (ValueError, ngspice.SimulationError) as error:
        return {**attempt, "refused": f"simulation failed: {error}"}
    missed = report.failures(results)
    if missed:
        return {**attempt, "refused": "; ".join(missed)}
    return {**attempt, **summarise(results, lin)}


def summarise(results, lin):
    points = [point for result in results.values() for point in result["points"].values()]
    worst = min((point["worst"] for point in points), key=lambda item: item[1])
    return {
        "enc": {corner: (result["enc"].enc_chain_e, result["enc"].enc_input_e) for corner, result in results.items()},
        "idd": max(point["idd"] for point in points),
        "id_pin": min(point["nodes"]["id"] for point in points),
        "worst": worst,
        "pm": min(point["pm_loop"] for point in points),
        "rise": max(result["rise_ns"] for result in results.values()),
        "inl": max(item["inl_pct"] for item in lin.values()),
    }


def table(attempts):
    out = ["| # | attempt | I_D / ratio / MD unit / kappa | ENC tt, ss, ff: chain / input-referred (e) | "
           "larger, worst corner (e) | "
           "I(VDD) most (uA) | ID pin least (V) | least saturation margin | PM least (deg) | rise most (ns) | "
           "INL most (%) |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for number, attempt in enumerate(attempts, start=1):
        settings = {**BEFORE, **ATTEMPTS[number - 1][1]}
        head = (f"| {number} | {attempt['label']} | {settings['i_d'] * 1e6:.0f} uA / 1:{settings['RATIO']} / "
                f"{settings['MD.fingers']} fingers / {settings['kappa']:g} |")
        if "refused" in attempt:
            out.append(f"{head} refused: {attempt['refused']} | | | | | | | |")
            continue
        encs = ", ".join(f"{chain:.0f} / {referred:.0f}" for chain, referred in attempt["enc"].values())
        worst_enc = max(max(pair) for pair in attempt["enc"].values())
        name, margin = attempt["worst"]
        out.append(f"{head} {encs} | {worst_enc:.0f} | {attempt['idd'] * 1e6:.1f} | {attempt['id_pin']:.3f} | "
                   f"{name} {margin * 1e3:.0f} mV | {attempt['pm']:.1f} | {attempt['rise']:.2f} | {attempt['inl']:.2f} |")
    return out


def document(run_line, attempts, seconds):
    lines = [
        f"<!-- Generated by `{COMMAND}` (bigrid.tia.attempts); edit the attempts there, not this file. -->",
        "",
        run_line,
        "",
        "# Sizing attempts of bigrid_tia",
        "",
        "Each row is a design from size() with the changes it names, simulated as the sizing report does at tt, "
        "ss and ff in the kit's compatibility mode: the I_B search and loop at 150, 300 and 450 kOhm, the "
        ".noise and the 1 fC transient at 300 kOhm, and the linearity train at I_B = 300 nA. Unless a row says "
        f"otherwise it keeps I_D = {BEFORE['i_d'] * 1e6:.0f} uA, the 1:{BEFORE['RATIO']} mirror with units of "
        f"{BEFORE['MD.fingers']} fingers and kappa = {BEFORE['kappa']:g}. The aim is the larger ENC figure at "
        f"{report.ENC_AIM:.0f} e or less at every corner, within the 200 uA supply row and with the other rows "
        "kept. Saturation margins, the phase margin and I(VDD) are the worst over the corners and the three R_f.",
        "",
    ]
    lines += table(attempts)
    lines += ["", f"The attempts took {seconds:.0f} s with {JOBS} ngspice processes.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="the sizing attempts of bigrid_tia")
    parser.add_argument("--work", default=WORK, help="ngspice run folders")
    parser.add_argument("--out", default=OUT, help="the attempts table, as markdown")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        run_line = commit_line(command=COMMAND)
        prepared = [prepare(number, label, changes, arguments.work)
                    for number, (label, changes) in enumerate(ATTEMPTS, start=1)]
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            attempts = list(pool.map(simulate, prepared))
    except StudyError as error:
        print(f"attempts: {error}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - started
    text = document(run_line, attempts, seconds)
    with open(arguments.out, "w") as handle:
        handle.write(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
