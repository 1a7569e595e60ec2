"""Search harness for vco_cal under Icarus"""
import csv
import math
import re
import shutil
import subprocess
from pathlib import Path
from typing import NamedTuple

from .measure import MeasurementError
from .rules import COUNT_HZ, DEAD_COUNT, PASS_COUNT, PASS_HZ

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/vco_cal.sv"
VCO = ROOT / "benches/logic/vco_behaviour.sv"
SEARCH_BENCH = ROOT / "benches/logic/search_tb.sv"

CODES = 16
TABLE_VTUNE = 0.2
TABLE_COLUMNS = ["corner", "vtune", "code", "frequency_ghz"]
TIMEOUT_S = 60

# Printout of vvp
# A warning counts as a failure, since $readmemh only warns when a table
# file holds more entries than the VCO's 16 codes.
SIMULATOR_TROUBLE = re.compile(r"^\s*(ERROR|FATAL|WARNING)\b|error:", re.IGNORECASE)
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")
SEARCH = re.compile(r"^SEARCH code=(\d+) err=([01]) count=(\d+) busy=([01]) "
                    r"cycles=(\d+) time_ps=(\d+\.\d+)$")


class SimulationError(MeasurementError):
    """A logic simulation that did not run to a result."""


class SearchResult(NamedTuple):
    time_us: float
    code: int
    err: int


def checked_table(frequencies):
    """The 16 frequencies of codes 0 to 15 in Hz, each finite and not negative."""
    table = [float(value) for value in frequencies]
    if len(table) != CODES:
        raise MeasurementError(f"need {CODES} frequencies, one a code, have {len(table)}")
    for code, value in enumerate(table):
        if not math.isfinite(value) or value < 0:
            raise MeasurementError(f"code {code} has frequency {value}")
    return table


def exhaustive_code(frequencies):
    """Smallest code whose expected count reaches the pass count, or 15 when none does."""
    table = checked_table(frequencies)
    for code, value in enumerate(table):
        if value >= PASS_HZ:
            return code
    return CODES - 1


def trial_outcomes(frequency_hz):
    """Outcomes (passes, dead) that a trial at this frequency may have.

    A count within one of a threshold may fall on either side of it, so such
    a trial has two outcomes. A dead trial is taken as passing.
    """
    expected = frequency_hz / COUNT_HZ
    if abs(expected - DEAD_COUNT) < 1.0:
        return [(True, True), (False, False)]
    if expected < DEAD_COUNT:
        return [(True, True)]
    if abs(expected - PASS_COUNT) < 1.0:
        return [(True, False), (False, False)]
    return [(expected >= PASS_COUNT, False)]


def search_outcomes(frequencies):
    """Every (code, err) that the logic's rule can reach on this table.

    The rule starts from r = 0 and, for b = 3 down to 0, tests code
    r + 2^b - 1 and adds 2^b to r when that code fails. err is set by a
    dead trial or a result of 15.
    """
    table = checked_table(frequencies)
    states = {(0, False)}
    for bit in (3, 2, 1, 0):
        following = set()
        for result, error in states:
            trial = result + (1 << bit) - 1
            for passes, dead in trial_outcomes(table[trial]):
                following.add((result if passes else result + (1 << bit), error or dead))
        states = following
    return sorted((code, int(error or code == CODES - 1)) for code, error in states)


def read_tables(path, vtune=TABLE_VTUNE):
    """Tables of 16 frequencies in Hz at one vtune, by corner or case name.

    The file has the columns corner, vtune, code and frequency_ghz, and may
    hold comment lines that begin with #. Frequencies are rounded to 1 Hz,
    as the behavioural VCO holds them.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"frequency table {path} does not exist")
    lines = [line for line in path.read_text().splitlines()
             if line.strip() and not line.lstrip().startswith("#")]
    reader = csv.reader(lines)
    header = next(reader, None)
    if header is None or [name.strip() for name in header] != TABLE_COLUMNS:
        raise MeasurementError(f"{path} must begin with the columns {','.join(TABLE_COLUMNS)}, has {header}")
    found = {}
    for number, row in enumerate(reader, start=2):
        if len(row) != len(TABLE_COLUMNS):
            raise MeasurementError(f"{path}: row {number} has {len(row)} fields: {row}")
        name = row[0].strip()
        try:
            row_vtune = float(row[1])
            code = int(row[2])
            frequency = round(float(row[3]) * 1e9)
        except (ValueError, OverflowError) as error:
            raise MeasurementError(f"{path}: row {number} does not parse: {row}") from error
        if not name or not 0 <= code < CODES or not math.isfinite(frequency) or frequency < 0:
            raise MeasurementError(f"{path}: row {number} is out of range: {row}")
        if abs(row_vtune - vtune) > 1e-9:
            continue
        codes = found.setdefault(name, {})
        if code in codes:
            raise MeasurementError(f"{path}: {name} has code {code} twice at vtune {vtune}")
        codes[code] = frequency
    if not found:
        raise MeasurementError(f"{path} holds no table at vtune {vtune}")
    tables = {}
    for name, codes in found.items():
        if sorted(codes) != list(range(CODES)):
            raise MeasurementError(f"{path}: {name} has codes {sorted(codes)}, need 0 to {CODES - 1}")
        tables[name] = [codes[code] for code in range(CODES)]
    return tables


def write_table(frequencies, path):
    """Write the table for the behavioural VCO, one frequency in Hz a code, in hex."""
    table = checked_table(frequencies)
    lines = [f"{round(value):016x} // code {code} {value / 1e9:.6f} GHz" for code, value in enumerate(table)]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def compile_bench(sources, image):
    """Compile SystemVerilog sources into a vvp image with Icarus."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise SimulationError("Icarus Verilog (iverilog, vvp) is not installed")
    for source in sources:
        if not Path(source).is_file():
            raise SimulationError(f"source {source} does not exist")
    image = Path(image)
    image.parent.mkdir(parents=True, exist_ok=True)
    print(f"compiling {image.name} with Icarus", flush=True)
    result = subprocess.run(["iverilog", "-g2012", "-I", str(VCO.parent), "-o", str(image), *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise SimulationError(f"iverilog failed on {image.name}:\n{result.stdout}{result.stderr}")
    return image


def simulate(image, arguments, log, timeout=TIMEOUT_S):
    """Run a vvp image and return its printout; a crash or a time-out raises."""
    if shutil.which("vvp") is None:
        raise SimulationError("vvp is not installed")
    try:
        result = subprocess.run(["vvp", "-n", str(image), *arguments],
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{Path(image).name} ran past {timeout} s") from error
    text = result.stdout + result.stderr
    Path(log).write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{Path(image).name} exited with {result.returncode}:\n{text}")
    return text


def unexpected_lines(text, known):
    """Lines of a printout that are neither known nor the simulator's $finish."""
    trouble = []
    for line in text.splitlines():
        if not line.strip() or FINISH.match(line.strip()):
            continue
        if SIMULATOR_TROUBLE.search(line) or not any(pattern.match(line.strip()) for pattern in known):
            trouble.append(line)
    return trouble


def parse_search(text):
    """Search time in us, code and err from the search bench's printout."""
    if re.search(r"^SEARCH timeout", text, re.MULTILINE):
        raise SimulationError("the search never reached done")
    trouble = unexpected_lines(text, [SEARCH])
    if trouble:
        raise SimulationError("search printout has lines that do not parse:\n" + "\n".join(trouble))
    found = [SEARCH.match(line.strip()) for line in text.splitlines() if line.startswith("SEARCH")]
    if len(found) != 1:
        raise SimulationError(f"search printout has {len(found)} result lines, need exactly one")
    code, err, _count, _busy, _cycles, time_ps = found[0].groups()
    if int(code) >= CODES:
        raise SimulationError(f"search printout gives code {code}")
    return SearchResult(float(time_ps) * 1e-6, int(code), int(err))


def run_table(table_file, folder):
    """Run vco_cal against a table file already written; returns a SearchResult."""
    folder = Path(folder)
    image = compile_bench([RTL, VCO, SEARCH_BENCH], folder / "search_tb.vvp")
    text = simulate(image, [f"+table={Path(table_file).resolve()}"], folder / "search.log")
    return parse_search(text)


def run_search(frequencies, folder):
    """Search time from rst_n release to done (us), final code and err of vco_cal on a table."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table_file = write_table(frequencies, folder / "table.hex")
    result = run_table(table_file, folder)
    print(f"search in {folder.name}: code {result.code}, err {result.err}, "
          f"{result.time_us:.3f} us", flush=True)
    return result
