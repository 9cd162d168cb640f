#!/usr/bin/env python3
"""Cell testbench figures from the integrals that benches/cell.sp writes."""

import os
import re
import sys

from waveform import print_figures

BIAS_LSB = 0.2 * 2.0 / 4096
SLOT_STEPS = 8320

# IB under its marker must be flat: the bolometer carries IB alone there, so the means
# over the marker's two halves agree
IB_STEP_LIMIT = 1e-9

# Steps a real 2.08 ms slot spends in each measured phase, the transfer and the
# conversion taken at their longest (OTA on through the whole ramp, no early cmp)
PHASE_STEPS = {"xota": 4096 + 16, "settle": 280, "integ": 160, "conv": 8 + 1024 + 3}
PHASE_STEPS["idle"] = SLOT_STEPS - sum(PHASE_STEPS.values())

REQUIRED = (["done", "fail", "vdd"]
            + [f"{name}{pixel}" for pixel in (0, 1)
               for name in ("time_ib", "charge_ib", "ib_early", "ib_late",
                            "time_zero", "charge_zero", "ohm_seconds_zero")]
            + [f"{kind}_{phase}" for phase in PHASE_STEPS for kind in ("time", "charge")])


class FigureError(Exception):
    pass


def read_pedestal(log):
    """The pedestal in codes that the testbench host printed."""
    found = re.findall(r"^pedestal_codes = (\d+)\s*$", log, re.M)
    if len(found) != 1:
        raise FigureError(f"the log gives {len(found)} pedestal lines, not one")
    return int(found[0])


def read_integrals(text):
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, sep, value = line.partition("=")
        if not sep:
            raise FigureError(f"line {number} has no '=': {line!r}")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise FigureError(f"line {number} is not a number: {line!r}") from None
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise FigureError("missing " + ", ".join(missing))
    return values


def mean(values, kind, name):
    duration = values[f"time_{name}"]
    if duration <= 0:
        raise FigureError(f"marker {name} never asserted")
    return values[f"{kind}_{name}"] / duration


def figures(values):
    if values["done"] < 0.5:
        raise FigureError("the host never finished its programme")
    if values["fail"] > 0.5:
        raise FigureError("the host reported a miss, a bad code or a failed search")

    result = {}
    errors = []
    for pixel in (0, 1):
        step = values[f"ib_late{pixel}"] - values[f"ib_early{pixel}"]
        if abs(step) > IB_STEP_LIMIT:
            raise FigureError(f"pixel {pixel}: the current under the IB marker moves {step * 1e9:.3f} nA")
        bias_current = mean(values, "charge", f"ib{pixel}")
        signal = mean(values, "charge", f"zero{pixel}") - bias_current
        resistance = mean(values, "ohm_seconds", f"zero{pixel}")
        error_mv = (signal * resistance - values["pedestal"] * BIAS_LSB) * 1e3
        result[f"ib_p{pixel}_ua"] = bias_current * 1e6
        result[f"is_zero_p{pixel}_na"] = signal * 1e9
        result[f"bias_error_p{pixel}_mv"] = error_mv
        errors.append(error_mv)
    result["bias_error_mv"] = max(errors, key=abs)

    energy = 0.0
    for phase, steps in PHASE_STEPS.items():
        current = mean(values, "charge", phase)
        result[f"i_{phase}_ua"] = current * 1e6
        energy += current * steps
    result["power_uw"] = values["vdd"] * energy / SLOT_STEPS * 1e6
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "cell_integrals.txt")
    log = os.path.join(folder, "run.log")
    print(f"cell_figures: reading {path} and {log}")
    try:
        with open(path) as handle:
            values = read_integrals(handle.read())
        with open(log) as handle:
            values["pedestal"] = read_pedestal(handle.read())
        result = figures(values)
    except (OSError, FigureError) as error:
        print(f"cell_figures: {error}")
        print("cell_failures = 1")
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
