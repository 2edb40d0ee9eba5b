#!/usr/bin/env python3
"""Step grid of the long runs: breakpoints over the latch's clock edges, at each corner

ngspice cuts every time step to land on a source's breakpoint and restarts after it at a tenth of the
interval to the next, so a source whose corners fall every `spacing` through a window holds the step
under about half the spacing there, whatever the step control sees of the logic's charges. The grid is
one PWL source, repeated every clock cycle (r=0), on a node of its own that drives nothing. The dc bench
writes it into each long run's deck for the run's corner (insert), where the deck marks its place.

Its windows are measured from the fall of the bench's clock, which falls at tclk/2 in every cycle of the
long runs' decks, and hold the edges where the long runs' store flipped or their Newton iterates went
wild: pc's rise and the StrongARM's decision, which the SR latch takes, and pc's fall with p2e's and p2's
rise. The edges, over cycles 8 to 287 of the CI run of 76365fb (ns after clk falls, earliest to latest,
all runs at the corner, mismatch samples and dc_start at tt included; decisions as median / 99.9 % /
latest):

    corner      pc rises      latch decides          pc falls      p2 rises
    tt          8.27-8.43     10.62 / 11.69 / 12.03  18.45-18.66   18.33-18.53
    fast_hot    7.98-8.03     10.45 / 11.61 / 11.94  18.15-18.23   18.06-18.13
    slow_cold   9.40-9.54     12.05 / 13.51 / 13.80  20.76-20.95   20.55-20.75
    slow_hot    12.00-12.06   14.79 / 15.82 / 15.86  27.19-27.23   26.99-27.03

The decision windows of tt and fast_hot were set 1 ns longer than before for the StrongARM's output
inverters of 0.5 um channels, from the quantizer bench's later decisions (doc/notes, reset of the
StrongARM); the long runs' latest decisions came 0.5 ns or more before their ends.

The crossings at 1.32 V and -20 C (crossings/crossings.toml), where pc is high for the shortest time, run
outside CI with one window from before pc's rise to past p2's rise, not trimmed. In their dc runs on commit
d94882f pc rose 6.5 to 7.1 ns and p2 14.4 to 15.7 ns after clk fell."""

import sys

TCLK = 3.90625e-6
CLK_FALL = TCLK / 2
SPACING = 1e-9

# Windows after clk falls (s), from the first breakpoint to the last, with about half a nanosecond of
# margin before each window's first edge and after its last edge that needs it
WINDOWS = {
    "tt": [(7.5e-9, 13.5e-9), (17.5e-9, 19.5e-9)],
    "fast_hot": [(7e-9, 13e-9), (17e-9, 19e-9)],
    "slow_cold": [(8.5e-9, 14.5e-9), (20e-9, 22e-9)],
    "slow_hot": [(11e-9, 19e-9), (25.5e-9, 28.5e-9)],
    "ss_high_cold": [(6e-9, 17.5e-9)],
    "ss_high_cold_wcs": [(6e-9, 17.5e-9)],
    "tt_high_cold": [(5.5e-9, 16.5e-9)],
}
MARK = "* step grid:"


class GridError(Exception):
    pass


def breakpoints(windows, spacing=SPACING, tclk=TCLK, clk_fall=CLK_FALL):
    """Times of the grid's corners in one clock cycle (s), rising, from clk's fall."""
    if spacing <= 0:
        raise GridError(f"a spacing of {spacing} s")
    times = []
    for start, stop in windows:
        if not 0 <= start < stop:
            raise GridError(f"a window from {start} to {stop} s")
        count = int(round((stop - start) / spacing))
        times.extend(clk_fall + start + index * spacing for index in range(count + 1))
    times = sorted(set(round(time, 15) for time in times))
    if not times or times[-1] >= tclk:
        raise GridError("the grid is empty or runs past the end of the clock cycle")
    return times


def source(times, tclk=TCLK, name="vgrid", node="grid"):
    """The PWL source and its load, as deck lines: 0 V between the windows, 0 and 1 V in turn on them."""
    points = ["0 0"] + [f"{time:.12g} {index % 2}" for index, time in enumerate(times)] + [f"{tclk:.12g} 0"]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[start:start + 8]))
    lines.append("+ ) r=0")
    lines.append(f"r{name} {node} 0 1meg")
    return lines


def grid(corner, scale=1.0):
    """The grid of a corner as deck lines, its spacing times scale, with a line that says where it comes from."""
    if corner not in WINDOWS:
        raise GridError(f"no step grid for the corner {corner!r}; corners: {', '.join(WINDOWS)}")
    windows = WINDOWS[corner]
    spans = ", ".join(f"{start * 1e9:g} to {stop * 1e9:g} ns" for start, stop in windows)
    header = [f"* step grid of {corner}, written by benches/step_grid.py: breakpoints every "
              f"{SPACING * scale * 1e9:g} ns from {spans} after each fall of clk"]
    return header + source(breakpoints(windows, SPACING * scale))


def insert(lines, corner, scale=1.0):
    """Deck lines with the corner's grid written below the line that marks its place."""
    marks = [index for index, line in enumerate(lines) if line.startswith(MARK)]
    if len(marks) != 1:
        raise GridError(f"{len(marks)} lines in the deck start with '{MARK}', one needed")
    return lines[:marks[0] + 1] + grid(corner, scale) + lines[marks[0] + 1:]


def main(argv=None):
    """Print a corner's grid: python3 benches/step_grid.py CORNER [SCALE]"""
    argv = sys.argv[1:] if argv is None else argv
    try:
        if not 1 <= len(argv) <= 2:
            raise GridError("usage: step_grid.py CORNER [SCALE]")
        print("\n".join(grid(argv[0], float(argv[1]) if len(argv) > 1 else 1.0)))
    except (GridError, ValueError) as error:
        print(f"step_grid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
