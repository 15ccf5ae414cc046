"""Electrode-bias figures of frontend_dc, read from the bench's own log."""
import os
import re
import sys

TARGET_MV = 200.0
LINE = re.compile(r"^\s*(bias_1na_mv|bias_750na_mv)\s*=\s*(\S+)\s*$")


def further_from(values, target):
    """The value that lies furthest from target; the first of equals."""
    if not values:
        raise ValueError("no values")
    return max(values, key=lambda value: abs(value - target))


def read_biases(path):
    if not os.path.exists(path):
        raise ValueError(f"{path}: missing")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
    for name in ("bias_1na_mv", "bias_750na_mv"):
        if name not in found:
            raise ValueError(f"{path}: no {name}")
    return found["bias_1na_mv"], found["bias_750na_mv"]


def figures(low, high):
    return {
        "electrode_bias_mv": further_from([low, high], TARGET_MV),
        "bias_change_mv": abs(high - low),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        low, high = read_biases(os.path.join(folder, "run.log"))
    except ValueError as error:
        print(f"frontend: {error}", file=sys.stderr)
        return 1
    for name, value in figures(low, high).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
