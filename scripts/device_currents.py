import argparse
import re
import shlex
import subprocess
import sys
from pathlib import Path

from coasize import kit, simulate

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = "cells/dense6t/dense6t_cell.spice"
DEVICES = {"pulldown": "XPD0", "access": "XPG0", "pullup": "XPU0"}
TEMPERATURES = (-40, 27, 125)

# VGS = VDS: the saturation current at the full supply, and a bias below threshold near the DRVs
BIASES = (1.8, 0.3)

# a current within 2% of tt's is typical
BAND = 0.02

PRINTED = re.compile(r"^i\((?P<source>[a-z0-9_]+)\) = (?P<value>\S+)$", re.MULTILINE)


class CurrentsError(RuntimeError):
    pass


def devices(schematic):
    """The model and parameters of PD0, PG0 and PU0 in the cell's schematic, by role."""
    schematic = Path(schematic)
    if not schematic.is_file():
        raise CurrentsError(f"{schematic}: file not found (make cells writes it)")
    lines = {line.split()[0]: line.split() for line in schematic.read_text().splitlines() if line.strip()}
    found = {}
    for role, name in DEVICES.items():
        if name not in lines or len(lines[name]) < 7:
            raise CurrentsError(f"{schematic}: no device line {name}")
        found[role] = (lines[name][5], lines[name][6:])
    return found


def source(role, bias):
    return f"v{role}_{round(bias * 1000)}"


def deck(process, temp, found):
    """One deck of every device at every bias, each with its own drain source."""
    lines = [f"lone devices of dense6t at {process} and {temp} C", *kit.model_section(process), f".temp {temp}"]
    for role, (model, parameters) in found.items():
        for bias in BIASES:
            name = f"{role}_{round(bias * 1000)}"
            if "pfet" in model:
                lines += [f"xd{name} d{name} 0 s{name} s{name} {model} {' '.join(parameters)}",
                          f"vs{name} s{name} 0 {bias}", f"{source(role, bias)} d{name} 0 0"]
            else:
                lines += [f"xd{name} d{name} g{name} 0 0 {model} {' '.join(parameters)}",
                          f"vg{name} g{name} 0 {bias}", f"{source(role, bias)} d{name} 0 {bias}"]
    sources = " ".join(f"i({source(role, bias)})" for role in found for bias in BIASES)
    lines += [".control", "set num_threads=1", "op", f"print {sources}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def currents(log, found):
    """Drain currents in uA by (role, bias) from a log, each flowing from drain to source."""
    printed = {match["source"]: match["value"] for match in PRINTED.finditer(log)}
    result = {}
    for role, (model, _) in found.items():
        for bias in BIASES:
            name = source(role, bias)
            if name not in printed:
                raise CurrentsError(f"the log prints no i({name})")
            try:
                value = float(printed[name])
            except ValueError:
                raise CurrentsError(f"i({name}) = {printed[name]!r} is not a number") from None
            current = value if "pfet" in model else -value
            if not current > 0:
                raise CurrentsError(f"i({name}) = {printed[name]}, which no {role} device at VGS = VDS conducts")
            result[role, bias] = current * 1e6
    return result


def skew(current, typical, band=BAND):
    if current > typical * (1 + band):
        return "fast"
    if current < typical * (1 - band):
        return "slow"
    return "typical"


def behaviour(table, process):
    """How a section's NMOS and PMOS compare with tt's at every temperature and bias, or 'mixed' with each."""
    seen = {}
    for temp in TEMPERATURES:
        for bias in BIASES:
            typical = table["tt", temp]
            here = table[process, temp]
            seen[temp, bias] = (skew(here["pulldown", bias], typical["pulldown", bias]),
                                skew(here["pullup", bias], typical["pullup", bias]))
    kinds = set(seen.values())
    if len(kinds) == 1:
        nmos, pmos = kinds.pop()
        return f"{nmos} NMOS with {pmos} PMOS"
    return "mixed: " + ", ".join(f"{nmos} NMOS with {pmos} PMOS at {temp} C and {bias:g} V"
                                 for (temp, bias), (nmos, pmos) in seen.items())


def tree_state(out):
    out = Path(out).resolve()
    excluded = [f":(exclude){out.relative_to(ROOT)}"] if out.is_relative_to(ROOT) else []
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changes = subprocess.run(["git", "status", "--porcelain", "--", ".", *excluded], cwd=ROOT, capture_output=True,
                             text=True)
    if commit.returncode or changes.returncode:
        raise CurrentsError(f"git could not tell the commit: {(commit.stderr or changes.stderr).strip()}")
    return commit.stdout.strip(), bool(changes.stdout.strip())


def ngspice_version():
    printed = subprocess.run([simulate._ngspice(), "-v"], capture_output=True, text=True).stdout
    found = re.search(r"ngspice-\S+", printed)
    return found.group(0) if found else "ngspice of unknown version"


def report(table, found, command, state):
    lines = [f"# written by scripts/device_currents.py: {command} at {state}",
             f"lone devices of {SCHEMATIC} with the sizes of " +
             ", ".join(f"{DEVICES[role]} ({model} {' '.join(parameters[:2])})" for role, (model, parameters)
                       in found.items()),
             f"drain current at VGS = VDS, NMOS source and body at ground, PMOS source and body at the bias, "
             f"the kit's sections without mismatch, {ngspice_version()}"]
    for bias, unit, scale in ((BIASES[0], "uA", 1), (BIASES[1], "nA", 1000)):
        lines += ["", f"at VGS = VDS = {bias:g} V, in {unit}",
                  f"{'section':8} {'temp':>5} {'pulldown':>10} {'access':>10} {'pullup':>10}"]
        for process in kit.CORNERS:
            for temp in TEMPERATURES:
                row = table[process, temp]
                lines.append(f"{process:8} {temp:>5} " + " ".join(f"{row[role, bias] * scale:>10.4g}"
                                                                  for role in ("pulldown", "access", "pullup")))
    lines += ["", f"against tt at the same temperature and bias, pulldown for NMOS and pullup for PMOS, "
                  f"typical within {BAND:.0%}:"]
    lines += [f"{process:8} {behaviour(table, process)}" for process in kit.CORNERS]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="drain currents of lone devices of dense6t's sizes in each "
                                                 "section of the kit")
    parser.add_argument("--out", default="scripts/device_currents.txt")
    parser.add_argument("--build", default="build/device_currents", help="folder of the decks")
    args = parser.parse_args(argv)

    command = shlex.join(["scripts/device_currents.py", *(argv if argv is not None else sys.argv[1:])])
    try:
        commit, changed = tree_state(args.out)
        found = devices(ROOT / SCHEMATIC)
        table = {}
        for process in kit.CORNERS:
            for temp in TEMPERATURES:
                folder = ROOT / args.build / f"{process}_{temp}"
                folder.mkdir(parents=True, exist_ok=True)
                (folder / "run.sp").write_text(deck(process, temp, found))
                code, log, _ = simulate.ngspice(folder)
                why = simulate.failure(code, log, folder)
                if why:
                    raise CurrentsError(f"{folder / 'run.sp'}: {why}")
                table[process, temp] = currents(log, found)
    except (CurrentsError, simulate.SimulationError, OSError) as error:
        print(f"device_currents: {error}", file=sys.stderr)
        return 1

    state = f"commit {commit}{' with uncommitted changes' if changed else ''}"
    text = report(table, found, command, state)
    Path(args.out).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
