"""Unit patterns: one letter a unit, D a dummy, '/' between rows."""

import itertools
import math
import re
from fractions import Fraction

DUMMY = "D"


def parse(pattern, units=None, dummies=None):
    """Rows of unit letters, checked against the unit counts and the dummies per end."""
    if not isinstance(pattern, str):
        raise ValueError(f"pattern {pattern!r} is not a string of unit letters")
    if not pattern.strip():
        raise ValueError("empty pattern")
    rows = pattern.strip().split("/")
    for index, row in enumerate(rows):
        if not row:
            raise ValueError(f"pattern {pattern!r}: row {index} is empty")
        bad = sorted(set(re.sub(r"[A-Z]", "", row)))
        if bad:
            raise ValueError(f"pattern {pattern!r}: unknown letter {''.join(bad)!r} "
                             "(units are capital letters, D a dummy)")
    if len({len(row) for row in rows}) != 1:
        raise ValueError(f"pattern {pattern!r}: rows of unequal length "
                         + ", ".join(str(len(row)) for row in rows))

    if dummies is not None:
        written = any(DUMMY in row for row in rows)
        for row in rows:
            left = len(row) - len(row.lstrip(DUMMY))
            right = len(row) - len(row.rstrip(DUMMY))
            if written and (left != dummies or right != dummies):
                raise ValueError(f"pattern {pattern!r}: {left} dummies on the left and "
                                 f"{right} on the right, {dummies} asked for at each end")
        if not written and dummies:
            rows = [DUMMY * dummies + row + DUMMY * dummies for row in rows]

    for row in rows:
        inner = row.strip(DUMMY)
        if DUMMY in inner:
            raise ValueError(f"pattern {pattern!r}: a dummy inside the row; dummies sit at the ends")
        if not inner:
            raise ValueError(f"pattern {pattern!r}: a row of dummies only")

    counts = {}
    for row in rows:
        for letter in row:
            if letter != DUMMY:
                counts[letter] = counts.get(letter, 0) + 1
    if units is not None:
        strange = sorted(set(counts) - set(units))
        if strange:
            raise ValueError(f"pattern {pattern!r}: unknown letter {''.join(strange)!r} (the devices "
                             f"are {', '.join(sorted(units))}, D a dummy)")
        if set(units) != set(counts) or any(units[k] != counts[k] for k in counts):
            raise ValueError(f"pattern {pattern!r} holds units {counts}, asked for {dict(units)}")
    return rows, counts


def interdigitated(units):
    """One row. Two devices are spread mirror-symmetrically about the centre (ABBA, ABBAABBA,
    BBABB, BBABBABB). Equal odd counts have no mirrored order and take neighbour pairs (ABBAAB),
    which share every strip at odd finger counts where the two devices share a source; other odd
    counts put A and B in the two middle places and mirror the rest. Three or more devices with
    at most one odd count take a mirrored order (ABCCBA and its repeats for equal counts), and
    with more odd counts a searched centred one."""
    letters = sorted(units, key=lambda k: (units[k], k))
    if len(letters) == 1:
        return letters[0] * units[letters[0]]
    if len(letters) == 2:
        few, many = letters
        if units[few] % 2 and units[few] == units[many]:
            first, second = sorted(letters)
            pairs = [first + second, second + first]
            return "".join(pairs[k % 2] for k in range(units[first]))
        if units[few] % 2 and units[many] % 2:
            outer = _mirrored(few, many, units[few] - 1, units[many] - 1)
            middle = len(outer) // 2
            return outer[:middle] + "".join(sorted((few, many))) + outer[middle:]
        return _mirrored(few, many, units[few], units[many])
    if all(units[k] == 1 for k in letters):
        raise ValueError(f"counts {dict(sorted(units.items()))}: {len(letters)} devices of one unit "
                         "each have no centred order, the outer two sit a unit off the centre; "
                         "give each two units or more")
    odd = sorted(k for k in letters if units[k] % 2)
    if len(odd) > 1:
        return _centred_order(units)
    counts = set(units.values())
    if not odd and len(counts) == 1:
        base = "".join(sorted(units))
        return (base + base[::-1]) * (counts.pop() // 2)
    half = _spread({k: units[k] // 2 for k in letters if units[k] // 2})
    return half + "".join(odd) + half[::-1]


def _spread(units):
    """Each device in turn, fewest first, spread evenly over the places still free."""
    letters = sorted(units, key=lambda k: (units[k], k))
    slots = [None] * sum(units.values())
    for letter in letters[:-1]:
        count = units[letter]
        free = [i for i, s in enumerate(slots) if s is None]
        step = len(free) / count
        for j in range(count):
            slots[free[int((j + 0.5) * step)]] = letter
    return "".join(s if s is not None else letters[-1] for s in slots)


ORDERS_SEARCHED = 200000    # orders a centred search reads at most


def _centred_order(units):
    """The order with the least largest centroid offset, then the least sum of squared offsets,
    then the most neighbours of one device (where units of odd finger counts can share a drain),
    then the first in letter order. A mirrored order does not exist: of the places of one row
    only the middle maps onto itself, and two or more counts are odd."""
    letters = sorted(units)
    total = sum(units.values())
    orders = math.factorial(total)
    for letter in letters:
        orders //= math.factorial(units[letter])
    if orders > ORDERS_SEARCHED:
        raise ValueError(f"counts {dict(sorted(units.items()))}: {orders} orders to search for a "
                         f"centred one, more than {ORDERS_SEARCHED}; write the pattern")
    centre = Fraction(total - 1, 2)
    best, best_key = None, None
    left = dict(units)
    moments = {letter: Fraction(0) for letter in letters}
    order = []

    def walk(place):
        nonlocal best, best_key
        if place == total:
            offsets = [moments[k] / units[k] - centre for k in letters]
            pairs = sum(a == b for a, b in zip(order, order[1:]))
            key = (max(abs(v) for v in offsets), sum(v * v for v in offsets), -pairs)
            if best_key is None or key < best_key:
                best, best_key = "".join(order), key
            return
        for letter in letters:
            if left[letter]:
                left[letter] -= 1
                moments[letter] += place
                order.append(letter)
                walk(place + 1)
                order.pop()
                moments[letter] -= place
                left[letter] += 1

    walk(0)
    return best


def common_centroid(units):
    """Each device's centroid on the array centre. With every count even, two rows, the second
    the first reversed (ABBA/BAAB); with one odd count, one row mirrored about that device's
    middle unit. Two odd counts have no such pattern: in a full rectangle of units only one
    place is its own mirror image."""
    odd = sorted(letter for letter, count in units.items() if count % 2)
    if len(odd) > 1:
        raise ValueError(f"counts {dict(sorted(units.items()))}: {', '.join(odd)} have odd unit "
                         "counts, and no common-centroid pattern holds more than one odd count "
                         "(only the centre place maps onto itself); give even counts or a pattern")
    half = {letter: count // 2 for letter, count in units.items() if count // 2}
    # the reversed second row (or the mirrored side) centres any order of the half, so three or
    # more devices take theirs in turn, which keeps the two rows apart
    order = interdigitated if len(half) <= 2 else _in_turn
    if not odd:
        first = order(half)
        second = first[::-1]
        if second == first and len(half) == 2 and len(set(half.values())) == 1:
            a, b = sorted(half)
            second = first.translate(str.maketrans(a + b, b + a))
        return first + "/" + second
    side = order(half) if half else ""
    return side + odd[0] + side[::-1]


def _in_turn(units):
    """One unit of each device in letter order, while any is left (ABCABC, ABCBCC)."""
    left = dict(units)
    text = ""
    while any(left.values()):
        for letter in sorted(left):
            if left[letter]:
                text += letter
                left[letter] -= 1
    return text


def _mirrored(few, many, count_few, count_many):
    """A row symmetric about its centre; an odd count of one device puts one unit in the middle."""
    if count_few == count_many:
        first, second = sorted((few, many))
        return (first + second + second + first) * (count_few // 2)
    middle = ""
    if count_few % 2:
        middle, count_few = few, count_few - 1
    elif count_many % 2:
        middle, count_many = many, count_many - 1
    half = (count_few + count_many) // 2
    slots = [many] * half
    share = count_few // 2
    for j in range(share):
        slots[int((j + 0.5) * half / share)] = few
    left = "".join(slots)
    return left + middle + left[::-1]


# UNIT ORIENTATION AND DIFFUSION BREAKS
EXTRA_BREAKS = 4            # breaks beyond the fewest that a row is searched with, at most
SOLUTIONS_KEPT = 64         # sets of break places of one row kept for each number of breaks, at most
ORIENTATIONS_READ = 4096    # orientations of one row read for each number of breaks, at most
COMBINATIONS_READ = 4096    # choices over the rows of an array read at most, else row by row
ROUNDS = 3                  # rounds of the row-by-row choice


class Piece:
    """A unit, a dummy or a diffusion gap in a row; column is its first strip's (gap: its left
    strip's), counted from the row's first strip."""

    def __init__(self, kind, letter, column, fingers, strips=(), position=None, end=None, beside=None):
        self.kind, self.letter, self.column, self.fingers = kind, letter, column, fingers
        self.strips = list(strips)        # (net, role) of each strip, fingers + 1 of them
        self.position, self.end, self.beside = position, end, beside

    @property
    def roles(self):
        return "".join(role for _, role in self.strips)


class Layout:
    """One row drawn: its pieces left to right, its strip columns and where it breaks."""

    def __init__(self, text, pieces):
        self.text = text
        self.pieces = pieces
        last = max(p.column + p.fingers for p in pieces)
        self.terminals = [None] * (last + 1)      # (net, role) of the strip on each column, or None
        for piece in pieces:
            for k, (net, role) in enumerate(piece.strips):
                held = self.terminals[piece.column + k]
                self.terminals[piece.column + k] = (net, "d" if held and held[1] != role else role)
        self.breaks = [p.beside for p in pieces if p.kind == "gap"]
        self.bare = []            # first places of the runs of units whose shared bar has no pad
        self.padded = True        # whether every unit's gate bar has a pad
        self.tied = set()         # indices of the dummies beside a break whose gate is tied to their strips

    def drawn_roles(self, piece):
        """The roles its strips are drawn with: a strip shared by one unit's source and the next
        unit's drain (the middle of a series stack) is drawn as a drain by both."""
        return "".join(self.terminals[piece.column + k][1] for k in range(len(piece.strips)))

    @property
    def width(self):
        return len(self.terminals)

    def places(self, shift=0):
        """(letter, first column, fingers) of each unit, moved right by shift columns."""
        return [(p.letter, p.column + shift, p.fingers) for p in self.pieces if p.kind == "unit"]


def _other(role):
    return "d" if role == "s" else "s"


def _candidates(letters, nets, fingers):
    """Orientations (the first strip's role of each unit), one for each set of junctions that
    they break with the roles of the strips either side: the fewest breaks first, then up to
    EXTRA_BREAKS more, source first before drain first at each unit."""
    count = len(letters)

    def last(o):
        return o if fingers % 2 == 0 else _other(o)

    def breaks(i, o, p):
        return int(nets[letters[i]][last(o)] != nets[letters[i + 1]][p])

    rest = [{} for _ in range(count)]
    rest[-1] = {"s": 0, "d": 0}
    for i in range(count - 2, -1, -1):
        rest[i] = {o: min(breaks(i, o, p) + rest[i + 1][p] for p in "sd") for o in "sd"}
    least = min(rest[0].values())
    found = {}
    for total in range(least, least + EXTRA_BREAKS + 1):
        read, kept = [0], [0]

        def walk(i, chosen, spent, broken):
            if kept[0] == SOLUTIONS_KEPT or read[0] == ORIENTATIONS_READ:
                return
            if i == count:
                read[0] += 1
                if spent == total and tuple(broken) not in found:
                    found[tuple(broken)] = tuple(chosen)
                    kept[0] += 1
                return
            for o in "sd":
                step = breaks(i - 1, chosen[-1], o) if i else 0
                if spent + step + rest[i][o] <= total:
                    walk(i + 1, chosen + [o], spent + step,
                         broken + ([(i - 1, last(chosen[-1]), o)] if step else []))

        walk(0, [], 0, [])
    return list(found.values())


def _orientations(main, nets, fingers):
    """Candidate orientations of a row's units. A row that reads the same both ways with an even
    count is built from its left half and mirrored, so its breaks stay symmetric."""
    if len(main) % 2 == 0 and main == main[::-1] and len(main) > 1:
        ends = (lambda o: o) if fingers % 2 == 0 else _other
        return [left + tuple(ends(o) for o in reversed(left))
                for left in _candidates(main[:len(main) // 2], nets, fingers)]
    return _candidates(main, nets, fingers)


def _layout(text, nets, fingers, gap, orientation):
    """The pieces of one row: end dummies, units and, where two neighbours share no strip, a
    dummy finger on each side of a gap of gap columns."""
    main = text.strip(DUMMY)
    left = len(text) - len(text.lstrip(DUMMY))
    right = len(text) - len(text.rstrip(DUMMY))
    chains = []
    for letter, first in zip(main, orientation):
        roles = [first if k % 2 == 0 else _other(first) for k in range(fingers + 1)]
        chains.append([(nets[letter][role], role) for role in roles])
    pieces, column = [], 0
    for k in range(left):
        pieces.append(Piece("dummy", DUMMY, column, fingers, [chains[0][0]] * (fingers + 1), k, "left"))
        column += fingers
    for index, (letter, chain) in enumerate(zip(main, chains)):
        if index and chains[index - 1][-1][0] != chain[0][0]:
            pieces.append(Piece("dummy", DUMMY, column, 1, [chains[index - 1][-1]] * 2, end="break",
                                beside=left + index - 1))
            column += 1
            pieces.append(Piece("gap", None, column, gap, beside=left + index - 1))
            column += gap
            pieces.append(Piece("dummy", DUMMY, column, 1, [chain[0]] * 2, end="break", beside=left + index))
            column += 1
        pieces.append(Piece("unit", letter, column, fingers, chain, left + index))
        column += fingers
    for k in range(right):
        pieces.append(Piece("dummy", DUMMY, column, fingers, [chains[-1][-1]] * (fingers + 1),
                            left + len(main) + k, "right"))
        column += fingers
    layout = Layout(text, pieces)
    first_gate = nets[min(main)]["g"]

    # a dummy beside a break has its bar on the side away from its unit's, where its pads reach a
    # bulk track if its strips leave that side: the drain side for a row's first gate net, else
    # the source side. Strips that cross the bar tie the dummy's gate to their own net instead.
    for index, piece in enumerate(pieces):
        if piece.end == "break":
            unit = next(p for p in pieces if p.kind == "unit" and p.position == piece.beside)
            wanted = "d" if nets[unit.letter]["g"] == first_gate else "s"
            if piece.strips[0][1] != wanted:
                layout.tied.add(index)

    # neighbours of one gate net with no break between share one bar, whose pads sit on the
    # strips that leave its side: the sources for a row's first gate net, else the drains. A
    # stack's middle strip is drawn as a drain, so a run of one unit can be left with none.
    runs, previous = [], None
    for piece in pieces:
        if piece.kind == "unit":
            if previous is not None and previous.kind == "unit" and \
                    nets[previous.letter]["g"] == nets[piece.letter]["g"]:
                runs[-1].append(piece)
            else:
                runs.append([piece])
        previous = piece
    for run in runs:
        wanted = "s" if nets[run[0].letter]["g"] == first_gate else "d"
        if not any(wanted in layout.drawn_roles(piece) for piece in run):
            layout.bare.append(run[0].position)
    layout.padded = not layout.bare
    return layout


def arrange(rows, nets, fingers, gap):
    """Each row's layout (rows top to bottom) and its shift in columns.

    Every unit starts on its source or its drain so that it shares a strip with its neighbours
    wherever it can; a row breaks its diffusion only where no orientation shares. The choice
    over all rows takes the fewest breaks that keep every device's centroid within one finger
    pitch of the array centre, then the centroids nearest it, then the fewest dummies whose gate
    is tied to their own strips; where no choice keeps them within, the fewest breaks and the
    nearest centroids, for the prediction to refuse. A choice that leaves a unit's gate bar with
    no pad goes last. A row narrower than the widest is centred, shifted by whole columns.
    """
    choices = []
    for text in rows:
        main = text.strip(DUMMY)
        choices.append([_layout(text, nets, fingers, gap, o) for o in _orientations(main, nets, fingers)])

    def shifts(layouts):
        widest = max(layout.width for layout in layouts)
        return [(widest - layout.width) // 2 for layout in layouts]

    def key(layouts):
        offsets = placed_offsets([layout.places(shift) for layout, shift in zip(layouts, shifts(layouts))])
        worst = max(abs(dx) for dx, _ in offsets.values())
        return (not all(layout.padded for layout in layouts), worst > 1 + 1e-9,
                sum(len(layout.breaks) for layout in layouts), worst,
                sum(dx * dx for dx, _ in offsets.values()), sum(len(layout.tied) for layout in layouts))

    combinations = 1
    for found in choices:
        combinations *= len(found)
    if combinations <= COMBINATIONS_READ:
        best = min(itertools.product(*choices), key=key)
    else:
        # each row's own best to start, then each row again with the others held, a fixed count of rounds
        best = [min(found, key=lambda layout: key([layout])) for found in choices]
        for _ in range(ROUNDS):
            for k, found in enumerate(choices):
                best[k] = min(found, key=lambda layout: key(best[:k] + [layout] + best[k + 1:]))
    return list(best), shifts(best)


# CENTROIDS
def placed_offsets(rows):
    """Each device's centroid offset from the array centre: x in finger pitches, y in rows.

    rows lists, top to bottom, the (letter, first column, fingers) of each unit; the centre is
    that of the bounding box of the units' fingers, and the centroid the mean of the finger
    centres, as the units are equal.
    """
    fingers_at = {}
    for y, row in enumerate(rows):
        for letter, column, count in row:
            fingers_at.setdefault(letter, []).extend((column + k + 0.5, y) for k in range(count))
    every = [p for found in fingers_at.values() for p in found]
    centre_x = (min(x for x, _ in every) + max(x for x, _ in every)) / 2
    centre_y = (min(y for _, y in every) + max(y for _, y in every)) / 2
    return {letter: (sum(x for x, _ in found) / len(found) - centre_x,
                     sum(y for _, y in found) / len(found) - centre_y)
            for letter, found in sorted(fingers_at.items())}


def centroid_offsets(rows, fingers):
    """The offsets of a pattern's rows drawn with no break, each unit fingers wide."""
    return placed_offsets([[(letter, x * fingers, fingers) for x, letter in enumerate(row) if letter != DUMMY]
                           for row in rows])


def check_centroid(rows, fingers, name="pattern", placed=None, breaks=0):
    """Refuse a pattern whose clean centroid is more than one finger pitch off the array centre;
    placed gives the units' columns where the rows break their diffusion."""
    offsets = centroid_offsets(rows, fingers) if placed is None else placed_offsets(placed)
    for letter, (dx, dy) in offsets.items():
        if abs(dx) > 1 + 1e-9 or abs(dy) > 1e-9:
            where = f"{abs(dx):.3g} finger pitches in x" if abs(dx) > 1 + 1e-9 else f"{abs(dy):g} rows in y"
            drawn = f" drawn with {breaks} diffusion break{'' if breaks == 1 else 's'}" if breaks else ""
            hint = "; an even finger count needs no break, or write a pattern" if breaks else ""
            raise ValueError(f"{name}: device {letter} of {'/'.join(rows)} with {fingers} finger"
                             f"{'' if fingers == 1 else 's'} a unit{drawn} has its centroid {where} off "
                             f"the array centre; at most one finger pitch is allowed{hint}")


def expand(name, units, pattern, dummies):
    """Rows of a pattern given by name (interdigitated, common_centroid) or written out, checked
    for its counts and its dummies; the array checks its centroid once it knows the breaks."""
    try:
        if pattern == "interdigitated":
            text = interdigitated(units)
        elif pattern == "common_centroid":
            text = common_centroid(units)
        else:
            text = pattern
        rows, _ = parse(text, units, dummies)
    except ValueError as error:
        raise ValueError(f"{name}: {error}") from None
    return rows
