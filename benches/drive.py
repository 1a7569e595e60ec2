"""Command benches that run their own decks"""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import post  # noqa: E402
from kainic import sweep  # noqa: E402
from kainic.measure import MeasurementError  # noqa: E402

# Run the two vtune ends of a sweep side by side
PARALLEL = 2

# Lines of an ngspice log that void its run
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|error:|timestep too small|simulation\(s\) aborted|"
                     r"no such vector|unable to open|is not a valid|undefined parameter|"
                     r"too (few|many) parameters for subcircuit|warning from checkvalid|ic on non-existent node",
                     re.IGNORECASE)


class Deck:
    """One ngspice run in its own folder under the bench's run folder."""

    def __init__(self, folder, title, includes, parameters, body, control=""):
        self.folder = Path(folder)
        self.title = title
        self.includes = includes
        self.parameters = parameters
        self.body = body
        self.control = control

    def text(self):
        lines = [f"* {self.title}"]
        lines += [f'.include "{path}"' for path in self.includes]
        if self.parameters:
            lines.append(".param " + " ".join(f"{name}={value:.6g}" for name, value in self.parameters.items()))
        if self.control:
            lines += [".control", self.control, ".endc"]
        lines += [f'.include "{ROOT / self.body}"', ".end"]
        return "\n".join(lines) + "\n"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; run this bench through signoff")
    return value


def common_includes():
    return [environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
            ROOT / "cells/kainic_vco.spice", ROOT / "benches/fixture.spice"]


def log_failures(text):
    """Lines of an ngspice log that void its run."""
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


def run_decks(decks):
    """Run the decks, PARALLEL at a time, and fail on any run that failed."""
    waiting = list(decks)
    running = []
    failures = []
    while waiting or running:
        while waiting and len(running) < PARALLEL:
            deck = waiting.pop(0)
            deck.folder.mkdir(parents=True, exist_ok=True)
            (deck.folder / "deck.sp").write_text(deck.text())
            print(f"starting {deck.folder.name}: {deck.title}", flush=True)
            log = open(deck.folder / "run.log", "w")
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=deck.folder,
                                       stdout=log, stderr=subprocess.STDOUT)
            running.append((deck, process, log, time.monotonic()))
        time.sleep(1.0)
        for entry in list(running):
            deck, process, log, started = entry
            if process.poll() is None:
                continue
            running.remove(entry)
            log.close()
            text = (deck.folder / "run.log").read_text(errors="replace")
            found = log_failures(text)
            if process.returncode != 0:
                found.append(f"ngspice exit code {process.returncode}")
            if "Transient op finished" in text:
                print(f"{deck.folder.name}: the operating point converged only by ngspice's transient fallback")
            elapsed = time.monotonic() - started
            if found:
                failures.append(f"{deck.folder.name}: {found[0]} (see {deck.folder / 'run.log'})")
                print(f"{deck.folder.name} failed after {elapsed:.0f} s", flush=True)
            else:
                print(f"{deck.folder.name} done in {elapsed:.0f} s", flush=True)
    if failures:
        raise MeasurementError("; ".join(failures))


def sweep_deck(folder, tune_name, codes):
    tune = post.TUNES[tune_name]
    parameters = {"tune": tune, "warmup": sweep.WARMUP, "dwell": sweep.DWELL, "stop": sweep.stop_time(codes)}
    title = f"code sweep 0 to {codes - 1} at vtune {tune} V, {os.environ.get('SIGNOFF_CORNER', '')}"
    return Deck(folder / post.SWEEP_FOLDERS[tune_name], title,
                common_includes() + [ROOT / "benches/sweep_sources.spice"], parameters, "benches/band.sp")


def startup_deck(folder, code, tune_name):
    tune = post.TUNES[tune_name]
    parameters = {f"bit{bit}": (code >> bit) & 1 for bit in range(4)}
    parameters |= {"tune": tune, "stop": post.STARTUP_TIME}
    control = "set probes = ( " + " ".join(post.run_probes().values()) + " )"
    title = f"start-up at code {code}, vtune {tune} V, {os.environ.get('SIGNOFF_CORNER', '')}"
    return Deck(folder / post.startup_folder(code, tune_name), title,
                common_includes(), parameters, "benches/wave.sp", control)


def band(folder):
    run_decks([sweep_deck(folder, name, post.BAND_CODES[name]) for name in post.TUNES])
    post.band(folder)


def current(folder):
    run_decks([sweep_deck(folder, name, post.SHORT_CODES) for name in post.TUNES])
    post.current(folder)


def wave(folder):
    run_decks([sweep_deck(folder, "low", post.SHORT_CODES)])
    codes = post.startup_codes(folder)
    print("starting", ", ".join(str(code) for code in codes), "from enable at both vtune ends")
    run_decks([startup_deck(folder, code, name) for code in codes for name in post.TUNES])
    post.wave(folder)


COMMANDS = {"band": band, "current": current, "wave": wave}


def dispatch(commands, arguments, script):
    """Run the one command that the arguments name, in signoff's run folder."""
    if len(arguments) != 1 or arguments[0] not in commands:
        print(f"usage: {script} {{{'|'.join(commands)}}}", file=sys.stderr)
        return 2
    started = time.monotonic()
    try:
        commands[arguments[0]](Path(environment("SIGNOFF_DIR")))
    except MeasurementError as error:
        print(f"bench {arguments[0]} failed: {error}", file=sys.stderr)
        return 1
    print(f"bench {arguments[0]} took {time.monotonic() - started:.0f} s")
    return 0


def main(arguments):
    return dispatch(COMMANDS, arguments, "drive.py")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
