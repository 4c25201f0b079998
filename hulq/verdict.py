import re
import sys
from pathlib import Path

# CI accepts an open run, whose every failure is on the pending list; only PASS is signed off
ACCEPTED = ("PASS", "OPEN")
VERDICT = re.compile(r"SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)\b")


def read(path):
    """the verdict word of a signoff run's output, from its last line"""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no signoff output")
    lines = path.read_text().rstrip("\n").splitlines()
    if not lines:
        raise ValueError(f"{path}: the signoff output is empty")
    match = VERDICT.match(lines[-1])
    if not match:
        raise ValueError(f"{path}: the last line is no verdict: {lines[-1][:80]!r}")
    return match.group(1)


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1:
        print("usage: python -m hulq.verdict SIGNOFF_OUTPUT", file=sys.stderr)
        return 2
    try:
        word = read(arguments[0])
    except ValueError as error:
        print(f"verdict: {error}", file=sys.stderr)
        return 1
    if word not in ACCEPTED:
        print(f"verdict: signoff ended in SIGNOFF {word}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
