"""Placement patterns: the order of matched units along a row."""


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


def pair_rows(pattern, units):
    """Unit letters of each active row of a pair, bottom row first."""
    if pattern == "cc":
        first = ("ABBA" * units)[:units]
        return [first, first.translate(str.maketrans("AB", "BA"))]
    return [("ABBA" * units)[:2 * units]]


def mirror_rows(pattern, reference, output):
    """Unit letters of each active row of a mirror: A the reference, B the output."""
    if pattern == "cc":
        first = spread({"A": reference // 2, "B": output // 2})
        return [first, first[::-1]]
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
