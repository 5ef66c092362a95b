import math
import os
import re
import shutil
import subprocess
import tempfile

XSCHEM_VERSION = "3.4.5"
DIRECTIONS = {"in": "ipin", "out": "opin", "inout": "iopin"}
NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
RCFILE = os.path.join("sky130A", "libs.tech", "xschem", "xschemrc")
TCL = "set undo_type memory; set top_is_subckt 1; set bespice_listen_port {}"
TIMEOUT = 120  # seconds

# KIT SYMBOLS
# Each kind lists the dictionary's terminals in the order of the symbol's pins, which is
# the order xschem netlists them in (D G S B, M P B and c0 c1), where those pins sit on
# the symbol, and the sizes the dictionary must give.
MOS_TEMPLATE = (
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
    "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
    "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
    "sa=0 sb=0 sd=0")
NMOS = {"terminals": ("d", "g", "s", "b"), "at": ((20, -30), (-20, 0), (20, 30), (20, 0)),
        "sizes": ("w", "l", "nf")}
PMOS = {"terminals": ("d", "g", "s", "b"), "at": ((20, 30), (-20, 0), (20, -30), (20, 0)),
        "sizes": ("w", "l", "nf")}
RESISTOR = {"terminals": ("n", "p", "b"), "at": ((0, 30), (0, -30), (-20, 0)), "sizes": ("l",)}
CAPACITOR = {"terminals": ("p", "n"), "at": ((0, -30), (0, 30)), "sizes": ("w", "l")}
KINDS = {
    "nfet_01v8": NMOS,
    "nfet_01v8_lvt": NMOS,
    "nfet_03v3_nvt": NMOS,
    "pfet_01v8": PMOS,
    "pfet_01v8_lvt": PMOS,
    "res_xhigh_po_0p35": RESISTOR,
    "cap_mim_m3_1": CAPACITOR,
}
NOT_DEVICES = {"devices/lab_pin.sym", "devices/ipin.sym", "devices/opin.sym", "devices/iopin.sym"}

# LAYOUT
COLUMNS = 5
PITCH_X = 360
PITCH_Y = 260
ORIGIN_X = 320
ORIGIN_Y = 80
STUB = 30
BULK_STUB = 110
PIN_X = 0
PIN_PITCH = 40


def _number(value):
    return format(float(value), ".12g")


def _check_size(device, key):
    value = device.get(key)
    if key == "nf":
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ValueError(f"device {device['name']}: nf must be a whole number of fingers "
                             f"of at least 1, not {value!r}")
        return
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0:
        raise ValueError(f"device {device['name']}: {key} must be a positive number in um, "
                         f"not {value!r}")


def check(cell, pins, devices):
    """Refuse a cell, pin list or device list that would not give a clean schematic."""
    if not isinstance(cell, str) or not NAME.match(cell):
        raise ValueError(f"cell name {cell!r} is not a plain identifier")

    nets = {}

    def net(name, where):
        if not isinstance(name, str) or not NAME.match(name):
            raise ValueError(f"{where}: net {name!r} is not a plain identifier "
                             "(a letter, then letters, digits or _)")
        other = nets.setdefault(name.lower(), name)
        if other != name:
            raise ValueError(f"{where}: nets {other} and {name} differ only in case, "
                             "which SPICE does not tell apart")

    seen = set()
    for entry in pins:
        if not isinstance(entry, (tuple, list)) or len(entry) != 2:
            raise ValueError(f"pin {entry!r} is not a (name, direction) pair")
        name, direction = entry
        net(name, f"pin {name}")
        if direction not in DIRECTIONS:
            raise ValueError(f"pin {name}: direction {direction!r} is not one of "
                             f"{', '.join(sorted(DIRECTIONS))}")
        if name.lower() in seen:
            raise ValueError(f"pin {name} is given twice")
        seen.add(name.lower())
    if not seen:
        raise ValueError(f"cell {cell} has no pins")

    names = set()
    used = set()
    for device in devices:
        if not isinstance(device, dict):
            raise ValueError(f"device {device!r} is not a dictionary")
        name = device.get("name")
        if not isinstance(name, str) or not NAME.match(name):
            raise ValueError(f"device name {name!r} is not a plain identifier")
        if name.lower() in names:
            raise ValueError(f"device name {name} is given twice")
        names.add(name.lower())
        model = device.get("model")
        if model not in KINDS:
            raise ValueError(f"device {name}: unknown model {model!r}; use one of "
                             f"{', '.join(sorted(KINDS))}")
        kind = KINDS[model]
        wanted = {"name", "model", *kind["terminals"], *kind["sizes"]}
        missing = sorted(wanted - set(device))
        if missing:
            raise ValueError(f"device {name} ({model}) has no {', '.join(missing)}")
        extra = sorted(set(device) - wanted)
        if extra:
            # A multiplier in particular is refused: a repeated device is its own entry.
            raise ValueError(f"device {name} ({model}) takes no {', '.join(extra)}")
        for terminal in kind["terminals"]:
            net(device[terminal], f"device {name} terminal {terminal}")
            used.add(device[terminal].lower())
        for key in kind["sizes"]:
            _check_size(device, key)
    if not names:
        raise ValueError(f"cell {cell} has no devices")

    floating = [name for name, _ in pins if name.lower() not in used]
    if floating:
        raise ValueError(f"pins {', '.join(floating)} reach no device terminal")


# SCHEMATIC
def _properties(device):
    model = device["model"]
    name = device["name"]
    kind = KINDS[model]
    if kind is RESISTOR:
        return f"name={name}\nL={_number(device['l'])}\nmodel={model}\nspiceprefix=X\nmult=1"
    if kind is CAPACITOR:
        return (f"name={name}\nmodel={model}\nW={_number(device['w'])}\n"
                f"L={_number(device['l'])}\nMF=1\nspiceprefix=X")
    return (f"name={name}\nL={_number(device['l'])}\nW={_number(device['w'])}\n"
            f"nf={device['nf']}\nmult=1\n{MOS_TEMPLATE}\nmodel={model}\nspiceprefix=X")


def _stub(x, y, dx, dy):
    """The far end of a terminal's wire stub and the label's flip."""
    if dx < 0:
        return x + dx - STUB, y + dy, 0
    if dx > 0 and dy == 0:
        # A bulk label clears the model and size texts at the symbol's right.
        return x + dx + BULK_STUB, y + dy, 1
    return x + dx, y + dy + (STUB if dy > 0 else -STUB), 1


def schematic(cell, pins, devices):
    check(cell, pins, devices)
    wires = []
    symbols = []
    label = 0

    # PINS
    for index, (name, direction) in enumerate(pins):
        symbols.append(f"C {{devices/{DIRECTIONS[direction]}.sym}} {PIN_X} "
                       f"{PIN_PITCH * index} 0 0 {{name=p{index + 1} lab={name}}}")

    # DEVICES
    for index, device in enumerate(devices):
        row, column = divmod(index, COLUMNS)
        x = ORIGIN_X + PITCH_X * column
        y = ORIGIN_Y + PITCH_Y * row
        kind = KINDS[device["model"]]
        symbols.append(f"C {{sky130_fd_pr/{device['model']}.sym}} {x} {y} 0 0 "
                       f"{{{_properties(device)}\n}}")
        for terminal, (dx, dy) in zip(kind["terminals"], kind["at"]):
            net = device[terminal]
            end_x, end_y, flip = _stub(x, y, dx, dy)
            wires.append(f"N {x + dx} {y + dy} {end_x} {end_y} {{lab={net}}}")
            label += 1
            symbols.append(f"C {{devices/lab_pin.sym}} {end_x} {end_y} 0 {flip} "
                           f"{{name=l{label} sig_type=std_logic lab={net}}}")

    # The version record must open the file, so the generator's note shares its line.
    head = [f"v {{xschem version={XSCHEM_VERSION} file_version=1.2 * {cell}: generated by "
            "bigrid.views.xschem from the generator's device list; do not edit",
            "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    return "\n".join(head + wires + symbols) + "\n"


def write_schematic(path, cell, pins, devices):
    text = schematic(cell, pins, devices)
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


# SCHEMATIC READER
def _records(text):
    """The instance records of a .sch file as (symbol, properties) pairs."""
    found = []
    for match in re.finditer(r"^C \{([^}]*)\}\s+\S+\s+\S+\s+\S+\s+\S+\s+\{", text, re.M):
        start = position = match.end()
        depth = 1
        while depth:
            if position >= len(text):
                raise ValueError(f"instance of {match.group(1)}: unclosed property block")
            char = text[position]
            if char == "\\":
                position += 1
            elif char == "{":
                depth += 1
            elif char == "}":
                depth -= 1
            position += 1
        found.append((match.group(1), text[start:position - 1]))
    return found


def _property(properties, key):
    match = re.search(rf"(?:^|\s){key}=(\"[^\"]*\"|\S+)", properties)
    return match.group(1).strip('"') if match else None


def read_schematic(path):
    """The cell name, pin names in order and kit devices (name, model) of a .sch file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ValueError(f"{path}: cannot read the schematic ({error.strerror})") from None
    if not text.startswith("v {xschem"):
        raise ValueError(f"{path}: not an xschem schematic (no version record)")
    pins = []
    devices = []
    for symbol, properties in _records(text):
        if symbol in ("devices/ipin.sym", "devices/opin.sym", "devices/iopin.sym"):
            pins.append(_property(properties, "lab"))
        elif symbol in NOT_DEVICES:
            continue
        elif symbol.startswith("sky130_fd_pr/"):
            prefix = _property(properties, "spiceprefix") or ""
            devices.append((prefix + (_property(properties, "name") or ""),
                            _property(properties, "model")))
        else:
            raise ValueError(f"{path}: symbol {symbol} is neither a kit device nor a pin or label")
    cell = os.path.splitext(os.path.basename(path))[0]
    return cell, pins, devices


# NETLIST READER
def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, cell):
    """The port list and instance lines of subcircuit CELL in a netlist."""
    ports = None
    body = []
    for line in _logical_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            if ports is not None:
                raise ValueError(f"subcircuit {cell} is defined twice")
            ports = words[2:]
        elif ports is not None and words[0].lower() == ".ends":
            return ports, body
        elif ports is not None:
            if "IS MISSING" in line:
                raise ValueError(f"xschem lost an instance: {line.strip('* ')}")
            if not line.startswith("*"):
                body.append(line)
    if ports is None:
        raise ValueError(f"the netlist has no '.subckt {cell}' line")
    raise ValueError(f"subcircuit {cell} has no .ends line")


def instances(text, cell):
    """Each instance of subcircuit CELL as name: (nets, model, parameters)."""
    _, body = subcircuit(text, cell)
    found = {}
    for line in body:
        match = re.match(r"^(\S+)\s+(.*?)\s+(sky130_fd_pr__\w+)\s*(.*)$", line)
        if not match:
            raise ValueError(f"unparsed instance line: {line}")
        name, nets, model, rest = match.groups()
        if name in found:
            raise ValueError(f"instance {name} appears twice")
        parameters = dict(re.findall(r"(\w+)=('[^']*'|\S+)", rest))
        found[name] = (nets.split(), model, parameters)
    return found


def check_netlist(text, cell, pins, devices):
    """Refuse a netlist whose ports, instances, nets or sizes differ from the device list."""
    ports, _ = subcircuit(text, cell)
    names = [name for name, _ in pins]
    if ports != names:
        raise ValueError(f".subckt {cell} has ports {' '.join(ports)}, expected {' '.join(names)}")
    found = instances(text, cell)
    if len(found) != len(devices):
        raise ValueError(f"subcircuit {cell} has {len(found)} instances, expected {len(devices)}")
    for device in devices:
        name = "X" + device["name"]
        if name not in found:
            raise ValueError(f"instance {name} is missing from the netlist")
        nets, model, parameters = found[name]
        kind = KINDS[device["model"]]
        if model != "sky130_fd_pr__" + device["model"]:
            raise ValueError(f"{name} is a {model}, expected sky130_fd_pr__{device['model']}")
        expected = [device[terminal] for terminal in kind["terminals"]]
        if nets != expected:
            raise ValueError(f"{name} joins {' '.join(nets)}, expected {' '.join(expected)}")
        for key in kind["sizes"]:
            value = parameters.get("nf" if key == "nf" else key.upper())
            try:
                same = value is not None and math.isclose(float(value), device[key], rel_tol=1e-9)
            except ValueError:
                same = False
            if not same:
                raise ValueError(f"{name}: {key} is {value}, expected {_number(device[key])}")
        if "m" not in parameters:
            raise ValueError(f"{name} has no m= multiplier")
        for key in ("m", "mult", "MF"):
            if parameters.get(key, "1") != "1":
                raise ValueError(f"{name}: multiplier {key}={parameters[key]}, expected 1")


# NETLISTING
def kit_rcfile():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), RCFILE)


def netlist(sch_path, out_path, work=None, rcfile=None):
    """Netlist SCH_PATH with xschem into OUT_PATH and return the text."""
    executable = shutil.which("xschem")
    if executable is None:
        raise RuntimeError("xschem is not on PATH")
    cell, pins, devices = read_schematic(sch_path)
    if not NAME.match(cell):
        raise ValueError(f"{sch_path}: cell name {cell!r} is not a plain identifier")
    given = rcfile
    rcfile = os.path.abspath(rcfile or kit_rcfile())

    with tempfile.TemporaryDirectory(prefix="xschem_") as scratch:
        folder = os.path.abspath(work or scratch)
        # Some xschem runs exit 1 with no netlist where HOME has no .xschem folder, and CI
        # runs with an empty HOME, so xschem gets a HOME of its own.
        home = os.path.join(folder, "home")
        os.makedirs(os.path.join(home, ".xschem"), exist_ok=True)
        output = os.path.join(folder, "netlist")
        os.makedirs(output, exist_ok=True)
        produced = os.path.join(output, f"{cell}.spice")
        if os.path.exists(produced):
            os.remove(produced)
        command = [executable, "-n", "-s", "-q", "-x", "-r", "--rcfile", rcfile, "--tcl", TCL,
                   "-o", output, "-N", f"{cell}.spice", os.path.abspath(sch_path)]
        env = dict(os.environ, HOME=home)
        try:
            done = subprocess.run(command, cwd=folder, env=env, stdin=subprocess.DEVNULL,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                  text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"{sch_path}: xschem ran past {TIMEOUT} s") from None
        log = done.stdout.strip()
        if done.returncode != 0:
            raise RuntimeError(f"{sch_path}: xschem exited {done.returncode}:\n{log}")
        if not os.path.isfile(produced):
            raise RuntimeError(f"{sch_path}: xschem wrote no netlist:\n{log}")
        with open(produced) as handle:
            text = handle.read()

    try:
        ports, _ = subcircuit(text, cell)
        found = instances(text, cell)
    except ValueError as error:
        raise ValueError(f"{sch_path}: xschem's netlist: {error}") from None
    if ports != pins:
        raise ValueError(f"{sch_path}: .subckt {cell} has ports {' '.join(ports)}, "
                         f"the schematic's pins are {' '.join(pins)}")
    for name, model in devices:
        if name not in found:
            raise ValueError(f"{sch_path}: instance {name} is missing from xschem's netlist")
        if found[name][1] != f"sky130_fd_pr__{model}":
            raise ValueError(f"{sch_path}: {name} is netlisted as {found[name][1]}, "
                             f"the schematic says {model}")
    if len(found) != len(devices):
        raise ValueError(f"{sch_path}: the netlist has {len(found)} instances, "
                         f"the schematic {len(devices)}")

    # The absolute schematic path xschem records would differ between checkouts.
    here = os.path.dirname(os.path.abspath(out_path))
    relative = os.path.relpath(os.path.abspath(sch_path), here)
    text = re.sub(r"^\*\* sch_path: .*$", f"** sch_path: {relative}", text, count=1, flags=re.M)
    shown = "$PDK_ROOT/" + RCFILE if given is None else rcfile
    source = os.path.basename(sch_path)
    header = (f"* {cell}: generated by xschem from {source} with \"xschem -n -s -q -x -r "
              f"--rcfile {shown} --tcl '{TCL}' -o WORK/netlist -N {cell}.spice {source}\" "
              "(bigrid.views.xschem); do not edit\n")
    text = header + text.rstrip("\n") + "\n"
    folder = os.path.dirname(out_path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(out_path, "w") as handle:
        handle.write(text)
    return text
