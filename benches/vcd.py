# ----------------------------------------------------------------------------
# vcd.py  Bus values from an ngspice eprvcd file
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

from measure import MeasureError

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read_bus(path, bits, scale=1.0):
    """Times and values of the bus whose bits, least significant first, are one-bit VCD signals.

    Any bit that is unknown or never given a value is an error, since the bus
    value would then be a guess.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such VCD file")
    text = path.read_text(errors="replace")
    timescale = re.search(r"\$timescale\s+(\d+)\s*(\w+)\s+\$end", text)
    if not timescale or timescale[2] not in UNITS:
        raise MeasureError(f"{path}: no readable $timescale")
    tick = int(timescale[1]) * UNITS[timescale[2]]
    codes = {}
    for code, name in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)(?:\s+\S+)?\s+\$end", text):
        codes[name.lower()] = code
    missing = [name for name in bits if name.lower() not in codes]
    if missing:
        raise MeasureError(f"{path}: no signal {', '.join(missing)}")
    weight = {codes[name.lower()]: 1 << index for index, name in enumerate(bits)}
    body = text.split("$enddefinitions", 1)
    if len(body) != 2:
        raise MeasureError(f"{path}: no $enddefinitions")
    state, known, times, values = {}, set(), [], []
    now = 0.0

    def close():
        if now is not None and len(known) == len(weight):
            value = sum(w for code, w in weight.items() if state.get(code))
            if times and times[-1] == now:
                values[-1] = value
            else:
                times.append(now)
                values.append(value)

    for word in body[1].split("$end", 1)[-1].split():
        if word.startswith("#"):
            close()
            try:
                now = int(word[1:]) * tick
            except ValueError:
                raise MeasureError(f"{path}: bad time {word}") from None
        elif word[0] in "01xXzZ" and word[1:] in weight:
            if word[0] not in "01":
                raise MeasureError(f"{path}: bit {word[1:]} is {word[0]} at {now}")
            state[word[1:]] = word[0] == "1"
            known.add(word[1:])
        elif word.startswith("$") or word[0] in "01xXzZbBrR":
            continue
        else:
            raise MeasureError(f"{path}: unreadable '{word[:30]}'")
    close()
    if not times:
        raise MeasureError(f"{path}: the bus never has a value on every bit")
    return np.array(times), np.array(values, dtype=float) * scale
