import numpy as np
import pytest

from coasize import sizing
from coasize.measure import ncurve, wrdata, write, write_butterfly
from spicerun import BENCHES, SIZING, bench, finish, limit_figures, run, start, supply

WRITE_OFFSET = 0.02
READ_TOLERANCE = 0.02
PULLUP_TOLERANCE = 0.01
INJECTION_STEP = 0.02
LEAKAGE_TOLERANCE = 0.02
BITLINE_LOAD = 1e-12
FLOOR_TOLERANCE = 0.005
NOISE_STEP = 0.002
LOOP_STEP = 5e-4


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("typical")
    figures = {}
    for name in ("write", "write_butterfly", "currents", "ncurve"):
        figures[name] = bench(name, folder / name, "tt", 27)
    figures["write"].update(write.post(folder / "write"))
    figures["write_butterfly"].update(write_butterfly.post(folder / "write_butterfly"))
    figures["ncurve"].update(ncurve.post(folder / "ncurve"))
    return figures


def test_current_bench_prints_the_limit_figures(typical):
    assert set(typical["currents"]) == limit_figures("currents")
    for name, value in typical["currents"].items():
        assert value > 0, f"{name} = {value} is not positive"


def final_state(figures, cell):
    return "flipped" if figures[f"{cell}_q"] < figures[f"{cell}_qb"] else "kept"


def test_write_margin_by_transient_writes(typical, tmp_path):
    margin = typical["write"]["write_margin"]
    vdd = supply("tt")
    cells = {"below": margin - WRITE_OFFSET, "above": margin + WRITE_OFFSET}
    lines = ["dense6t transient writes either side of the write margin"]
    for cell, level in cells.items():
        lines += [
            f"x{cell} bl_{cell} blb vdd vdd 0 vdd 0 dense6t_cell",
            f"vbl_{cell} bl_{cell} 0 pwl(0 {vdd} 1n {vdd} 1.1n {level})",
            f".ic v(x{cell}.q)={vdd} v(x{cell}.qb)=0",
        ]
    lines += [
        f"vsupply vdd 0 {vdd}",
        f"vblb blb 0 {vdd}",
        ".control",
        "set num_threads=1",
        "tran 10p 40n",
    ]
    for cell in cells:
        lines += [
            f"meas tran {cell}_q find v(x{cell}.q) at=40n",
            f"meas tran {cell}_qb find v(x{cell}.qb) at=40n",
        ]
    lines += [".endc", ".end"]
    figures = run("\n".join(lines), tmp_path, "tt", 27)

    print(f"write margin {margin:.3f} V, q and qb after 40 ns: below {figures['below_q']:.3f} {figures['below_qb']:.3f} V, above {figures['above_q']:.3f} {figures['above_qb']:.3f} V")
    assert final_state(figures, "below") == "flipped", f"BL held at {cells['below']:.3f} V did not write the cell"
    assert final_state(figures, "above") == "kept", f"BL held at {cells['above']:.3f} V wrote the cell"


def test_read_current_by_bitline_discharge(tmp_path):
    dc_figure = bench("currents", tmp_path / "bench", "ss", 125)["read_current"]
    vdd = supply("ss")
    start, stop = vdd - 0.02, vdd - 0.07
    deck = "\n".join([
        "dense6t read current from a bitline discharge",
        "xdut bl blb wl vdd 0 vdd 0 dense6t_cell",
        f"vsupply vdd 0 {vdd}",
        f"vblb blb 0 {vdd}",
        f"vwl wl 0 pwl(0 0 100p 0 120p {vdd})",
        f"cbitline bl 0 {BITLINE_LOAD}",
        f".ic v(bl)={vdd} v(xdut.q)=0 v(xdut.qb)={vdd}",
        ".control",
        "set num_threads=1",
        "tran 1p 3n",
        f"meas tran start_time when v(bl)={start} fall=1",
        f"meas tran stop_time when v(bl)={stop} fall=1",
        ".endc",
        ".end",
    ])
    figures = run(deck, tmp_path / "discharge", "ss", 125)
    discharge = BITLINE_LOAD * (start - stop) / (figures["stop_time"] - figures["start_time"]) * 1e6
    print(f"read current at ss 125 C: DC {dc_figure:.3f} uA, discharge {discharge:.3f} uA")
    assert discharge == pytest.approx(dc_figure, rel=READ_TOLERANCE), (
        f"bitline discharge gives {discharge:.2f} uA against {dc_figure:.2f} uA from the DC bench"
    )


def test_pullup_current_by_lone_pfet(typical, tmp_path):
    cell = sizing.load(SIZING)
    vdd = supply("tt")
    deck = "\n".join([
        "lone pull-up pfet at VGS = VDS = -VDD",
        f"xpullup drain 0 vdd vdd {cell.model('pullup')} w={cell.width('pullup')} l={cell.length}",
        f"vsupply vdd 0 {vdd}",
        "vdrain drain 0 0",
        ".control",
        "set num_threads=1",
        "op",
        "let lone_current = i(vdrain) * 1e6",
        "print lone_current",
        ".endc",
        ".end",
    ])
    lone = run(deck, tmp_path, "tt", 27)["lone_current"]
    in_cell = typical["currents"]["pullup_current"]
    print(f"pull-up current at tt 27 C: cell {in_cell:.4f} uA, lone pfet {lone:.4f} uA")
    assert in_cell == pytest.approx(lone, rel=PULLUP_TOLERANCE), (
        f"pull-up current {in_cell:.3f} uA in the cell against {lone:.3f} uA from a lone pfet"
    )


def test_write_trip_current_by_injection(typical, tmp_path):
    trip = typical["ncurve"]["write_trip_current"] * 1e-6
    vdd = supply("tt")
    cells = {"over": trip * (1 + INJECTION_STEP), "under": trip * (1 - INJECTION_STEP)}

    # one deck per cell, since in a shared sweep the step where one cell flips can carry the other over
    started = {}
    for cell, current in cells.items():
        lines = [
            f"dense6t DC current drawn from q, {cell} the write-trip current",
            f"vsupply vdd 0 {vdd}",
            "vramp ramp 0 0",
            f"x{cell} vdd vdd vdd vdd 0 vdd 0 dense6t_cell",
            f"g{cell} x{cell}.q 0 ramp 0 {current:.6e}",
            f".nodeset v(x{cell}.q)={vdd} v(x{cell}.qb)=0",
            ".control",
            "set num_threads=1",
            "dc vramp 0 1 1m",
            f"let {cell}_q = v(x{cell}.q)[length(v(x{cell}.q)) - 1]",
            f"let {cell}_qb = v(x{cell}.qb)[length(v(x{cell}.qb)) - 1]",
            f"print {cell}_q {cell}_qb",
            ".endc",
            ".end",
        ]
        started[cell] = start("\n".join(lines), tmp_path / cell, "tt", 27)
    figures = {}
    for cell in cells:
        figures.update(finish(started[cell]))

    print(f"write-trip current {trip * 1e6:.3f} uA, q and qb at full injection: over {figures['over_q']:.3f} {figures['over_qb']:.3f} V, under {figures['under_q']:.3f} {figures['under_qb']:.3f} V")
    assert final_state(figures, "over") == "flipped", f"{cells['over'] * 1e6:.3f} uA drawn from q did not flip the cell"
    assert final_state(figures, "under") == "kept", f"{cells['under'] * 1e6:.3f} uA drawn from q flipped the cell"


def test_leakage_by_transient_hold(typical, tmp_path):
    vdd = supply("tt")
    deck = "\n".join([
        "dense6t supply current after 1 us of hold",
        "xdut bl blb wl vdd 0 vdd 0 dense6t_cell",
        f"vsupply vdd 0 {vdd}",
        "vwl wl 0 0",
        f"vbl bl 0 {vdd}",
        f"vblb blb 0 {vdd}",
        ".option gmin=1e-18 abstol=1e-18",
        f".ic v(xdut.q)=0 v(xdut.qb)={vdd}",
        ".control",
        "set num_threads=1",
        "tran 1n 1u",
        "meas tran supply_current find i(vsupply) at=1u",
        "meas tran bl_current find i(vbl) at=1u",
        "meas tran blb_current find i(vblb) at=1u",
        ".endc",
        ".end",
    ])
    figures = run(deck, tmp_path, "tt", 27)
    held = -(figures["supply_current"] + figures["bl_current"] + figures["blb_current"]) * 1e12
    dc_figure = typical["currents"]["leakage"]
    print(f"standby leakage at tt 27 C: DC {dc_figure:.3f} pA, after 1 us of hold {held:.3f} pA")
    assert held == pytest.approx(dc_figure, rel=LEAKAGE_TOLERANCE), (
        f"supply current after 1 us of hold is {held:.3f} pA against {dc_figure:.3f} pA from the DC bench"
    )


def test_leakage_does_not_rest_on_the_solver_floor(typical, tmp_path):
    options = ".option gmin=1e-18 abstol=1e-18"
    text = (BENCHES / "currents.sp").read_text()
    assert options in text, f"the currents bench no longer sets {options}"
    lower = run(text.replace(options, ".option gmin=1e-19 abstol=1e-19"), tmp_path, "tt", 27)["leakage"]
    dc_figure = typical["currents"]["leakage"]

    print(f"standby leakage at tt 27 C: {dc_figure:.4f} pA, with gmin and abstol ten times lower {lower:.4f} pA")
    assert lower == pytest.approx(dc_figure, rel=FLOOR_TOLERANCE)


def loop_solutions(forced, offset):
    """Where the offset of a broken loop crosses zero, interpolated linearly."""
    positive = offset > 0
    found = []
    for index in np.nonzero(positive[:-1] != positive[1:])[0]:
        left, right = offset[index], offset[index + 1]
        found.append(float(forced[index] + left / (left - right) * (forced[index + 1] - forced[index])))
    return found


def test_write_noise_margin_by_seevinck_loop(typical, tmp_path):
    margin = typical["write_butterfly"]["write_noise_margin"]
    vdd = supply("tt")
    cases = {"below": margin - NOISE_STEP, "above": margin + NOISE_STEP}
    lines = [
        "dense6t write noise margin by Seevinck's loop of two half-cells",
        f"vsupply vdd 0 {vdd}",
        f"vwl wl 0 {vdd}",
        "vbl bl 0 0",
        f"vblb blb 0 {vdd}",
        "vloop loop 0 0",
        "",
        "* Each instance serves as one half-cell, its input held by an ideal source. The loop",
        "* is broken at the q input of xqb, and each zero of offset is a DC solution of the",
        "* closed loop.",
    ]

    # The noise raises the q that the qb inverter sees and lowers the qb that the q
    # inverter sees, so it holds the old state q = 1, qb = 0 against the write.
    for case, noise in cases.items():
        lines += [
            f"xqb_{case} bl blb wl vdd 0 vdd 0 dense6t_cell",
            f"xq_{case} bl blb wl vdd 0 vdd 0 dense6t_cell",
            f"bq_{case} xqb_{case}.q 0 v = v(loop)",
            f"bqb_{case} xq_{case}.qb 0 v = v(xqb_{case}.qb) - {noise:.6f}",
            f"boffset_{case} offset_{case} 0 v = v(xq_{case}.q) + {noise:.6f} - v(loop)",
        ]
    offsets = [f"v(offset_{case})" for case in cases]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vloop {-0.05 * vdd:.4f} {1.05 * vdd:.4f} {LOOP_STEP}",
        f"wrdata loop.txt v(loop) {' '.join(offsets)}",
        ".endc",
        ".end",
    ]
    run("\n".join(lines), tmp_path, "tt", 27)
    vectors = wrdata.read(tmp_path / "loop.txt", ["v(loop)", *offsets])

    solutions = {}
    for case, name in zip(cases, offsets):
        offset = vectors[name]
        assert offset[0] > 0 > offset[-1], f"the {case} loop does not return above its input at the low end and below it at the high end"
        solutions[case] = loop_solutions(vectors["v(loop)"], offset)
    print(
        f"write noise margin {margin:.4f} V, DC solutions of the loop (q input of xqb): "
        + ", ".join(f"{cases[case]:.4f} V noise at {', '.join(f'{point:.4f}' for point in solutions[case])} V" for case in cases)
    )
    assert len(solutions["below"]) == 1, f"noise of {cases['below']:.4f} V leaves {len(solutions['below'])} DC solutions, where a cell that writes has one"
    assert len(solutions["above"]) == 3, f"noise of {cases['above']:.4f} V leaves {len(solutions['above'])} DC solutions, where a cell that keeps its old state has three"

    # Further past the margin the write's own solution vanishes and the old state stands
    # alone, so the single solution under the margin must lie on the write's side of the saddle.
    assert solutions["below"][0] < solutions["above"][1], "the single solution under the margin is the old state, not the written one"
