"""Pseudo-double-centroid placement of the unit array by tap weight."""

from ventap.array_netlist import COLUMNS, ROWS


def _quadrant_site(local, quadrant, rows, columns):
    # local (i, j) counts rows and columns outward from the array centre
    i, j = local
    up, right = quadrant
    row = rows // 2 + i if up else rows // 2 - 1 - i
    column = columns // 2 + j if right else columns // 2 - 1 - j
    return row, column


def place(weights, rows=ROWS, columns=COLUMNS):
    """Grid of tap numbers, grid[row][column], with row 0 at the bottom.

    A quarter of each tap goes to each quadrant, the four quadrants being
    mirror images of one another, and each tap's remainder of up to three
    units goes to the sites nearest the array centre in point-symmetric pairs
    (Scalable Digital-to-RF Processor for Multi-standard and Multi-band Low
    Power Wireless Transmitter in 5 GHz and 60 GHz, section 6.2.1).
    """
    if any(isinstance(w, bool) or int(w) != w or w < 0 for w in weights):
        raise ValueError(f"weights must be non-negative integers: {list(weights)}")
    weights = [int(w) for w in weights]
    if rows % 2 or columns % 2:
        raise ValueError("rows and columns must both be even")
    if sum(weights) != rows * columns:
        raise ValueError(f"weights sum to {sum(weights)}, grid holds {rows * columns}")

    half_rows, half_columns = rows // 2, columns // 2
    quarters = [w // 4 for w in weights]
    remainders = [w % 4 for w in weights]
    quadrants = [(True, True), (False, False), (True, False), (False, True)]

    # quadrant sites ordered by distance from the array centre
    local_sites = sorted(((i, j) for i in range(half_rows) for j in range(half_columns)),
                         key=lambda s: ((s[0] + 0.5) ** 2 + (s[1] + 0.5) ** 2, s))
    centre_sites = local_sites[:sum(remainders) // 4]
    grid = [[None] * columns for _ in range(rows)]

    # remainders around the centre in point-symmetric pairs, singles paired
    # with their mirror tap, and a tap's own pair on the other diagonal from
    # its single so that no quadrant gets two of its remainder
    diagonals = ([], [])
    for local in centre_sites:
        for diagonal, (first, second) in enumerate(((0, 1), (2, 3))):
            diagonals[diagonal].append((_quadrant_site(local, quadrants[first], rows, columns),
                                        _quadrant_site(local, quadrants[second], rows, columns)))
    singles = [tap for tap, r in enumerate(remainders) if r % 2]
    single_diagonal = {}
    for number, (a, b) in enumerate(zip(singles[:len(singles) // 2], reversed(singles[len(singles) // 2:]))):
        diagonal = number % 2
        (row_a, col_a), (row_b, col_b) = diagonals[diagonal].pop(0)
        grid[row_a][col_a], grid[row_b][col_b] = a, b
        single_diagonal[a], single_diagonal[b] = diagonal, diagonal
    for tap in sorted(range(len(weights)), key=lambda t: t not in single_diagonal):
        for _ in range(remainders[tap] // 2):
            preferred = 1 - single_diagonal.get(tap, 1)
            diagonal = preferred if diagonals[preferred] else 1 - preferred
            (row_a, col_a), (row_b, col_b) = diagonals[diagonal].pop(0)
            grid[row_a][col_a] = grid[row_b][col_b] = tap

    # quarters, common-centroid about each quadrant's own centre
    free = [s for s in local_sites if s not in centre_sites]
    mirror = {s: (half_rows - 1 - s[0], half_columns - 1 - s[1]) for s in free}
    centre = ((half_rows - 1) / 2, (half_columns - 1) / 2)
    pairs, seen = [], set()
    for site in sorted(free, key=lambda s: (-((s[0] - centre[0]) ** 2 + (s[1] - centre[1]) ** 2), s)):
        if site in seen or mirror[site] not in free:
            continue
        seen.update((site, mirror[site]))
        pairs.append((site, mirror[site]))
    orphans = [s for s in free if s not in seen]

    # the largest taps take the quadrant's perimeter
    order = sorted(range(len(weights)), key=lambda tap: (-quarters[tap], tap))
    local_taps = {}
    for tap in order:
        for _ in range(quarters[tap] // 2):
            site, partner = pairs.pop(0)
            local_taps[site] = local_taps[partner] = tap
    leftover = [s for pair in pairs for s in pair] + orphans
    for tap in order:
        if quarters[tap] % 2:
            local_taps[leftover.pop(0)] = tap

    for local, tap in local_taps.items():
        for quadrant in quadrants:
            row, column = _quadrant_site(local, quadrant, rows, columns)
            grid[row][column] = tap
    return grid


def row_taps(grid):
    """Taps present in each row, in tap order."""
    return [sorted(set(row)) for row in grid]
