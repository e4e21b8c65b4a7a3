"""Table of results for the datasheet from one sign-off run.

Usage: python3 scripts/results_table.py SPEC_DIR RUN_NAME [CONFIG ...]

SPEC_DIR is the spec folder of a `signoff run` (build/signoff/rubato/spec),
which holds values.csv (every figure at every corner) and table.md (each row's
status as signoff judged it). The rows, limits and units come from the
configurations (default: signoff/rubato.toml and the limits it includes). The
markdown table goes to standard output, one line a row, the corners in
columns, and names the run in its caption.
"""

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "slow_cold", "fast_hot"]

# decks and cells that hold the drawn blocks
DRAWN_INCLUDES = ("channel.sp", "sigma_array.sp", "ladder.sp")
DRAWN_CELLS = {"rubato_array", "rubato_ladder"}

# what a figure comes from, by the bench that prints it
SOURCES = {
    "model": "model, parameters from the extracted array and ladder and the other schematics",
    "agreement": "model and transistors, extracted array and ladder",
    "logic": "Icarus",
    "flow": "OpenROAD, routed",
}


class ResultsError(Exception):
    pass


def rows_of(config_paths):
    """Every [[spec]] row of the configurations and the files they include, in order."""
    rows = []
    seen = set()

    def read(path):
        if path in seen:
            return
        seen.add(path)
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ResultsError(f"{path}: {error}") from None
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            read(name)
        rows.extend(data.get("spec", []))

    for path in config_paths:
        read(path)
    if not rows:
        raise ResultsError("no [[spec]] rows in the configurations")
    return rows


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    if "max" in row:
        return f"at most {row['max']}{unit}"
    raise ResultsError(f"row {row['name']} has no limit")


def read_values(path):
    """{row: {where: (value, netlist)}} from values.csv."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise ResultsError(f"{path}: not a values table")
            for record in reader:
                try:
                    value = float(record["value"])
                except ValueError:
                    raise ResultsError(f"{path}: unreadable value {record['value']!r} of {record['row']}") from None
                values.setdefault(record["row"], {})[record["where"]] = (value, record["netlist"])
    except OSError as error:
        raise ResultsError(f"{path}: {error.strerror}") from None
    return values


def read_status(path, rows):
    """{row: status} from table.md, matched to the rows by their 'about' text."""
    by_about = {row.get("about", row["name"]): row["name"] for row in rows}
    status = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ResultsError(f"{path}: {error.strerror}") from None
    for line in text.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 2:
            continue
        if cells[0] in by_about:
            status[by_about[cells[0]]] = cells[-1]
    return status


def corner_of(where):
    """The corner a 'where' entry of values.csv belongs to, and what else it says."""
    corner, _, rest = where.partition(",")
    return corner.strip(), rest.strip()


def cell(entries):
    """Figure text for one corner: the value, with the statistic where there is one."""
    texts = []
    for rest, value in entries:
        figure = f"{value:.4g}"
        texts.append(f"{figure} ({rest})" if rest else figure)
    return "; ".join(texts)


def drawn_benches(config_paths):
    """Benches whose deck holds the drawn array or ladder, directly or through the channel top."""
    drawn = set()
    for path in config_paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ResultsError(f"{path}: {error}") from None
        for bench in data.get("bench", []):
            if "deck" in bench:
                try:
                    deck = Path(bench["deck"]).read_text()
                except OSError as error:
                    raise ResultsError(f"{bench['deck']}: {error.strerror}") from None
                if any(name in deck for name in DRAWN_INCLUDES):
                    drawn.add(bench["name"])
            elif set(bench.get("cell", [])) & DRAWN_CELLS:
                drawn.add(bench["name"])
    return drawn


def source_of(row, found, drawn):
    bench = row["figure"].split(".", 1)[0]
    if bench in SOURCES:
        return SOURCES[bench]
    if not found:
        return ""
    if bench in drawn:
        return "transistors, extracted array and ladder"
    return "transistors, schematic"


def status_text(text):
    """signoff's status, without the netlist it names: every bench here simulates
    the extraction of whatever drawn block it holds."""
    for word in ("met", "missed"):
        if text.startswith(f"{word} on the schematic"):
            return word + text[len(f"{word} on the schematic"):]
    return text


def table(rows, values, status, run_name, drawn):
    lines = [
        f"Figures of {run_name}.",
        "",
        "| row | limit | tt | slow_cold | fast_hot | from | status |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        name = row["name"]
        found = values.get(name, {})
        by_corner = {corner: [] for corner in CORNERS}
        for where, (value, _) in found.items():
            corner, rest = corner_of(where)
            if corner not in by_corner:
                raise ResultsError(f"row {name}: unknown corner in {where!r}")
            by_corner[corner].append((rest, value))
        judged = status_text(status.get(name, "no figure"))
        if row.get("stretch"):
            judged = f"stretch, printed only ({judged})"
        columns = [cell(sorted(by_corner[corner])) for corner in CORNERS]
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(columns)
                     + f" | {source_of(row, found, drawn)} | {judged} |")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) < 2:
        print("usage: results_table.py SPEC_DIR RUN_NAME [CONFIG ...]", file=sys.stderr)
        return 2
    spec_dir = Path(arguments[0])
    configs = arguments[2:] or ["signoff/rubato.toml"]
    try:
        rows = rows_of(configs)
        values = read_values(spec_dir / "values.csv")
        status = read_status(spec_dir / "table.md", rows)
        print(table(rows, values, status, arguments[1], drawn_benches(configs)))
    except ResultsError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
