import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import budget
from test_measure import report, synthetic_lane
from test_model_figures import flat_model

ROOT = Path(__file__).resolve().parents[1]


def saved(tmp_path, model, vddhs_ripple=0.0):
    model.ripple["vddhs"] = vddhs_ripple
    path = tmp_path / "model.npz"
    budget.save(model, path)
    return str(path)


# MODEL AGAINST THE LANE
# The synthetic lane's eye at the clock's crossings is 180 mV, and the model's
# eye is its whole swing less the ripple's share.

@pytest.mark.parametrize("swing, error", [(0.198, 10.0), (0.162, -10.0)])
def test_model_eye_error_sign_and_size(tmp_path, capsys, swing, error):
    # positive when the model's eye is the larger one
    lane = synthetic_lane(tmp_path)
    status, figures, err = report(capsys, *lane, "--model", saved(tmp_path, flat_model(swing)))
    assert status == 0, err
    assert figures["eye_height_mv"] == pytest.approx([180], abs=0.01)
    assert figures["model_prbs_eye_height_mv"] == pytest.approx([swing * 1e3], abs=1e-6)
    assert figures["model_eye_error_pct"] == pytest.approx([error], abs=1e-4)


def test_model_eye_carries_the_ripple_closure(tmp_path, capsys):
    # 8 mV of vddhs ripple on 0.4 V takes exactly 1% off the model's 198 mV
    lane = synthetic_lane(tmp_path)
    model = saved(tmp_path, flat_model(0.198), vddhs_ripple=0.008)
    status, figures, err = report(capsys, *lane, "--model", model)
    assert status == 0, err
    assert figures["model_prbs_eye_height_mv"] == pytest.approx([196.02], abs=1e-6)
    assert figures["model_eye_error_pct"] == pytest.approx([100 * (196.02 - 180) / 180], abs=1e-4)


def test_lane_without_model_prints_no_comparison(tmp_path, capsys):
    status, figures, err = report(capsys, *synthetic_lane(tmp_path))
    assert status == 0, err
    assert "model_eye_error_pct" not in figures and "model_prbs_eye_height_mv" not in figures


# MISSING OR GARBLED MODEL

def test_missing_model_file_fails(tmp_path, capsys):
    lane = synthetic_lane(tmp_path)
    status, figures, err = report(capsys, *lane, "--model", str(tmp_path / "none.npz"))
    assert status != 0
    assert "none.npz: model file not found" in err
    assert not figures


def test_model_file_without_a_figure_fails(tmp_path, capsys):
    lane = synthetic_lane(tmp_path)
    path = tmp_path / "model.npz"
    budget.save(flat_model(0.198), path)
    with np.load(path) as data:
        kept = {key: data[key] for key in data.files if key != "ripple_vddhs"}
    np.savez(path, **kept)
    status, figures, err = report(capsys, *lane, "--model", str(path))
    assert status != 0
    assert "missing 'ripple_vddhs" in err
    assert "model_eye_error_pct" not in figures


def test_model_file_of_text_fails(tmp_path, capsys):
    lane = synthetic_lane(tmp_path)
    path = tmp_path / "model.npz"
    path.write_text("model_eye_error_pct = 0\n")
    status, figures, err = report(capsys, *lane, "--model", str(path))
    assert status != 0
    assert "model_eye_error_pct" not in figures


def test_truncated_model_file_fails(tmp_path):
    # run as the lane bench runs it, because a broken archive is not a ValueError
    waves, sent = synthetic_lane(tmp_path)
    path = Path(saved(tmp_path, flat_model(0.198)))
    path.write_bytes(path.read_bytes()[:400])
    result = subprocess.run([sys.executable, "-m", "model.lane_report", waves, sent, "--model", str(path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "model_eye_error_pct" not in result.stdout
