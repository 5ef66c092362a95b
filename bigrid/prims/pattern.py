"""Unit patterns: one letter a unit, D a dummy, '/' between rows."""

import re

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
    BBABB, BBABBABB); when both counts are odd, A and B take the two middle places and the
    rest is mirrored. More devices are spread in turn through the most numerous one."""
    letters = sorted(units, key=lambda k: (units[k], k))
    if len(letters) == 2:
        few, many = letters
        if units[few] % 2 and units[many] % 2:
            outer = _mirrored(few, many, units[few] - 1, units[many] - 1)
            middle = len(outer) // 2
            return outer[:middle] + "".join(sorted((few, many))) + outer[middle:]
        return _mirrored(few, many, units[few], units[many])
    total = sum(units.values())
    slots = [None] * total
    for letter in letters[:-1]:
        count = units[letter]
        free = [i for i, s in enumerate(slots) if s is None]
        step = len(free) / count
        for j in range(count):
            slots[free[int((j + 0.5) * step)]] = letter
    return "".join(s if s is not None else letters[-1] for s in slots)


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
    if not odd:
        first = interdigitated(half)
        second = first[::-1]
        if second == first and len(half) == 2 and len(set(half.values())) == 1:
            a, b = sorted(half)
            second = first.translate(str.maketrans(a + b, b + a))
        return first + "/" + second
    side = interdigitated(half) if half else ""
    return side + odd[0] + side[::-1]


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


def centroid_offsets(rows, fingers):
    """Each device's centroid offset from the array centre: x in finger pitches, y in rows.

    The centre is that of the bounding box of the non-dummy units; units are equal, so the
    area-weighted gate centroid is the mean of the unit centres.
    """
    places = {}
    for y, row in enumerate(rows):
        for x, letter in enumerate(row):
            if letter != DUMMY:
                places.setdefault(letter, []).append((x, y))
    every = [p for found in places.values() for p in found]
    centre_x = (min(x for x, _ in every) + max(x for x, _ in every) + 1) / 2
    centre_y = (min(y for _, y in every) + max(y for _, y in every)) / 2
    offsets = {}
    for letter, found in sorted(places.items()):
        mean_x = sum(x + 0.5 for x, _ in found) / len(found)
        mean_y = sum(y for _, y in found) / len(found)
        offsets[letter] = ((mean_x - centre_x) * fingers, mean_y - centre_y)
    return offsets


def check_centroid(rows, fingers, name="pattern"):
    """Refuse a pattern whose clean centroid is more than one finger pitch off the array centre."""
    for letter, (dx, dy) in centroid_offsets(rows, fingers).items():
        if abs(dx) > 1 or dy:
            where = f"{abs(dx):g} finger pitches in x" if abs(dx) > 1 else f"{abs(dy):g} rows in y"
            raise ValueError(f"{name}: device {letter} of {'/'.join(rows)} with {fingers} fingers a "
                             f"unit has its centroid {where} off the array centre; at most one "
                             "finger pitch is allowed")


def expand(name, units, pattern, dummies, fingers):
    """Rows of a pattern given by name (interdigitated, common_centroid) or written out, checked
    for its counts, its dummies and its clean centroid."""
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
    check_centroid(rows, fingers, name)
    return rows
