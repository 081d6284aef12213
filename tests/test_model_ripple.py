import numpy as np
import pytest

from meas.records import MeasError
from model.ripple import ripple_figures


def test_ripple_of_a_known_sine():
    time = np.linspace(0, 0.12, 12001)
    vout = 1.2 + 0.002 * np.sin(2 * np.pi * 100 * time)
    figures = ripple_figures(time, vout, 1.2, 0.02, 0.12)
    assert figures["ripple_mv"] == pytest.approx(4.0, rel=1e-3)
    assert figures["lowest_pct"] == pytest.approx(100 * 1.198 / 1.2, rel=1e-5)
    assert figures["highest_pct"] == pytest.approx(100 * 1.202 / 1.2, rel=1e-5)
    assert figures["dropout_ms"] == 0.0


def test_dropout_time_counts_only_the_window():
    time = np.linspace(0, 0.12, 120001)
    vout = np.full_like(time, 1.8)
    # 2 ms out of regulation before the window, 3 ms and 1 ms inside it
    vout[(time > 0.010) & (time < 0.012)] = 1.70
    vout[(time > 0.030) & (time < 0.033)] = 1.70
    vout[(time > 0.090) & (time < 0.091)] = 1.75
    figures = ripple_figures(time, vout, 1.8, 0.02, 0.12)
    assert figures["dropout_ms"] == pytest.approx(4.0, abs=0.01)
    assert figures["lowest_pct"] == pytest.approx(100 * 1.70 / 1.8, rel=1e-6)


def test_dropout_band_is_one_percent_under_nominal():
    time = np.linspace(0, 0.12, 12001)
    just_in = ripple_figures(time, np.full_like(time, 1.2 * 0.9905), 1.2, 0.02, 0.12)
    just_out = ripple_figures(time, np.full_like(time, 1.2 * 0.9895), 1.2, 0.02, 0.12)
    assert just_in["dropout_ms"] == 0.0
    assert just_out["dropout_ms"] == pytest.approx(100.0)


def test_a_short_record_fails():
    time = np.linspace(0, 0.05, 501)
    with pytest.raises(MeasError, match="spans"):
        ripple_figures(time, np.full_like(time, 1.2), 1.2, 0.02, 0.12)


def test_a_record_with_time_going_back_fails():
    time = np.linspace(0, 0.12, 1201)
    time[600] = time[598]
    with pytest.raises(MeasError, match="rise"):
        ripple_figures(time, np.full_like(time, 1.2), 1.2, 0.02, 0.12)
