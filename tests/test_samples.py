import pytest

from hulq import samples


def write(folder, condition, logs):
    for index, text in enumerate(logs, 1):
        run = folder / f"{condition}_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)


def log(value):
    return f"Note: Simulation executed from .control section\niq_ua = {value}\nvos_mv = 0.1\n"


@pytest.mark.parametrize("values", [(30, 32, 34), (34, 30, 32)])
def test_summary_by_hand(tmp_path, values):
    write(tmp_path, "tt_temp_27_vdd_3.3", [log(value) for value in values])
    groups = samples.collect(tmp_path, "iq_ua")
    assert groups == {"tt_temp_27_vdd_3.3": [float(value) for value in values]}

    # mean 32, sample standard deviation 2, greatest 34 in either order
    lines = samples.summary(groups, "ua").splitlines()
    assert lines == ["condition samples mean_ua sigma_ua max_ua", "tt_temp_27_vdd_3.3 3 32.00 2.00 34.00"]


def test_conditions_apart(tmp_path):
    write(tmp_path, "tt_temp_-40_vdd_3.0", [log(30), log(31)])
    write(tmp_path, "tt_temp_125_vdd_3.0", [log(35), log(37)])
    groups = samples.collect(tmp_path, "iq_ua")
    assert groups == {"tt_temp_-40_vdd_3.0": [30.0, 31.0], "tt_temp_125_vdd_3.0": [35.0, 37.0]}


@pytest.mark.parametrize("text, message", [
    ("vos_mv = 0.1\n", "0 lines of iq_ua"),
    (log(31) + "iq_ua = 32\n", "2 lines of iq_ua"),
    (log("3l.2"), "is not a number"),
    (log("nan"), "is not finite"),
])
def test_bad_log_fails(tmp_path, text, message):
    write(tmp_path, "tt_temp_27_vdd_3.3", [log(30), text])
    with pytest.raises(samples.SampleError, match=message):
        samples.collect(tmp_path, "iq_ua")


def test_no_samples_fail(tmp_path):
    with pytest.raises(samples.SampleError, match="no mismatch samples"):
        samples.collect(tmp_path, "iq_ua")


def test_single_sample_fails(tmp_path):
    write(tmp_path, "tt_temp_27_vdd_3.3", [log(30)])
    with pytest.raises(samples.SampleError, match="no spread"):
        samples.collect(tmp_path, "iq_ua")
