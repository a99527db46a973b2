"""Edge timing of the taps: rise-fall asymmetry and its dependence on the
neighbours' data, from the switch-gate crossings and the output charge."""

import numpy as np

from ventap.skew import crossings

# repeating streams: still neighbours on every edge, neighbours switching
# against on every edge, and a mixed one at 96 units of code; the filter has
# zeros at fs/4 and fs/2, so each holds one code throughout
PATTERNS = {"still": (0, 0, 1, 1), "against": (0, 1), "level": (0, 1, 1, 1)}


def tap_bit(pattern, tap, edge):
    """Bit that a tap holds after a clock edge (edge -1 is the start)."""
    return pattern[(edge - tap) % len(pattern)]


def code(pattern, weights, edge):
    """Units at one less units at zero after an edge; weights maps tap to units."""
    return sum(units * (2 * tap_bit(pattern, tap, edge) - 1) for tap, units in weights.items())


def switch_delays(times, edges, difference, pattern, tap, first, last):
    """Rising and falling delays from the clock edges first to last - 1 to
    the crossing of sp - sn, which must happen before the next edge where the
    tap switches and must not happen where it holds."""
    if not 0 <= first < last < len(edges):
        raise ValueError(f"edges {first} to {last} are not inside the {len(edges)} clock edges")
    passed, directions = crossings(times, difference)
    rising, falling = [], []
    for edge in range(first, last):
        old, new = tap_bit(pattern, tap, edge - 1), tap_bit(pattern, tap, edge)
        inside = (passed > edges[edge]) & (passed < edges[edge + 1])
        count = np.count_nonzero(inside)
        if old == new:
            if count:
                raise ValueError(f"tap {tap} crosses {count} times after edge {edge}, where it holds")
            continue
        if count != 1:
            raise ValueError(f"tap {tap} crosses {count} times after edge {edge}, once is expected")
        if directions[inside][0] != (1 if new else -1):
            raise ValueError(f"tap {tap} crosses the wrong way after edge {edge}")
        (rising if new else falling).append(passed[inside][0] - edges[edge])
    if not rising or not falling:
        raise ValueError(f"tap {tap} lacks a rising or a falling edge between edges {first} and {last}")
    return np.array(rising), np.array(falling)


def window_mean(times, values, start, stop):
    """Average of values from start to stop, by trapezoidal integration."""
    if not times[0] <= start < stop <= times[-1]:
        raise ValueError(f"waveform from {times[0]:g} to {times[-1]:g} s does not cover {start:g} to {stop:g} s")
    inside = (times > start) & (times < stop)
    grid = np.concatenate([[start], times[inside], [stop]])
    samples = np.interp(grid, times, values)
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


def window_charge(times, current, edges, first, last, static):
    """Charge of the differential current beyond its static value from
    clock edge first to clock edge last."""
    if not 0 <= first < last < len(edges):
        raise ValueError(f"edges {first} to {last} are not inside the {len(edges)} clock edges")
    start, stop = edges[first], edges[last]
    return (window_mean(times, current, start, stop) - static) * (stop - start)


def charge_asymmetry(times, current, edges, first, last, static, unit_current, pattern, weights):
    """Mean rise less fall delay of the units that switch from edges first to
    last - 1, from the charge that the differential current (toward the taps
    at one) loses against its static value: a unit that rises late and falls
    early loses 2 * unit_current * (rise - fall) per pulse."""
    if not unit_current > 0:
        raise ValueError(f"unit current must be positive, got {unit_current!r}")
    if (last - first) % len(pattern):
        raise ValueError("the window must hold whole pulses of the pattern")
    rises = sum(units * sum(1 for edge in range(first, last)
                            if tap_bit(pattern, tap, edge) > tap_bit(pattern, tap, edge - 1))
                for tap, units in weights.items())
    falls = sum(units * sum(1 for edge in range(first, last)
                            if tap_bit(pattern, tap, edge) < tap_bit(pattern, tap, edge - 1))
                for tap, units in weights.items())
    if rises == 0 or rises != falls:
        raise ValueError("the pattern must switch as many units up as down")
    lost = -window_charge(times, current, edges, first, last, static)
    return lost / (2 * unit_current * rises)


def tap_asymmetries(delays, weights, charge):
    """Asymmetry of each tap from clock edge to output current: its own gate
    asymmetry plus the share of the charge asymmetry that the gates do not
    explain, which is common to every unit. delays maps tap to (rising,
    falling); the charge share is weighted like the charge, by units."""
    if set(delays) != set(weights):
        raise ValueError("delays and weights must cover the same taps")
    gates = {tap: float(np.mean(up) - np.mean(down)) for tap, (up, down) in delays.items()}
    total = sum(weights.values())
    switch = charge - sum(weights[tap] * gates[tap] for tap in gates) / total
    return {tap: value + switch for tap, value in gates.items()}, switch


def pattern_spread(still, against):
    """Largest change of a tap's rising or falling delay between neighbours
    still and neighbours switching against it; both map tap to (rising, falling)."""
    if set(still) != set(against) or not still:
        raise ValueError("both patterns must cover the same taps")
    spread = 0.0
    for tap in still:
        for quiet, busy in zip(still[tap], against[tap]):
            spread = max(spread, abs(float(np.mean(busy) - np.mean(quiet))))
    return spread


def start_bits(pattern):
    """Start state of flip-flop k by k mod 4, as the bench's start0 to start3."""
    if 4 % len(pattern):
        raise ValueError(f"pattern {pattern} does not repeat within four bits")
    return [tap_bit(pattern, tap, -1) for tap in range(4)]


def din_pulse(pattern):
    """din of a pattern as one pulse a repeat: delay to its first rise, width
    and period, in clock periods. Bit n holds from n to n + 1 periods."""
    ones = [n for n, bit in enumerate(pattern) if bit]
    if not ones or len(ones) == len(pattern) or ones != list(range(ones[0], ones[-1] + 1)):
        raise ValueError(f"pattern {pattern} is not one run of ones a repeat")
    return ones[0], len(ones), len(pattern)
