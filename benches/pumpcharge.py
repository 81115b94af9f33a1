"""The detector and pump's net charge per reference cycle against the offset at the detector: the deck of the
reference buffer, a copy of the divider's output stage, the detector, its slip detector, the pump and its bias,
with the control node held, and the charge in each cycle. The detector and pump bench and the model bench's
pump gain in lock share it."""

import numpy as np

from benches import lockmeas, settling

REFERENCE_PERIOD = 20e-9
FIRST_EDGE = 20e-9
EDGE = 125e-12
# Feedback path (the divider's output stage, 15 fF) less reference path at typical
PATH_SKEW_PS = 40
# Charge window around each reference edge, clear of both edges' activity
WINDOW_BEFORE = 5e-9
WINDOW_AFTER = 15e-9
MAX_STEP = 2e-9
# 1e-4 keeps each cycle's charge within 0.05 fC of a 1e-5 run; at 3e-4 the slow
# corner's cycles jump between solutions 0.2 fC apart
RELTOL = 1e-4
SENSE_FARAD = 1e-12
# Cycles from the operating point before the first measured one
SETTLE_FIRST = 2


def setting_schedule(name, level, code, offsets_ps):
    """One run's rows, a row a reference cycle: (control label, control voltage, code, wanted offset in s, measured).

    Each run holds one code at one control voltage from its operating point, with the disabled groups
    settled as a locked loop holds them. A change of code within a run kicks the bias lines through the
    enables' wiring, and the charge takes a few hundred ns to settle.
    """
    rows = [(name, level, code, offsets_ps[0] * 1e-12, False)] * SETTLE_FIRST
    return rows + [(name, level, code, offset * 1e-12, True) for offset in offsets_ps]


def pwl(points):
    return "pwl(" + " ".join(f"{at:.6e} {value:.6g}" for at, value in points) + ")"


def setting(rows):
    """(control voltage, code) of one run's rows."""
    if not rows:
        raise ValueError("a run holds no rows")
    _, level, code = rows[0][:3]
    if any(row[1:3] != (level, code) for row in rows):
        raise ValueError("a run holds one control voltage and one code")
    return level, code


def code_sources(code, vdd):
    return {"vicp0": (code & 1) * vdd, "vicp1": (code >> 1) * vdd}


def deck(header, cells, vdd, rows, raw):
    """Reference buffer, divider output stage, detector, pump and bias for one setting's rows, the pump held at
    the control voltage."""
    return settings_deck(header, cells, vdd, [(rows, raw)])


def settings_deck(header, cells, vdd, runs):
    """The deck of deck() for several settings in turn, runs being (rows, raw file) pairs with the same offsets.

    The netlist holds the first setting. For each further one the control section alters the control voltage
    and the code and runs the transient again from its own operating point, so the kit and the netlist are
    read once for all the settings.
    """
    if not runs:
        raise ValueError("a deck needs one or more runs")
    rows = runs[0][0]
    level, code = setting(rows)
    for others, _ in runs[1:]:
        setting(others)
        if [row[3] for row in others] != [row[3] for row in rows]:
            raise ValueError("the runs of one deck share the feedback source, so they must share the offsets")
    if len({raw for _, raw in runs}) != len(runs):
        raise ValueError("two runs write the same raw file")

    feedback = [(0, 0)]
    for index, (*_, offset, _) in enumerate(rows):
        start = FIRST_EDGE + index * REFERENCE_PERIOD
        rise = start + offset - PATH_SKEW_PS * 1e-12
        fall = start + REFERENCE_PERIOD / 2
        feedback += [(rise, 0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0)]
    stop = FIRST_EDGE + len(rows) * REFERENCE_PERIOD
    sources = code_sources(code, vdd)
    lines = ["* detector and pump bench", header, cells, settling.FB_STAGE.read_text(),
             "vdd vdd 0 {vdd}",
             "ven en 0 {vdd}",
             "vpreset preset 0 0",
             f"vicp0 icp0 0 {sources['vicp0']:.6g}",
             f"vicp1 icp1 0 {sources['vicp1']:.6g}",
             "",
             "* reference: 100 ps edges (10 to 90 %) through 50 ohm into the buffer",
             f"vref ref_source 0 pulse(0 {{vdd}} {FIRST_EDGE:.6e} {EDGE:.4e} {EDGE:.4e} "
             f"{REFERENCE_PERIOD / 2 - EDGE:.6e} {REFERENCE_PERIOD:.6e})",
             "rref ref_source ref_in 50",
             "xrefbuf vdd 0 ref_in ref ref_clk vdd refbuf",
             "clogic_ref ref_clk 0 10f",
             "",
             "* feedback: the same edges, stepped in offset, into the divider's output stage",
             f"vfb fb_source 0 {pwl(feedback)}",
             "rfb fb_source fbq 50",
             "xfb fbq fb vdd 0 fb_stage",
             "",
             "* detector, its slip detector, pump and bias",
             "xpfd vdd 0 ref fb up upb dn dnb pfd",
             "xslip vdd 0 ref fb upb dnb slip_up slip_dn slipdet",
             "clogic_slip_up slip_up 0 10f",
             "clogic_slip_dn slip_dn 0 10f",
             "xcp vdd 0 up upb dn dnb icp0 icp1 preset iref out cp",
             "xbias vdd 0 en iref bias",
             "",
             "* control node held at the control voltage",
             f"vout out 0 {level:.6g}",
             "",
             "* running charge through vout, on 1 pF",
             "* Sum it in the simulator: integrating the saved current afterwards is",
             "* wrong by up to 0.1 fC a cycle, because the steps after each source",
             "* corner are backward Euler. Start it at zero, or the operating point",
             "* puts the leakage through rsense and the sum misses it.",
             "fsense 0 charge vout 1",
             "csense charge 0 1p",
             "rsense charge 0 1e15",
             ".ic v(charge)=0",
             "* Both flops start in reset: they hold either state with both inputs low, and a flop",
             "* fired at the operating point drives its legs for the whole first cycle",
             f".ic v(xpfd.yu)={vdd} v(xpfd.yd)={vdd}",
             "",
             "* wire loads of the top level",
             "cw_ref ref 0 5f", "cw_fb fb 0 15f", "cw_up up 0 2f", "cw_upb upb 0 2f",
             "cw_dn dn 0 2f", "cw_dnb dnb 0 2f", "cw_iref iref 0 5f",
             "",
             "* 1e12 ohm from every node to ground, 1 pA at 1 V: without it the operating",
             "* point at ss, 1.14 V, -40 C and the low control voltage does not converge",
             f".option method=trap reltol={RELTOL:g} rshunt=1e12",
             ".save time v(charge) v(ref) v(fb)",
             f".tran 1p {stop:.6e} 0 {MAX_STEP:.3e}",
             ".control", "set filetype=binary"]

    # Run each setting, altering the sources after the first
    for index, (run_rows, raw) in enumerate(runs):
        if index:
            run_level, run_code = setting(run_rows)
            lines += ["destroy all", f"alter vout dc={run_level:.6g}",
                      *(f"alter {name} dc={value:.6g}" for name, value in code_sources(run_code, vdd).items())]
        lines += ["run", "rusage all", f"write {raw} time v(charge) v(ref) v(fb)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def cycle_charges(time_axis, charge, starts):
    """Net charge in each window [start - WINDOW_BEFORE, start + WINDOW_AFTER], from the running total."""
    time_axis, charge = np.asarray(time_axis, float), np.asarray(charge, float)
    starts = np.asarray(starts, float)
    if time_axis.ndim != 1 or time_axis.shape != charge.shape or time_axis.size < 2:
        raise lockmeas.MeasurementError(f"time and charge differ in shape or are empty: {time_axis.shape}, {charge.shape}")
    if not (np.all(np.isfinite(time_axis)) and np.all(np.isfinite(charge))):
        raise lockmeas.MeasurementError("the running charge holds a value that is not finite")
    if np.any(np.diff(time_axis) <= 0):
        raise lockmeas.MeasurementError("time does not rise strictly")
    if starts.size == 0:
        raise lockmeas.MeasurementError("no charge windows")
    low, high = starts - WINDOW_BEFORE, starts + WINDOW_AFTER
    if low.min() < time_axis[0] or high.max() > time_axis[-1]:
        raise lockmeas.MeasurementError(f"a charge window lies outside the run ({time_axis[0]:.4g} to {time_axis[-1]:.4g} s)")
    return np.interp(high, time_axis, charge) - np.interp(low, time_axis, charge)


def offsets_and_charges(vectors, rows, vdd):
    """Each cycle's offset at the detector (feedback late positive) and net charge into the control node."""
    for name in ("time", "v(ref)", "v(fb)", "v(charge)"):
        if name not in vectors:
            raise lockmeas.MeasurementError(f"the run holds no vector {name}")
    time_axis = vectors["time"]
    reference = lockmeas.rising_edges(time_axis, vectors["v(ref)"], vdd / 2)
    feedback = lockmeas.rising_edges(time_axis, vectors["v(fb)"], vdd / 2)
    if reference.size != len(rows):
        raise lockmeas.MeasurementError(f"{reference.size} reference edges at the detector for {len(rows)} cycles")
    edges, offsets = lockmeas.phase_errors(reference, feedback, REFERENCE_PERIOD)
    if edges.size != len(rows):
        raise lockmeas.MeasurementError(f"{edges.size} of {len(rows)} reference edges have a feedback edge")
    starts = FIRST_EDGE + np.arange(len(rows)) * REFERENCE_PERIOD
    charges = cycle_charges(time_axis, vectors["v(charge)"] * SENSE_FARAD, starts)
    return offsets, charges
