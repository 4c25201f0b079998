import math
import re
import statistics
import sys
from pathlib import Path


class SampleError(ValueError):
    pass


def read(log, figure):
    """one figure from a run log of a signoff run. signoff has judged the run already, so only
    the figure's line is read, and it must be there once."""
    found = re.findall(rf"^{re.escape(figure)} = (\S+)\s*$", Path(log).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise SampleError(f"{log}: {len(found)} lines of {figure}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise SampleError(f"{log}: {figure} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise SampleError(f"{log}: {figure} = {found[0]} is not finite")
    return value


def collect(folder, figure):
    """one figure from every mismatch sample's run log under a bench's folder of a signoff run,
    grouped by condition"""
    groups = {}
    for log in sorted(Path(folder).glob("*_sample_*/run.log")):
        condition = re.sub(r"_sample_\d+$", "", log.parent.name)
        groups.setdefault(condition, []).append(read(log, figure))
    if not groups:
        raise SampleError(f"{folder}: no mismatch samples")
    for condition, values in groups.items():
        if len(values) < 2:
            raise SampleError(f"{condition}: one sample has no spread")
    return groups


def summary(groups, unit):
    lines = [f"condition samples mean_{unit} sigma_{unit} max_{unit}"]
    for condition, values in groups.items():
        lines.append(f"{condition} {len(values)} {statistics.mean(values):.2f} "
                     f"{statistics.stdev(values):.2f} {max(values):.2f}")
    return "\n".join(lines) + "\n"


def main(arguments):
    folder, figure, unit, output = arguments
    Path(output).write_text(summary(collect(folder, figure), unit))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SampleError, ValueError) as error:
        sys.exit(f"hulq.samples: {error}")
