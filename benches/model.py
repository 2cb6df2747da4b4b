#!/usr/bin/env python3
"""Model bench: tables from the RF path, the model's drive sweep, and a whole-macro check."""

import argparse
import contextlib
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))

import transmit  # noqa: E402
from transmit import MeasureError  # noqa: E402

# Table drives, dense where the stage compresses and PAE peaks, as transistor runs that go side by side: the
# weak drives as one staircase at the default tolerance, and each strong drive a single plateau of its own
# from the quiescent point, at trtol=1 between its fine windows or, at +8 dBm, at the fine step throughout (see
# FINE_FROM_DBM). Each plateau is its settling from the step before,
# then three loop time constants between the settled-envelope windows (transmit.py) and the last window.
# A weak step settles within 250 ns. From no drive, a strong step rings with the bias loop: at slow_hot
# the supply current read in 10-period windows every 25 ns still swung 0.08 % at 275 ns after the step to
# +4 dBm and 0.08 % at 350 ns after the step to +8 dBm, and both plateaus read unsettled at 450 and 500 ns
# (idd +0.108 % and -0.147 % between the windows). So the early window starts 310 ns after the step at
# +4 dBm and 410 ns after it at +8 dBm.
TABLE_RUNS = (
    ("table_low", (-20.0, -6.0, 1.0), (250e-9, 450e-9, 450e-9)),
    ("table_p4", (4.0,), (500e-9,)),
    ("table_p8", (8.0,), (600e-9,)),
)
TABLE_DRIVES_DBM = tuple(drive for _, drives, _ in TABLE_RUNS for drive in drives)
# The drive starts 3.5 us after the search's last code, as in tx. Started after 0.5 and 1.5 us, the bank
# current at -20 dBm still moved 0.12 to 0.23 % between the windows at slow_hot, and after 250 ns at
# -6 dBm it moved 0.32 % at fast_hot.
TABLE_DRIVE_START_S = 9e-6

# Whole-macro check: one plateau from no drive once the code is found, as in tx, as long as the table's
# plateau from no drive at the first strong drive at or above the peak-PAE drive (check_plateau)
CHECK_DRIVE_START_S = 9e-6

# Whole macro calibrated by its own logic, with no drive: CAL_DONE at 10.5 us
QUIET_MACRO_S = 11e-6

# Drives from which a plateau runs at trtol=1 between its fine windows, with the pilot at PILOT_TRTOL1 f0,
# which trtol=1 resolves with about 130 steps a period, as PILOT_DEFAULT does at the default tolerance. At
# +3 dBm and above, ngspice's default tolerance let the step grow until the Q2 bias network's V_BE-multiplier
# transistor, turned off as VB2 sags, stopped the run with too small a step (tt: 2 to 21 ns after the onsets
# of +3, +4.5 and +5.5 dBm). Those plateaus ran at the fine step throughout until the bias loop lost its slow
# helper; --fine-throughout runs them so again, for the comparison that the step between the windows rests on.
# From FINE_THROUGHOUT_FROM_DBM a plateau still runs at the fine step throughout: the step from no drive to
# +8 dBm at fast_hot stopped with too small a step 1.3 ns after the onset at trtol=1, and 19 ns after it at
# the default tolerance between the windows (the Q2 bias's multiplier named, its base at 0.75 V and
# conducting, VB2 swinging 1.0 to 1.3 V at f0 as Q2 saturates), and ran through at the fine step.
FINE_FROM_DBM = 2.0
FINE_THROUGHOUT_FROM_DBM = 6.0
PILOT_DEFAULT = 13
PILOT_TRTOL1 = 5.5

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


def check_plateau(drive_dbm):
    """Plateau of the whole-macro check: that of the table's run from no drive at the first drive at or
    above drive_dbm, since a larger step from no drive settles no sooner, or the largest such plateau."""
    from_rest = sorted((drives[0], plateaus[0]) for _, drives, plateaus in TABLE_RUNS if len(drives) == 1)
    for table_drive, plateau in from_rest:
        if drive_dbm <= table_drive + 1e-9:
            return plateau
    return from_rest[-1][1]


def staircase(drives_dbm, start, plateaus, fine_throughout=False):
    """PWL drive amplitude, the gate of the fine step and the run time of a drive staircase from start, with
    trtol=1 and its pilot where a drive reaches FINE_FROM_DBM (or the fine step over the whole of such a
    plateau with fine_throughout), and the fine step over the whole of each plateau from
    FINE_THROUGHOUT_FROM_DBM; with no drives, a quiescent run to start."""
    points = [(0.0, 0.0), (start, 0.0)]
    boxes = []
    time = start
    strong = any(drive >= FINE_FROM_DBM for drive in drives_dbm)
    whole = all(drive >= FINE_THROUGHOUT_FROM_DBM for drive in drives_dbm)
    for drive, plateau in zip(drives_dbm, plateaus):
        level = amplitude(drive)
        points.append((time + 1e-9, level))
        if drive >= FINE_THROUGHOUT_FROM_DBM or (fine_throughout and drive >= FINE_FROM_DBM):
            boxes.append(f"fwbox({time - 1e-9:.12g}, {time + plateau:.12g})")
        time += plateau
        points.append((time, level))
        boxes.append(f"fwbox({time:.12g} - settle_gap - fw_span, {time:.12g} - settle_gap)")
        boxes.append(f"fwbox({time:.12g} - fw_span, {time:.12g})")
    pwl = " ".join(f"{t:.12g} {v:.12g}" for t, v in points)
    lines = [f"vamp amp 0 pwl({pwl})",
             "bfwgate fwgate 0 v = " + (" + ".join(boxes) or "0"),
             f".param run_time = {time:.12g}"]
    if strong and not fine_throughout and not whole:
        lines += [".options trtol=1", f".param pilot_k = {PILOT_TRTOL1}"]
    else:
        lines.append(f".param pilot_k = {PILOT_DEFAULT}")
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


class Run:
    """One ngspice run in its own folder under run_dir, started at once so that runs go side by side."""

    def __init__(self, name, deck_path, drive_text, header, netlist, run_dir):
        self.name = name
        self.folder = os.path.join(run_dir, name)
        os.makedirs(self.folder, exist_ok=True)
        shutil.copy(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice",
                                 ".spiceinit"), self.folder)
        drive_name = os.path.basename(deck_path).replace("model_", "").replace(".sp", "_drive.inc")
        with open(os.path.join(self.folder, drive_name), "w") as handle:
            handle.write(drive_text)
        path = os.path.join(self.folder, name + ".sp")
        with open(path, "w") as handle:
            handle.write(deck(deck_path, self.folder, header, netlist))
        self.log = os.path.join(self.folder, name + ".log")
        print(f"model: running {name} in ngspice", flush=True)
        with open(self.log, "w") as handle:
            self.process = subprocess.Popen(["ngspice", "-b", path], cwd=self.folder, stdout=handle,
                                            stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
        self.cpu = None

    def finish(self):
        """Wait for the run; its CPU seconds and its log's text, or MeasureError if ngspice failed."""
        if self.cpu is None:
            _, status, usage = os.wait4(self.process.pid, 0)
            self.process.returncode = os.waitstatus_to_exitcode(status)
            self.cpu = usage.ru_utime + usage.ru_stime
        with open(self.log, errors="replace") as handle:
            text = handle.read()
        for line in re.findall(r"[^\n]*(?:[Ee]rror|[Tt]imestep too small)[^\n]*", text)[:5]:
            print(f"model: {self.name}: {line.strip()[:300]}")
        if self.process.returncode != 0:
            raise MeasureError(f"{self.name}: ngspice exited with {self.process.returncode} (see {self.log})")
        if re.search(r"[Tt]imestep too small|simulation\(s\) aborted|[Ee]rror:|Unable to open|mismatched XSPICE",
                     text):
            raise MeasureError(f"{self.name}: ngspice reported an error (see {self.log})")
        print(f"model: {self.name} took {self.cpu:.1f} CPU s", flush=True)
        return self.cpu, text

    def stop(self):
        """End this run's ngspice if it is still going, after another run has failed."""
        if self.cpu is None:
            if self.process.poll() is None:
                self.process.kill()
            try:
                _, _, usage = os.wait4(self.process.pid, 0)
                self.cpu = usage.ru_utime + usage.ru_stime
            except ChildProcessError:
                self.cpu = 0.0


def finish_all(runs):
    """Wait for runs started together; if one fails, end the others and pass its error on."""
    try:
        return [run.finish() for run in runs]
    except MeasureError:
        for run in runs:
            run.stop()
        raise


def children_cpu():
    """CPU seconds of every simulation and tool that the bench has run and waited for, failed ones included."""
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


def quiet_errors(macro, blocks):
    """The quiescent figures of the macro against the blocks: the larger bias difference of VB2 and the bias
    line in mV, and the bank current's difference in % of the blocks'."""
    bias_mv = 1e3 * max(abs(macro[name] - blocks[name]) for name in ("vb2", "bline"))
    return bias_mv, 100 * abs(macro["icc"] / blocks["icc"] - 1)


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


def ended(signum, _frame):
    """A time-out's SIGTERM ends the bench through its error path, which ends the runs it started."""
    raise MeasureError(f"the bench was ended by signal {signum}")


def main(argv=None):
    signal.signal(signal.SIGTERM, ended)
    parser = argparse.ArgumentParser(description="Model tables, drive sweep and whole-macro check")
    parser.add_argument("--stop-after", choices=("quiet", "table", "sweep"), help="end early while designing")
    parser.add_argument("--fine-throughout", action="store_true",
                        help="run the strong plateaus at the fine step throughout, for comparison")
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
    runs = []
    try:
        # quiescent points of the macro and of the blocks, side by side, before any long run
        runs = [Run("quiet_macro", quiet_deck, staircase((), QUIET_MACRO_S, ()), header, netlist, run_dir),
                Run("quiet_table", table_deck, staircase((), TABLE_DRIVE_START_S, ()), header, netlist, run_dir)]
        finish_all(runs)
        record = transmit.read_table(os.path.join(runs[0].folder, "check.dat"))
        transmit.need(record, "cal_done", "vddl")
        if record["cal_done"][-1] < float(np.max(record["vddl"])) / 2:
            raise MeasureError("quiet_macro: CAL_DONE is low, so the calibration did not finish")
        macro = quiescent(record)
        blocks = quiescent(transmit.read_table(os.path.join(runs[1].folder, "table.dat")))
        for name, value in (("iq_macro_ma", 1e3 * macro["icc"]), ("iq_table_ma", 1e3 * blocks["icc"]),
                            ("vb2_macro_v", macro["vb2"]), ("vb2_table_v", blocks["vb2"]),
                            ("bline_macro_v", macro["bline"]), ("bline_table_v", blocks["bline"])):
            figures[name] = value
        figures["quiet_bias_error_mv"], figures["quiet_iq_error_pct"] = quiet_errors(macro, blocks)
        reasons = quiet_disagreement(macro, blocks)
        if reasons:
            # A macro that the blocks do not describe fails its quiescent rows; the table and the check,
            # which would cost the whole bench, are not run, so the model's rows have no figure.
            print("model: the macro's quiescent point differs from that of the blocks behind the table, so the "
                  "model does not describe it and no table or check is run: " + "; ".join(reasons))
            return report(figures)
        if args.stop_after == "quiet":
            return report(figures)

        # tables from the RF path, the weak staircase and each strong plateau side by side
        runs = [Run(name, table_deck, staircase(drives, TABLE_DRIVE_START_S, plateaus, args.fine_throughout), header,
                    netlist, run_dir)
                for name, drives, plateaus in TABLE_RUNS]
        results = finish_all(runs)
        rows, steps = [], []
        for run, (seconds, log) in zip(runs, results):
            figures[f"cpu_{run.name}_s"] = seconds
            code = re.search(r"code = (\d+)", log)
            if not code:
                raise MeasureError(f"{run.name}: no code from the search")
            figures[f"code_{run.name}"] = int(code.group(1))
            run_rows, run_steps = table_rows(transmit.read_table(os.path.join(run.folder, "table.dat")))
            rows += run_rows
            steps += run_steps
        codes = {figures[f"code_{run.name}"] for run in runs}
        if len(codes) != 1:
            raise MeasureError(f"the table's runs found different codes: {sorted(codes)}")
        rows.sort(key=lambda row: row[0])
        for step in steps:
            figures[transmit.steps_name(step["pavs_dbm"])] = step["steps_per_period"]
        table_path = os.path.join(run_dir, "model_table.txt")
        write_table(table_path, rows, corner)
        print(f"model: wrote {table_path}")
        if args.stop_after == "table":
            return report(figures)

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
            return report(figures)

        # whole macro as transistors at the model's peak-PAE drive
        runs = [Run("check", check_deck, staircase((drive,), CHECK_DRIVE_START_S, (check_plateau(drive),),
                                                   args.fine_throughout), header,
                    netlist, run_dir)]
        seconds, log = finish_all(runs)[0]
        figures["cpu_check_s"] = seconds
        code = re.search(r"code = (\d+)", log)
        if not code:
            raise MeasureError("check: no code from the search")
        figures["code_check"] = int(code.group(1))
        step = check_figures(transmit.read_table(os.path.join(runs[0].folder, "check.dat")))
        figures["pout_transistor_dbm"] = step["pout_dbm"]
        figures["pae_transistor_pct"] = step["pae_pct"]
        figures["steps_per_period_check"] = step["steps_per_period"]
        figures["error_signed_db"] = figures["pout_model_dbm"] - step["pout_dbm"]
        figures["error_db"] = abs(figures["error_signed_db"])
    except (MeasureError, OSError, RuntimeError, ValueError) as error:
        for run in runs:
            run.stop()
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
