"""dummies: every row of transistors starts and ends with an off, shorted dummy on the ring's net, and every
dummy of the sidecar is off and shorted, judged from the traced GDS."""

import klayout.db as kdb

from bigrid.checks.layout import CheckError, Failures, um

NAME = "dummies"


def rings_of(cell, trace):
    """Each guard ring of the sidecar parts: its interior (inside its sides, tap rows included)
    and the traced nets of the contacts on its sides."""
    taps = cell.merged("tap")
    licons = cell.region("licon")
    found = []
    for part in cell.parts:
        for k, ring in enumerate(part.rings()):
            if not isinstance(ring, dict):
                raise CheckError(f"sidecar {part.source}: ring entry {ring!r} is not an object")
            outer = part.shift(ring.get("outer"), f"sidecar {part.source}: ring {k} outer")
            hole = part.shift(ring.get("interior"), f"sidecar {part.source}: ring {k} interior")
            frame = kdb.Region(outer) - kdb.Region(hole)
            contacts = licons.dup().interacting(taps & frame)
            nets = {trace.net_at("licon", c.bbox().center()) for c in contacts.each()} - {None}
            found.append((part.label(f"ring {k}"), hole, nets))
    return found


def rows_of(transistors, rings):
    """Transistors grouped by ring, then into rows, each sorted by x.

    A row is a diffusion, joined with any other diffusion in the same ring whose height overlaps
    it, so that a dummy drawn on its own diffusion still ends the row it stands in.
    """
    groups = {}
    for t in transistors:
        inside = [k for k, (_, hole, _) in enumerate(rings) if hole.contains(t.box.p1) and hole.contains(t.box.p2)]
        groups.setdefault(inside[0] if inside else None, []).append(t)
    rows = []
    for ring, members in groups.items():
        spans = {}
        for t in members:
            spans.setdefault(t.diffusion, []).append(t)
        keys = sorted(spans, key=lambda k: (k is None, k))
        parent = {k: k for k in keys}

        def root(k):
            while parent[k] != k:
                k = parent[k]
            return k

        extent = {k: (min(t.box.bottom for t in spans[k]), max(t.box.top for t in spans[k])) for k in keys}
        for i, a in enumerate(keys):
            for b in keys[i + 1:]:
                if extent[a][0] < extent[b][1] and extent[b][0] < extent[a][1]:
                    parent[root(b)] = root(a)
        joined = {}
        for k in keys:
            joined.setdefault(root(k), []).extend(spans[k])
        for row in joined.values():
            rows.append((ring, sorted(row, key=lambda t: (t.x, t.y))))
    return rows


def check(cell):
    failures = Failures(cell.name, NAME)
    trace = cell.devices
    rings = rings_of(cell, trace)

    def judge(t, ring, tied=False):
        """Why a finger is not an off, shorted dummy, or None. With tied, a gate on the finger's
        own shorted diffusion also holds it off (V_GS = 0), as a dummy beside a break may have."""
        reasons = []
        nets = rings[ring][2] if ring is not None else set()
        on_itself = tied and t.g is not None and t.g == t.s == t.d
        if ring is not None and t.g not in nets and not on_itself:
            rail = " or ".join(trace.describe(n) for n in sorted(nets)) or "no traced net"
            reasons.append(f"its gate is on {trace.describe(t.g)}, not the ring's {rail}")
        if t.s is None or t.s != t.d:
            reasons.append(f"its source and drain are {trace.describe(t.s)} and {trace.describe(t.d)}")
        return "; ".join(reasons) or None

    # ROW ENDS
    for ring, row in rows_of(trace.transistors, rings):
        height = um(row[0].y)
        if ring is None:
            failures.add(f"the row at y {height} lies in no guard ring's hole, so its off rail is unknown",
                         row[0].x, row[0].y)
            continue
        for end, t in (("begins", row[0]), ("ends", row[-1])):
            reason = judge(t, ring)
            if reason:
                failures.add(f"the row at y {height} in {rings[ring][0]} {end} with a finger that is not "
                             f"an off, shorted dummy ({reason})", t.x, t.y)

    # THE SIDECAR'S DUMMIES
    for part in cell.parts:
        for entry in part.units("dummies"):
            name = part.label(entry.get("instance", "dummy"))
            gates = entry.get("gates")
            if not isinstance(gates, list) or not gates:
                raise CheckError(f"sidecar {part.source}: dummy {name} lists no gates")
            for k, values in enumerate(gates):
                gate = part.shift(values, f"sidecar {part.source}: gate {k} of dummy {name}")
                t = trace.gate_at(gate)
                if t is None:
                    failures.add(f"dummy {name} has no transistor drawn at its sidecar gate", gate.center().x,
                                 gate.center().y)
                    break
                ring = next((index for index, (_, hole, _) in enumerate(rings)
                             if hole.contains(t.box.p1) and hole.contains(t.box.p2)), None)
                reason = judge(t, ring, entry.get("end") == "break") if ring is not None else \
                    "it lies in no guard ring's hole"
                if reason:
                    failures.add(f"dummy {name} is not off and shorted ({reason})", t.x, t.y)
                    break
    return failures
