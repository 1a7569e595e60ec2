"""Crossings run of the shortest benches"""
import argparse
import json
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
CORNERS = ["ss_hot", "ff_cold", "ff_hot_low", "tt_rc_low", "tt_rc_high",
           "tt_res_low_cap_high", "tt_res_high_cap_low"]

# Benches run at each crossing
BENCHES = {
    "nic_unit": "vco_nic and vco_mirror",
    "nic_ac": "vco_nic, vco_mirror and vco_pair",
    "alc": "vco_alc, vco_pair and vco_tank in the whole circuit",
    "band": "vco_tank, vco_pair and the NIC code steps",
    "chip": "vco_buf, div2_cml, div8_tspc and vco_cal",
    "wave": "vco_pair and vco_alc: swing, hd3 and start-up from enable",
}


def run_bench(bench, corners, keep):
    """Run one bench at each corner in turn and keep its table."""
    tables = {}
    for corner in corners:
        print(f"crossings: {bench} at {corner}", flush=True)
        started = time.monotonic()
        result = subprocess.run(
            ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"],
            cwd=ROOT, capture_output=True, text=True)
        elapsed = time.monotonic() - started
        folder = ROOT / "build/signoff" / f"crossings.sim.{bench}"
        table = folder / "spec/table.md"

        # Keep the run's folder, since the next corner empties it
        saved = keep / bench / corner
        if saved.exists():
            shutil.rmtree(saved)
        if folder.exists():
            shutil.copytree(folder, saved)
        (keep / bench).mkdir(parents=True, exist_ok=True)
        (keep / bench / f"{corner}.log").write_text(result.stdout + result.stderr)

        (keep / bench / f"{corner}.run").write_text(json.dumps({"code": result.returncode, "seconds": elapsed}))
        text = table.read_text() if table.exists() else ""
        status = "ran" if text else f"no table (exit {result.returncode})"
        print(f"crossings: {bench} at {corner} {status} in {elapsed:.0f} s", flush=True)
        tables[corner] = (text, result.returncode, elapsed)
    return tables


def saved_tables(bench, corners, keep):
    """Tables, exit codes and times of runs kept from an earlier make crossings."""
    tables = {}
    for corner in corners:
        table = keep / bench / corner / "spec/table.md"
        record = keep / bench / f"{corner}.run"
        run = json.loads(record.read_text()) if record.exists() else {"code": None, "seconds": None}
        tables[corner] = (table.read_text() if table.exists() else "", run["code"], run["seconds"])
    return tables


def figures_of(keep, bench, corner):
    """Every 'name = value' line that the bench's post or command printed in a kept run."""
    folder = keep / bench / corner / "spec" / bench / corner
    found = []
    for name in ("post.log", "command.log"):
        path = folder / name
        if path.exists():
            for line in path.read_text().splitlines():
                left, equals, right = line.partition(" = ")
                if equals and " " not in left.strip():
                    found.append(f"{left.strip()} = {right.strip()}")
    return found


def write_report(results, path, started, commit, keep):
    lines = [
        "# Crossings",
        "",
        "Each block's shortest bench was run once at the crossings of the specification's ranges "
        "that the sign-off corners leave out, by `make crossings` "
        f"(scripts/crossings.py, commit {commit}, {started:%Y-%m-%d %H:%M} UTC). The corners are defined in "
        "crossings/crossings.toml. Each table below is the sign-off command's own table for that "
        "run; a bench that failed to run is listed with its exit code.",
        "",
        "| Corner | Process | vdd | Temperature | res, cap |",
        "|---|---|---|---|---|",
        "| ss_hot | ss | 1.7 V | 85 C | typical |",
        "| ff_cold | ff | 1.9 V | -40 C | typical |",
        "| ff_hot_low | ff | 1.7 V | 85 C | typical |",
        "| tt_rc_low | tt | 1.8 V | 27 C | low, low |",
        "| tt_rc_high | tt | 1.8 V | 27 C | high, high |",
        "| tt_res_low_cap_high | tt | 1.8 V | 27 C | low, high |",
        "| tt_res_high_cap_low | tt | 1.8 V | 27 C | high, low |",
        "",
    ]
    for bench, tables in results.items():
        lines += [f"## {bench}", "", f"Blocks: {BENCHES[bench]}.", ""]
        for corner, (text, code, elapsed) in tables.items():
            lines.append(f"### {bench} at {corner}")
            lines.append("")
            if text:
                timing = f"Ran in {elapsed:.0f} s" if elapsed is not None else "Ran; its time was not kept"
                exit_code = f"`signoff sim` exit code {code}" if code is not None else "its exit code was not kept"
                lines.append(f"{timing}; {exit_code}.")
                lines.append("")
                lines.append(text.strip())
                figures = figures_of(keep, bench, corner)
                if figures:
                    lines += ["", "Figures: " + ", ".join(figures) + "."]
            else:
                lines.append(f"Did not run: `signoff sim` exit code {code}, no table written.")
            lines.append("")
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES))
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--report", default="doc/crossings.md")
    parser.add_argument("--report-only", action="store_true",
                        help="write the report from the runs kept in build/crossings, running nothing")
    arguments = parser.parse_args()
    benches = arguments.bench or list(BENCHES)
    corners = arguments.corner or CORNERS
    keep = ROOT / "build/crossings"
    keep.mkdir(parents=True, exist_ok=True)
    started = datetime.now(timezone.utc)
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()

    # Run benches side by side, corners in turn
    # The kept runs record the commit and the start, so a report written
    # later from them still names the run that made its figures.
    record = keep / "run.json"
    if arguments.report_only:
        if not record.exists():
            print(f"crossings: no kept run in {keep}", file=sys.stderr)
            return 1
        run = json.loads(record.read_text())
        commit, started = run["commit"], datetime.fromisoformat(run["started"])
        print(f"crossings: writing the report from the runs of {commit} kept in {keep}", flush=True)
        results = {bench: saved_tables(bench, corners, keep) for bench in benches}
    else:
        record.write_text(json.dumps({"commit": commit, "started": started.isoformat()}))
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {bench: pool.submit(run_bench, bench, corners, keep) for bench in benches}
            results = {bench: future.result() for bench, future in futures.items()}

    write_report(results, ROOT / arguments.report, started, commit, keep)
    print(f"crossings: wrote {arguments.report}")
    missing = [(bench, corner) for bench, tables in results.items()
               for corner, (text, _, _) in tables.items() if not text]
    if missing:
        print(f"crossings: {len(missing)} runs wrote no table: {missing}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
