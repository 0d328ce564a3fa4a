import math

import numpy as np

VDD = 1.8
STEP = 1e-3
OVERSHOOT = 0.05
ROOT2 = math.sqrt(2)

Q_FORCED_HEADER = "v-sweep v(xdut.q) v(xdut.qb) v(vdd)"
QB_FORCED_HEADER = "v-sweep v(xdut.qb) v(xdut.q) v(vdd)"


def forced_grid(supply=VDD):
    """The write butterfly bench's forcing voltages, 1 mV apart from 5% under ground to 5% over the supply."""
    low, high = -OVERSHOOT * supply, (1 + OVERSHOOT) * supply
    return np.round(np.linspace(low, high, round((high - low) / STEP) + 1), 12)


def write_butterfly(gap_knots, level=1.27, supply=VDD):
    """Write butterfly curves on the bench's forcing grid, built in rotated coordinates from the gap between them.

    gap_knots are (u, gap) pairs in volts, and the gap holds its end values beyond them. The
    first curve runs at v = level + gap / 2 and the second at level - gap / 2, straight between
    knots. Each curve is then straight between knots in q and qb too, so it is sampled exactly
    once the knots join the grid. The forced axes rise as long as the gap's slope stays under 2.
    """
    points, gaps = (np.array(values, dtype=float) for values in zip(*gap_knots))
    u = np.union1d(np.linspace(-3.0, 3.0, 6001), points)
    gap = np.interp(u, points, gaps)
    v_first, v_second = level + gap / 2, level - gap / 2
    q_first, qb_first = (u + v_first) / ROOT2, (v_first - u) / ROOT2
    q_second, qb_second = (u + v_second) / ROOT2, (v_second - u) / ROOT2

    grid = forced_grid(supply)
    inside = (grid[0], grid[-1])

    knots_q = np.interp(points, u, q_first)
    forced_q = np.union1d(grid, np.round(knots_q[(knots_q > inside[0]) & (knots_q < inside[1])], 12))
    read_qb = np.interp(forced_q, q_first, qb_first)

    knots_qb = np.interp(points, u, qb_second)
    forced_qb = np.union1d(grid, np.round(knots_qb[(knots_qb > inside[0]) & (knots_qb < inside[1])], 12))
    read_q = np.interp(forced_qb, qb_second[::-1], q_second[::-1])
    return forced_q, read_qb, forced_qb, read_q


def save(path, header, columns):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames, the first column repeated as the scale."""
    columns = [np.asarray(column, dtype=float) for column in columns]
    rows = zip(columns[0], *columns)
    lines = [f" {header}"] + [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def save_write_butterfly(folder, forced_q, read_qb, forced_qb, read_q, supply=VDD):
    save(folder / "write_forced_q.txt", Q_FORCED_HEADER, [forced_q, read_qb, np.full_like(forced_q, supply)])
    save(folder / "write_forced_qb.txt", QB_FORCED_HEADER, [forced_qb, read_q, np.full_like(forced_qb, supply)])
