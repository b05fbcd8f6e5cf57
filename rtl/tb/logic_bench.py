"""tia_ctrl's Icarus testbench and reset test, and its settle counts against the range-change run."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
RTL = os.path.join(ROOT, "rtl", "tia_ctrl.sv")
BENCHES = {
    "sequence": os.path.join(ROOT, "rtl", "tb", "tia_ctrl_tb.sv"),
    "reset": os.path.join(ROOT, "rtl", "tb", "tia_ctrl_reset_tb.sv"),
}
REQUIRED = {
    "sequence": ["checks", "failures", "unknown_outputs", "clock_period_ns",
                 "reset_clocks", "settle_1m_clocks", "settle_4m_clocks"],
    "reset": ["checks", "failures", "unknown_outputs"],
}
SETTLING_CSV = os.path.join(ROOT, "doc", "range_change.csv")
LIMITS = os.path.join(ROOT, "signoff", "tia.limits.toml")
SETTLING_HEADER = ["transition", "range_mhz", "settle_us"]
RESET_CLOCKS_MIN = 200
SIMULATION_TIMEOUT_S = 300


class BenchError(Exception):
    pass


def parse_results(text, required):
    """The 'name = number' lines of a vvp run; every required name must be there once."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise BenchError(f"unreadable value in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise BenchError(f"non-finite value in '{line.strip()}'")
        if name in values:
            raise BenchError(f"{name} printed twice")
        values[name] = value
    missing = [name for name in required if name not in values]
    if missing:
        raise BenchError("missing result lines: " + ", ".join(missing))
    return values


def read_settling(path):
    """Rows (transition, range_mhz, settle_us) of the range-change run, with both ranges present.

    Lines that start with '#' are comments, such as the line that names the generator.
    """
    if not os.path.isfile(path):
        raise BenchError(f"missing settling file {path}")
    with open(path) as handle:
        lines = [(number, line.strip()) for number, line in enumerate(handle, start=1)]
    lines = [(number, line) for number, line in lines if not line.startswith("#")]
    while lines and not lines[-1][1]:
        lines.pop()
    if not lines or [field.strip() for field in lines[0][1].split(",")] != SETTLING_HEADER:
        raise BenchError(f"{path}: header is not '{','.join(SETTLING_HEADER)}'")
    rows = []
    for number, line in lines[1:]:
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != 3 or not fields[0]:
            raise BenchError(f"{path}:{number}: expected transition,range_mhz,settle_us")
        try:
            range_mhz = float(fields[1])
            settle_us = float(fields[2])
        except ValueError:
            raise BenchError(f"{path}:{number}: unreadable number") from None
        if range_mhz not in (1.0, 4.0):
            raise BenchError(f"{path}:{number}: range_mhz must be 1 or 4")
        if not math.isfinite(settle_us) or settle_us < 0:
            raise BenchError(f"{path}:{number}: settle_us must be a finite time")
        rows.append((fields[0], int(range_mhz), settle_us))
    for range_mhz in (1, 4):
        if not any(row[1] == range_mhz for row in rows if not is_startup(row[0])):
            raise BenchError(f"{path}: no range change into the {range_mhz} MHz range")
    return rows


def is_startup(transition):
    return transition.lower().startswith(("startup", "reset"))


def startup_limit_us(path=LIMITS):
    """The start-up row's limit from the specification's limits."""
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    for row in limits.get("spec", []):
        if row.get("name") == "startup" and "max" in row:
            return float(row["max"])
    raise BenchError(f"{path}: no startup row with a max")


def settle_misses(counts, rows, startup_us):
    """Every way the counts fall short of the measured settling, one message a miss."""
    clock_us = counts["clock_period_ns"] / 1000.0
    settle_clocks = {1: counts["settle_1m_clocks"], 4: counts["settle_4m_clocks"]}
    reset_clocks = counts["reset_clocks"]
    misses = []
    for transition, range_mhz, settle_us in rows:
        if is_startup(transition):
            if not reset_clocks * clock_us > settle_us:
                misses.append(f"reset hold {reset_clocks * clock_us:g} us does not exceed "
                              f"{transition} settling of {settle_us:g} us")
            continue
        held_us = settle_clocks[range_mhz] * clock_us
        if not held_us > settle_us:
            misses.append(f"{range_mhz} MHz settle count {held_us:g} us does not exceed "
                          f"{transition} settling of {settle_us:g} us")
    if reset_clocks < RESET_CLOCKS_MIN:
        misses.append(f"reset_clocks {reset_clocks:g} is under {RESET_CLOCKS_MIN}")
    if reset_clocks * clock_us < startup_us:
        misses.append(f"reset hold {reset_clocks * clock_us:g} us is under the start-up "
                      f"limit of {startup_us:g} us")
    return misses


def simulate(name, sources, work, defines=(), label=None):
    """Compiles and runs one testbench; its figures, or BenchError when a tool fails."""
    label = label or name
    image = os.path.join(work, f"{label.replace(' ', '_')}.vvp")
    commands = [
        ["iverilog", "-g2012", *defines, "-I", os.path.dirname(BENCHES[name]), "-o", image,
         *sources, BENCHES[name]],
        ["vvp", "-n", image],
    ]
    output = ""
    for command in commands:
        try:
            run = subprocess.run(command, capture_output=True, text=True, cwd=work,
                                 timeout=SIMULATION_TIMEOUT_S)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BenchError(f"{command[0]}: {error}") from None
        output = run.stdout
        for line in run.stdout.splitlines():
            if line.startswith("FAIL"):
                print(f"{label}: {line}")
        if run.returncode != 0:
            sys.stderr.write(run.stdout + run.stderr)
            raise BenchError(f"{command[0]} exited with {run.returncode} on the {label} bench")
    values = parse_results(output, REQUIRED[name])
    if values["checks"] < 1:
        raise BenchError(f"the {label} bench made no checks")
    return values


def check_netlist(rtl, netlist, work):
    """Both testbenches on a gate-level netlist, with the RTL's counts; exit status 1 on any failure."""
    cells = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "ihp-sg13g2",
                         "verilog", "sg13g2_stdcell.v")
    try:
        for path in (cells, netlist):
            if not os.path.isfile(path):
                raise BenchError(f"missing {path}")
        counts = simulate("sequence", [rtl], work)
        defines = ["-DNETLIST"] + [f"-D{name.upper()}={int(counts[name])}"
                                   for name in ("reset_clocks", "settle_1m_clocks", "settle_4m_clocks")]
        runs = [simulate(name, [cells, netlist], work, defines, f"netlist {name}") for name in BENCHES]
    except BenchError as error:
        print(f"netlist bench error: {error}", file=sys.stderr)
        return 1
    failures = int(sum(run["failures"] for run in runs))
    unknown = int(sum(run["unknown_outputs"] for run in runs))
    print(f"netlist_failures = {failures}")
    print(f"netlist_unknown_outputs = {unknown}")
    return 0 if failures == 0 and unknown == 0 else 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=RTL)
    parser.add_argument("--settling", default=SETTLING_CSV)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "logic")))
    parser.add_argument("--netlist", help="run both testbenches on this gate-level netlist instead")
    args = parser.parse_args(argv)
    args.rtl = os.path.abspath(args.rtl)
    os.makedirs(args.work, exist_ok=True)
    if args.netlist:
        return check_netlist(args.rtl, os.path.abspath(args.netlist), args.work)

    try:
        sequence = simulate("sequence", [args.rtl], args.work)
        reset = simulate("reset", [args.rtl], args.work)
    except BenchError as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1

    # A settling file that cannot be read counts as one failure, as does each miss.
    try:
        misses = settle_misses(sequence, read_settling(args.settling), startup_limit_us())
    except BenchError as error:
        misses = [str(error)]
    for miss in misses:
        print(f"settling: FAIL {miss}")

    failures = int(sequence["failures"] + reset["failures"]) + len(misses)
    print(f"sequence_checks = {int(sequence['checks'])}")
    print(f"reset_checks = {int(reset['checks'])}")
    print(f"settle_1m_us = {sequence['settle_1m_clocks'] * sequence['clock_period_ns'] / 1000:g}")
    print(f"settle_4m_us = {sequence['settle_4m_clocks'] * sequence['clock_period_ns'] / 1000:g}")
    print(f"reset_hold_us = {sequence['reset_clocks'] * sequence['clock_period_ns'] / 1000:g}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {int(sequence['unknown_outputs'] + reset['unknown_outputs'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
