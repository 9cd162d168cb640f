#!/usr/bin/env python3
"""Window-weighted current noise from an ngspice noise rawfile."""

import argparse
import math
import re
import os
import sys

WINDOW_S = 40e-6
FMIN_HZ = 1.0
FMAX_HZ = 100e6
TOTAL = "onoise_spectrum"
INPUT = "inoise_spectrum"


class NoiseError(Exception):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def read_raw(path):
    """Return the frequency list and a dict of real vectors of an ASCII rawfile."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}")

    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    if index == len(lines) or "real" not in header.get("Flags", ""):
        raise NoiseError(f"{path} is not a real ASCII rawfile")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path} has no variable or point count")

    # Names may hold spaces, so split the variable lines on tabs
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.strip("\n").split("\t")
        if len(fields) < 3:
            raise NoiseError(f"garbled variable line in {path}: {line!r}")
        names.append(fields[2])
    index += 1 + count
    if index >= len(lines) or not lines[index].startswith("Values:"):
        raise NoiseError(f"{path} has no Values section")

    numbers = " ".join(lines[index + 1:]).split()
    if len(numbers) != points * (count + 1):
        raise NoiseError(f"{path} holds {len(numbers)} numbers, expected {points * (count + 1)}")
    try:
        values = [float(text) for position, text in enumerate(numbers) if position % (count + 1)]
    except ValueError as error:
        raise NoiseError(f"garbled number in {path}: {error}")
    columns = {name: values[column::count] for column, name in enumerate(names)}
    if names[0] != "frequency" or "Noise Spectral Density" not in header.get("Plotname", ""):
        raise NoiseError(f"{path} is not a noise spectrum (plot {header.get('Plotname')}, first vector {names[0]})")
    return columns.pop("frequency"), columns


def window_weight(frequency, window):
    x = math.pi * frequency * window
    return (math.sin(x) / x) ** 2


def integration_grid(fmin, fmax, window):
    """Log steps at low frequency, fine linear steps through the first lobes, log steps beyond."""
    lobes_end = min(fmax, 8.0 / window)
    step = 1.0 / (64.0 * window)
    grid = []
    frequency = fmin
    while frequency < lobes_end:
        grid.append(frequency)
        frequency += min(frequency * 0.02, step)
    grid.append(lobes_end)
    tail = []
    frequency = lobes_end
    while frequency < fmax:
        frequency = min(frequency * 10 ** 0.01, fmax)
        tail.append(frequency)
    return grid, tail


def interpolate(frequencies, density, grid):
    """Log-log interpolation of a power density onto the grid."""
    result = []
    segment = 0
    for frequency in grid:
        while segment < len(frequencies) - 2 and frequencies[segment + 1] < frequency:
            segment += 1
        f0, f1 = frequencies[segment], frequencies[segment + 1]
        s0, s1 = density[segment], density[segment + 1]
        if s0 <= 0 or s1 <= 0:
            result.append(s0 + (s1 - s0) * (frequency - f0) / (f1 - f0))
        else:
            slope = math.log(s1 / s0) / math.log(f1 / f0)
            result.append(s0 * (frequency / f0) ** slope)
    return result


def window_power(frequencies, density, window=WINDOW_S, fmin=FMIN_HZ, fmax=FMAX_HZ):
    """Integral of density x sinc^2(pi f T) from fmin to fmax, density in unit^2/Hz."""
    if len(frequencies) < 2 or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise NoiseError("frequencies are not a rising list of two or more points")
    if frequencies[0] > fmin * 1.001 or frequencies[-1] < fmax * 0.999:
        raise NoiseError(f"spectrum covers {frequencies[0]:g} to {frequencies[-1]:g} Hz, not {fmin:g} to {fmax:g} Hz")
    for value in density:
        if math.isnan(value) or math.isinf(value) or value < 0:
            raise NoiseError(f"bad density value {value}")
    grid, tail = integration_grid(fmin, fmax, window)
    lobes = interpolate(frequencies, density, grid)
    total = 0.0
    for k in range(len(grid) - 1):
        left = lobes[k] * window_weight(grid[k], window)
        right = lobes[k + 1] * window_weight(grid[k + 1], window)
        total += 0.5 * (left + right) * (grid[k + 1] - grid[k])

    # Past the eighth lobe the weight is replaced by its mean, 1/(2 (pi f T)^2)
    if tail:
        points = [grid[-1]] + tail
        values = interpolate(frequencies, density, points)
        for k in range(len(points) - 1):
            left = values[k] / (2 * (math.pi * points[k] * window) ** 2)
            right = values[k + 1] / (2 * (math.pi * points[k + 1] * window) ** 2)
            total += 0.5 * (left + right) * (points[k + 1] - points[k])
    return total


def device_totals(vectors):
    """Per-device total spectra: every onoise_ vector that is not a generator of another one."""
    names = {name for name in vectors if name.startswith("onoise_") and name != TOTAL}
    totals = {}
    for name in sorted(names):
        cuts = [position for position, letter in enumerate(name) if letter == "_" and position > len("onoise_")]
        if any(name[:position] in names for position in cuts):
            continue
        totals[name[len("onoise_"):]] = vectors[name]
    return totals


def top_instance(device):
    """xbdi for n.xbdi.xm1.nsg13_lv_nmos, the device itself at the top level."""
    parts = device.split(".")
    return parts[1] if len(parts) > 2 else device


def analyse(path, groups, noisy=(), window=WINDOW_S, fmin=FMIN_HZ, fmax=FMAX_HZ):
    """Return the total and per-group rms referred to the input source, and the transfer."""
    progress(f"reading {path}")
    frequencies, vectors = read_raw(path)
    if TOTAL not in vectors or INPUT not in vectors:
        raise NoiseError(f"{path} lacks {TOTAL} or {INPUT}")
    if vectors[INPUT][0] <= 0:
        raise NoiseError("input-referred noise is zero at the first point")

    # Refer every output density to the input through the low-frequency transfer
    transfer = vectors[TOTAL][0] / vectors[INPUT][0]
    if not transfer > 0 or math.isinf(transfer):
        raise NoiseError(f"bad transfer {transfer}")
    progress(f"transfer at {frequencies[0]:g} Hz: {transfer:.5g}")

    def referred_power(density):
        return window_power(frequencies, [(value / transfer) ** 2 for value in density], window, fmin, fmax)

    total = referred_power(vectors[TOTAL])
    devices = device_totals(vectors)
    if not devices:
        raise NoiseError(f"{path} holds no per-device spectra")
    progress(f"integrating {len(devices)} devices")

    powers = {device: referred_power(density) for device, density in devices.items()}
    grouped = {name: 0.0 for name in groups}
    grouped["other"] = 0.0
    for device, power in powers.items():
        owner = next((name for name, instance in groups.items() if top_instance(device) == instance), "other")
        grouped[owner] += power
    for name, instance in groups.items():
        if not any(top_instance(device) == instance for device in powers):
            raise NoiseError(f"no device of instance {instance} for group {name}")

    # Some simulators drop the noise of a device quietly, so named devices must show some
    for pattern in noisy:
        if not any(re.search(pattern, device) and power > 0 for device, power in powers.items()):
            raise NoiseError(f"no noise from a device matching {pattern}")

    # The device spectra are uncorrelated, so their powers must add up to the total
    summed = sum(grouped.values())
    if abs(summed - total) > 0.02 * total:
        raise NoiseError(f"device powers add to {summed:.4g}, total is {total:.4g}")
    rms = {name: math.sqrt(power) for name, power in grouped.items()}
    return math.sqrt(total), rms, transfer, {device: math.sqrt(power) for device, power in powers.items()}


def parse_groups(items):
    groups = {}
    for item in items:
        name, _, instance = item.partition("=")
        if not name or not instance or not name.isidentifier():
            raise NoiseError(f"bad group {item!r}, expected name=instance")
        groups[name] = instance.lower()
    return groups


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("rawfile", help="ASCII rawfile of the noise1 plot, written with per-device spectra")
    parser.add_argument("--group", action="append", default=[], help="figure name=top instance, e.g. ib=xib")
    parser.add_argument("--prefix", default="noise", help="figure name prefix")
    parser.add_argument("--window", type=float, default=WINDOW_S)
    parser.add_argument("--noisy", action="append", default=[],
                        help="a regular expression for devices of which one must make noise")
    parser.add_argument("--devices", type=int, default=0, help="list this many largest devices on stderr")
    args = parser.parse_args(argv)

    path = args.rawfile
    if not os.path.isabs(path) and "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    try:
        groups = parse_groups(args.group)
        total, rms, transfer, devices = analyse(path, groups, args.noisy, args.window)
    except NoiseError as error:
        print(f"noise_window: {error}", file=sys.stderr)
        return 1

    for device, value in sorted(devices.items(), key=lambda item: -item[1])[:args.devices]:
        progress(f"  {device}: {value * 1e12:.2f} pA")
    print(f"{args.prefix}_pa = {total * 1e12:.3f}")
    for name, value in rms.items():
        print(f"{args.prefix}_{name}_pa = {value * 1e12:.3f}")
    print(f"{args.prefix}_transfer = {transfer:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
