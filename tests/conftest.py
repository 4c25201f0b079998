from pathlib import Path

import pytest

from hulq import design, gmid

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def solved_tables():
    """the gm/ID tables that make builds, for the bias solve and the model"""
    return gmid.Tables(ROOT / "build" / "gmid", gmid.settings(ROOT / "specs" / "clqc.toml"))


@pytest.fixture(scope="session")
def first_cut():
    return design.load(ROOT / "designs" / "clqc.json")
