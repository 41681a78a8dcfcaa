# ------------------------------------------------------------------
# patterns.py   common-centroid placement patterns
# ------------------------------------------------------------------

from fractions import Fraction

from ..params import ParameterError, count, even

SWAP = {"A": "B", "B": "A"}


def abba(length, first="A"):
    """A B B A A B B A ... of the given length, starting with 'first'."""
    other = SWAP[first]
    return "".join((first, other, other, first)[k % 4] for k in range(length))


def pair_rows(units, rows, repeat=False):
    """Rows of A and B, top row first, for a pair with 'units' per side.

    The top half alternates A B B A and B A A B.  With 'repeat', and a row
    length that is a multiple of four, every row of the top half reads
    A B B A instead, which balances on its own, so two rows that face each
    other across a shared channel put one group in every column.  The
    bottom half is the top half turned by 180 degrees with A and B
    exchanged, so the B group is the A group turned about the array
    centre.  One row is a plain A B B A row.
    """
    units = count("units", units)
    rows = count("rows", rows)
    if rows > 1 and rows % 2:
        raise ParameterError("rows", f"{rows} is odd; rows other than one come in pairs about the centre")
    if (2 * units) % rows:
        raise ParameterError("rows", f"{2 * units} units do not fill {rows} equal rows")
    length = even("units per row", 2 * units // rows)
    half = max(rows // 2, 1)
    if length % 4 and half % 2:
        raise ParameterError("rows", f"{rows} rows of {length} units are not common-centroid; "
                             "the row length must be a multiple of 4, or the rows per half even")
    top = [abba(length, "A" if r % 2 == 0 or (repeat and length % 4 == 0) else "B") for r in range(half)]
    if rows == 1:
        return top
    bottom = ["".join(SWAP[unit] for unit in reversed(row)) for row in reversed(top)]
    return top + bottom


def allowed_rows(units):
    found = []
    for rows in range(1, 2 * units + 1):
        try:
            pair_rows(units, rows)
        except ParameterError:
            continue
        found.append(rows)
    return found


def squarest_rows(units, slot):
    """The allowed row count whose array, end dummies included, is closest to square; at least four units a row if any allows it."""
    width, height = slot
    choices = allowed_rows(units)
    choices = [rows for rows in choices if 2 * units // rows >= 4] or choices

    def squareness(rows):
        across = (2 * units // rows + 2) * width
        return max(across, rows * height) / min(across, rows * height)

    return min(choices, key=lambda rows: (squareness(rows), rows))


def centroid(rows, letter):
    """Centroid (column, row) of one letter in a pattern, in slot units."""
    places = [(c, r) for r, row in enumerate(rows) for c, unit in enumerate(row) if unit == letter]
    if not places:
        raise ValueError(f"no unit {letter} in the pattern")
    return (sum(c for c, _ in places) / len(places), sum(r for _, r in places) / len(places))


def about_centre(groups, rows, columns):
    """Rows of 'R', group letters and 'D': the reference at the centre, every group in pairs turned about it.

    The slots are taken nearest the centre first, a pair at a time, and each
    pair goes to the group furthest behind its share, so every group spreads
    from the centre out to the edge instead of forming a ring of its own.
    """
    grid = [["D"] * columns for _ in range(rows)]
    middle = (rows // 2, columns // 2)
    grid[middle[0]][middle[1]] = "R"
    places = sorted(((r, c) for r in range(rows) for c in range(columns) if (r, c) < middle),
                    key=lambda place: ((place[0] - middle[0]) ** 2 * 4 + (place[1] - middle[1]) ** 2, place))
    pairs = {letter: units // 2 for letter, units in groups}
    if sum(pairs.values()) > len(places):
        raise ParameterError("rows", f"{rows} x {columns} slots cannot hold {2 * sum(pairs.values())} units about the centre")
    dealt = dict.fromkeys(pairs, 0)
    for r, c in places[: sum(pairs.values())]:
        letter = min((letter for letter in pairs if dealt[letter] < pairs[letter]),
                     key=lambda letter: Fraction(2 * dealt[letter] + 1, 2 * pairs[letter]))
        dealt[letter] += 1
        grid[r][c] = letter
        grid[2 * middle[0] - r][2 * middle[1] - c] = letter
    return ["".join(row) for row in grid]
