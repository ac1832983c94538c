#!/usr/bin/env python3
"""Integrated jitter of the Shelq loop, an estimate from simulated sensitivities and device noise."""

import argparse
import json
import math
import os
import sys

import numpy as np

POINTS_PER_DECADE = 400

BUDGET_LINES = {
    "reference": ("Reference", 150.0),
    "pump_detector": ("Pump and detector", 250.0),
    "filter_resistor": ("Filter resistor", 100.0),
    "ilfd_tspc": ("ILFD and TSPCs", 250.0),
    "vco": ("VCO", 150.0),
    "output_path": ("Output path", 100.0),
}
BUDGET_TOTAL_FS = 450.0

# where a source enters the loop and the unit of its spectrum
POINTS = {
    "reference": "phase_dbc",
    "divider": "jitter_s",
    "pump": "current_a2",
    "vco": "phase_rad2",
    "output": "jitter_s",
}


class InputError(Exception):
    pass


def number(table, key, where, positive=True):
    if key not in table:
        raise InputError(f"{where}: missing {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{where}: {key} is not a number: {value!r}")
    if positive and value <= 0:
        raise InputError(f"{where}: {key} must be positive: {value}")
    return float(value)


def frequency_grid(low, high, extra=()):
    decades = math.log10(high / low)
    count = max(2, int(math.ceil(decades * POINTS_PER_DECADE)) + 1)
    grid = np.logspace(math.log10(low), math.log10(high), count)
    inside = [f for f in extra if low < f < high]
    return np.unique(np.concatenate([grid, inside]))


class Loop:
    """Transfer functions of the locked loop to the VCO output phase."""

    def __init__(self, table):
        where = "loop"
        self.kind = table.get("kind", "pump")
        self.n = number(table, "n", where)
        self.fref = number(table, "fref", where)
        # the locked carrier, which turns phase into time
        self.carrier_hz = self.n * self.fref
        if self.kind == "pump":
            self.icp = number(table, "icp", where)
            self.kvco = number(table, "kvco", where)
            self.r = number(table, "r", where)
            if "rtg" in table:
                self.r += number(table, "rtg", where, positive=False)
            self.c1 = number(table, "c1", where)
            self.c2 = number(table, "c2", where)
            if "sampling_delay" in table:
                self.delay = number(table, "sampling_delay", where, positive=False)
            else:
                self.delay = 0.5 / self.fref
        elif self.kind in ("first_order", "ideal"):
            self.bandwidth = number(table, "bandwidth", where)
            self.icp = number(table, "icp", where) if "icp" in table else 1.0
        else:
            raise InputError(f"loop: unknown kind {self.kind!r}")

    def corners(self):
        return (self.bandwidth,) if self.kind == "ideal" else ()

    def open_loop(self, f):
        s = 2j * math.pi * f
        if self.kind == "first_order":
            return 2 * math.pi * self.bandwidth / s
        series = self.c1 * self.c2 / (self.c1 + self.c2)
        impedance = (1 + s * self.r * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.r * series))
        return self.icp * impedance * self.kvco / (self.n * s) * np.exp(-s * self.delay)

    def low_pass(self, f):
        """|G / (1 + G)|^2, from the detector input to its output phase."""
        if self.kind == "ideal":
            return np.where(f <= self.bandwidth, 1.0, 0.0)
        gain = self.open_loop(f)
        return np.abs(gain / (1 + gain)) ** 2

    def high_pass(self, f):
        """|1 / (1 + G)|^2, from the free-running VCO phase to the locked one."""
        if self.kind == "ideal":
            return np.where(f <= self.bandwidth, 0.0, 1.0)
        gain = self.open_loop(f)
        return np.abs(1 / (1 + gain)) ** 2

    def bandwidth_hz(self):
        if self.kind in ("first_order", "ideal"):
            return self.bandwidth
        grid = frequency_grid(1e3, 1e9)
        closed = self.low_pass(grid)
        below = np.nonzero(closed < 0.5)[0]
        if len(below) == 0 or below[0] == 0:
            raise InputError("loop: no -3 dB point between 1 kHz and 1 GHz")
        k = below[0]
        fraction = (closed[k - 1] - 0.5) / (closed[k - 1] - closed[k])
        return float(grid[k - 1] * (grid[k] / grid[k - 1]) ** fraction)


def spectrum(source, key, grid, where):
    table = source.get(key)
    if not isinstance(table, dict):
        raise InputError(f"{where}: missing table {key}")
    try:
        f = np.asarray(table["f"], dtype=float)
        value = np.asarray(table["value"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(f"{where}: table {key} is not two lists f and value ({error})")
    if f.ndim != 1 or f.shape != value.shape or len(f) < 2:
        raise InputError(f"{where}: table {key} needs two lists of the same length, at least two points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(value))):
        raise InputError(f"{where}: table {key} holds a value that is not a number")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise InputError(f"{where}: table {key} frequencies must rise and be positive")
    if f[0] > grid[0] * (1 + 1e-9) or f[-1] < grid[-1] * (1 - 1e-9):
        raise InputError(f"{where}: table {key} covers {f[0]:g} to {f[-1]:g} Hz, not the band")
    if key == "phase_dbc":
        return np.interp(np.log(grid), np.log(f), value)
    if np.any(value <= 0):
        raise InputError(f"{where}: table {key} must be positive")
    return np.exp(np.interp(np.log(grid), np.log(f), np.log(value)))


DRIFT_ORDER = 4


def impulse_sensitivity(isf, where):
    """Phase shift per unit charge (rad/C) at each kick, and the kick's phase in cycles.

    Crossing j is fitted as a smooth polynomial in j plus the delay steps of the kicks before
    it, leaving out the crossings that fall within skip_cycles of a kick while the amplitude
    recovers. The polynomial takes up the slow drift of the oscillator that is still settling,
    which would otherwise enter every step with the kick's alternating sign.
    """
    try:
        crossings = np.asarray(isf["crossings"], dtype=float)
        times = np.asarray(isf["kick_time"], dtype=float)
        charges = np.asarray(isf["kick_charge"], dtype=float)
        skip = float(isf.get("skip_cycles", 3))
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(f"{where}: isf needs crossings, kick_time and kick_charge ({error})")
    if crossings.ndim != 1 or len(crossings) < 10 or np.any(np.diff(crossings) <= 0):
        raise InputError(f"{where}: isf crossings must be at least ten rising times")
    if times.shape != charges.shape or times.ndim != 1 or len(times) < 4:
        raise InputError(f"{where}: isf needs at least four kicks, each with a charge")
    if np.any(charges == 0) or not np.all(np.isfinite(charges)):
        raise InputError(f"{where}: isf kick charges must be non-zero numbers")
    if np.any(np.diff(times) <= 0) or times[0] <= crossings[0] or times[-1] >= crossings[-1]:
        raise InputError(f"{where}: isf kick times must rise and lie among the crossings")
    period = float(np.median(np.diff(crossings)))
    index = np.round((crossings - crossings[0]) / period)
    scaled = index / index[-1]
    steps = (crossings[:, None] > times[None, :]).astype(float)
    since = crossings[:, None] - times[None, :]
    keep = ~np.any((since > 0) & (since < skip * period), axis=1)
    bounds = np.append(times, np.inf)
    for k in range(len(times)):
        if not np.any(keep & (crossings > bounds[k]) & (crossings < bounds[k + 1])):
            raise InputError(f"{where}: kick {k} has no settled crossing before the next one")
    drift = np.vstack([scaled ** power for power in range(DRIFT_ORDER + 1)]).T
    matrix = np.hstack([drift, steps])[keep]
    solution, *_ = np.linalg.lstsq(matrix, crossings[keep], rcond=None)
    delays = solution[DRIFT_ORDER + 1:]
    sensitivity = -2 * math.pi * delays / (period * charges)
    after = np.searchsorted(crossings, times)
    phase = (times - crossings[after - 1]) / (crossings[after] - crossings[after - 1])
    return phase, sensitivity, period


def periodic(phase, values, at):
    order = np.argsort(phase)
    phase = np.asarray(phase)[order]
    values = np.asarray(values)[order]
    return np.interp(np.mod(at, 1.0), phase, values, period=1.0)


def vco_phase_noise(source, grid, where):
    """Free-running phase noise (rad^2/Hz, one-sided) from the ISF and the frozen noise.

    Hajimiri and Lee's time-varying model: white noise adds the cycle mean of isf^2 times its
    density, and low-frequency noise the square of the cycle mean of isf times its amplitude.
    """
    phase, sensitivity, _ = impulse_sensitivity(source["isf"], where)
    frozen = source.get("frozen")
    if not isinstance(frozen, dict):
        raise InputError(f"{where}: missing frozen noise")
    try:
        points = np.asarray(frozen["phase"], dtype=float)
        white = np.asarray(frozen["white_a2"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(f"{where}: frozen needs phase and white_a2 ({error})")
    if points.ndim != 1 or points.shape != white.shape or len(points) < 4 or np.any(white < 0):
        raise InputError(f"{where}: frozen phase and white_a2 must be lists of four or more")
    weight = periodic(phase, sensitivity, points)
    density = np.mean(weight ** 2 * white) * np.ones_like(grid)
    tank = float(source.get("tank_a2", 0.0))
    if tank < 0:
        raise InputError(f"{where}: tank_a2 is negative")
    density += np.mean(sensitivity ** 2) * tank
    flicker = frozen.get("flicker")
    if flicker is not None:
        if not isinstance(flicker, list) or len(flicker) != len(points):
            raise InputError(f"{where}: frozen flicker needs one table for each point")
        amplitude = np.array([np.sqrt(spectrum({"t": table}, "t", grid, where)) for table in flicker])
        density += np.mean(weight[:, None] * amplitude, axis=0) ** 2
    return density / (2 * math.pi * grid) ** 2


def overlap_current(source, grid, where):
    """White and excess parts of a current that reaches vctrl only during the reset overlap.

    White noise, folded over the reference harmonics, takes the overlap's share d of the
    reference period. Noise slower than the reference reaches vctrl as d times itself, so its
    density takes d squared.
    """
    if "current_a2" in source:
        raise InputError(f"{where}: current_a2 and overlap_share both given")
    share = number(source, "overlap_share", where)
    if share >= 1:
        raise InputError(f"{where}: overlap_share must be below 1: {share}")
    white = number(source, "white_a2", where, positive=False)
    if white < 0:
        raise InputError(f"{where}: white_a2 is negative")
    excess = spectrum(source, "excess_a2", grid, where)
    return {"white": share * white * np.ones_like(grid), "excess": share ** 2 * excess}


def output_jitter_density(source, loop, grid):
    """Time-jitter density at the VCO output, s^2/Hz, of one source, and of its parts if it has any."""
    where = f"source {source.get('name', '?')}"
    point = source.get("point")
    if point not in POINTS:
        raise InputError(f"{where}: unknown point {point!r}")
    key = POINTS[point]
    carrier = 2 * math.pi * loop.carrier_hz
    if point == "reference":
        # L(f) is single sideband, so the one-sided phase density is twice it
        phase = 2 * 10 ** (spectrum(source, key, grid, where) / 10)
        return loop.n ** 2 * loop.low_pass(grid) * phase / carrier ** 2, {}
    if point == "pump":
        gain = loop.n ** 2 * loop.low_pass(grid) * (2 * math.pi / loop.icp) ** 2 / carrier ** 2
        if "overlap_share" in source:
            parts = {part: gain * current for part, current in overlap_current(source, grid, where).items()}
            return sum(parts.values()), parts
        return gain * spectrum(source, key, grid, where), {}
    if point == "vco":
        if "isf" in source:
            phase = vco_phase_noise(source, grid, where)
        else:
            phase = spectrum(source, key, grid, where)
        return loop.high_pass(grid) * phase / carrier ** 2, {}
    sigma = number(source, key, where, positive=False)
    if sigma < 0:
        raise InputError(f"{where}: {key} is negative")
    if point == "divider":
        # white edge jitter sampled once a reference cycle, seen at the detector
        return loop.low_pass(grid) * 2 * sigma ** 2 / loop.fref, {}
    rate = number(source, "rate_hz", where)
    return 2 * sigma ** 2 / rate * np.ones_like(grid), {}


def integrate(grid, density):
    return float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(grid)))


def budget(data):
    if not isinstance(data, dict):
        raise InputError("input is not a JSON object")
    loop_table = data.get("loop")
    if not isinstance(loop_table, dict):
        raise InputError("missing loop")
    loop = Loop(loop_table)
    band = data.get("band", [1e4, 40e6])
    if not (isinstance(band, list) and len(band) == 2):
        raise InputError("band must be [low, high] in Hz")
    low = number({"low": band[0]}, "low", "band")
    high = number({"high": band[1]}, "high", "band")
    if high <= low:
        raise InputError("band must rise")
    sources = data.get("sources")
    if not isinstance(sources, list) or not sources:
        raise InputError("missing sources")

    grid = frequency_grid(low, high, loop.corners())
    results = []
    names = set()
    for source in sources:
        if not isinstance(source, dict) or not isinstance(source.get("name"), str):
            raise InputError("every source needs a name")
        name = source["name"]
        if name in names:
            raise InputError(f"source {name} appears twice")
        names.add(name)
        line = source.get("budget")
        if line not in BUDGET_LINES:
            raise InputError(f"source {name}: unknown budget line {line!r}")
        density, parts = output_jitter_density(source, loop, grid)
        results.append({
            "name": name,
            "budget": line,
            "density": density,
            "variance": integrate(grid, density),
            "parts": {part: integrate(grid, value) for part, value in parts.items()},
            "note": source.get("note", ""),
            "part_notes": {part: source.get(f"{part}_note", "") for part in parts},
        })
    total = sum(result["variance"] for result in results)
    return loop, grid, results, total


def write_table(path, loop, grid, results, run=""):
    carrier = 2 * math.pi * loop.carrier_hz
    total = sum(result["density"] for result in results)
    columns = [("total", total)] + [(result["name"], result["density"]) for result in results]
    with open(path, "w") as out:
        out.write("# phase noise L(f) at the VCO output in dBc/Hz by source, an estimate from simulated\n")
        out.write("# sensitivities and device noise, written by model/noise_budget.py\n")
        if run:
            out.write(f"# run: {run}\n")
        out.write("f_hz," + ",".join(name for name, _ in columns) + "\n")
        step = max(1, POINTS_PER_DECADE // 20)
        for k in range(0, len(grid), step):
            values = []
            for _, density in columns:
                phase = density[k] * carrier ** 2 / 2
                values.append(f"{10 * math.log10(phase):.2f}" if phase > 0 else "-inf")
            out.write(f"{grid[k]:.6g}," + ",".join(values) + "\n")


def report(data, loop, results, total):
    lines = [
        "estimate: integrated jitter from simulated sensitivities and device noise, "
        "not from a noisy simulation",
    ]
    if data.get("run"):
        lines.append(f"run: {data['run']}")
    lines.append(f"jitter_ps = {math.sqrt(total) * 1e12:.4g}")
    lines.append(f"loop_bandwidth_mhz = {loop.bandwidth_hz() / 1e6:.4g}")
    for result in results:
        lines.append(f"{result['name']}_fs = {math.sqrt(result['variance']) * 1e15:.4g}")
        for part, variance in result["parts"].items():
            lines.append(f"{result['name']}_{part}_fs = {math.sqrt(variance) * 1e15:.4g}")
    for line, (title, limit) in BUDGET_LINES.items():
        variance = sum(result["variance"] for result in results if result["budget"] == line)
        members = [result["name"] for result in results if result["budget"] == line]
        figure = math.sqrt(variance) * 1e15
        verdict = "within" if figure <= limit else "over"
        text = ", ".join(members) if members else "no source"
        lines.append(f"budget {title}: {figure:.4g} fs against {limit:g} fs, {verdict} ({text})")
    figure = math.sqrt(total) * 1e15
    verdict = "within" if figure <= BUDGET_TOTAL_FS else "over"
    lines.append(f"budget root sum square: {figure:.4g} fs against {BUDGET_TOTAL_FS:g} fs, {verdict}")
    for result in results:
        if result["note"]:
            lines.append(f"note {result['name']}: {result['note']}")
        for part, note in result["part_notes"].items():
            if note:
                lines.append(f"note {result['name']} {part}: {note}")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="Shelq integrated jitter estimate")
    parser.add_argument("input")
    parser.add_argument("--table", help="phase noise by source, CSV (default: phase_noise.csv beside the input)")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.input) as handle:
            data = json.load(handle)
        loop, grid, results, total = budget(data)
        table = arguments.table
        if table is None:
            table = os.path.join(os.path.dirname(os.path.abspath(arguments.input)), "phase_noise.csv")
        write_table(table, loop, grid, results, str(data.get("run", "")))
        text = report(data, loop, results, total)
    except (OSError, ValueError, InputError) as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
