from pathlib import Path

from hulq import build
from hulq.cells import GENERATORS

ROOT = Path(__file__).resolve().parents[1]


def test_committed_schematics_are_current(tmp_path):
    chosen = build.prepare(ROOT / "specs" / "cells.toml", list(GENERATORS))
    build.write(chosen, tmp_path / "build", tmp_path / "cells", layout=False)
    for name in GENERATORS:
        written = (tmp_path / "cells" / f"{name}.spice").read_text()
        assert written == (ROOT / "cells" / f"{name}.spice").read_text(), name
