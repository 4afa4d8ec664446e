"""Placement patterns for matched device arrays."""

DUMMY = "D"


class PatternError(ValueError):
    pass


def _spread(counts):
    """Order devices so that each is spread as evenly as possible along a run."""
    total = sum(counts.values())
    placed = {name: 0 for name in counts}
    order = []
    for slot in range(total):
        # the device furthest behind its even share goes next; ties go to the first name
        def lag(name):
            return (slot + 0.5) * counts[name] / total - placed[name]
        name = max((n for n in counts if placed[n] < counts[n]), key=lag)
        placed[name] += 1
        order.append(name)
    return order


def _symmetric_row(counts):
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        return None
    half = _spread({name: count // 2 for name, count in counts.items() if count >= 2})
    middle = odd
    return half + middle + half[::-1]


def common_centroid(counts, rows):
    """Grid of device names, one list per row, whose centroids all coincide.

    counts maps each device name to its number of unit devices. Every row holds
    the same share of each device. Rows are mirror-symmetric where the shares
    allow it; two devices of odd equal share use complementary rows instead.
    """
    if not counts:
        raise PatternError("no devices to place")
    if not isinstance(rows, int) or isinstance(rows, bool) or rows < 1:
        raise PatternError(f"row count must be a positive integer, got {rows!r}")
    for name, count in counts.items():
        if not isinstance(name, str) or not name or name == DUMMY:
            raise PatternError(f"bad device name {name!r}")
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise PatternError(f"device {name} needs a positive whole unit count, got {count!r}")
        if count % rows:
            raise PatternError(
                f"device {name} has {count} units, which {rows} rows cannot share equally, "
                "so no common centroid exists")

    share = {name: count // rows for name, count in counts.items()}
    row = _symmetric_row(share)
    if row is not None:
        names = list(share)
        swapped = row
        if len(names) == 2 and share[names[0]] == share[names[1]]:
            # alternate rows trade places so that columns interleave too
            swap = {names[0]: names[1], names[1]: names[0]}
            swapped = [swap[name] for name in row]
        return [list(row) if index % 2 == 0 else list(swapped) for index in range(rows)]

    names = list(share)
    if len(names) == 2 and share[names[0]] == share[names[1]] and rows % 2 == 0:
        row = _spread(share)
        swap = {names[0]: names[1], names[1]: names[0]}
        complement = [swap[name] for name in row]
        return [list(row) if index % 2 == 0 else complement for index in range(rows)]

    raise PatternError(
        f"unit counts {dict(counts)} over {rows} rows cannot form a common centroid: "
        "a row can be mirror-symmetric only with at most one device of odd share")


def interdigitated(counts):
    """One row with the devices spread evenly and mirror-symmetric where possible."""
    return common_centroid(counts, 1)


def with_end_dummies(grid):
    return [[DUMMY] + list(row) + [DUMMY] for row in grid]


def centroid(grid, name):
    """Mean (column, row) position of a device's units in a grid."""
    places = [(column, row_index)
              for row_index, row in enumerate(grid)
              for column, entry in enumerate(row) if entry == name]
    if not places:
        raise PatternError(f"device {name} has no units in the grid")
    return (sum(p[0] for p in places) / len(places),
            sum(p[1] for p in places) / len(places))
