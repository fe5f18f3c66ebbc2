#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# compare_ceff_csv.py  falling and rising rows of two Ceff CSVs
# ----------------------------------------------------------------------------
# usage: tests/scripts/compare_ceff_csv.py BEFORE.csv AFTER.csv
#
# Exits 0 when both files hold the same rows and every time column of every
# row is within 0.1% of the row's full-tree delay in BEFORE. Exits 1 when
# they differ, 2 when a file is missing or garbled. The worst of each column
# is printed for the falling and the rising rows.
import csv
import math
import sys

KEY = ("net", "driver", "arc", "edge", "slew_ps", "pin")
TIMES = ("lumped_delay_ps", "pi_delay_ps", "ceff_delay_ps", "full_delay_ps", "far_delay_ps", "full_far_delay_ps",
         "far_slew_ps", "full_far_slew_ps", "wire_delay_ps", "full_wire_delay_ps", "driver_slew_ps",
         "full_driver_slew_ps")
LIMIT = 0.001


def garbled(message):
    print("compare_ceff_csv: " + message, file=sys.stderr)
    sys.exit(2)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        garbled(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        garbled(f"{where}: '{text}' is not finite")
    return value


def read(path):
    try:
        file = open(path, newline="")
    except OSError as error:
        garbled(f"cannot read {path}: {error.strerror}")
    with file:
        reader = csv.DictReader(file)
        missing = [name for name in KEY + TIMES if name not in (reader.fieldnames or [])]
        if missing:
            garbled(f"{path}: no column {', '.join(missing)}")
        rows = {}
        for line in reader:
            if None in line or None in line.values():
                garbled(f"{path}, line {reader.line_num}: {len(line)} fields, header has {len(reader.fieldnames)}")
            if line["edge"] not in ("rise", "fall"):
                garbled(f"{path}, line {reader.line_num}: edge '{line['edge']}'")
            key = tuple(line[name] for name in KEY)
            if key in rows:
                garbled(f"{path}, line {reader.line_num}: row {'/'.join(key)} repeated")
            rows[key] = line
    if not rows:
        garbled(f"{path}: no rows")
    return rows


if len(sys.argv) != 3:
    garbled("usage: compare_ceff_csv.py BEFORE AFTER")
before_path, after_path = sys.argv[1:3]
before = read(before_path)
after = read(after_path)

# same rows
status = 0
for key in sorted(before.keys() - after.keys()):
    print("only in " + before_path + ": " + "/".join(key))
    status = 1
for key in sorted(after.keys() - before.keys()):
    print("only in " + after_path + ": " + "/".join(key))
    status = 1

# every row within the limit
worst = {(edge, name): (0.0, None) for edge in ("fall", "rise") for name in TIMES}   # of the full delay, row
counts = {"fall": 0, "rise": 0}
for key in sorted(before.keys() & after.keys()):
    old, new = before[key], after[key]
    where = "/".join(key)
    edge = key[3]
    counts[edge] += 1
    full = number(old["full_delay_ps"], where)
    if not full > 0:
        garbled(f"{where}: full-tree delay {full} is not positive")
    for name in TIMES:
        if old[name] == "" and new[name] == "":
            continue
        if old[name] == "" or new[name] == "":
            print(f"row {where}: {name} is '{old[name]}' before and '{new[name]}' after")
            status = 1
            continue
        first, second = number(old[name], where), number(new[name], where)
        relative = abs(second - first) / full
        if relative > worst[(edge, name)][0] or worst[(edge, name)][1] is None:
            worst[(edge, name)] = (relative, where)
        if relative > LIMIT:
            print(f"row {where}: {name} {first} ps before, {second} ps after, {100 * relative:.4f}% of the full delay")
            status = 1

# report
print(f"{'column':<22}{'falling, % of full d':>22}{'rising, % of full d':>22}  worst falling row")
for name in TIMES:
    cells = []
    for edge in ("fall", "rise"):
        relative, where = worst[(edge, name)]
        cells.append("-" if where is None else f"{100 * relative:.4f}")
    row = worst[("fall", name)][1] or "no value"
    print(f"{name:<22}{cells[0]:>22}{cells[1]:>22}  {row}")
print(f"falling rows compared: {counts['fall']}, rising rows compared: {counts['rise']}, limit {100 * LIMIT:g}% of the full delay")
if counts["fall"] + counts["rise"] == 0:
    garbled("no row is in both files")
sys.exit(status)
