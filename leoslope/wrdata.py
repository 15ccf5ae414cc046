"""Tables written by ngspice's wrdata with vector names on."""
import math
import os


def read_table(path, error):
    """Column names and rows of numbers; any unparsed line raises error."""
    if not os.path.exists(path):
        raise error(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise error(f"{path}: no data")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise error(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise error(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise error(f"{path}:{number}: not finite")
        rows.append(values)
    return names, rows
