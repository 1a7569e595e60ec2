"""Model frequency table for the logic bench"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import plots  # noqa: E402

TUNES = (0.2, 0.9, 1.6)
OUTPUT = ROOT / "tests/cases/model_frequencies.csv"


def table_text(tables, source):
    """CSV of every corner's model frequencies, with its origin in the first line."""
    lines = [f"# Written by scripts/model_table.py from {source}: the model bench's frequencies "
             f"at vtune 0.2, 0.9 and 1.6 V, codes 0 to 15",
             "corner,vtune,code,frequency_ghz"]
    for corner, table in tables.items():
        for index, tune in enumerate(TUNES):
            for code in range(plots.MODEL_CODES):
                value = table[code][index]
                if value != value:
                    raise plots.RunError(f"{corner}: code {code} at vtune {tune} V has no LC mode in the model")
                lines.append(f"{corner},{tune},{code},{value:.4f}")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) not in (2, 3):
        print("usage: model_table.py RUN NAME [OUTPUT]", file=sys.stderr)
        return 2
    run, name = Path(arguments[0]), arguments[1]
    output = Path(arguments[2]) if len(arguments) == 3 else OUTPUT
    try:
        tables = {}
        for corner in plots.corner_names():
            path = plots.bench_file(run, "model", corner, "command.log")
            print(f"model_table: reading {path}")
            tables[corner] = plots.read_model(path, agreement_needed=corner == plots.TYPICAL)["table"]
        output.write_text(table_text(tables, name))
    except plots.RunError as error:
        print(f"model_table: {error}", file=sys.stderr)
        return 1
    print(f"model_table: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
