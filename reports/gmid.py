"""gm/ID and delay tables of sg13_lv."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from benches import spicerun

LENGTHS_UM = [0.13, 0.26, 0.5, 1.0, 2.0]
WIDTH_UM = 1.0
VDS = 0.6
STEP = 0.01


def device_deck(header, kind, length, vdd):
    """DC sweep of one 1 um device at two drain voltages, for gm and gds."""
    width, ad, pd = WIDTH_UM, WIDTH_UM * 0.34, 2 * (WIDTH_UM + 0.34)
    lines = [f"* sg13_lv_{kind} sweep, L = {length} um", header,
             f"vdd b 0 {vdd}",
             f"vgs g 0 0", f"vds d 0 {VDS}",
             f"vds2 d2 0 {VDS + STEP}"]
    if kind == "nmos":
        lines += [f"xm d g 0 0 sg13_lv_nmos w={width}u l={length}u ng=1 ad={ad}p as={ad}p pd={pd}u ps={pd}u",
                  f"xm2 d2 g 0 0 sg13_lv_nmos w={width}u l={length}u ng=1 ad={ad}p as={ad}p pd={pd}u ps={pd}u"]
    else:
        # The PMOS source sits at vdd, and gate and drain are swept below it
        lines += [f"egs gp 0 b g 1", f"eds dp 0 b d 1", f"eds2 dp2 0 b d2 1",
                  f"xm dp gp b b sg13_lv_pmos w={width}u l={length}u ng=1 ad={ad}p as={ad}p pd={pd}u ps={pd}u",
                  f"xm2 dp2 gp b b sg13_lv_pmos w={width}u l={length}u ng=1 ad={ad}p as={ad}p pd={pd}u ps={pd}u"]
    probes = "i(vds) i(vds2)" if kind == "nmos" else "i(eds) i(eds2)"
    lines += [".control", f"dc vgs 0 {vdd} {STEP}", f"wrdata sweep.txt {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_device(folder, header, kind, length, vdd):
    spicerun.run(device_deck(header, kind, length, vdd), folder, "sweep")
    table = np.loadtxt(Path(folder) / "sweep.txt")
    vgs, current, current2 = table[:, 0], np.abs(table[:, 1]), np.abs(table[:, 3])
    gm = np.gradient(current, vgs)
    gds = (current2 - current) / STEP
    rows = []
    for index in range(1, len(vgs)):
        if current[index] < 1e-12:
            continue
        rows.append(dict(vgs=vgs[index], id_per_um=current[index] / WIDTH_UM, gm_id=gm[index] / current[index],
                         gm_gds=gm[index] / max(gds[index], 1e-15)))
    return rows


def delay_deck(header, length, vdd):
    """Fanout-of-four inverter delay at one length, through a shaping stage."""
    wn, wp = 1.0, 2.0

    def inverter(name, a, y, scale):
        n, p = wn * scale, wp * scale
        return [f"xp{name} {y} {a} vdd vdd sg13_lv_pmos w={p}u l={length}u ng=1 ad={p * 0.34}p as={p * 0.34}p pd={2 * (p + 0.34)}u ps={2 * (p + 0.34)}u",
                f"xn{name} {y} {a} 0 0 sg13_lv_nmos w={n}u l={length}u ng=1 ad={n * 0.34}p as={n * 0.34}p pd={2 * (n + 0.34)}u ps={2 * (n + 0.34)}u"]

    lines = [f"* fanout-of-four delay, L = {length} um", header, f"vdd vdd 0 {vdd}",
             f"vin in 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)"]
    lines += inverter("a", "in", "a", 1) + inverter("b", "a", "b", 4)
    lines += inverter("c", "b", "c", 16) + inverter("d", "c", "d", 64)
    lines += [".tran 2p 10n",
              f".meas tran tphl trig v(a) val={vdd / 2} rise=1 targ v(b) val={vdd / 2} fall=1",
              f".meas tran tplh trig v(a) val={vdd / 2} fall=1 targ v(b) val={vdd / 2} rise=1", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["tt_1v20_25c", "ss_1v14_125c", "ff_1v26_m40c"])
    parser.add_argument("--out", default=str(spicerun.ROOT / "build/gmid"))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # Sweep each device and length
    delays = []
    for corner in args.corners:
        header, vdd = spicerun.corner_header(corner), spicerun.corners()[corner]["vdd"]
        for kind in ("nmos", "pmos"):
            rows = []
            for length in LENGTHS_UM:
                print(f"gmid: {corner} {kind} L={length} um", flush=True)
                for row in sweep_device(out / "run", header, kind, length, vdd):
                    rows.append(dict(length_um=length) | row)
            with open(out / f"{corner}_{kind}.csv", "w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
                writer.writeheader()
                writer.writerows(rows)

        # Time the fanout-of-four inverter
        for length in (0.13, 0.26):
            log = spicerun.run(delay_deck(header, length, vdd), out / "run", "delay")
            found = spicerun.measures(log)
            delays.append(dict(corner=corner, length_um=length, tphl_ps=found["tphl"] * 1e12, tplh_ps=found["tplh"] * 1e12))
            print(f"gmid: {corner} FO4 L={length} um: {found['tphl'] * 1e12:.1f} / {found['tplh'] * 1e12:.1f} ps", flush=True)

    with open(out / "delay.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(delays[0]))
        writer.writeheader()
        writer.writerows(delays)
    print(f"gmid: tables written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
