"""Placement patterns: the order of matched units along a row, and common-centroid grids."""

import math


def spread(counts):
    """Letters spread evenly along a row, the scarcest group placed first at the centre of its share.

    counts maps letter to number of units. Returns a string.
    """
    total = sum(counts.values())
    slots = [None] * total
    for letter, count in sorted(counts.items(), key=lambda item: (item[1], item[0])):
        free = [i for i, slot in enumerate(slots) if slot is None]
        for k in range(count):
            slots[free[int((k + 0.5) * len(free) / count)]] = letter
    return "".join(slots)


def symmetric(counts):
    """A row that reads the same from both ends, so every group's centroid is the row's centre.

    At most one group may have an odd count; it takes the centre.
    """
    odd = [letter for letter, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise ValueError(f"groups {', '.join(sorted(odd))} both have odd counts; no symmetric row exists")
    half = spread({letter: count // 2 for letter, count in counts.items() if count // 2})
    middle = odd[0] if odd else ""
    return half + middle + half[::-1]


MOST_UNITS = 18         # longest row of a matched array before it is folded, in two-finger units


def folds(units):
    """Pairs of rows that a common-centroid pair of `units` units a device takes: 1, or an even number that
    divides the units and keeps every row within MOST_UNITS."""
    if units <= MOST_UNITS:
        return 1
    for count in range(2, units + 1, 2):
        if units % count == 0 and units // count <= MOST_UNITS:
            return count
    return 1


def pair_rows(pattern, units):
    """Unit letters of each active row of a pair, bottom row first.

    A long common-centroid pair is folded into more row pairs, a row and its swapped copy in the lower half and
    the same two mirrored about the middle in the upper half, so that every column holds both devices equally.
    """
    if pattern == "cc":
        count = folds(units)
        size = units // count
        first = ("ABBA" * size)[:size]
        other = first.translate(str.maketrans("AB", "BA"))
        if count == 1:
            return [first, other]
        return [first, other] * (count // 2) + [other, first] * (count // 2)
    return [("ABBA" * units)[:2 * units]]


def mirror_rows(pattern, reference, output):
    """Unit letters of each active row of a mirror: A the reference, B the output.

    An interdigitated row longer than MOST_UNITS is drawn as two equal symmetric rows where both halves of the
    counts allow one.
    """
    if pattern == "cc":
        first = spread({"A": reference // 2, "B": output // 2})
        return [first, first[::-1]]
    halves = {"A": reference // 2, "B": output // 2}
    if (reference + output > MOST_UNITS and not reference % 2 and not output % 2
            and sum(count % 2 for count in halves.values()) <= 1):
        return [symmetric(halves)] * 2
    return [symmetric({"A": reference, "B": output})]


def unit_row(letters, dummies, body, gate, drain, source):
    """Gate and column nets of a row of two-finger units that share their drains.

    gate, drain and source map each letter to its net. A dummy finger separates two units whose
    sources differ, and `dummies` dummy fingers end the row on both sides.
    """
    gates = [body] * dummies
    columns = [source[letters[0]]] * dummies
    previous = None
    for letter in letters:
        if previous is not None and source[letter] != source[previous]:
            gates.append(body)
            columns.append(source[previous])
        gates += [gate[letter]] * 2
        columns += [source[letter], drain[letter]]
        previous = letter
    gates += [body] * dummies
    columns += [source[letters[-1]]] * (dummies + 1)
    return gates, columns


def chopper_row(cycles, start, body, dummies):
    """Gate and column nets of one row of a chopper quad.

    One cycle is four fingers round the quad, out - ck - in - ckb - out' - ck - in' - ckb - out,
    and every second cycle runs the other way, so each switch sits symmetrically in the row.
    start is "p" or "n", the output net at both ends.
    """
    other = "n" if start == "p" else "p"
    forward = (["ck", "ckb", "ck", "ckb"], ["o" + start, "i" + start, "o" + other, "i" + other])
    gates, columns = [body] * dummies, ["o" + start] * dummies
    for k in range(cycles):
        cycle_gates, cycle_columns = forward
        if k % 2:
            cycle_gates = cycle_gates[::-1]
            cycle_columns = [cycle_columns[0]] + cycle_columns[1:][::-1]
        gates += cycle_gates
        columns += cycle_columns
    gates += [body] * dummies
    columns += ["o" + start] * (dummies + 1)
    return gates, columns


def fingers_by_device(gates, columns):
    """Group fingers into devices by (gate, drain, source) with drain and source unordered: {key: count}."""
    devices = {}
    for i, gate in enumerate(gates):
        left, right = columns[i], columns[i + 1]
        key = (gate,) + tuple(sorted((left, right)))
        devices[key] = devices.get(key, 0) + 1
    return devices


def chopper_rows(pattern, fingers, body, dummies):
    """(gates, columns) of each row of a quad with `fingers` fingers per switch.

    Common centroid takes two rows, ending on op below and on on above.
    """
    if pattern == "cc":
        return [chopper_row(fingers // 2, start, body, dummies) for start in ("p", "n")]
    return [chopper_row(fingers, "p", body, dummies)]


def grid_size(active, centre):
    """Rows and columns of a near-square grid that holds `active` units, rows no more than columns.

    With centre both are odd, so that a centre position exists; otherwise their product is even.
    The score weighs spare positions against the difference of rows and columns.
    """
    best = None
    for rows in range(1, active + 1):
        for columns in range(rows, active + 2):
            if rows * columns < active:
                continue
            if centre and (rows % 2 == 0 or columns % 2 == 0):
                continue
            if not centre and (rows * columns) % 2:
                continue
            score = (rows * columns + 2 * (columns - rows), rows)
            if best is None or score < best[0]:
                best = (score, rows, columns)
            break
    return best[1], best[2]


def centroid_grid(groups):
    """A grid of group indices, point-symmetric about its centre, with None for spare positions.

    groups lists unit counts; one odd group takes the centre. Pairs of positions that mirror each
    other through the centre are handed out from the centre outwards with the groups spread evenly,
    and the spare pairs go to the outermost positions.
    """
    odd = [k for k, n in enumerate(groups) if n % 2]
    active = sum(groups)
    rows, columns = grid_size(active, bool(odd))
    cy, cx = (rows - 1) / 2, (columns - 1) / 2
    cells = [(r, c) for r in range(rows) for c in range(columns)]
    grid = [[None] * columns for _ in range(rows)]
    if odd:
        grid[int(cy)][int(cx)] = odd[0]
    pairs = []
    for r, c in cells:
        mirror = (rows - 1 - r, columns - 1 - c)
        if (r, c) < mirror:
            pairs.append(((r, c), mirror))
    pairs.sort(key=lambda p: (round((p[0][0] - cy) ** 2 + (p[0][1] - cx) ** 2, 6),
                              round(math.atan2(p[0][0] - cy, p[0][1] - cx), 6)))
    counts = {chr(65 + k): n // 2 for k, n in enumerate(groups) if n // 2}
    order = spread(counts)
    for (first, second), letter in zip(pairs, order):
        k = ord(letter) - 65
        grid[first[0]][first[1]] = k
        grid[second[0]][second[1]] = k
    return grid


def cap_grid(groups, dummies):
    """centroid_grid with `dummies` rings of dummy positions (None) around it: grid[row][column], row 0 at the bottom."""
    inner = centroid_grid(groups)
    columns = len(inner[0]) + 2 * dummies
    grid = [[None] * columns for _ in range(dummies)]
    for row in inner:
        grid.append([None] * dummies + list(row) + [None] * dummies)
    grid += [[None] * columns for _ in range(dummies)]
    return grid


ROW_FINGERS = 10        # most fingers of one single device in a row


def device_rows(fingers, gate, drain, source, body, dummies=1, most=ROW_FINGERS):
    """Gate and column nets of the rows of one device drawn on its own.

    The fingers are spread over as few rows as hold at most `most` each, two-finger units first, so that every
    row begins on the source and all but an odd last finger end on it too. `dummies` dummy fingers end every
    row on both sides, each with both of its columns on the net beside it.
    """
    if fingers < 1 or most < 2:
        raise ValueError(f"{fingers} fingers in rows of at most {most}")
    count = -(-fingers // most)
    units = fingers // 2
    sizes = [2 * (units // count + (1 if k < units % count else 0)) for k in range(count)]
    sizes[-1] += fingers % 2
    rows = []
    for size in sizes:
        columns = [source if j % 2 == 0 else drain for j in range(size + 1)]
        gates = [body] * dummies + [gate] * size + [body] * dummies
        rows.append((gates, [source] * dummies + columns + [columns[-1]] * dummies))
    return rows
