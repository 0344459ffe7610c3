import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import model_bench  # noqa: E402
import model_records  # noqa: E402

TRAIN = """baseline_v = 2.36
pulse 0 mev 100 before_v 2.36 peak_v 1.64 lowest_fb_v -0.97
pulse 1 mev 100 before_v 2.30 peak_v 1.60 lowest_fb_v -1.14
"""


def test_train_peaks_below_the_baseline():
    """A pulse that starts 60 mV under the baseline reaches 60 mV further below it."""
    peaks = model_records.train_peaks(model_bench.pulses(TRAIN), 2.36)
    assert peaks[0] == pytest.approx(1.64, abs=1e-12)
    assert peaks[1] == pytest.approx(1.66, abs=1e-12)


def test_train_peaks_garbled():
    with pytest.raises(model_bench.BenchError):
        model_records.train_peaks(model_bench.pulses(TRAIN.replace("peak_v 1.60", "peak_v one")), 2.36)
    with pytest.raises(model_bench.BenchError):
        model_records.train_peaks(model_bench.pulses(TRAIN.replace("before_v 2.30 ", "")), 2.36)


def test_caption_names_the_model_parameters():
    """Every parameter that the records name is a parameter of the model."""
    params = model_records.model_defaults()
    text = model_records.caption("model-train", params)
    for name in ("SENS_MV_MEV", "TAU_OUT_NS", "BASELINE_V", "OUT_LIMIT_V", "OUT_MIN_V"):
        assert f"{name}={params[name]:g}" in text
