#!/usr/bin/env python3
"""Writes one of the README's tables of results from a sign-off run's spec/table.md (signoff run or
signoff sim leaves it under build/signoff/NAME/spec/), between the README's two markers for that
configuration, with a line naming the run.
Usage: python3 benches/readme_table.py NAME TABLE.md "RUN (command, commit, date)"
NAME is the configuration (welquad, wq_core); its markers are
<!-- results NAME: ... --> and <!-- end of results NAME -->.
"""
import sys
from pathlib import Path


def markers(name: str) -> tuple[str, str]:
    return (f"<!-- results {name}: written by benches/readme_table.py from spec/table.md; do not edit -->",
            f"<!-- end of results {name} -->")


def main() -> None:
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    name, table_path, run = sys.argv[1:]
    table = Path(table_path).read_text().strip()
    if not table.startswith("| Row |"):
        raise SystemExit(f"readme_table: {table_path} is not a spec table")
    begin, end = markers(name)
    readme = Path(__file__).resolve().parent.parent / "README.md"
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
