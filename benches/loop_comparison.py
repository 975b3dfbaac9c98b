# ----------------------------------------------------------------------------
# loop_comparison.py  Loop model against the loop runs
# ----------------------------------------------------------------------------
"""The model of the block fits beside the settling run and the transistor run."""

import numpy as np

import loop_measure
from loop_settings import EARLY_STEP, LATE_START, STEP
from model_fit import model_parameters
from ngspice import BenchError


# ---------------------------------------------------------------- model comparison
def model_agreement(settled, blocks, lines, ratio):
    """The block-fit model at N = ratio from the settling run's state at the step, against the run's response."""
    model, parameters = model_parameters(blocks, ratio)
    lines.append(f"* model from the block fits: beta {parameters.beta:.4f} per cycle, Icp "
                 f"{parameters.icp_a * 1e6:.2f} uA, Kv_fine {parameters.kv_fine_hz_per_v / 1e9:.3f} GHz/V, "
                 f"DAC step {parameters.dac_step_hz / 1e6:.4f} MHz, BBPD offset "
                 f"{parameters.bbpd_offset_s * 1e12:+.3f} ps, pump mismatch {parameters.pump_mismatch * 100:+.2f}%, "
                 f"PFD reset {parameters.pfd_reset_s * 1e12:.1f} ps, k {parameters.k}")
    if settled["settled"] is None:
        lines.append("* agreement_pct not measured: the settling run's baseline had not settled at the step")
        return
    state = model.LoopState(**settled["state"])
    measured = settled["step"]
    try:
        modelled = model.step_response(parameters, STEP, len(measured), start=state)
    except model.ModelError as error:
        raise BenchError(f"loop model: {error}") from error
    lines.append(f"* model loaded at the step: accumulator {state.accumulator:.4f}, residue {state.residue:.4f}, "
                 f"codes {', '.join(map(str, state.codes))}, balance code {model.balance_code(parameters, state):.3f}")
    for index, (run_error, model_error) in enumerate(zip(measured, modelled)):
        lines.append(f"* after the step, cycle {index:2d}: settling run {run_error * 1e12:8.2f} ps, "
                     f"model {model_error * 1e12:8.2f} ps")
    lines.append("* agreement_pct is the settling run against the model, each less its error before the step")
    figure = loop_measure.agreement(measured, modelled, settled["settled"], state.error_s)
    lines.append(f"agreement_pct = {figure:.2f}")


def model_beside(blocks, errors, records, segments, balance, lines, name, ratio):
    """The block-fit model at N = ratio beside the transistor run's late and early steps (printed, not judged)."""
    model, parameters = model_parameters(blocks, ratio)
    settled, late, early = segments
    by_cycle = {record["cycle"]: record for record in records}
    if any(cycle not in by_cycle for cycle in range(1, settled + 3)):
        raise BenchError(f"the {name} run's integral path records do not cover its first {settled + 2} cycles")
    state = model.LoopState(error_s=float(np.mean(errors[:settled])),
                            accumulator=by_cycle[settled + 1]["accumulator"],
                            residue=by_cycle[settled + 2]["residue"],
                            codes=tuple(by_cycle[cycle]["code"] for cycle in range(settled + 2, settled - 2, -1)),
                            code_mean=float(np.mean([by_cycle[cycle]["code"] for cycle in range(1, settled + 3)])))
    try:
        modelled = model.step_response(parameters, -(LATE_START - balance), late + early, start=state,
                                       steps={late: EARLY_STEP})
    except model.ModelError as error:
        raise BenchError(f"loop model: {error}") from error
    measured = np.asarray(errors[settled:settled + late + early])
    for index, (run_error, model_error) in enumerate(zip(measured, modelled)):
        lines.append(f"* {name} run against the model, cycle {settled + index:2d}: {run_error * 1e12:8.2f} ps and "
                     f"{model_error * 1e12:8.2f} ps")
    for label, part in (("late", slice(0, late)), ("early", slice(late, late + early))):
        difference = np.sqrt(np.mean((measured[part] - modelled[part]) ** 2))
        lines.append(f"* {name} run's {label} step: model RMS difference {difference * 1e12:.2f} ps over "
                     f"{part.stop - part.start} cycles")
