#!/usr/bin/env python3
import math
import os
import sys

import numpy as np

Q_TOLERANCE = 0.25          # each Q code within 25% of 4/N, or f0_vs_q gives no figure
SETTLE_TOLERANCE = 0.01     # period amplitude within 1% of the last period
RESETTLE_TOLERANCE = 1e-3   # c1 period mean within 1 mV of its final value
LOOP_PROBES = ("follower", "vrefx")


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Read whitespace-separated numbers written by wrdata or echo; every row must be complete."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
            if len(values) != columns or not all(math.isfinite(v) for v in values):
                raise MeasureError(f"{path}:{number}: expected {columns} finite numbers")
            rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: empty")
    return np.array(rows)


# F0 AGAINST Q

def f0_vs_q(table):
    """Rows of code, f0, f_low, f_high. Returns the f0 spread in % and Q for each code."""
    codes = table[:, 0].astype(int)
    if sorted(codes.tolist()) != [0, 1, 2, 3]:
        raise MeasureError("f0_vs_q needs exactly the codes 0 to 3")
    f0 = table[:, 1]
    bandwidth = table[:, 3] - table[:, 2]
    if np.any(f0 <= 0) or np.any(bandwidth <= 0):
        raise MeasureError("f0_vs_q: f0 and bandwidth must be positive")
    q = f0 / bandwidth
    misses = []
    for code, value in zip(codes, q):
        nominal = 4.0 / (code + 1)
        if abs(value / nominal - 1) > Q_TOLERANCE:
            misses.append(f"code {code} gives Q = {value:.3g} against {nominal:.3g}")
    shift = 100.0 * (f0.max() - f0.min()) / f0.min()
    return shift, dict(zip(codes.tolist(), q.tolist())), misses


# SETTLING

def settle_time(time, signal, period):
    """Time after which the amplitude of every whole period stays within tolerance of the last."""
    if period <= 0 or time[-1] - time[0] < 2 * period:
        raise MeasureError("settle: the record holds fewer than two periods")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("settle: time must rise")
    starts = np.arange(time[0], time[-1] - period * (1 - 1e-9), period)
    amplitudes = []
    for start in starts:
        window = (time >= start) & (time <= start + period)
        if window.sum() < 8:
            raise MeasureError("settle: fewer than 8 points in a period")
        chunk = signal[window]
        amplitudes.append(0.5 * (chunk.max() - chunk.min()))
    amplitudes = np.array(amplitudes)
    final = amplitudes[-1]
    if final <= 0:
        raise MeasureError("settle: no signal in the last period")
    outside = np.nonzero(np.abs(amplitudes / final - 1) > SETTLE_TOLERANCE)[0]
    if outside.size == 0:
        return starts[0]
    if outside[-1] == len(starts) - 1:
        raise MeasureError("settle: the last period differs from itself")
    return starts[outside[-1] + 1]


def period_means(time, signal, period, start):
    """Mean of the signal over each whole period from start on."""
    if period <= 0 or time[-1] - start < 2 * period:
        raise MeasureError("resettle: the record holds fewer than two periods after the change")
    starts = np.arange(start, time[-1] - period * (1 - 1e-9), period)
    means = []
    for begin in starts:
        window = (time >= begin) & (time < begin + period)
        if window.sum() < 8:
            raise MeasureError("resettle: fewer than 8 points in a period")
        means.append(signal[window].mean())
    return starts, np.array(means)


def resettle(time, signal, period, change):
    """Peak excursion of the period mean after a change, and the time it takes to come back."""
    if np.any(np.diff(time) <= 0):
        raise MeasureError("resettle: time must rise")
    if change <= time[0]:
        raise MeasureError("resettle: the change comes before the record")
    starts, means = period_means(time, signal, period, change)
    final = means[-1]
    deviation = np.abs(means - final)
    excursion = deviation.max()
    outside = np.nonzero(deviation > RESETTLE_TOLERANCE)[0]
    if outside.size and outside[-1] == len(means) - 1:
        raise MeasureError("resettle: the last period differs from itself")
    settled = starts[outside[-1] + 1] if outside.size else starts[0]
    return excursion, settled - change


# OPERATING POINT

DIODE_TOLERANCE = 5e-3      # |V_GS - V_DS| below this marks a diode-connected device
SWITCH_MARK = ".xsw"        # steering switches and their drivers run in triode by design
# The margin is taken over the two cores, whose window is the tight one. The bias bank and the
# follower build long devices from series rungs, whose inner rungs sit in triode by design.
CORE_PREFIX = "n.xdut.xcc"
OFF_SHARE = 1e-3            # below this share of the largest current a device is off (Z1- sits on vss)


def device_table(text):
    """Device name, vds, vgs, vdss and ids from ngspice 'show n : vds vgs vdss ids' output."""
    devices = {}
    names = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "device":
            names = fields[1:]
            for name in names:
                devices[name] = {}
        elif fields[0] in ("vds", "vgs", "vdss", "ids") and names:
            if len(fields) != len(names) + 1:
                raise MeasureError(f"show: {fields[0]} row does not match its devices")
            for name, value in zip(names, fields[1:]):
                try:
                    devices[name][fields[0]] = float(value)
                except ValueError:
                    raise MeasureError(f"show: {name} {fields[0]} is not a number")
    if not devices:
        raise MeasureError("show: no device found")
    for name, values in devices.items():
        if set(values) != {"vds", "vgs", "vdss", "ids"}:
            raise MeasureError(f"show: {name} lacks one of vds, vgs, vdss, ids")
    return devices


def worst_margin(devices, prefix=CORE_PREFIX):
    """Smallest V_DS - V_DSsat over the devices under prefix that conduct and are neither diodes
    nor switches."""
    worst = None
    largest = max(abs(values["ids"]) for values in devices.values())
    for name, values in devices.items():
        if not name.startswith(prefix) or SWITCH_MARK in name:
            continue
        if abs(values["vgs"] - values["vds"]) < DIODE_TOLERANCE or abs(values["ids"]) < OFF_SHARE * largest:
            continue
        margin = values["vds"] - values["vdss"]
        if worst is None or margin < worst[0]:
            worst = (margin, name)
    if worst is None:
        raise MeasureError("show: every device was left out")
    return worst


# FUNCTION

def ideal_bandpass(ratio, quality):
    return 1.0 / math.sqrt(1.0 + quality ** 2 * (ratio - 1.0 / ratio) ** 2)


def function_deviation(table, quality=2.0):
    """Rows of tone frequency over f0, input amplitude, output amplitude. Worst |error| in dB."""
    worst = None
    for ratio, amplitude_in, amplitude_out in table:
        if ratio <= 0 or amplitude_in <= 0 or amplitude_out <= 0:
            raise MeasureError("function: tone, input and output must be positive")
        gain = amplitude_out / amplitude_in
        error = 20 * math.log10(gain / ideal_bandpass(ratio, quality))
        if worst is None or abs(error) > abs(worst):
            worst = error
    return abs(worst)


# LOOP GAIN

def tian_loop_gain(v_run1, i_run1, v_run2, i_run2):
    """Tian's loop gain from a voltage-injection run (1) and a current-injection run (2).

    The probe is `vtian x y` with x on the amplifier-input side and `itian 0 x`; v is v(x) and
    i is i(vtian), both complex. T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2)).
    """
    d = 2 * (i_run1 * v_run2 - v_run1 * i_run2) + v_run1 + i_run2
    with np.errstate(divide="ignore", invalid="ignore"):
        loop_gain = -1.0 / (1.0 - 1.0 / d)
    if not np.all(np.isfinite(loop_gain)):
        raise MeasureError("loop: the probe data give no finite loop gain")
    return loop_gain


def phase_margin(frequency, loop_gain):
    """Phase margin at the first crossing of |T| = 1 from above."""
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop: |T| is below 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop: |T| never falls below 1")
    k = below[0]
    fraction = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    phase = np.unwrap(np.angle(loop_gain))
    phase_at = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    crossover = math.exp(math.log(frequency[k - 1]) + fraction *
                         (math.log(frequency[k]) - math.log(frequency[k - 1])))
    margin = 180.0 + math.degrees(phase_at)
    margin = (margin + 180.0) % 360.0 - 180.0
    return margin, crossover


def loop_margin(table):
    """Rows as wrdata writes v1 i1 v2 i2: a frequency column and re, im before each vector."""
    frequency = table[:, 0]
    for column in (3, 6, 9):
        if not np.allclose(table[:, column], frequency, rtol=1e-9):
            raise MeasureError("loop: the four vectors do not share one frequency axis")
    v1 = table[:, 1] + 1j * table[:, 2]
    i1 = table[:, 4] + 1j * table[:, 5]
    v2 = table[:, 7] + 1j * table[:, 8]
    i2 = table[:, 10] + 1j * table[:, 11]
    return phase_margin(frequency, tian_loop_gain(v1, i1, v2, i2))


# BENCH ENTRY POINTS

def run(bench, folder):
    out = []
    if bench == "f0_vs_q":
        shift, q, misses = f0_vs_q(read_table(os.path.join(folder, "codes.dat"), 4))
        for code in sorted(q):
            out.append(f"q_code{code} = {q[code]:.5g}")
        if misses:
            raise MeasureError("; ".join(misses))
        out.append(f"shift_pct = {shift:.5g}")
    elif bench in ("thd", "function"):
        period = read_table(os.path.join(folder, "period.dat"), 1)[0, 0]
        record = read_table(os.path.join(folder, "record.dat"), 2)
        window = read_table(os.path.join(folder, "window.dat"), 1)[0, 0]
        settled = settle_time(record[:, 0], record[:, 1], period)
        out.append(f"settle_ms = {1e3 * settled:.5g}")
        if settled > window:
            raise MeasureError(f"not settled at {1e3 * settled:.4g} ms, window opens at "
                               f"{1e3 * window:.4g} ms")
        if bench == "function":
            tones = read_table(os.path.join(folder, "tones.dat"), 3)
            out.append(f"dev_db = {function_deviation(tones):.5g}")
    elif bench == "vds_margin":
        worst = None
        for phase in ("positive", "negative"):
            path = os.path.join(folder, f"show_{phase}.txt")
            if not os.path.isfile(path):
                raise MeasureError(f"{path}: missing")
            with open(path) as handle:
                margin = worst_margin(device_table(handle.read()))
            if worst is None or margin[0] < worst[0]:
                worst = margin
        print(f"worst device: {worst[1]}", file=sys.stderr)
        out.append(f"vds_margin_mv = {1e3 * worst[0]:.5g}")
    elif bench == "mode_change":
        period = read_table(os.path.join(folder, "period.dat"), 1)[0, 0]
        change = read_table(os.path.join(folder, "toggle.dat"), 1)[0, 0]
        record = read_table(os.path.join(folder, "record.dat"), 2)
        excursion, settle = resettle(record[:, 0], record[:, 1], period, change)
        out.append(f"c1_excursion_mv = {1e3 * excursion:.5g}")
        out.append(f"resettle_ms = {1e3 * settle:.5g}")
    elif bench == "stability":
        margins = []
        for probe in LOOP_PROBES:
            margin, crossover = loop_margin(read_table(os.path.join(folder, f"loop_{probe}.dat"), 12))
            out.append(f"pm_{probe}_deg = {margin:.5g}")
            out.append(f"fc_{probe}_hz = {crossover:.5g}")
            margins.append(margin)
        out.append(f"pm_deg = {min(margins):.5g}")
    else:
        raise MeasureError(f"no post-processing for bench {bench}")
    return out


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: post.py BENCH [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("post.py: no folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        lines = run(argv[1], folder)
    except MeasureError as error:
        print(f"post.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
