import pytest

from coasize.measure import ncurve
from spicerun import BENCHES, finish, start, supply

CROSSING_TOLERANCE = 0.002
INJECTION_STEP = 0.02
LARGEST_JOIN_CURRENT = 1e-9
CELL = "bl blb wl vdd 0 vdd 0 dense6t_cell"


def read_bias(title, vdd):
    return [
        title,
        f"vsupply vdd 0 {vdd}",
        f"vwl wl 0 {vdd}",
        f"vbl bl 0 {vdd}",
        f"vblb blb 0 {vdd}",
    ]


def crossings_deck(vdd):
    lines = read_bias("dense6t read N-curve crossings as DC solutions of the free cell", vdd)
    lines += [
        f"xlow {CELL}",
        f".nodeset v(xlow.q)=0 v(xlow.qb)={vdd}",
        f"xhigh {CELL}",
        f".nodeset v(xhigh.q)={vdd} v(xhigh.qb)=0",
        "",
        "* The cell is symmetric, so with q and qb joined the only solution is the",
        "* metastable point, and the joining source carries no current there.",
        f"xtrip {CELL}",
        "vjoin xtrip.q xtrip.qb 0",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let low = v(xlow.q)",
        "let trip = v(xtrip.q)",
        "let high = v(xhigh.q)",
        "let join_current = i(vjoin)",
        "print low trip high join_current",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def injection_deck(cell, current, vdd):
    lines = read_bias(f"dense6t DC current injected into q of a cell holding q low, {cell} the SINM", vdd)
    lines += [
        "vramp ramp 0 0",
        f"xdut {CELL}",
        f".nodeset v(xdut.q)=0 v(xdut.qb)={vdd}",
        "",
        "* current flows from ground into q, the sense in which the N-curve is",
        "* positive between its first two crossings",
        f"ginject 0 xdut.q ramp 0 {current:.6e}",
        "",
        ".control",
        "set num_threads=1",
        "dc vramp 0 1 1m",
        f"let {cell}_q = v(xdut.q)[length(v(xdut.q)) - 1]",
        f"let {cell}_qb = v(xdut.qb)[length(v(xdut.qb)) - 1]",
        f"print {cell}_q {cell}_qb",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ncurve_second")
    vdd = supply("tt")

    bench = start((BENCHES / "ncurve.sp").read_text(), folder / "bench", "tt", 27)
    crossings = start(crossings_deck(vdd), folder / "crossings", "tt", 27)
    finish(bench)
    figures = ncurve.post(folder / "bench")
    solutions = finish(crossings)

    # One deck per cell. In a shared deck the cell 2% under the SINM flipped along with
    # the one 2% over, since ngspice solves the point where a cell flips afresh.
    margin = figures["static_current_noise_margin"] * 1e-6
    currents = {"over": margin * (1 + INJECTION_STEP), "under": margin * (1 - INJECTION_STEP)}
    started = [start(injection_deck(cell, current, vdd), folder / cell, "tt", 27) for cell, current in currents.items()]
    injected = {}
    for deck in started:
        injected.update(finish(deck))
    return figures, solutions, currents, injected


def test_voltage_margins_by_operating_points(runs):
    figures, solutions, _, _ = runs
    low, trip, high = solutions["low"], solutions["trip"], solutions["high"]

    print(
        f"N-curve at tt 27 C: SVNM {figures['static_voltage_noise_margin']:.4f} V, WTV {figures['write_trip_voltage']:.4f} V; "
        f"operating points {low:.4f}, {trip:.4f}, {high:.4f} V give {trip - low:.4f} and {high - trip:.4f} V"
    )
    assert abs(solutions["join_current"]) < LARGEST_JOIN_CURRENT, (
        f"{solutions['join_current']:.3g} A flows between the joined q and qb, so q = qb is no solution of the free cell"
    )
    assert trip - low == pytest.approx(figures["static_voltage_noise_margin"], abs=CROSSING_TOLERANCE)
    assert high - trip == pytest.approx(figures["write_trip_voltage"], abs=CROSSING_TOLERANCE)


def test_static_current_noise_margin_by_injection(runs):
    figures, _, currents, injected = runs
    state = {cell: "flipped" if injected[f"{cell}_q"] > injected[f"{cell}_qb"] else "kept" for cell in currents}

    print(
        f"SINM {figures['static_current_noise_margin']:.3f} uA, q and qb at full injection: "
        f"over {injected['over_q']:.3f} {injected['over_qb']:.3f} V, under {injected['under_q']:.3f} {injected['under_qb']:.3f} V"
    )
    assert state["over"] == "flipped", f"{currents['over'] * 1e6:.3f} uA into q did not flip the cell"
    assert state["under"] == "kept", f"{currents['under'] * 1e6:.3f} uA into q flipped the cell"
