"""The primitive cells that bigrid ships, from a parameter file."""

import tomllib

from bigrid.prims import pattern as patterns
from bigrid.prims.array import array
from bigrid.prims.diffpair import diffpair
from bigrid.prims.mirror import mirror
from bigrid.prims.passives import mos_capacitor, resistor
from bigrid.prims.ring import ring
from bigrid.prims.row import row

KEYS = {
    "row": {"name", "device", "w", "l", "fingers", "units", "dummies"},
    "ring": {"name", "polarity", "hole"},
    "mirror": {"name", "device", "w", "l", "fingers", "ratio", "pattern", "dummies"},
    "array": {"name", "device", "w", "l", "fingers", "units", "gates", "pattern", "dummies"},
    "diffpair": {"name", "device", "w", "l", "fingers", "pair", "tail", "pattern", "dummies"},
    "resistor": {"name", "squares", "segments"},
    "capacitor": {"name", "device", "w", "l", "fingers", "rows"},
}
OPTIONAL = {"array": {"bulk", "nets"}}


def unknown_keys(kind, entry):
    """The keys of an entry that its kind does not take."""
    return set(entry) - KEYS[kind] - OPTIONAL.get(kind, set())


def read_params(path):
    """Cell parameter sets from a TOML file, each checked for its keys."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise ValueError(f"{path}: parameter file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: not TOML ({error})") from None
    unknown = set(data) - set(KEYS)
    if unknown:
        raise ValueError(f"{path}: unknown table {sorted(unknown)}; use {sorted(KEYS)}")
    cells = []
    for kind, entries in data.items():
        if not isinstance(entries, list):
            raise ValueError(f"{path}: {kind} must be an array of tables ([[{kind}]])")
        for entry in entries:
            missing = KEYS[kind] - set(entry)
            extra = unknown_keys(kind, entry)
            label = entry.get("name", "?")
            if missing:
                raise ValueError(f"{path}: {kind} {label}: missing {sorted(missing)}")
            if extra:
                raise ValueError(f"{path}: {kind} {label}: unknown {sorted(extra)}")
            cells.append((kind, dict(entry)))
    names = [entry["name"] for _, entry in cells]
    doubles = sorted({n for n in names if names.count(n) > 1})
    if doubles:
        raise ValueError(f"{path}: cell names used twice: {doubles}")
    return cells


def nm(value, what, name):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ValueError(f"{name}: {what} = {value!r} is not a number of um")
    whole = round(value * 1000)
    if abs(value * 1000 - whole) > 1e-6:
        raise ValueError(f"{name}: {what} = {value!r} um is not a whole number of nm")
    return int(whole)


def count(value, what, name, least=1):
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise ValueError(f"{name}: {what} = {value!r}, a whole number from {least} is needed")
    return value


# CELL BUILDERS
def build(backend, kind, params):
    builders = {"row": build_row, "ring": build_ring, "mirror": build_mirror,
                "array": build_array, "diffpair": build_diffpair, "resistor": build_resistor,
                "capacitor": build_capacitor}
    name = params.get("name", "?")
    try:
        return builders[kind](backend, params)
    except ValueError as error:
        text = str(error)
        raise ValueError(text if text.startswith(f"{name}: ") else f"{name}: {text}") from None


def build_row(backend, p):
    name = p["name"]
    units = count(p["units"], "units", name)
    dummies = count(p["dummies"], "dummies", name)
    rows, _ = patterns.parse("A" * units, {"A": units}, dummies)
    nets = {"A": {"d": "D", "g": "G", "s": "S"}}
    return row(backend, name, p["device"], nm(p["w"], "w", name), nm(p["l"], "l", name),
               count(p["fingers"], "fingers", name), rows[0], nets, "B", ["D", "G", "S", "B"])


def build_mirror(backend, p):
    name = p["name"]
    ratio = p["ratio"]
    if (not isinstance(ratio, list) or len(ratio) != 2
            or not all(isinstance(v, int) and not isinstance(v, bool) and v > 0 for v in ratio)):
        raise ValueError(f"{name}: ratio = {ratio!r}, give two unit counts such as [1, 4]")
    return mirror(backend, name, p["device"], nm(p["w"], "w", name), nm(p["l"], "l", name),
                  count(p["fingers"], "fingers", name), ratio, p["pattern"],
                  count(p["dummies"], "dummies", name))


def build_array(backend, p):
    """Devices A, B, ... with drains DA, DB, ... on a common source S; gates G (common) or GA, GB, ...

    nets gives a device its own drain, gate or source net (a series stack shares the upper
    device's source and the lower one's drain), and bulk names the net of the ring, the tap rows,
    the end dummies' gates and the break dummies' pads: B, its own port, unless given (bulk = "S"
    puts it on the common source). The bulk may be a source net or a net of its own, never a gate
    or a drain, which would turn the dummies on.
    """
    name = p["name"]
    units = p["units"]
    if (not isinstance(units, dict) or not units
            or not all(isinstance(k, str) and len(k) == 1 and k.isupper() and k != patterns.DUMMY
                       for k in units)):
        raise ValueError(f"{name}: units = {units!r}, give one or more devices as capital letters "
                         "other than D with their unit counts, such as {A = 2, B = 2}")
    units = {k: count(v, f"units of {k}", name) for k, v in units.items()}
    if p["gates"] not in ("common", "separate"):
        raise ValueError(f"{name}: gates = {p['gates']!r}, use common or separate")
    if p["gates"] == "separate" and len(units) > 2 and p["pattern"] == "common_centroid":
        raise ValueError(f"{name}: {len(units)} devices with separate gates; a row holds at most "
                         "two gate nets, which common_centroid does not arrange, so write the "
                         "pattern (such as DCCD/DABD/DBAD/DCCD)")
    fingers = count(p["fingers"], "fingers", name)
    rows = patterns.expand(name, units, p["pattern"], count(p["dummies"], "dummies", name))
    letters = sorted(units)
    gate = {k: "G" if p["gates"] == "common" else f"G{k}" for k in letters}
    nets = {k: {"d": f"D{k}", "g": gate[k], "s": "S"} for k in letters}
    given = p.get("nets", {})
    if not isinstance(given, dict) or set(given) - set(letters):
        raise ValueError(f"{name}: nets = {given!r}, give a table for each device that takes its own "
                         f"nets, among {', '.join(letters)}, such as {{A = {{s = \"NB1\"}}}}")
    for letter, table in given.items():
        if not isinstance(table, dict) or not table or set(table) - {"d", "g", "s"}:
            raise ValueError(f"{name}: nets of {letter} = {table!r}, give one or more of d, g and s")
        for key, net in table.items():
            _net_name(net, f"net {key} of {letter}", name)
        nets[letter].update(table)
    bulk = _net_name(p.get("bulk", "B"), "bulk", name)
    for letter in letters:
        if nets[letter]["d"] == nets[letter]["s"]:
            raise ValueError(f"{name}: device {letter} has its drain and its source on {nets[letter]['d']}")
        for key in "dg":
            if nets[letter][key] == bulk:
                raise ValueError(f"{name}: bulk {bulk} is the {'drain' if key == 'd' else 'gate'} of {letter}; "
                                 "the bulk takes the end dummies' gates, so it must be a source net or a "
                                 "net of its own")
    _check_stacks(nets, name)
    ports = list(dict.fromkeys([nets[k][key] for key in "dgs" for k in letters] + [bulk]))
    sources = {nets[k]["s"] for k in letters}
    return array(backend, name, p["device"], nm(p["w"], "w", name), nm(p["l"], "l", name),
                 fingers, rows, nets, bulk, ports, source_to_bulk=bulk if bulk in sources else None)


def _net_name(net, what, name):
    if not isinstance(net, str) or not net.isidentifier() or not net.isascii():
        raise ValueError(f"{name}: {what} = {net!r} is not a net name (letters, digits and _)")
    return net


def _check_stacks(nets, name):
    """A net that is one device's source and another's drain is the middle of a series stack,
    and joins exactly those two and no other device's terminal. It is never the bulk, which is
    no drain."""
    for net in sorted({n["s"] for n in nets.values()} & {n["d"] for n in nets.values()}):
        on = [f"{key} of {letter}" for letter, found in sorted(nets.items()) for key in "dgs"
              if found[key] == net]
        if len(on) > 2:
            raise ValueError(f"{name}: net {net} is the middle of a series stack (a source and a drain) "
                             f"and joins {', '.join(on)}; a stack's middle net joins the upper "
                             "device's source and the lower device's drain and nothing else")


def build_diffpair(backend, p):
    name = p["name"]
    return diffpair(backend, name, p["device"], nm(p["w"], "w", name), nm(p["l"], "l", name),
                    count(p["fingers"], "fingers", name), count(p["pair"], "pair", name),
                    count(p["tail"], "tail", name), p["pattern"], count(p["dummies"], "dummies", name))


def build_ring(backend, p):
    name = p["name"]
    hole = p["hole"]
    if not isinstance(hole, list) or len(hole) != 2:
        raise ValueError(f"{name}: hole = {hole!r}, give [width, height] in um")
    polarity = p["polarity"]
    if polarity not in ("n", "p"):
        raise ValueError(f"{name}: ring polarity {polarity!r}, use n (guards NMOS) or p")
    net = "VSS" if polarity == "n" else "VDD"
    return ring(backend, name, nm(hole[0], "hole", name), nm(hole[1], "hole", name), polarity, net)


def build_resistor(backend, p):
    """A xhigh_po resistor of squares of its 0.35 um width, in segments joined in met2, between P
    and N, in a p+ tap ring on B."""
    name = p["name"]
    squares = count(p["squares"], "squares", name)
    segments = count(p["segments"], "segments", name)
    if squares < segments:
        raise ValueError(f"{name}: {squares} squares in {segments} segments; each segment needs at "
                         "least one square")
    return resistor(backend, name, squares, segments)


def build_capacitor(backend, p):
    """A MOS capacitor of one-finger units in equal rows: gate G, drain, source and bulk on the rail
    (VSS for NMOS, VDD for PMOS in its n-well)."""
    name = p["name"]
    return mos_capacitor(backend, name, p["device"], nm(p["w"], "w", name), nm(p["l"], "l", name),
                         count(p["fingers"], "fingers", name), count(p["rows"], "rows", name))
