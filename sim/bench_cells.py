#!/usr/bin/env python3
"""A bench's cells as signoff hands them to it, for runs outside signoff."""

import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "lo.toml"


class CellsError(RuntimeError):
    pass


def _tables(config, root):
    """The configuration's own tables and those of the files it includes."""
    try:
        top = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise CellsError(f"cannot read {config}: {exc}") from exc
    included = top.get("include", [])
    tables = [top]
    for name in [included] if isinstance(included, str) else included:
        try:
            tables.append(tomllib.loads((root / name).read_text()))
        except (OSError, tomllib.TOMLDecodeError) as exc:
            raise CellsError(f"cannot read {name}, included by {config.name}: {exc}") from exc
    return tables


def bench_cells(bench, config=CONFIG, root=ROOT):
    """The netlist text of the bench's cells: extracted cells first, because ngspice keeps a
    subcircuit's first definition, then the schematics in the bench's order. Paths are the
    project's, from root."""
    tables = _tables(config, root)
    benches = [entry for table in tables for entry in table.get("bench", []) if entry.get("name") == bench]
    if len(benches) != 1:
        raise CellsError(f"{len(benches)} benches named {bench} in {config.name} and its includes")
    names = benches[0].get("cell", [])
    names = [names] if isinstance(names, str) else names
    if not names:
        raise CellsError(f"bench {bench} lists no cells")
    entries = {entry["name"]: entry for table in tables for entry in table.get("cell", [])}

    extracted, schematic = [], []
    for name in names:
        entry = entries.get(name)
        if entry is None:
            raise CellsError(f"cell {name} of bench {bench} has no [[cell]] entry")
        if "layout" in entry and "extracted" in entry:
            extracted.append(root / entry["extracted"].format(cell=name))
        else:
            schematic.append(root / entry.get("schematic", "blocks/{cell}.sp").format(cell=name))
    texts = [f"* The cells of bench {bench}"]
    for path in extracted + schematic:
        try:
            texts.append(path.read_text())
        except OSError as exc:
            hint = " (make extracted writes it)" if path in extracted else ""
            raise CellsError(f"cannot read {path}{hint}: {exc}") from exc
    return "\n".join(texts)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="bench name in signoff/lo.toml and its parts")
    parser.add_argument("out", type=Path, help="cells file to write")
    args = parser.parse_args()
    try:
        text = bench_cells(args.bench)
    except CellsError as exc:
        print(f"bench_cells: {exc}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
