"""Self-checking logic bench and reset test"""
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kainic import search  # noqa: E402
from kainic.measure import MeasurementError  # noqa: E402
from kainic.search import SimulationError  # noqa: E402

MODEL_TABLES = ROOT / "tests/cases/model_frequencies.csv"
OWN_TABLES = ROOT / "tests/cases/logic_tables.csv"
LOGIC_BENCH = ROOT / "benches/logic/logic_tb.sv"
RESET_BENCH = ROOT / "benches/logic/reset_tb.sv"

CORNERS = ("tt", "ss_cold", "ff_hot")

# Relaxing VCO from code 6 on
RELAX_FROM = 6
RELAX_HZ = 1.2e9

# Scale the table for vtune held outside 0.2 to 1.6 V
# Below 0.2 V the VCO runs faster than the table, and vtune left high
# makes it slower.
VTUNE_SCALES = {"vtune_low": 1.08, "vtune_high": 0.85}

# Reset pulses in mid-search
# Each pulse starts after an edge counted from release and lasts a number of
# cycles. Edge 1 comes before the first trial, edge 17 inside the second
# trial's window, and edge 45 after done.
RESET_PULSES = {"reset_early": (1, 2), "reset_window": (17, 3), "reset_after_done": (45, 3)}

CASE = re.compile(r"^CASE name=(\S+) (?:code=(\d+) err=([01]) count=(\d+) time_ns=(\d+\.\d+) "
                  r"allowed=(\d+/[01](?:,\d+/[01])*)|timeout)$")
FAIL = re.compile(r"^FAIL case=(\S+) check=(\w+) (.+)$")
LOGIC = re.compile(r"^LOGIC cases=(\d+) failures=(\d+)$")
UNKNOWN = re.compile(r"^UNKNOWN scenario=(\w+) phase=(reset|release) bit=([\w\[\]]+) time_ns=(\d+\.\d+)$")
RESET = re.compile(r"^RESET scenarios=(\d+) samples=(\d+) unknown=(\d+)$")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; run this bench through signoff")
    return value


def build_cases(model_tables, own_tables):
    """Cases of the bench: name, table of 16 frequencies in Hz, reset pulse edge and length."""
    missing = [corner for corner in CORNERS if corner not in model_tables]
    if missing:
        raise MeasurementError(f"the model's table has no corner {', '.join(missing)}")
    cases = []

    # Add the model's corners as they are
    for corner in CORNERS:
        cases.append((corner, model_tables[corner], 0, 0))

    # Scale each corner for vtune outside its range
    for label, scale in VTUNE_SCALES.items():
        for corner in CORNERS:
            cases.append((f"{label}_{corner}", [value * scale for value in model_tables[corner]], 0, 0))

    # Stop or relax the VCO
    cases.append(("dead", [0.0] * search.CODES, 0, 0))
    for corner in CORNERS:
        relaxing = [value if code < RELAX_FROM else RELAX_HZ
                    for code, value in enumerate(model_tables[corner])]
        cases.append((f"relaxing_{corner}", relaxing, 0, 0))

    # Pulse rst_n low in mid-search
    for label, (edge, cycles) in RESET_PULSES.items():
        cases.append((f"{label}_tt", model_tables["tt"], edge, cycles))

    # Add the bench's own tables
    for name, table in own_tables.items():
        cases.append((name, table, 0, 0))

    # Refuse names that the case list cannot carry
    names = [name for name, _, _, _ in cases]
    for name in names:
        if not re.fullmatch(r"\w+", name) or names.count(name) > 1:
            raise MeasurementError(f"case name {name!r} is not a single unique word")
    return cases


def write_cases(cases, folder):
    """Write each case's table and the case list that the bench reads."""
    tables = folder / "tables"
    tables.mkdir(parents=True, exist_ok=True)
    lines = []
    for name, table, edge, cycles in cases:
        path = search.write_table(table, tables / f"{name}.hex")
        lines.append(f"{name} {path.resolve()} {edge} {cycles}")
    listing = folder / "cases.txt"
    listing.write_text("\n".join(lines) + "\n")
    return listing


def parse_logic(text, names):
    """Failures and each case's end state from the self-checking bench's printout.

    Returns the failure count and, by case, a tuple of code, err, count,
    time to done in ns and the allowed code/err pairs, or None for a case
    that timed out.
    """
    trouble = search.unexpected_lines(text, [CASE, FAIL, LOGIC])
    if trouble:
        raise SimulationError("logic bench printout has lines that do not parse:\n" + "\n".join(trouble))
    lines = [line.strip() for line in text.splitlines()]
    summaries = [LOGIC.match(line) for line in lines if LOGIC.match(line)]
    if len(summaries) != 1:
        raise SimulationError(f"logic bench printout has {len(summaries)} summary lines, need exactly one")
    cases, failures = (int(value) for value in summaries[0].groups())
    results = {}
    reported = []
    for match in (CASE.match(line) for line in lines):
        if not match:
            continue
        name, code, err, count, time_ns, allowed = match.groups()
        reported.append(name)
        if code is None:
            results[name] = None
        else:
            pairs = sorted(tuple(int(value) for value in pair.split("/")) for pair in allowed.split(","))
            results[name] = (int(code), int(err), int(count), float(time_ns), pairs)
    if reported != list(names) or cases != len(names):
        raise SimulationError(f"logic bench reported cases {reported}, expected {list(names)}")
    failed = [FAIL.match(line) for line in lines if FAIL.match(line)]
    if len(failed) != failures:
        raise SimulationError(f"logic bench printed {len(failed)} failures but counted {failures}")
    unknown = sorted({match.group(1) for match in failed} - set(names))
    if unknown:
        raise SimulationError(f"logic bench failed cases it never ran: {', '.join(unknown)}")
    return failures, results


def parse_reset(text):
    """Unknown output bits in the reset test's printout."""
    trouble = search.unexpected_lines(text, [UNKNOWN, RESET])
    if trouble:
        raise SimulationError("reset test printout has lines that do not parse:\n" + "\n".join(trouble))
    lines = [line.strip() for line in text.splitlines()]
    summaries = [RESET.match(line) for line in lines if RESET.match(line)]
    if len(summaries) != 1:
        raise SimulationError(f"reset test printout has {len(summaries)} summary lines, need exactly one")
    scenarios, samples, unknown = (int(value) for value in summaries[0].groups())
    if scenarios < 1 or samples < 1:
        raise SimulationError(f"reset test ran {scenarios} scenarios and {samples} samples")
    listed = sum(1 for line in lines if UNKNOWN.match(line))
    if listed != unknown:
        raise SimulationError(f"reset test listed {listed} unknown bits but counted {unknown}")
    return unknown


def describe(pairs):
    """Code and err pairs as text, such as 8/0 9/0."""
    return " ".join(f"{code}/{err}" for code, err in pairs)


def report(cases, results):
    """Print each case's end state, the rule's outcomes and the exhaustive sweep.

    The bench's own expected outcomes must equal those of the rule in
    kainic.search, since both walk the same rule over the same table.
    """
    print(f"  {'case':24s} {'logic':14s} {'rule allows':22s} exhaustive")
    differ = 0
    for name, table, _, _ in cases:
        outcomes = search.search_outcomes(table)
        exhaustive = search.exhaustive_code(table)
        result = results[name]
        if result is None:
            logic = "timeout"
        else:
            code, err, _, time_ns, allowed = result
            logic = f"{code}/{err} {time_ns / 1000:.3f} us"
            if allowed != outcomes:
                raise SimulationError(f"case {name}: the bench allows {describe(allowed)}, "
                                      f"the rule gives {describe(outcomes)}")
        if exhaustive in {code for code, _ in outcomes}:
            verdict = "agrees"
        else:
            differ += 1
            verdict = "differs"
        print(f"  {name:24s} {logic:14s} {describe(outcomes):22s} {exhaustive:2d} {verdict}")
    print(f"the rule and the exhaustive sweep differ on {differ} of {len(cases)} cases")


def run_logic(cases, folder, rtl=search.RTL):
    """Run the self-checking bench on the cases; returns failures and end states."""
    names = [name for name, _, _, _ in cases]
    listing = write_cases(cases, folder)
    print(f"{len(cases)} cases written to {listing.name}")
    image = search.compile_bench([rtl, search.VCO, LOGIC_BENCH], folder / "logic_tb.vvp")
    print("running the self-checking bench", flush=True)
    text = search.simulate(image, [f"+cases={listing.resolve()}"], folder / "logic_tb.log")
    failures, results = parse_logic(text, names)
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(f"  {line}")
    return failures, results


def run_reset(folder, rtl=search.RTL):
    """Run the reset test; returns the count of unknown output bits."""
    image = search.compile_bench([rtl, RESET_BENCH], folder / "reset_tb.vvp")
    print("running the reset test, fdiv off, running and starting late", flush=True)
    text = search.simulate(image, [], folder / "reset_tb.log")
    unknown = parse_reset(text)
    for line in text.splitlines():
        if line.startswith("UNKNOWN"):
            print(f"  {line}")
    return unknown


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    print(f"logic bench in {folder}, corner {os.environ.get('SIGNOFF_CORNER', 'not set')}", flush=True)

    # Gather the cases
    print(f"reading {MODEL_TABLES.relative_to(ROOT)} and {OWN_TABLES.relative_to(ROOT)}")
    cases = build_cases(search.read_tables(MODEL_TABLES), search.read_tables(OWN_TABLES))

    # Run the self-checking bench
    failures, results = run_logic(cases, folder)
    print("end state (code/err) of each case, against the rule and the exhaustive sweep:")
    report(cases, results)
    print(f"self-checking bench: {failures} failures in {len(cases)} cases")

    # Run the reset test
    unknown = run_reset(folder)
    print(f"reset test: {unknown} unknown output bits")

    print(f"failures = {failures}")
    print(f"reset_unknown = {unknown}")


def main():
    started = time.monotonic()
    try:
        run(Path(environment("SIGNOFF_DIR")))
    except MeasurementError as error:
        print(f"bench logic failed: {error}", file=sys.stderr)
        return 1
    print(f"bench logic took {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
