"""Crossings run of the shortest benches"""
import argparse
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

# Shortest bench of each block
BENCHES = {
    "nic_unit": "vco_nic and vco_mirror",
    "nic_ac": "vco_nic, vco_mirror and vco_pair",
    "alc": "vco_alc, vco_pair and vco_tank in the whole circuit",
    "band": "vco_tank, vco_pair and the NIC code steps",
    "chip": "vco_buf, div2_cml, div8_tspc and vco_cal",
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

        text = table.read_text() if table.exists() else ""
        status = "ran" if text else f"no table (exit {result.returncode})"
        print(f"crossings: {bench} at {corner} {status} in {elapsed:.0f} s", flush=True)
        tables[corner] = (text, result.returncode, elapsed)
    return tables


def write_report(results, path, started, commit):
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
                lines.append(f"Ran in {elapsed:.0f} s; `signoff sim` exit code {code}.")
                lines.append("")
                lines.append(text.strip())
            else:
                lines.append(f"Did not run: `signoff sim` exit code {code}, no table written.")
            lines.append("")
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES))
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--report", default="doc/crossings.md")
    arguments = parser.parse_args()
    benches = arguments.bench or list(BENCHES)
    corners = arguments.corner or CORNERS
    keep = ROOT / "build/crossings"
    keep.mkdir(parents=True, exist_ok=True)
    started = datetime.now(timezone.utc)
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()

    # Run benches side by side, corners in turn
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {bench: pool.submit(run_bench, bench, corners, keep) for bench in benches}
        results = {bench: future.result() for bench, future in futures.items()}

    write_report(results, ROOT / arguments.report, started, commit)
    print(f"crossings: wrote {arguments.report}")
    missing = [(bench, corner) for bench, tables in results.items()
               for corner, (text, _, _) in tables.items() if not text]
    if missing:
        print(f"crossings: {len(missing)} runs wrote no table: {missing}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
