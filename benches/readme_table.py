#!/usr/bin/env python3
"""Writes one of the README's tables of results from a sign-off run's spec/table.md (signoff run or
signoff sim leaves it under build/signoff/NAME/spec/), between the README's two markers for that
configuration, with a line naming the run.
Usage: python3 benches/readme_table.py NAME TABLE.md "RUN (command, commit, date)"
NAME is the configuration (welquad, wq_core); its markers are
<!-- results NAME: ... --> and <!-- end of results NAME -->.

Each row gets a column Netlist, saying what its figure was computed on, from the run's own record: the
configuration (signoff/NAME.toml and its includes) gives the row's bench, and the bench's folder beside
TABLE.md (spec/BENCH/POINT/cells.spice, the cells that signoff put under the deck) says which cells
were extracted from their layout ("* CELL, extracted by Magic") and which were schematics. signoff's
Status says "on the schematic" whenever any cell of a bench is a schematic; the column says which.
"""
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# command benches that simulate no cell
NO_CELLS = {"logic": "logic, Icarus", "flow": "flow, OpenROAD"}


def markers(name: str) -> tuple[str, str]:
    return (f"<!-- results {name}: written by benches/readme_table.py from spec/table.md; do not edit -->",
            f"<!-- end of results {name} -->")


def configuration(path: Path) -> tuple[list[dict], dict[str, dict]]:
    """The rows and the benches of a configuration with its includes."""
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"readme_table: can't read {path}: {error}")
    rows, benches = [], {}
    includes = config.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        more_rows, more_benches = configuration(ROOT / name)
        rows += more_rows
        benches |= more_benches
    rows += config.get("spec", [])
    benches |= {bench["name"]: bench for bench in config.get("bench", [])}
    return rows, benches


def cells_of(record: Path) -> tuple[list[str], list[str]]:
    """(extracted, schematic) cells of one run's cells.spice, from signoff's heading of each cell: "* CELL"
    for a schematic, "* CELL, extracted by Magic" for a layout's netlist (signoff drops every other
    comment); each heading's cell must be defined after it."""
    text = record.read_text()
    if not text.startswith("* The cells of bench "):
        raise SystemExit(f"readme_table: {record} is not a cells.spice of signoff's")
    extracted, schematic, defined = [], [], set()
    for line in text.splitlines()[1:]:
        if line.lower().startswith(".subckt"):
            defined.add(line.split()[1])
        elif m := re.fullmatch(r"\* (\S+), extracted by Magic", line):
            extracted.append(m[1])
        elif m := re.fullmatch(r"\* (\S+)", line):
            schematic.append(m[1])
    if missing := [cell for cell in extracted + schematic if cell not in defined]:
        raise SystemExit(f"readme_table: {record}: headings with no .subckt: {', '.join(missing)}")
    return extracted, schematic


def netlist(bench: str, settings: dict, spec: Path) -> str:
    """What a bench's figures were computed on, from its runs' cells.spice under spec/BENCH/."""
    records = sorted(spec.glob(f"{bench}/*/cells.spice"))
    if not records:
        raise SystemExit(f"readme_table: no run of bench {bench} under {spec}")
    found = {tuple(map(tuple, cells_of(record))) for record in records}
    if len(found) != 1:
        raise SystemExit(f"readme_table: the runs of bench {bench} differ in their cells")
    extracted, schematic = found.pop()
    if not extracted and not schematic:
        if bench not in NO_CELLS:
            raise SystemExit(f"readme_table: bench {bench} simulates no cell and is not one of {sorted(NO_CELLS)}")
        return NO_CELLS[bench]
    if extracted and schematic:
        words = f"{', '.join(extracted)} extracted, other blocks schematic"
    elif extracted:
        words = f"{', '.join(extracted)} extracted"
    else:
        words = "schematic blocks"
    # a command bench (the model's: model_trim, model_agree) is named, since its figures are its own
    # computation on these simulations
    return f"{bench}: {words}" if "command" in settings else words


def cells(line: str) -> list[str]:
    """A markdown table line's cells; an escaped bar stays in its cell."""
    if not (line.startswith("| ") and line.endswith(" |")):
        raise SystemExit(f"readme_table: not a table line: {line}")
    return [cell.strip() for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def with_netlist(table: str, rows: list[dict], benches: dict[str, dict], spec: Path) -> str:
    """The table with a column Netlist after Status."""
    about = {row.get("about", row["name"]).replace("|", r"\|"): row for row in rows}
    lines = table.splitlines()
    if cells(lines[0])[-1] != "Status" or not set(lines[1]) <= set("|-"):
        raise SystemExit("readme_table: the table's head is not signoff's")
    out = [lines[0] + " Netlist |", lines[1] + "---|"]
    for line in lines[2:]:
        if len(cells(line)) != len(cells(lines[0])):
            raise SystemExit(f"readme_table: not {len(cells(lines[0]))} cells: {line}")
        row = about.get(cells(line)[0])
        if row is None:
            raise SystemExit(f"readme_table: row '{cells(line)[0]}' is in no [[spec]] of the configuration")
        bench = row["figure"].split(".")[0]
        if bench in benches:
            label = netlist(bench, benches[bench], spec)
        elif row["figure"].endswith((".area_um2", ".width_um", ".height_um")):
            label = "layout"
        else:
            raise SystemExit(f"readme_table: row {row['name']}: no bench {bench} in the configuration")
        out.append(f"{line} {label} |")
    return "\n".join(out)


def main() -> None:
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    name, table_path, run = sys.argv[1:]
    try:
        table = Path(table_path).read_text().strip()
    except OSError as error:
        raise SystemExit(f"readme_table: {error}")
    if not table.startswith("| Row |"):
        raise SystemExit(f"readme_table: {table_path} is not a spec table")
    rows, benches = configuration(ROOT / "signoff" / f"{name}.toml")
    table = with_netlist(table, rows, benches, Path(table_path).parent)
    begin, end = markers(name)
    readme = ROOT / "README.md"
    text = readme.read_text()
    if text.count(begin) != 1 or text.count(end) != 1:
        raise SystemExit(f"readme_table: README.md lacks one pair of table markers for {name}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    block = f"{begin}\nFrom {run}.\n\n{table}\n{end}"
    readme.write_text(head + block + tail)
    print(f"readme_table: wrote {table.count(chr(10)) - 1} rows for {name} into README.md")


if __name__ == "__main__":
    main()
