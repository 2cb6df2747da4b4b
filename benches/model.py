#!/usr/bin/env python3
"""Model bench: tables from the RF path, the model's drive sweep, and a whole-macro check."""

import argparse
import contextlib
import math
import os
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))

import transmit  # noqa: E402
from transmit import MeasureError  # noqa: E402

# Table drives, dense where the stage compresses and PAE peaks, and the plateau of each: three loop
# time constants between the settled-envelope windows (transmit.py) after the settling from the step
# before, which is short where the drive moves the bias little
TABLE_DRIVES_DBM = (-20.0, -6.0, 1.0, 4.0, 8.0)
TABLE_PLATEAUS_S = (250e-9, 450e-9, 450e-9, 450e-9, 550e-9)
# The drive starts 3.5 us after the search's last code, as in tx. Started after 0.5 and 1.5 us, the bank
# current at -20 dBm still moved 0.12 to 0.23 % between the windows at slow_hot, and after 250 ns at
# -6 dBm it moved 0.32 % at fast_hot.
TABLE_DRIVE_START_S = 9e-6

# Whole-macro check: one plateau from no drive once the code is found, as in tx; at tt the plateau settled
# after 350 ns at +4 dBm
CHECK_DRIVE_START_S = 9e-6
CHECK_PLATEAU_S = 650e-9

# Whole macro calibrated by its own logic, with no drive: CAL_DONE at 10.5 us
QUIET_MACRO_S = 11e-6

# Drives from which the whole plateau runs at the fine windows' step. At +3 dBm and above, ngspice's default
# tolerance let the step grow until the Q2 bias network's V_BE-multiplier transistor, turned off as VB2
# sags, stopped the run with too small a step (tt: 2 to 21 ns after the onsets of +3, +4.5 and +5.5 dBm),
# and pilots at 6 and 10 f0 over those plateaus left the supply currents between the windows 0.7 to 3 %
# away from the fine windows' own, so that each window began from a state that the loop (60 ns) had not
# yet carried to the fine step's, and the windows disagreed by 0.11 % at slow_cold (+4 dBm) and 0.21 % at
# slow_hot (the check at +5.6 dBm) with the envelope settled.
FINE_FROM_DBM = 2.0

# Quiescent agreement of the macro with the blocks of the table: one code step of Iq is 1 %, and a code
# step moves the bias line by about 1 mV
IQ_TOLERANCE_REL = 0.03
BIAS_TOLERANCE_V = 0.01
QUIET_WINDOW_S = 100e-9

SWEEP_POINTS = 281
SWEEP_FROM_DBM = -20.0
SWEEP_TO_DBM = 8.0

TABLE_COLUMNS = ("pavs_dbm", "pout_dbm", "phase_deg", "h2_dbc", "h3_dbc", "pin_dbm", "pdc_mw")


def amplitude(pavs_dbm, source_ohm=transmit.SOURCE_OHM):
    """Peak EMF of a source that makes pavs_dbm available into a matched load."""
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (pavs_dbm / 10))


def staircase(drives_dbm, start, plateaus):
    """PWL drive amplitude, the gate of the fine step (the windows, and the whole of each plateau from
    FINE_FROM_DBM) and the run time of a drive staircase from start; with no drives, a quiescent run to
    start."""
    points = [(0.0, 0.0), (start, 0.0)]
    boxes = []
    time = start
    for drive, plateau in zip(drives_dbm, plateaus):
        level = amplitude(drive)
        points.append((time + 1e-9, level))
        if drive >= FINE_FROM_DBM:
            boxes.append(f"fwbox({time - 1e-9:.12g}, {time + plateau:.12g})")
        time += plateau
        points.append((time, level))
        boxes.append(f"fwbox({time:.12g} - settle_gap - fw_span, {time:.12g} - settle_gap)")
        boxes.append(f"fwbox({time:.12g} - fw_span, {time:.12g})")
    pwl = " ".join(f"{t:.12g} {v:.12g}" for t, v in points)
    lines = [f"vamp amp 0 pwl({pwl})",
             "bfwgate fwgate 0 v = " + (" + ".join(boxes) or "0"),
             f".param run_time = {time:.12g}"]
    return "\n".join(lines) + "\n"


def inline(path, run_dir, seen=()):
    """Lines of a project file with $ROOT and $RUN filled in and the project's own includes pasted in,
    since ngspice reads no variable in an included file's text."""
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    with open(path) as handle:
        text = handle.read().replace("$ROOT", ROOT).replace("$RUN", run_dir)
    lines = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and match.group(1).startswith(ROOT + os.sep):
            lines += inline(match.group(1), run_dir, seen + (path,))
        else:
            lines.append(line)
    return lines


def deck(path, run_dir, header, netlist):
    """A bench deck with the project's includes pasted in, after the corner's header and netlist."""
    lines = inline(path, run_dir)
    if not lines:
        raise MeasureError(f"{path} is empty")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def simulate(name, deck_path, drive_text, header, netlist, run_dir):
    """Run one deck in its own folder under run_dir; its CPU seconds and its folder."""
    folder = os.path.join(run_dir, name)
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice",
                             ".spiceinit"), folder)
    with open(os.path.join(folder, os.path.basename(deck_path).replace("model_", "").replace(".sp", "_drive.inc")),
              "w") as handle:
        handle.write(drive_text)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck(deck_path, folder, header, netlist))
    log = os.path.join(folder, name + ".log")
    print(f"model: running {name} in ngspice", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                env=dict(os.environ, PDK="ihp-sg13g2"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    with open(log, errors="replace") as handle:
        text = handle.read()
    for line in re.findall(r"[^\n]*(?:[Ee]rror|[Tt]imestep too small)[^\n]*", text)[:5]:
        print(f"model: {name}: {line.strip()[:300]}")
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode} (see {log})")
    if re.search(r"[Tt]imestep too small|simulation\(s\) aborted|[Ee]rror:|Unable to open|mismatched XSPICE", text):
        raise MeasureError(f"{name}: ngspice reported an error (see {log})")
    print(f"model: {name} took {cpu:.1f} CPU s", flush=True)
    return cpu, folder, text


def children_cpu():
    """CPU seconds of every simulation and tool that the bench has run, failed ones included."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def quiescent(table, names=("icc", "vb2", "bline")):
    """Means of the bias and the bank current over the last QUIET_WINDOW_S of a run with no drive."""
    transmit.need(table, "time", *names)
    stop = float(table["time"][-1])
    return {name: transmit.mean(table["time"], table[name], stop - QUIET_WINDOW_S, stop) for name in names}


def quiet_disagreement(macro, blocks):
    """Reasons why the macro's quiescent point differs from that of the blocks behind the table."""
    reasons = []
    if abs(macro["icc"] / blocks["icc"] - 1) > IQ_TOLERANCE_REL:
        reasons.append(f"Iq {1e3 * macro['icc']:.3f} mA against {1e3 * blocks['icc']:.3f} mA")
    for name in ("vb2", "bline"):
        if abs(macro[name] - blocks[name]) > BIAS_TOLERANCE_V:
            reasons.append(f"{name} {macro[name]:.4f} V against {blocks[name]:.4f} V")
    return reasons


def phase_deg(table, stop):
    """Phase of the output fundamental against the source EMF over the window ending at stop."""
    start, stop = transmit.window(stop)
    out = transmit.tone(table["time"], table["rfout"], start, stop, 1)
    source = transmit.tone(table["time"], table["src"], start, stop, 1)
    return math.degrees(np.angle(out / source))


def table_rows(table):
    """Settled table rows, one a drive plateau, in the order of increasing drive."""
    steps, _ = transmit.drive_steps(table)
    transmit.report_steps(steps)
    transmit.require_settled(steps)
    steps.sort(key=lambda step: step["pavs_dbm"])
    phases = np.degrees(np.unwrap(np.radians([phase_deg(table, step["stop"]) for step in steps])))
    rows = []
    for step, phase in zip(steps, phases):
        rows.append((step["pavs_dbm"], step["pout_dbm"], float(phase), step["h2_dbc"], step["h3_dbc"],
                     transmit.dbm(step["pin_w"]), 1e3 * step["pdc_w"]))
    return rows, steps


def write_table(path, rows, corner):
    drives = [row[0] for row in rows]
    if len(rows) < 2 or any(b <= a for a, b in zip(drives, drives[1:])):
        raise MeasureError("the table needs two or more drives in increasing order")
    with open(path, "w") as handle:
        handle.write(f"# Generated by benches/model.py: RF path with its bias feed at {corner}, "
                     "settled drive plateaus\n")
        handle.write(" ".join(TABLE_COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.4f}" for value in row) + "\n")


def check_figures(table):
    """Output power and PAE of the single settled plateau of the whole-macro check."""
    steps, _ = transmit.drive_steps(table)
    transmit.report_steps(steps)
    transmit.require_settled(steps)
    if len(steps) != 1:
        raise MeasureError(f"expected one drive plateau in the check, found {len(steps)}")
    return steps[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model tables, drive sweep and whole-macro check")
    parser.add_argument("--stop-after", choices=("quiet", "table", "sweep"), help="end early while designing")
    args = parser.parse_args(argv)

    run_dir = os.path.abspath(os.environ.get("SIGNOFF_DIR", "build/model/run"))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    if not header or not netlist:
        print("model: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and netlist")
        return 1
    table_deck = os.path.join(HERE, "model_table.sp")
    quiet_deck = os.path.join(HERE, "model_quiet.sp")
    check_deck = os.path.join(HERE, "model_check.sp")
    figures = {}
    try:
        # quiescent points of the macro and of the blocks, before any long run
        seconds, folder, _ = simulate("quiet_macro", quiet_deck, staircase((), QUIET_MACRO_S, ()), header,
                                      netlist, run_dir)
        record = transmit.read_table(os.path.join(folder, "check.dat"))
        transmit.need(record, "cal_done", "vddl")
        if record["cal_done"][-1] < float(np.max(record["vddl"])) / 2:
            raise MeasureError("quiet_macro: CAL_DONE is low, so the calibration did not finish")
        macro = quiescent(record)
        seconds, folder, _ = simulate("quiet_table", table_deck, staircase((), TABLE_DRIVE_START_S, ()), header,
                                      netlist, run_dir)
        blocks = quiescent(transmit.read_table(os.path.join(folder, "table.dat")))
        for name, value in (("iq_macro_ma", 1e3 * macro["icc"]), ("iq_table_ma", 1e3 * blocks["icc"]),
                            ("vb2_macro_v", macro["vb2"]), ("vb2_table_v", blocks["vb2"]),
                            ("bline_macro_v", macro["bline"]), ("bline_table_v", blocks["bline"])):
            print(f"{name} = {value:.6g}")
        reasons = quiet_disagreement(macro, blocks)
        if reasons:
            raise MeasureError("the macro's quiescent point differs from that of the blocks behind the table, "
                               "so the model does not describe it: " + "; ".join(reasons))
        if args.stop_after == "quiet":
            raise SystemExit(report(figures))

        # tables from the RF path
        seconds, folder, log = simulate("table", table_deck, staircase(TABLE_DRIVES_DBM, TABLE_DRIVE_START_S,
                                                                      TABLE_PLATEAUS_S), header, netlist, run_dir)
        figures["cpu_table_s"] = seconds
        code = re.search(r"code = (\d+)", log)
        if not code:
            raise MeasureError("table: no code from the search")
        figures["code_table"] = int(code.group(1))
        rows, steps = table_rows(transmit.read_table(os.path.join(folder, "table.dat")))
        for step in steps:
            figures[transmit.steps_name(step["pavs_dbm"])] = step["steps_per_period"]
        table_path = os.path.join(run_dir, "model_table.txt")
        write_table(table_path, rows, corner)
        print(f"model: wrote {table_path}")
        if args.stop_after == "table":
            raise SystemExit(report(figures))

        # model over the long drive sweep
        import sweep  # noqa: E402
        sweep_path = os.path.join(run_dir, "model_sweep.txt")
        print(f"model: sweeping the model over {SWEEP_POINTS} drives in Icarus (log icarus.log)", flush=True)
        with open(os.path.join(run_dir, "icarus.log"), "w") as log, contextlib.redirect_stdout(log):
            summary = sweep.run_sweep(table_path, sweep_path, SWEEP_POINTS, os.path.join(run_dir, "icarus"))
        drive = summary["pae_peak_drive_dbm"]
        figures["am_pm_deg"] = summary["am_pm_deg"]
        figures["pae_peak_pct"] = summary["pae_peak_pct"]
        figures["pae_peak_drive_dbm"] = drive
        figures["drive_from_table_db"] = min(abs(drive - row[0]) for row in rows)
        figures["pout_model_dbm"] = summary["pout_at_peak_dbm"]
        if args.stop_after == "sweep":
            raise SystemExit(report(figures))

        # whole macro as transistors at the model's peak-PAE drive
        seconds, folder, log = simulate("check", check_deck, staircase((drive,), CHECK_DRIVE_START_S,
                                                                       (CHECK_PLATEAU_S,)), header, netlist, run_dir)
        figures["cpu_check_s"] = seconds
        code = re.search(r"code = (\d+)", log)
        if not code:
            raise MeasureError("check: no code from the search")
        figures["code_check"] = int(code.group(1))
        step = check_figures(transmit.read_table(os.path.join(folder, "check.dat")))
        figures["pout_transistor_dbm"] = step["pout_dbm"]
        figures["pae_transistor_pct"] = step["pae_pct"]
        figures["steps_per_period_check"] = step["steps_per_period"]
        figures["error_signed_db"] = figures["pout_model_dbm"] - step["pout_dbm"]
        figures["error_db"] = abs(figures["error_signed_db"])
    except (MeasureError, OSError, RuntimeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        print(f"model: {error}")
        print(f"cpu_s = {children_cpu():.6g}")
        return 1
    return report(figures)


def report(figures):
    """Print the figures and the CPU time of every simulation the bench ran."""
    figures["cpu_s"] = children_cpu()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
