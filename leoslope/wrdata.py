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
    names = join_noise_names(lines[0])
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


def join_noise_names(tokens):
    """Header names, with the spaced part names of OSDI noise sources joined.

    The kit's r3_cmc resistors name their noise parts with spaces
    (onoise_n.xrs.xrs.nr1_body 1/f noise), so a word without an underscore, a
    dot or a parenthesis that follows a noise column belongs to that column.
    """
    names = []
    for token in tokens:
        previous = names[-1] if names else ""
        plain = not any(mark in token for mark in "_.(")
        if plain and previous.startswith(("onoise_", "inoise_")):
            names[-1] = previous + " " + token
        else:
            names.append(token)
    return names
