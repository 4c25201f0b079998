from pathlib import Path

import pytest

from hulq import verdict

CASES = Path(__file__).parent / "cases" / "verdict"


@pytest.mark.parametrize("case, status", [
    ("open.txt", 0),
    ("pass.txt", 0),
    ("fail.txt", 1),
    ("error.txt", 1),
    ("partial.txt", 1),
    ("crashed_after.txt", 1),
    ("no_verdict.txt", 1),
    ("empty.txt", 1),
    ("absent.txt", 1),
])
def test_verdict(case, status):
    assert verdict.main([str(CASES / case)]) == status


def test_verdict_word():
    assert verdict.read(CASES / "open.txt") == "OPEN"
    assert verdict.read(CASES / "fail.txt") == "FAIL"


def test_usage():
    assert verdict.main([]) == 2
