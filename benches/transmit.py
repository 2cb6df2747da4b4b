#!/usr/bin/env python3
"""Transmit measurements."""

import argparse
import math
import os
import sys

import numpy as np

F0 = 2.44e9
LOAD_OHM = 50.0
SOURCE_OHM = 50.0
WINDOW_PERIODS = 10
# Slowest loop time constant of the transmit corners: 3.22 MHz of crossover at slow_hot, 85 C (loop bench),
# rounded up
LOOP_TAU_S = 50e-9

# Settled-envelope rule between two windows at least three loop time constants apart
POUT_TOL_DB = 0.05
BIAS_TOL_V = 0.5e-3
SUPPLY_TOL_REL = 1e-3
# Currents below this floor are held to it, because 0.1 % of a leakage current is numerical noise.
SUPPLY_FLOOR_A = 1e-6

SUPPLIES = (("icc", "vcc"), ("idd", "vdd"), ("iddl", "vddl"), ("iiref", "viref"))

# Settling of the bank current, the collector supply's current through the choke
SETTLE_TOL_REL = 5e-4
# A drive step's envelope is read from the step to the run-up of its early window, at the step that the
# deck runs there, and held against its own value at that end: the fine windows read the bank current 0.1
# to 1 % away from a coarser step between them (tx at slow_hot: 0.45 to 1.0 % at the default tolerance,
# 0.08 to 0.20 % at trtol=1), a bias of the step and not a motion of the envelope, which the windows' own
# rule then holds at the fine step. The envelope must stay within the tolerance for ENVELOPE_HOLD_S before
# that end. The guard clears the smooth edges of the fine gate.
ENVELOPE_HOLD_S = 50e-9
ENVELOPE_GUARD_S = 1e-9
ENVELOPE_POINTS = 32


class MeasureError(Exception):
    pass


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no header line starting with 'time'")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    try:
        values = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed data row ({error})") from error
    if values.ndim != 2 or values.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the {len(header)} named columns")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: non-finite value in the data")
    if np.any(np.diff(values[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: values[:, index] for index, name in enumerate(header)}


def need(table, *names):
    missing = [name for name in names if name not in table]
    if missing:
        raise MeasureError("missing column(s): " + ", ".join(missing))


def window(t_end, periods=WINDOW_PERIODS, f0=F0):
    return t_end - periods / f0, t_end


def resample(time, values, start, stop, points):
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    grid = start + (stop - start) * np.arange(points) / points
    return cubic(time, values, grid)


def cubic(time, values, grid):
    """Four-point Lagrange interpolation, whose error falls as the fourth power of the step."""
    if len(time) < 4:
        return np.interp(grid, time, values)
    index = np.clip(np.searchsorted(time, grid, side="right") - 2, 0, len(time) - 4)
    nodes = [time[index + k] for k in range(4)]
    result = np.zeros_like(grid, dtype=float)
    for k in range(4):
        weight = np.ones_like(grid, dtype=float)
        for m in range(4):
            if m != k:
                weight *= (grid - nodes[m]) / (nodes[k] - nodes[m])
        result += weight * values[index + k]
    return result


def tone(time, values, start, stop, harmonic, f0=F0, per_period=128):
    """Complex peak amplitude of one harmonic over a whole number of periods."""
    periods = round((stop - start) * f0)
    if periods < 1 or abs((stop - start) * f0 - periods) > 1e-6:
        raise MeasureError("tone window is not a whole number of periods")
    points = periods * per_period
    samples = resample(time, values, start, stop, points)
    phase = np.exp(-2j * np.pi * harmonic * periods * np.arange(points) / points)
    return 2.0 * np.mean(samples * phase)


def mean(time, values, start, stop, points=2048):
    return float(np.mean(resample(time, values, start, stop, points)))


def dbm(watts):
    if watts <= 0:
        raise MeasureError("non-positive power")
    return 10.0 * math.log10(watts / 1e-3)


def window_figures(table, start, stop, f0=F0):
    """Output power, harmonics, input and supply power over one window."""
    time = table["time"]
    out = {}
    harmonics = [abs(tone(time, table["rfout"], start, stop, k, f0)) for k in (1, 2, 3)]
    out["pout_w"] = harmonics[0] ** 2 / (2 * LOAD_OHM)
    out["h2_dbc"] = 20 * math.log10(max(harmonics[1], 1e-30) / harmonics[0])
    out["h3_dbc"] = 20 * math.log10(max(harmonics[2], 1e-30) / harmonics[0])

    source_current = (table["src"] - table["rfin"]) / SOURCE_OHM
    out["pin_w"] = mean(time, source_current * table["rfin"], start, stop)

    supply = 0.0
    for current, voltage in SUPPLIES:
        if current in table:
            out[current] = mean(time, table[current], start, stop)
            supply += mean(time, table[current] * table[voltage], start, stop)
    out["pdc_w"] = supply
    for name in ("bline", "vb2"):
        if name in table:
            out[name] = mean(time, table[name], start, stop)
    return out


def settle_time(time, values, start, final, tolerance_rel=SETTLE_TOL_REL):
    """Time after start from which values stay within tolerance_rel of final, or None if the last
    sample is still outside. The crossing is interpolated between the last sample outside and the next."""
    bound = tolerance_rel * abs(final)
    after = np.nonzero(time >= start)[0]
    if after.size == 0:
        raise MeasureError(f"no sample after {start:.4g} s")
    outside = after[np.abs(values[after] - final) > bound]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        return None
    before, after_value = values[last] - final, values[last + 1] - final
    edge = bound if before > 0 else -bound
    fraction = (before - edge) / (before - after_value) if before != after_value else 1.0
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def envelope(time, values, start, stop, periods=WINDOW_PERIODS, f0=F0, per_period=ENVELOPE_POINTS):
    """Means of values over the periods before each whole period from start + periods/f0 to stop,
    on the four-point interpolation of the record, so no harmonic of the carrier leaks into them."""
    count = int(math.floor((stop - start) * f0 + 1e-9))
    if count < periods:
        raise MeasureError("plateau shorter than one envelope window")
    grid = start + np.arange(count * per_period) / (f0 * per_period)
    samples = resample(time, values, grid[0], grid[-1] + 1 / (f0 * per_period), len(grid))
    sums = np.concatenate(([0.0], np.cumsum(samples)))
    span = periods * per_period
    ends = np.arange(span, len(samples) + 1, per_period)
    means = (sums[ends] - sums[ends - span]) / span
    return start + ends / (f0 * per_period), means


def envelope_settle(table, start, stop, gap, name="icc", f0=F0):
    """Time after start from which the 10-period envelope of name stays within SETTLE_TOL_REL of its value
    at the run-up of the early window, or None where it is not held for ENVELOPE_HOLD_S before that."""
    end = stop - gap - 2 * WINDOW_PERIODS / f0 - ENVELOPE_GUARD_S
    if end - start < WINDOW_PERIODS / f0 + ENVELOPE_HOLD_S:
        return None
    ends, means = envelope(table["time"], table[name], start, end, f0=f0)
    settled = settle_time(ends, means, start, means[-1])
    if settled is None or start + settled > end - ENVELOPE_HOLD_S:
        return None
    return settled


def unsettled(early, late):
    """Reasons why two windows disagree under the settled-envelope rule."""
    reasons = []
    shift_db = 10 * math.log10(late["pout_w"] / early["pout_w"])
    if abs(shift_db) > POUT_TOL_DB:
        reasons.append(f"Pout moved {shift_db:+.3f} dB")
    for name in ("bline", "vb2"):
        if name in late and abs(late[name] - early[name]) > BIAS_TOL_V:
            reasons.append(f"{name} moved {1e3 * (late[name] - early[name]):+.2f} mV")
    for current, _ in SUPPLIES:
        if current in late:
            scale = max(abs(late[current]), SUPPLY_FLOOR_A)
            if abs(late[current] - early[current]) > SUPPLY_TOL_REL * scale:
                reasons.append(f"{current} moved {100 * (late[current] - early[current]) / scale:+.3f} %")
    return reasons


def plateaus(time, amplitude, min_length):
    """Intervals over which the drive amplitude holds still, longer than min_length."""
    steps = []
    start = 0
    tolerance = 1e-6 * max(1.0, float(np.max(np.abs(amplitude))))
    for index in range(1, len(time) + 1):
        if index == len(time) or abs(amplitude[index] - amplitude[start]) > tolerance:
            if time[index - 1] - time[start] >= min_length:
                steps.append((float(time[start]), float(time[index - 1]), float(amplitude[start])))
            start = index
    return steps


def available_dbm(amplitude):
    return dbm(amplitude ** 2 / (8 * SOURCE_OHM))


def steps_per_period(time, start, stop, f0=F0):
    """Simulator steps a period of the carrier between start and stop."""
    inside = np.count_nonzero((time > start) & (time <= stop))
    return inside / ((stop - start) * f0)


def steps_name(pavs_dbm):
    sign = "m" if pavs_dbm < -0.05 else "p"
    return f"steps_per_period_{sign}{abs(round(pavs_dbm))}"


def drive_steps(table, loop_tau=LOOP_TAU_S, f0=F0):
    """Settled figures of every drive plateau, and the quiescent values before the drive."""
    need(table, "time", "amp", "src", "rfin", "rfout")
    gap = 3 * loop_tau
    span = gap + WINDOW_PERIODS / f0
    found = plateaus(table["time"], table["amp"], span)
    quiet = [step for step in found if step[2] == 0.0]
    driven = [step for step in found if step[2] > 0.0]
    if not driven:
        raise MeasureError("no drive plateau long enough to judge settling")

    results = []
    for start, stop, amplitude in driven:
        late = window_figures(table, *window(stop, f0=f0), f0=f0)
        early = window_figures(table, *window(stop - gap, f0=f0), f0=f0)
        late["pavs_dbm"] = available_dbm(amplitude)
        late["pout_dbm"] = dbm(late["pout_w"])
        late["pae_pct"] = 100 * (late["pout_w"] - late["pin_w"]) / late["pdc_w"]
        late["stop"] = stop
        late["steps_per_period"] = steps_per_period(table["time"], start, stop, f0)
        late["window_steps_per_period"] = steps_per_period(table["time"], *window(stop, f0=f0), f0)
        late["unsettled"] = unsettled(early, late)
        if "icc" in table:
            late["envelope_settle_s"] = envelope_settle(table, start, stop, gap, f0=f0)
        results.append(late)

    quiescent = None
    before = [step for step in quiet if step[1] <= driven[0][0]]
    if before:
        stop = before[-1][1]
        quiescent = {}
        for name in ("bline", "vb2", "icc"):
            if name in table:
                quiescent[name] = mean(table["time"], table[name], stop - WINDOW_PERIODS / f0, stop)
    return results, quiescent


def at_output(steps, target_dbm, key):
    """Worst value of key over the two steps that bracket the target output power."""
    ordered = sorted(steps, key=lambda step: step["pout_dbm"])
    for lower, upper in zip(ordered, ordered[1:]):
        if lower["pout_dbm"] <= target_dbm <= upper["pout_dbm"]:
            return max(lower[key], upper[key])
    if ordered and ordered[0]["pout_dbm"] >= target_dbm:
        raise MeasureError(f"the lowest drive already gives more than {target_dbm} dBm, so no step brackets it")
    raise MeasureError(f"no step reaches {target_dbm} dBm of output power")


def step_at_drive(steps, pavs_dbm, tolerance_db=0.05):
    for step in steps:
        if abs(step["pavs_dbm"] - pavs_dbm) <= tolerance_db:
            return step
    raise MeasureError(f"no drive step at {pavs_dbm} dBm available")


def window_extreme(table, name, stop, f0=F0, largest=True):
    time = table["time"]
    start = stop - WINDOW_PERIODS / f0
    chosen = (time >= start) & (time <= stop)
    if not np.any(chosen):
        raise MeasureError(f"no sample of {name} in the last window")
    values = table[name][chosen]
    return float(values.max() if largest else values.min())


def report_steps(steps):
    for step in steps:
        state = "settled" if not step["unsettled"] else "UNSETTLED (" + "; ".join(step["unsettled"]) + ")"
        settle = step.get("envelope_settle_s")
        envelope_text = f", envelope in {1e9 * settle:.0f} ns" if settle is not None else ", envelope not held"
        print(f"step {step['pavs_dbm']:+6.2f} dBm in: Pout {step['pout_dbm']:+6.2f} dBm, "
              f"PAE {step['pae_pct']:5.1f} %, H2 {step['h2_dbc']:6.1f} dBc, H3 {step['h3_dbc']:6.1f} dBc, "
              f"Pdc {1e3 * step['pdc_w']:6.2f} mW, {step['steps_per_period']:.0f} steps a period "
              f"({step['window_steps_per_period']:.0f} in the window){envelope_text}, {state}")


def add_envelope_settle(figures, steps):
    """Each step's envelope settling time, and the largest over the steps. A step whose envelope was not
    held for the settled-envelope gap before its end has no figure, and then neither has the largest."""
    times = [step.get("envelope_settle_s") for step in steps]
    for step, time in zip(steps, times):
        if time is not None:
            figures[steps_name(step["pavs_dbm"]).replace("steps_per_period", "envelope_settle_ns")] = 1e9 * time
    if any(time is None for time in times):
        print(f"transmit: {times.count(None)} step(s) with no held envelope, so envelope_settle_ns is not printed")
    else:
        figures["envelope_settle_ns"] = 1e9 * max(times)


def require_settled(steps):
    bad = [step for step in steps if step["unsettled"]]
    if bad:
        raise MeasureError(f"{len(bad)} drive step(s) ended unsettled, so no transmit figure is printed")


def measure_tx(table, loop_tau):
    steps, quiescent = drive_steps(table, loop_tau)
    report_steps(steps)
    require_settled(steps)
    figures = {
        "pout_dbm": step_at_drive(steps, 0.0)["pout_dbm"],
        "pae_peak_pct": max(step["pae_pct"] for step in steps),
        "h2_dbc": at_output(steps, 8.0, "h2_dbc"),
        "h3_dbc": at_output(steps, 8.0, "h3_dbc"),
    }
    add_envelope_settle(figures, steps)
    for step in steps:
        figures[steps_name(step["pavs_dbm"])] = step["steps_per_period"]
        figures[steps_name(step["pavs_dbm"]) + "_window"] = step["window_steps_per_period"]
    if "q1c" in table:
        figures["q1_vce_min_v"] = min(window_extreme(table, "q1c", step["stop"], largest=False) for step in steps)
    if "vb2" in table and "col" in table:
        table["vbc_q2"] = table["vb2"] - table["col"]
        figures["vbc_q2_fwd_max_v"] = max(window_extreme(table, "vbc_q2", step["stop"]) for step in steps)
    if quiescent:
        for name in ("bline", "vb2"):
            if name in quiescent:
                figures[f"{name}_shift_mv"] = max(
                    (1e3 * (step[name] - quiescent[name]) for step in steps), key=abs)
    return figures


def measure_stress(table, loop_tau):
    need(table, "col", "vb2")
    steps, quiescent = drive_steps(table, loop_tau)
    report_steps(steps)
    require_settled(steps)
    step = steps[-1]
    time = table["time"]
    start, stop = window(step["stop"])
    chosen = (time >= start) & (time <= stop)
    figures = {"vcb_q2_v": float(np.max(table["col"][chosen] - table["vb2"][chosen]))}
    figures["steps_per_period"] = step["steps_per_period"]
    figures["steps_per_period_window"] = step["window_steps_per_period"]
    if step.get("envelope_settle_s") is not None:
        figures["envelope_settle_ns"] = 1e9 * step["envelope_settle_s"]

    # collector spectrum at f0 and where the traps and choke used to ring
    figures["col_f0_v"] = abs(tone(time, table["col"], start, stop, 1))
    ringing = 0.0
    for harmonic in (4, 5, 6, 7):
        amplitude = abs(tone(time, table["col"], start, stop, harmonic))
        figures[f"col_{harmonic}f0_v"] = amplitude
        ringing += amplitude
    figures["col_4to7f0_sum_pct"] = 100 * ringing / figures["col_f0_v"]
    figures["col_min_v"] = float(np.min(table["col"][chosen]))
    figures["col_max_v"] = float(np.max(table["col"][chosen]))

    if "q1c" in table:
        figures["q1_vce_min_v"] = window_extreme(table, "q1c", stop, largest=False)
    if "ic_q2" in table:
        figures["ic_q2_peak_ma"] = 1e3 * window_extreme(table, "ic_q2", stop)
    if quiescent:
        for name in ("bline", "vb2"):
            if name in quiescent:
                figures[f"{name}_shift_mv"] = 1e3 * (step[name] - quiescent[name])
    for name in ("ib_opamp", "ib_q1", "ib_q2"):
        if name in table:
            figures[f"{name}_ma"] = 1e3 * mean(time, table[name], start, stop)
    return figures


def measure_powerup(table, loop_tau, iq_min_ma, iq_max_ma):
    need(table, "cal_done")
    steps, quiescent = drive_steps(table, loop_tau)
    report_steps(steps)
    if not quiescent or "icc" not in quiescent:
        raise MeasureError("no quiescent window before the drive")
    figures = {"iq_ma": 1e3 * quiescent["icc"]}
    code_names = [f"code{bit}" for bit in range(6)]
    if all(name in table for name in code_names):
        first = steps[0]["stop"]
        vlogic = float(np.max(table["vddl"]))
        bits = [mean(table["time"], table[name], first - WINDOW_PERIODS / F0, first) > vlogic / 2
                for name in code_names]
        figures["code"] = sum(1 << bit for bit, on in enumerate(bits) if on)
    done = mean(table["time"], table["cal_done"], steps[0]["stop"] - WINDOW_PERIODS / F0, steps[0]["stop"])
    figures["cal_done"] = 1 if done > float(np.max(table["vddl"])) / 2 else 0
    for step in steps:
        figures[steps_name(step["pavs_dbm"])] = step["steps_per_period"]
    add_envelope_settle(figures, steps)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    require_settled(steps)
    if figures["cal_done"] != 1:
        raise MeasureError("CAL_DONE is low at the drive, so the calibration did not finish")
    if not iq_min_ma <= figures["iq_ma"] <= iq_max_ma:
        raise MeasureError(f"calibrated Iq {figures['iq_ma']:.3f} mA lies outside {iq_min_ma} to {iq_max_ma} mA")
    return {"pout_dbm": step_at_drive(steps, 0.0)["pout_dbm"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Transmit figures from a settled envelope")
    parser.add_argument("bench", choices=("tx", "stress", "powerup"))
    parser.add_argument("--data", default="transmit.dat")
    parser.add_argument("--loop-tau", type=float, default=LOOP_TAU_S)
    parser.add_argument("--iq-window", type=float, nargs=2, default=(5.06, 5.94))
    args = parser.parse_args(argv)

    if args.bench == "tx":
        measure = lambda table: measure_tx(table, args.loop_tau)  # noqa: E731
    elif args.bench == "stress":
        measure = lambda table: measure_stress(table, args.loop_tau)  # noqa: E731
    else:
        measure = lambda table: measure_powerup(table, args.loop_tau, *args.iq_window)  # noqa: E731
    return run("transmit", measure, os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.data))


def run(script, measure, path):
    """Print the figures that measure takes from the record at path; 1 and no figure on any error."""
    print(f"reading {path}")
    try:
        figures = measure(read_table(path))
    except MeasureError as error:
        print(f"{script}: {error}", file=sys.stderr)
        print(f"{script}: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
