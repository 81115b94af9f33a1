"""Whole transistor loops at every corner and ratio, and the whole phase step against the settling deck"""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import settling, spicerun

CORNERS = ["tt_1v20_25c", "ss_1v14_125c", "ff_1v26_m40c"]
RATIOS = [8, 10, 12]


def bench(module, corner, ratio, folder, *extra):
    """One bench run as its own process; its figures, its return code and its last error line."""
    command = [sys.executable, "-m", module, "--corner", corner, "--ratio", str(ratio), "--folder", str(folder), *extra]
    done = subprocess.run(command, cwd=spicerun.ROOT, text=True, capture_output=True)
    (Path(folder) / f"{module.split('.')[-1]}.out").write_text(done.stdout + done.stderr)
    error = (done.stderr.strip().splitlines() or [""])[-1]
    print(f"sweep: {module} at {corner}, N = {ratio}: exit {done.returncode}"
          + (f", {error}" if done.returncode else ""), flush=True)
    return spicerun.measures(done.stdout), done.returncode, error


def acquisitions(folder, workers):
    cases = [(corner, ratio) for corner in CORNERS for ratio in RATIOS]
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda case: bench("benches.whole_bench", *case, folder / f"{case[0]}_{case[1]}"), cases))
    lines = ["## Acquisitions", "",
             "Whole transistor loop (`benches/whole_bench.py`, every block as transistors, schematic) from the preset "
             "state, run until the last 20 reference cycles meet the lock condition or 150 cycles after release. "
             "The model column compares the run cycle by cycle with the edge model fitted at its corner (model).", "",
             "| corner | N | locked | lock time (us) | phase error p-p (ps) | output (MHz) | error at release (ns) | "
             "model difference (% of the largest phase error) | simulator CPU (min) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for (corner, ratio), (found, code, error) in zip(cases, results):
        if code:
            lines.append(f"| {corner} | {ratio} | run failed: {error} | | | | | | |")
            continue
        lines.append(f"| {corner} | {ratio} | {int(found['locked'])} | {found.get('lock_time_us', '-')} | "
                     f"{found['phase_pp_ps']} | {found['fout_mhz']} | {found['phase_error_release_ns']} | "
                     f"{found.get('acquisition_error_pct', '-')} | {found['simulator_cpu_minutes']} |")
    return lines, all(code == 0 and found.get("locked") == 1 for found, code, _ in results)


def phase_step(folder):
    """The whole deck's 1 ns phase step at typical, N = 10, against the settling deck's at the same corner."""
    whole_folder, settle_folder = folder / "step_whole", folder / "step_settle"
    with ThreadPoolExecutor(2) as pool:
        whole = pool.submit(bench, "whole_bench.py", "tt_1v20_25c", 10, whole_folder, "--phase-step")
        settle = pool.submit(bench, "benches.loop_bench", "tt_1v20_25c", 10, settle_folder)
        (whole_found, whole_code, whole_error), (_, settle_code, settle_error) = whole.result(), settle.result()
    lines = ["## Phase step", "",
             "A 1 ns delay of the reference after lock, typical corner, N = 10, schematic: the whole transistor "
             "loop (`benches/whole_bench.py --phase-step`) against the settling deck of the loop bench "
             "(`benches/loop_bench.py`, oscillator and divider as the fitted phase integrator). Phase error at the "
             "detector once a reference cycle for 3 us, each less its mean over the 20 cycles before the step.", ""]
    if whole_code or settle_code or "phase_step_peak_ps" not in whole_found:
        lines.append(f"Not compared: whole run {whole_error or 'did not lock'}, settling run {settle_error or 'ran'}.")
        return lines, False
    whole_table = np.loadtxt(whole_folder / "phase_step.txt", ndmin=2)
    settle_table = settling.responses(settle_folder).phase_step
    whole_after = whole_table[whole_table[:, 0] > 0]
    settle_after = settle_table[settle_table[:, 0] > 0]
    whole_error = whole_after[:, 1] - np.mean(whole_table[whole_table[:, 0] < 0, 1])
    settle_error = settle_after[:, 1] - np.mean(settle_table[settle_table[:, 0] < 0, 1])
    count = min(whole_error.size, settle_error.size)
    difference = np.max(np.abs(whole_error[:count] - settle_error[:count]))
    largest = np.max(np.abs(whole_error[:count]))
    lines += ["| figure | whole deck | settling deck |", "|---|---|---|",
              f"| largest phase error after the step (ps) | {whole_error[np.argmax(np.abs(whole_error))] * 1e12:.1f} | "
              f"{settle_error[np.argmax(np.abs(settle_error))] * 1e12:.1f} |",
              f"| mean over the last 20 cycles (ps) | {np.mean(whole_error[count - 20:count]) * 1e12:.1f} | "
              f"{np.mean(settle_error[count - 20:count]) * 1e12:.1f} |", "",
              f"Largest difference over {count} cycles: {difference * 1e12:.1f} ps, "
              f"{100 * difference / largest:.1f} % of the whole deck's largest phase error."]
    return lines, True


TARGETS = {"acquisitions": "whole-sweep", "phase-step": "whole-step", "both": "whole-sweep and whole-step"}


def commit():
    """The project's commit, with a mark when the tree holds changes."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=spicerun.ROOT, text=True, capture_output=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD") or "unknown"
    return head + (" with uncommitted changes" if git("status", "--porcelain", "--untracked-files=no") else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["acquisitions", "phase-step", "both"])
    parser.add_argument("--folder", default=str(spicerun.ROOT / "build/runs/whole_sweep"))
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)),
                        help="bench runs at once; each runs one ngspice at a time, so at most the cores this "
                             "process may use (as nproc counts them)")
    parser.add_argument("--out", default=str(spicerun.ROOT / "doc/whole_runs.md"))
    args = parser.parse_args()
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines, passed = ["# Whole transistor runs", "",
                     f"This page is written by `reports/whole_sweep.py {args.what}` (make target "
                     f"`{TARGETS[args.what]}`), run on commit {commit()}. These runs stand outside CI; every figure "
                     "is from the schematic."], True
    if args.what in ("acquisitions", "both"):
        more, ok = acquisitions(folder, args.workers)
        lines += [""] + more
        passed &= ok
    if args.what in ("phase-step", "both"):
        more, ok = phase_step(folder)
        lines += [""] + more
        passed &= ok
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"sweep: written to {args.out}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
