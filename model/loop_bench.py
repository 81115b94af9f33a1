"""Closed-loop bench on transistors."""

import argparse
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

import lockmeas
import spicerun

REFERENCE_HZ = 50e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
RELEASE = 0.45e-6
SETTLE = 3.0e-6
PHASE_AT_RELEASE = 3e-9
FILTER_R = 25e3
CROSSOVER_HZ = 1.4e6
UNIT_CURRENT = 4.375e-6
STEPS_PER_CYCLE = 50
BLOCKS = ("refbuf", "pfd", "cp", "lpf", "vco", "div", "bias", "outbuf")
PROBES = ["v(xdut.ref)", "v(xdut.fb)", "v(clk_out)", "v(xdut.vctrl)", "v(xdut.xlpf.c1)", "i(vdd)"]


def pick_operating_point(table, vctrl_values, vdd, ratio):
    """Band whose mid-window frequency is nearest N x 50 MHz, its gain there, and the pump code
    that puts the crossover nearest its design value."""
    target, middle = ratio * REFERENCE_HZ, vdd / 2
    at_middle = {band: np.interp(middle, vctrl_values, table[band]) for band in table}
    band = min(at_middle, key=lambda code: abs(at_middle[code] - target))
    slope = np.gradient(np.asarray(table[band]), np.asarray(vctrl_values))
    kvco = float(np.interp(middle, vctrl_values, slope))
    wanted = 2 * math.pi * ratio * CROSSOVER_HZ / (FILTER_R * kvco)
    code = int(np.clip(round(wanted / UNIT_CURRENT - 3), 0, 3))
    return band, float(at_middle[band]), kvco, code


def cells_with_standins(cells, standins):
    """The blocks' netlist with the named blocks replaced by their behavioural stand-ins."""
    if not standins:
        return cells
    text = (spicerun.ROOT / "model/standins.spice").read_text()
    chosen = []
    for block in standins:
        cells = re.sub(rf"(?ims)^\.subckt\s+{block}\b.*?^\.ends\b[^\n]*\n?", "", cells)
        chosen.append(re.search(rf"(?ims)^\.subckt\s+{block}\b.*?^\.ends\b[^\n]*$", text).group(0))
    return cells + "\n" + "\n".join(chosen) + "\n"


def deck(header, cells, vdd, ratio, band, code, stop, release, reference_delay, step, parameters, raw):
    """The whole loop: supply ramp, enable, preset until release, then the loop runs free."""
    nsel = {8: (0, 0), 10: (1, 0), 12: (0, 1)}[ratio]
    levels = {"band0": band & 1, "band1": band >> 1 & 1, "band2": band >> 2 & 1,
              "nsel0": nsel[0], "nsel1": nsel[1], "icp0": code & 1, "icp1": code >> 1 & 1}
    lines = [f"* dobrix loop, N = {ratio}, band {band}, pump code {code}", header, cells,
             (spicerun.ROOT / "analog/dobrix.spice").read_text(), parameters,
             "* supply ramp, then enable",
             "vdd vdd 0 pwl(0 0 100n {vdd})",
             "ven en 0 pwl(0 0 150n 0 160n {vdd})",
             f"vpreset preset 0 pwl(0 0 100n {{vdd}} {release * 1e9:.4f}n {{vdd}} {release * 1e9 + 0.05:.4f}n 0)",
             "* reference: 100 ps edges (10 to 90 %) through 50 ohm",
             f"vref ref_source 0 pulse(0 {{vdd}} {reference_delay * 1e9:.4f}n 125p 125p 9.875n 20n)",
             "rref ref_source ref_in 50",
             *(f"v{name} {name} 0 {{{level}*vdd}}" for name, level in levels.items()),
             "xdut vdd 0 ref_in clk_out ref_clk fb_clk cnt_clk band0 band1 band2 nsel0 nsel1 icp0 icp1 preset en dobrix",
             "* forwarded-clock driver and logic inputs",
             "cload clk_out 0 200f",
             "clogic_ref ref_clk 0 10f", "clogic_fb fb_clk 0 10f", "clogic_count cnt_clk 0 10f",
             f".tran {step * 1e12:.2f}p {stop * 1e9:.3f}n 0 {step * 1e12:.2f}p",
             ".control", "set filetype=binary", "run", f"write {raw} {' '.join(PROBES)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def spur(folder, vectors, start, ratio, band, standins, header, cells, vdd):
    """Reference spur from the control line's 50 MHz ripple over the locked window and the gain at the lock point."""
    timeline, vctrl = vectors["time"], vectors["v(xdut.vctrl)"]
    stop = start + lockmeas.WINDOW_CYCLES * REFERENCE_PERIOD
    ripple = lockmeas.tone_amplitude(timeline, vctrl, REFERENCE_HZ, start, stop)
    inside = (timeline >= start) & (timeline <= stop)
    level = float(np.trapezoid(vctrl[inside], timeline[inside]) / (timeline[inside][-1] - timeline[inside][0]))
    if "vco" in standins:
        kvco = 0.8 * ratio * REFERENCE_HZ
    else:
        import vco_bench
        points = [level - 0.05, level, level + 0.05]
        row = vco_bench.measure(folder / "vco_lock", points, bands=[band], header=header, cells=cells, vdd=vdd,
                                first_period=1 / (ratio * REFERENCE_HZ))[band]
        kvco = float((row[2] - row[0]) / (points[2] - points[0]))
    print(f"vctrl_lock_v = {level:.4f}")
    print(f"kvco_lock_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"v50_uv = {ripple * 1e6:.3f}")
    print(f"ref_spur_dbc = {20 * math.log10(kvco * ripple / (2 * REFERENCE_HZ)):.2f}")


def edges_of(vectors, name, vdd):
    return lockmeas.rising_edges(vectors["time"], vectors[name], vdd / 2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner or crossing, outside signoff")
    parser.add_argument("--ratio", type=int, help="8, 10 or 12 (default: $SIGNOFF_RATIO)")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/runs/loop_CORNER_N)")
    parser.add_argument("--standins", default="", help="comma-separated blocks to replace by behavioural stand-ins")
    parser.add_argument("--settle-us", type=float, default=SETTLE * 1e6)
    args = parser.parse_args()
    if args.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["CORNER"] = args.corner
    ratio = args.ratio or int(os.environ.get("SIGNOFF_RATIO", "10"))
    if ratio not in (8, 10, 12):
        print(f"loop: ratio {ratio} is not 8, 10 or 12", file=sys.stderr)
        return 2
    corner, vdd, header = spicerun.context()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or spicerun.ROOT / f"build/runs/loop_{corner}_{ratio}")
    folder.mkdir(parents=True, exist_ok=True)
    standins = [block for block in args.standins.split(",") if block]
    if unknown := set(standins) - set(BLOCKS):
        print(f"loop: no block named {', '.join(sorted(unknown))}", file=sys.stderr)
        return 2
    cells = spicerun.cells_netlist()
    started = time.perf_counter()
    print(f"loop: corner {corner}, N = {ratio}, figures from the schematic"
          + (f", stand-ins for {', '.join(standins)}" if standins else ", every block as transistors"), flush=True)

    # Measure the oscillator and pick the band and pump code
    window = [vdd / 2 - 0.05, vdd / 2, vdd / 2 + 0.05]
    if "vco" in standins:
        # The stand-in is one band, 3 % fast at mid-window, with Kvco/f of 0.8 per volt
        centre = ratio * REFERENCE_HZ * 1.03
        table = {0: [centre * (1 + 0.8 * (level - vdd / 2)) for level in window]}
    else:
        # Every band at mid-window, then the band nearest the target across a small step for its gain
        import vco_bench
        middle = vco_bench.measure(folder / "vco", [vdd / 2], header=header, cells=cells, vdd=vdd)
        nearest = min(middle, key=lambda code: abs(middle[code][0] - ratio * REFERENCE_HZ))
        table = vco_bench.measure(folder / "vco_gain", window, bands=[nearest], header=header, cells=cells, vdd=vdd,
                                  first_period=1 / middle[nearest][0])
    band, frequency, kvco, code = pick_operating_point(table, window, vdd, ratio)
    print(f"loop: band {band} gives {frequency / 1e6:.1f} MHz at mid-window, Kvco {kvco / 1e6:.0f} MHz/V, pump code {code}", flush=True)
    parameters = (f".param ratio={ratio} fmid={frequency:.6g} kvco={kvco:.6g} vmid={vdd / 2} "
                  f"icp={UNIT_CURRENT * (3 + code):.6g}")
    cells = cells_with_standins(cells, standins)
    step = 1 / (ratio * REFERENCE_HZ * STEPS_PER_CYCLE)

    # Find the feedback edges with the pump held off, then place a reference edge 3 ns ahead of one
    # and release the preset 1 ns before it
    prerun_stop = RELEASE + 2 * REFERENCE_PERIOD
    spicerun.run(deck(header, cells, vdd, ratio, band, code, prerun_stop, prerun_stop, 0.0, step, parameters,
                      "prerun.raw"), folder, "prerun")
    vectors = spicerun.read_raw(folder / "prerun.raw")
    reference = edges_of(vectors, "v(xdut.ref)", vdd)
    feedback = edges_of(vectors, "v(xdut.fb)", vdd)
    later = feedback[feedback > RELEASE + PHASE_AT_RELEASE + 1e-9]
    if later.size == 0 or reference.size == 0:
        raise lockmeas.MeasurementError("the pre-run shows no reference or feedback edge near release")
    aligned = later[0] - PHASE_AT_RELEASE
    delay = (aligned - reference[-1]) % REFERENCE_PERIOD
    release = aligned - 1e-9

    # Run acquisition from release until settled
    stop = release + args.settle_us * 1e-6
    spicerun.run(deck(header, cells, vdd, ratio, band, code, stop, release, delay, step, parameters, "loop.raw"),
                 folder, "loop")
    vectors = spicerun.read_raw(folder / "loop.raw")
    reference = edges_of(vectors, "v(xdut.ref)", vdd)
    feedback = edges_of(vectors, "v(xdut.fb)", vdd)
    output = edges_of(vectors, "v(clk_out)", vdd)
    times, errors = lockmeas.phase_errors(reference[reference > release], feedback, REFERENCE_PERIOD)
    if times.size == 0 or abs(errors[0]) < 2e-9:
        raise lockmeas.MeasurementError("the phase error at release is under 2 ns, so the start is not the defined one")
    result = lockmeas.judge_lock(times, errors, output, ratio * REFERENCE_HZ)

    # Report the start, the lock and the power
    timeline = vectors["time"]
    window_start = times[-lockmeas.WINDOW_CYCLES - 1]
    inside = (timeline >= window_start) & (timeline <= window_start + lockmeas.WINDOW_CYCLES * REFERENCE_PERIOD)
    power = -np.trapezoid(vectors["i(vdd)"][inside], timeline[inside]) / np.ptp(timeline[inside]) * vdd
    print(f"band = {band}")
    print(f"pump_code = {code}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"release_us = {release * 1e6:.4f}")
    print(f"vctrl_release_v = {np.interp(release, timeline, vectors['v(xdut.vctrl)']):.4f}")
    print(f"vc1_release_v = {np.interp(release, timeline, vectors['v(xdut.xlpf.c1)']):.4f}")
    print(f"phase_error_release_ns = {errors[0] * 1e9:.3f}")
    print(f"vctrl_final_v = {vectors['v(xdut.vctrl)'][-1]:.4f}")
    print(f"phase_pp_ps = {result.phase_pp * 1e12:.2f}")
    print(f"fout_mhz = {result.frequency / 1e6:.4f}")
    if result.locked:
        print(f"lock_time_us = {(result.lock_time - release) * 1e6:.3f}")
        spur(folder, vectors, window_start, ratio, band, standins, header, cells, vdd)
    else:
        print(f"loop: not settled within {args.settle_us:.1f} us of release")
    print(f"supply_power_mw = {power * 1e3:.3f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"run_minutes = {(time.perf_counter() - started) / 60:.2f}")
    print(f"simulator_cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    np.savetxt(folder / "phase_error.txt", np.column_stack([times, errors]), header="time_s phase_error_s")
    print(f"locked = {int(result.locked)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, lockmeas.MeasurementError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
