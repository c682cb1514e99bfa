"""Prints the README's results table: two runs' worst figures of every row side by side."""

import argparse


def rows(path):
    """Rows of a signoff spec/table.md (or of a README holding one), keyed by their text."""
    found = {}
    with open(path) as handle:
        for line in handle:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) != 8 or cells[0] in ("Row", "---") or set(cells[0]) <= {"-"}:
                continue
            row, limit, worst, unit, where, _least, _greatest, status = cells
            found[row] = (limit, worst, unit, where, status)
    if not found:
        raise SystemExit(f"{path}: no row of a spec table was read")
    return found


def earlier_rows(path):
    """Schematic column of an earlier README's results table, keyed by row text."""
    found = {}
    with open(path) as handle:
        for line in handle:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) != 7 or cells[0] in ("Row", "---") or set(cells[0]) <= {"-"}:
                continue
            found[cells[0]] = ("", cells[2])
    if not found:
        raise SystemExit(f"{path}: no row of a results table was read")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic", help="table of the run on the schematic, or an earlier README with --earlier")
    parser.add_argument("extracted", help="table of the run on the extracted blocks")
    parser.add_argument("--earlier", action="store_true", help="take the schematic column from an earlier README")
    args = parser.parse_args()
    before = earlier_rows(args.schematic) if args.earlier else rows(args.schematic)
    after = rows(args.extracted)

    print("| Row | Limit | Schematic | Extracted | Unit | Where (extracted) | Status (extracted) |")
    print("|---|---|---|---|---|---|---|")
    for row, (limit, worst, unit, where, status) in after.items():
        earlier = before.get(row, ("", "not run", "", "", ""))[1]
        status = status.replace(" on the schematic", "")
        print(f"| {row} | {limit} | {earlier} | {worst} | {unit} | {where} | {status} |")


if __name__ == "__main__":
    main()
