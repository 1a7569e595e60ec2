"""Draw the VCO core"""
import argparse
import importlib
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

from lib import Drawing  # noqa: E402

# Cells in drawing order; the core places the others
CELLS = ["vco_pair", "vco_tank", "vco_nic", "vco_mirror", "vco_core"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--output", default=str(ROOT / "build/gds"))
    parser.add_argument("--devices", default=str(ROOT / "build/layout/devices"))
    arguments = parser.parse_args()
    output = Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)

    # Draw each cell in its own layout
    for name in arguments.cells:
        module_name = name.removeprefix("vco_")
        if not (HERE / f"{module_name}.py").exists():
            print(f"layout: {name} has no drawing yet, skipped")
            continue
        module = importlib.import_module(module_name)
        drawing = Drawing()
        print(f"layout: drawing {name}", flush=True)
        cell = module.draw(drawing, Path(arguments.devices))
        path = output / f"{name}.gds"
        drawing.write(cell, path)
        print(f"layout: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
