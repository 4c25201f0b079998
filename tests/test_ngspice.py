import math
from pathlib import Path

import pytest

from hulq import kit, ngspice

CASES = Path(__file__).parent / "cases"


def test_rc_matches_hand_values(tmp_path):
    figures = ngspice.run(CASES / "ngspice_rc.sp", tmp_path, ["tau", "f3db"])
    assert figures["tau"] == pytest.approx(1e-6, rel=0.01)
    assert figures["f3db"] == pytest.approx(1 / (2 * math.pi * 1e-6), rel=0.01)


def test_run_folder_holds_kit_init_with_one_thread(tmp_path):
    ngspice.run(CASES / "ngspice_rc.sp", tmp_path, ["tau"])
    init = (tmp_path / ".spiceinit").read_text()
    assert init.startswith(kit.spiceinit().read_text().rstrip("\n"))
    assert init.splitlines()[-1] == "set num_threads=1"
    assert (tmp_path / "ngspice_rc.sp").is_file()
    assert (tmp_path / "ngspice_rc.log").is_file()


def test_missing_figure_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no figure gbw"):
        ngspice.run(CASES / "ngspice_rc.sp", tmp_path, ["tau", "gbw"])


def test_failed_measure_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="never"):
        ngspice.run(CASES / "ngspice_failed_measure.sp", tmp_path, ["tau"])


def test_syntax_error_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="ngspice reported"):
        ngspice.run(CASES / "ngspice_syntax_error.sp", tmp_path, ["tau"])


def test_ignored_line_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="not a valid resistor"):
        ngspice.run(CASES / "ngspice_ignored_line.sp", tmp_path, ["tau"])


def test_nan_figure_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="spread"):
        ngspice.run(CASES / "ngspice_nan.sp", tmp_path, ["current"])


def test_missing_deck_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no such deck"):
        ngspice.run(CASES / "no_such_deck.sp", tmp_path, ["tau"])


def test_generated_deck_runs(tmp_path):
    deck = (CASES / "ngspice_rc.sp").read_text()
    figures = ngspice.simulate(deck, tmp_path / "run", ["tau"], name="rc.sp")
    assert figures["tau"] == pytest.approx(1e-6, rel=0.01)


# parser alone

def test_parse_reads_measure_lines():
    text = ("Circuit: * a title with tau = 3 in it\n"
            "tdelay              =   1.23456e-09 targ=  2.0e-09 trig=  7.6e-10\n"
            "Gain_dB = 92.5\n"
            "error_pct = -3.2\n"
            "Total elapsed time (seconds) = 0.127\n")
    assert ngspice.parse(text) == {"tdelay": 1.23456e-09, "gain_db": 92.5, "error_pct": -3.2}


@pytest.mark.parametrize("line", [
    "tau = failed",
    "ratio = 0.000000e+00,1.000000e+00",
    "gain = -INF",
    "spread = nan",
    "Error: no such vector v(nothere)",
    " .meas tran never when v(out)=2 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
    "Warning from checkvalid: vector reached is not available or has zero length.",
])
def test_parse_refuses(line):
    with pytest.raises(ngspice.SimulationError):
        ngspice.parse("tau = 1e-6\n" + line + "\n")


def test_parse_refuses_a_figure_printed_twice():
    with pytest.raises(ngspice.SimulationError, match="twice"):
        ngspice.parse("tau = 1e-6\ntau = 1.1e-6\n")
