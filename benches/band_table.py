# ----------------------------------------------------------------------------
# band_table.py  Measured band table against the committed model parameters
# ----------------------------------------------------------------------------
"""The blocks bench's band table against model/parameters/CORNER.json.

The logic bench runs the real-number model on the committed files, so its
figures stand for the circuit only while those tables hold the circuit's
bands. The figure is the largest difference over both ends of every band, in
percent of the measured frequency.
"""

import json
import math
from pathlib import Path

PARAMETERS = Path(__file__).resolve().parents[1] / "model" / "parameters"
BANDS = 32
FIGURE = "band_table_difference_pct"


class TableError(Exception):
    pass


def committed_table(corner, folder=PARAMETERS):
    """(band_low_hz, band_high_hz) of the committed parameter file of the corner."""
    path = Path(folder) / f"{corner}.json"
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise TableError(f"{path}: not a readable parameter file ({error})") from None
    if not isinstance(data, dict):
        raise TableError(f"{path}: not a JSON object")
    if data.get("corner") != corner:
        raise TableError(f"{path} is the file of corner {data.get('corner')!r}, not {corner}")
    return tuple(checked(data.get(key), f"{path}: {key}") for key in ("band_low_hz", "band_high_hz"))


def checked(values, what):
    if not isinstance(values, list) or len(values) != BANDS:
        raise TableError(f"{what} must hold {BANDS} frequencies")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise TableError(f"{what} holds {value!r}, not a positive frequency")
    return [float(value) for value in values]


def largest_difference(lows, highs, committed_lows, committed_highs):
    """(percent, band, end) of the largest |committed - measured| over measured, band by band."""
    measured = {"code 0": checked(list(lows), "measured band_low_hz"),
                "code 1023": checked(list(highs), "measured band_high_hz")}
    committed = {"code 0": checked(list(committed_lows), "committed band_low_hz"),
                 "code 1023": checked(list(committed_highs), "committed band_high_hz")}
    worst = None
    for end in measured:
        for band, (found, held) in enumerate(zip(measured[end], committed[end])):
            percent = 100.0 * abs(held - found) / found
            if worst is None or percent > worst[0]:
                worst = (percent, band, end)
    return worst


def report(corner, lows, highs, folder=PARAMETERS):
    """The bench's lines for the comparison. A file that can't be compared prints no figure, so the row fails."""
    try:
        percent, band, end = largest_difference(lows, highs, *committed_table(corner, folder))
    except TableError as error:
        return [f"* band table not compared with the model parameters: {error}"]
    return [f"* largest difference of model/parameters/{corner}.json from the band table above: "
            f"{percent:.3f} % at band {band}, {end}",
            f"{FIGURE} = {percent:.4f}"]
