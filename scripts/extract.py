"""Extract the drawn cells with parallel fingers merged"""
import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kainic.extraction import ExtractionError, finish, parse, total_capacitance_ff  # noqa: E402

FINISHED = "EXTRACT FINISHED"
FAILED = "EXTRACT FAILED"

# Magic script for one cell
# The settings after 'ext2spice lvs' are those of signoff's own extraction,
# so that both see the same devices and capacitors. The flat copy is
# extracted twice, finger by finger for the junction sums, then merged.
MAGIC_SCRIPT = """\
crashbackups stop
if {{[catch {{
drc off
gds read "{gds}"
if {{[cellname list exists "{cell}"] eq 0}} {{ error "the GDS has no cell {cell}" }}
load "{cell}"
select top cell
expand
flatten "{flat}"
load "{flat}"
select top cell
port makeall
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice merge none
ext2spice -o fingers.spice
ext2spice merge conservative
ext2spice -o merged.spice
}} problem]}} {{ puts "{failed}: $problem" }} else {{ puts "\\n{finished}" }}
quit -noprompt
"""


def magic_rc():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise ExtractionError("PDK_ROOT is not set")
    path = Path(kit) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not path.is_file():
        raise ExtractionError(f"no Magic setup at {path}")
    return path


def run_magic(cell, gds, work):
    """Run Magic on one cell; returns the unmerged and merged netlists' text."""
    work.mkdir(parents=True, exist_ok=True)
    for old in ("fingers.spice", "merged.spice"):
        (work / old).unlink(missing_ok=True)
    script = work / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds.resolve(), cell=cell, flat=f"{cell}_flat",
                                          failed=FAILED, finished=FINISHED))
    log = work / "magic.log"
    with open(log, "w") as handle:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rc()), script.name],
                                cwd=work, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")

    # Check that Magic got to the end
    failures = [line for line in text.splitlines() if line.startswith(FAILED)]
    if failures or FINISHED not in text or result.returncode != 0:
        reason = failures[0] if failures else f"Magic stopped (exit {result.returncode}) before the end"
        raise ExtractionError(f"{cell}: {reason}; see {log}")
    outputs = []
    for name in ("fingers.spice", "merged.spice"):
        path = work / name
        if not path.is_file() or path.stat().st_size == 0:
            raise ExtractionError(f"{cell}: Magic wrote no {name}; see {log}")
        outputs.append(path.read_text())
    return outputs


def extract(cell, gds_folder, schematic_folder, output, work_folder):
    gds = gds_folder / f"{cell}.gds"
    schematic_path = schematic_folder / f"{cell}.spice"

    # Drop the last netlist, so that a failed run leaves none behind
    (output / f"{cell}.spice").unlink(missing_ok=True)
    for path in (gds, schematic_path):
        if not path.is_file():
            raise ExtractionError(f"{cell}: {path} is missing")
    schematic = parse(schematic_path.read_text(), cell)

    # Extract with Magic
    start = time.monotonic()
    print(f"extract: {cell}: Magic on {gds.relative_to(ROOT) if gds.is_relative_to(ROOT) else gds}", flush=True)
    fingers_text, merged_text = run_magic(cell, gds, work_folder / cell)
    fingers = parse(fingers_text)
    merged = parse(merged_text)
    print(f"extract: {cell}: {len(fingers.devices)} devices merged into {len(merged.devices)}, "
          f"{total_capacitance_ff(merged):.1f} fF of wiring in {time.monotonic() - start:.1f} s", flush=True)

    # Match the schematic and write the netlist
    text, notes = finish(merged, fingers, schematic, cell, gds.name)
    for label in notes["extra_labels"]:
        print(f"extract: {cell}: label {label} is no port of the schematic and stays an inner net")
    if notes["unmatched"]:
        print(f"extract: {cell}: no one-to-one match for {', '.join(notes['unmatched'])}; "
              "their inner nets keep Magic's names")
    if notes["unnamed"]:
        print(f"extract: {cell}: inner nets without a schematic name: {', '.join(notes['unnamed'])}")
    output.mkdir(parents=True, exist_ok=True)
    path = output / f"{cell}.spice"
    path.write_text(text)
    print(f"extract: {cell}: wrote {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default=str(ROOT / "build/gds"))
    parser.add_argument("--schematics", default=str(ROOT / "cells"))
    parser.add_argument("--output", default=str(ROOT / "build/extracted"))
    parser.add_argument("--work", default=str(ROOT / "build/extract"))
    arguments = parser.parse_args()
    failed = []
    for cell in arguments.cells:
        try:
            extract(cell, Path(arguments.gds), Path(arguments.schematics), Path(arguments.output),
                    Path(arguments.work))
        except (ExtractionError, OSError) as error:
            print(f"extract: FAILED {error}", file=sys.stderr, flush=True)
            failed.append(cell)
    if failed:
        print(f"extract: {len(failed)} of {len(arguments.cells)} cells failed: {' '.join(failed)}", file=sys.stderr)
        return 1
    print(f"extract: {len(arguments.cells)} cells extracted")
    return 0


if __name__ == "__main__":
    sys.exit(main())
