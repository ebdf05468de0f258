import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import path2_post  # noqa: E402


def test_path2_gain_of_unity():
    # the fine count moves against the coarse count by the same amount
    assert path2_post.path2_gain((-2.2, 2.2), (2.2, -2.2)) == pytest.approx(1.0)


def test_path2_gain_known_ratio_and_order():
    assert path2_post.path2_gain((-2.0, 1.94), (2.0, -1.94)) == pytest.approx(0.97)
    assert path2_post.path2_gain((2.0, -1.94), (-2.0, 1.94)) == pytest.approx(0.97)


def test_path2_gain_sign():
    # a fine count that follows the coarse count is a negative path-2 gain
    assert path2_post.path2_gain((-2.0, -2.0), (2.0, 2.0)) == pytest.approx(-1.0)


def test_path2_gain_needs_a_coarse_step():
    with pytest.raises(measure.MeasureError):
        path2_post.path2_gain((1.0, 0.0), (1.2, -0.2))


def test_post_fails_without_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        measure.run_post(path2_post.main, "path2_post")
    assert "missing or bad environment" in str(stop.value)


def test_post_fails_on_missing_run_file(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(SystemExit) as stop:
        measure.run_post(path2_post.main, "path2_post")
    assert "cannot read" in str(stop.value)
