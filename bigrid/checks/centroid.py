"""centroid: each device's gate centroid within one finger pitch of its array's centre, the devices
found by tracing each unit's nets in the GDS."""

from collections import Counter
from fractions import Fraction

import klayout.db as kdb

from bigrid.checks.layout import CheckError, Failures, um
from bigrid.tech import sky130 as tech

NAME = "centroid"


def check(cell):
    failures = Failures(cell.name, NAME)
    for part in cell.parts:
        units = part.units("units")
        if units:
            _part(cell, part, units, part.units("dummies"), failures)
    return failures


def pitch_of(part):
    device, length = part.need("device"), part.need("l_nm")
    try:
        return tech.finger_pitch(tech.device(str(device)), int(length))
    except (ValueError, TypeError) as error:
        raise CheckError(f"sidecar {part.source}: no finger pitch for {device} at L = {length} ({error})") from None


def fingers_of(part, entry, trace):
    """The sidecar entry's gate boxes in the cell's coordinates, each with the transistor drawn there."""
    for key in ("letter", "g", "s", "d", "gates"):
        if key not in entry:
            raise CheckError(f"sidecar {part.source}: unit {entry.get('instance')} has no key {key!r}")
    if not isinstance(entry["gates"], list) or not entry["gates"]:
        raise CheckError(f"sidecar {part.source}: unit {entry.get('instance')} lists no gates")
    found = []
    for k, values in enumerate(entry["gates"]):
        gate = part.shift(values, f"sidecar {part.source}: gate {k} of unit {entry.get('instance')}")
        found.append((gate, trace.gate_at(gate)))
    return found


# NET MAPPING
class Mapping:
    """Sidecar net names to traced nets.

    A name that labels a net in the GDS matches exactly the nets of that label. The other names
    (internal nets) are matched one to one, by the votes of the fingers that carry them. In the
    cell itself an internal name may take only an unlabelled net; in a child cell, whose port
    names the parent may have renamed, any net that no label of the child's own names holds.
    """

    def __init__(self, part, trace, entries):
        self.trace = trace
        names = {str(entry[key]) for entry, _ in entries for key in ("g", "s", "d")}
        self.labelled = {name: trace.named(name) for name in names if trace.named(name)}
        claimed = set().union(*self.labelled.values()) if self.labelled else set()
        free = sorted(names - set(self.labelled))
        self.assigned = {}

        def allowed(net):
            if net is None or net in self.assigned.values():
                return False
            return net not in trace.labels if not part.scope else net not in claimed

        for _ in range(len(free)):
            votes = self._votes(entries, free, weak=False) or self._votes(entries, free, weak=True)
            votes = {key: count for key, count in votes.items() if allowed(key[1])}
            if not votes:
                break
            name, net = min(votes, key=lambda key: (-votes[key], key[0], key[1]))
            self.assigned[name] = net

    def nets(self, name):
        name = str(name)
        if name in self.labelled:
            return self.labelled[name]
        return {self.assigned[name]} if name in self.assigned else set()

    def _votes(self, entries, free, weak):
        votes = Counter()
        open_names = [name for name in free if name not in self.assigned]
        for entry, fingers in entries:
            g, s, d = (str(entry[key]) for key in ("g", "s", "d"))
            for _, t in fingers:
                if t is None:
                    continue
                if not weak and g in open_names:
                    votes[(g, t.g)] += 1
                for one, other in ((s, d), (d, s)):
                    if other not in open_names:
                        continue
                    known = self.nets(one)
                    if not weak and known:
                        if t.s in known:
                            votes[(other, t.d)] += 1
                        elif t.d in known:
                            votes[(other, t.s)] += 1
                    elif weak and one in open_names:
                        votes[(other, t.s)] += 1
                        votes[(other, t.d)] += 1
        return votes

    def matches(self, entry, t):
        if t is None:
            return False
        g, s, d = (self.nets(entry[key]) for key in ("g", "s", "d"))
        return t.g in g and ((t.s in s and t.d in d) or (t.s in d and t.d in s))

    def show(self, net):
        if net in self.trace.labels:
            return self.trace.describe(net)
        named = [name for name, made in self.assigned.items() if made == net]
        return f"{named[0]} (unlabelled)" if named else self.trace.describe(net)


# CHECK OF ONE SIDECAR PART
def _part(cell, part, units, dummies, failures):
    trace = cell.devices
    pitch = pitch_of(part)
    if part.record.get("pitch_nm") != pitch:
        failures.add(f"{part.label('array')} is recorded with finger pitch {part.record.get('pitch_nm')} nm, "
                     f"the technology gives {pitch} nm", part.dx, part.dy)

    entries = [(entry, fingers_of(part, entry, trace)) for entry in units]
    voters = entries + [(entry, fingers_of(part, entry, trace)) for entry in dummies]
    mapping = Mapping(part, trace, voters)

    # EACH UNIT'S TRACED NETS AGAINST THE SIDECAR
    letters = {}
    for entry, fingers in entries:
        name = part.label(entry.get("instance", entry["letter"]))
        nets = tuple(str(entry[key]) for key in ("g", "s", "d"))
        first = letters.setdefault(entry["letter"], nets)
        if first != nets:
            raise CheckError(f"sidecar {part.source}: units of {entry['letter']} are given nets {first} "
                             f"and {nets}")
        for gate, t in fingers:
            if t is None:
                failures.add(f"unit {name} ({entry['letter']}) has no transistor drawn at its sidecar gate "
                             f"{gate.left}, {gate.bottom}, {gate.right}, {gate.top}",
                             gate.center().x, gate.center().y)
        wrong = [t for _, t in fingers if t is not None and not mapping.matches(entry, t)]
        if wrong:
            t = wrong[0]
            failures.add(f"unit {name} ({entry['letter']}) is wired as gate {mapping.show(t.g)}, source and "
                         f"drain {mapping.show(t.s)} and {mapping.show(t.d)}, but the sidecar gives gate "
                         f"{nets[0]}, source {nets[1]}, drain {nets[2]} ({len(wrong)} of {len(fingers)} "
                         f"fingers)", t.x, t.y)

    # ARRAYS: THE UNITS INSIDE EACH RING
    holes = [part.shift(ring.get("interior"), f"sidecar {part.source}: ring interior") for ring in part.rings()]
    arrays = {}
    for entry, fingers in entries:
        inside = [k for k, hole in enumerate(holes) if all(hole.contains(g.p1) and hole.contains(g.p2)
                                                         for g, _ in fingers)]
        arrays.setdefault(inside[0] if inside else None, []).append((entry, fingers))

    for members in arrays.values():
        drawn = [t for _, fingers in members for _, t in fingers if t is not None]
        if not drawn:
            continue
        left = min(t.box.left for t in drawn)
        right = max(t.box.right for t in drawn)
        bottom = min(t.box.bottom for t in drawn)
        top = max(t.box.top for t in drawn)
        centre = (Fraction(left + right, 2), Fraction(bottom + top, 2))

        # each unit counts for the device whose nets its fingers trace to
        traced = {}
        drawn = []
        for entry, fingers in members:
            if any(t is None for _, t in fingers):
                continue
            owners = [letter for letter, nets in letters.items()
                      if all(mapping.matches(dict(zip(("g", "s", "d"), nets)), t) for _, t in fingers)]
            if owners:
                owner = entry["letter"] if entry["letter"] in owners else owners[0]
                traced.setdefault(owner, []).extend(t for _, t in fingers)
                drawn.append((owner, [t for _, t in fingers], mapping.nets(entry["d"]) - mapping.nets(entry["s"])))
        _against_pattern(cell, part, drawn, pitch, failures)

        for letter in sorted({entry["letter"] for entry, _ in members}):
            found = traced.get(letter)
            if not found:
                failures.add(f"device {part.label(letter)}: no unit of the array traces to its nets "
                             f"{', '.join(letters[letter])}", int(centre[0]), int(centre[1]))
                continue
            area = sum(t.area for t in found)
            cx = sum(t.area * t.centroid[0] for t in found) / area
            cy = sum(t.area * t.centroid[1] for t in found) / area
            for axis, value, middle in (("x", cx, centre[0]), ("y", cy, centre[1])):
                offset = value - middle
                if abs(offset) > pitch:
                    side = ("right of" if offset > 0 else "left of") if axis == "x" else \
                        ("above" if offset > 0 else "below")
                    failures.add(f"device {part.label(letter)}: gate centroid {um(float(abs(offset)))} {side} "
                                 f"the array centre in {axis}, more than one finger pitch ({um(pitch)})",
                                 round(cx), round(cy))


# THE DRAWING AGAINST THE RECORDED PATTERN
def _against_pattern(cell, part, drawn, pitch, failures):
    """The traced units, in rows from the top and left to right, must spell the sidecar's pattern
    without its dummies, and every row must face its drains the way its place in the pattern
    gives: up in the lower half of the rows, down in the upper half (flipped, so that the outer
    rows' sources face the ring)."""
    if not drawn:
        return
    text = part.need("pattern")
    if not isinstance(text, str) or not text:
        raise CheckError(f"sidecar {part.source}: pattern {text!r} is not a string of unit letters")
    expected = [row.strip("D") for row in text.split("/")]
    heights = sorted({sum(t.y for t in fingers) / len(fingers) for _, fingers, _ in drawn}, reverse=True)
    rows = [[] for _ in heights]
    for owner, fingers, drains in drawn:
        y = sum(t.y for t in fingers) / len(fingers)
        rows[heights.index(y)].append((sum(t.x for t in fingers) / len(fingers), owner, fingers, drains))
    found = ["".join(unit[1] for unit in sorted(row, key=lambda unit: unit[0])) for row in rows]
    if found != expected:
        first = min(rows[0], key=lambda unit: unit[0])[2][0]
        failures.add(f"{part.label('array')}: the traced units read {'/'.join(found)} from the top row "
                     f"down, left to right, but the sidecar records the pattern {text} "
                     f"({'/'.join(expected)} without its dummies)", first.x, first.y)
        return

    metal = cell.merged("met1")
    for index, row in enumerate(rows):
        level = len(rows) - 1 - index
        wanted = "up" if level < len(rows) / 2 else "down"
        against = [t for _, _, fingers, drains in row for t in fingers
                   if _drain_faces(cell, metal, t, drains, pitch) not in (wanted, None)]
        if against:
            half = "lower" if wanted == "up" else "upper"
            failures.add(f"{part.label('array')}: row {index} of the pattern (from the top) faces the drains "
                         f"of {len(against)} of its fingers {'down' if wanted == 'up' else 'up'}, but a row in "
                         f"the {half} half of the rows faces them {wanted}", against[0].x, against[0].y)


def _drain_faces(cell, metal, t, drains, pitch):
    """up or down: the side of the diffusion to which the met1 on the finger's drain strip runs
    (drains: the traced nets of the unit's drain and not its source); None when there are none."""
    if not drains:
        return None
    middle = (t.box.bottom + t.box.top) // 2
    centre = (t.box.left + t.box.right) // 2
    for x in (centre - pitch // 2, centre + pitch // 2):
        point = kdb.Point(x, middle)
        if cell.devices.net_at("met1", point) not in drains:
            continue
        probe = kdb.Region(kdb.Box(x - 1, middle - 1, x + 1, middle + 1))
        shapes = list(metal.interacting(probe).each())
        if len(shapes) != 1:
            raise CheckError(f"the drain strip of the finger at {um(t.x)}, {um(t.y)} lies on "
                             f"{len(shapes)} met1 shapes")
        reach = shapes[0].bbox()
        return "up" if reach.top - t.box.top > t.box.bottom - reach.bottom else "down"
    raise CheckError(f"no met1 of the unit's drain net on either strip of the finger at "
                     f"{um(t.x)}, {um(t.y)}")
