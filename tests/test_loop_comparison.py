# ----------------------------------------------------------------------------
# test_loop_comparison.py  Loop bench's model comparison on kept runs
# ----------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
import loop_comparison  # noqa: E402
import model_fit  # noqa: E402
from loop_settings import DEFAULT_RATIO, STEP  # noqa: E402
from ngspice import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def kept(**change):
    blocks = json.loads((CASES / "loop_blocks.json").read_text())
    state = dict(error_s=-5e-12, accumulator=300.25, residue=0.5, codes=[300, 301, 300, 300], code_mean=300.25)
    model, parameters = model_fit.model_parameters(blocks, DEFAULT_RATIO)
    modelled = model.step_response(parameters, STEP, 20, start=model.LoopState(**state))
    values = {"ratio": DEFAULT_RATIO, "blocks": blocks, "step": list(modelled), "settled": -5e-12, "state": state}
    values.update(change)
    return values


def figure(output):
    lines = [line for line in output.splitlines() if line.startswith("agreement_pct = ")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


def test_model_against_itself_agrees_exactly(tmp_path, capsys):
    path = tmp_path / "comparison.json"
    path.write_text(json.dumps(kept()))
    loop.compare_again(path)
    assert figure(capsys.readouterr().out) == pytest.approx(0.0, abs=1e-9)


def test_a_run_twice_as_fast_reads_far_off(tmp_path, capsys):
    # a response that removes the step twice as fast as the model's proportional path
    values = kept()
    step = np.array(values["step"]) + 5e-12
    values["step"] = list(step[0] * (1 - 2 * 0.169) ** np.arange(step.size) - 5e-12)
    path = tmp_path / "comparison.json"
    path.write_text(json.dumps(values))
    loop.compare_again(path)
    assert figure(capsys.readouterr().out) > 30


def test_unsettled_run_gives_no_figure(capsys):
    lines = []
    loop_comparison.model_agreement({"settled": None, "step": [0.0] * 20}, kept()["blocks"], lines, DEFAULT_RATIO)
    assert not any(line.startswith("agreement_pct") for line in lines)
    assert any("not measured" in line for line in lines)


@pytest.mark.parametrize("text", ["{", json.dumps({"step": [1.0]}), json.dumps(dict(kept(), ratio="twenty"))])
def test_garbled_kept_comparison_fails(tmp_path, text):
    path = tmp_path / "comparison.json"
    path.write_text(text)
    with pytest.raises(BenchError):
        loop.compare_again(path)


def test_missing_kept_comparison_fails(tmp_path):
    with pytest.raises(BenchError):
        loop.compare_again(tmp_path / "absent.json")


def test_garbled_state_fails(tmp_path):
    path = tmp_path / "comparison.json"
    path.write_text(json.dumps(kept(state={**kept()["state"], "residue": 2.0})))
    with pytest.raises(BenchError):
        loop.compare_again(path)
