# Crossings

The specification's three corners pair slow devices with hot, low supply and worst-case
passives, and fast devices with cold, high supply and best-case passives. The crossings below
are other combinations that its ranges allow. Each block's shortest bench is run once at each
of them, outside CI, every figure from the schematic, with the detector, pump and ring from
their extraction (`make layout`) in the blocks whose benches hold them.

| crossing | process | supply (V) | temperature (C) | rppd | cap_cmim |
|---|---|---|---|---|---|
| ss_1v14_m40c | ss | 1.14 | -40 | wcs | wcs |
| ff_1v14_125c | ff | 1.14 | 125 | bcs | bcs |
| ss_1v14_125c_bcs | ss | 1.14 | 125 | bcs | bcs |
| ff_1v26_m40c_wcs | ff | 1.26 | -40 | wcs | wcs |
| sf_1v14_m40c | sf | 1.14 | -40 | typ | typ |
| fs_1v14_m40c | fs | 1.14 | -40 | typ | typ |
| tt_1v26_m40c | tt | 1.26 | -40 | typ | typ |
| tt_1v14_125c | tt | 1.14 | 125 | typ | typ |

## Running

This page and its record `doc/crossings.json` are written by `make crossings`
(`reports/crossings.py`), and neither is edited by hand. The record holds each case's
result: the commit it ran on, its figures, CPU time and verdict, and the digests of the
netlists and bench files it read. The page is written from the record alone, so it stands
on a fresh checkout without `build/runs/`.

You run every block at every crossing with `make crossings`. After a change you rerun one
block or one crossing, for example `make crossings BLOCKS=div CROSSINGS=ff_1v14_125c`. Only
the cases that ran are replaced, and every other result keeps its figures and its commit.
The target passes only when every case on the page passes, whichever cases you ran.

The commit column gives `git rev-parse --short HEAD` at the start of each run, with "+ edits"
where some of the block's netlists or bench files differed from that commit. A run that fails
or cannot be read is a failing case. A case with no result reads "missing" and fails. A case
whose netlists or bench files have changed since its run reads "stale" and does not pass
until you rerun it.

Where a row of the specification applies at every corner, the crossing is held to it. The other
blocks are held to their own function, taken from the figures that their decks print.

## Reference buffer

Bench: `python -m benches.rundeck benches/refbuf_check.sp --corner CROSSING`.

| limit | reason |
|---|---|
| ref_edge_ps at most 100 | Slower REF edge, 10 to 90 %. The buffer must not slow the reference's own 100 ps edges. |
| clk_edge_ps at most 100 | Slower REF_CLK edge, held the same way for the logic's clock. |
| ref_shift_ps at most 1 | Move of the REF edges when the logic's load on REF_CLK is doubled. REF has its own driver, so the detector's edge must stay put. |
| cin_ff at most 50 | Input capacitance, within the block's budget, which keeps the 50 ohm source's edge. |

| crossing | REF delay (ps) | REF edge (ps) | REF_CLK edge (ps) | REF shift (ps) | input (fF) | power (uW) | CPU-min | commit | verdict |
|---|---|---|---|---|---|---|---|---|---|
| ss_1v14_m40c | 116 | 77 | 75 | 0.00 | 13.6 | 5.0 | 0.58 | `369b268` | pass |
| ff_1v14_125c | 83 | 60 | 58 | 0.00 | 14.7 | 5.3 | 0.57 | `369b268` | pass |
| ss_1v14_125c_bcs | 117 | 88 | 84 | 0.00 | 13.6 | 5.0 | 0.60 | `369b268` | pass |
| ff_1v26_m40c_wcs | 71 | 46 | 45 | 0.00 | 14.9 | 6.3 | 0.63 | `369b268` | pass |
| sf_1v14_m40c | 99 | 65 | 60 | 0.00 | 14.2 | 5.0 | 0.58 | `369b268` | pass |
| fs_1v14_m40c | 100 | 70 | 66 | 0.00 | 14.1 | 5.0 | 0.57 | `369b268` | pass |
| tt_1v26_m40c | 83 | 55 | 53 | 0.00 | 14.3 | 6.1 | 0.57 | `369b268` | pass |
| tt_1v14_125c | 98 | 73 | 70 | 0.00 | 14.1 | 5.1 | 0.56 | `369b268` | pass |

Files as run, by digest and modification time: `analog/refbuf.spice` 5de8c2f2be11 of 2026-12-23 04:05:02 UTC, `analog/pfd.spice` 0e661d2fdbce of 2026-12-23 04:05:02 UTC, `benches/rundeck.py` ed5b04efa128 of 2026-12-23 04:17:36 UTC, `benches/refbuf_check.sp` bc94ad52e16d of 2026-12-23 04:05:02 UTC.

## Detector and pump

Bench: `python -m benches.pfdcp_bench --corner CROSSING`.

| limit | reason |
|---|---|
| spe_ps at most 120 | The specification's static_phase_error row. |
| spe_ps at most 60 (stretch, not gating) | The specification's stretch row, printed only. |

| crossing | static phase error (ps) | worst zero offset (ps) | worst dead zone (ps) | CPU-min | commit | verdict |
|---|---|---|---|---|---|---|
| ss_1v14_m40c | 26.0 | 26.0 | 0.0 | 1.54 | `369b268` | pass |
| ff_1v14_125c | 51.5 | 51.5 | 0.0 | 1.32 | `369b268` | pass |
| ss_1v14_125c_bcs | 56.5 | -56.5 | 0.0 | 1.40 | `369b268` | pass |
| ff_1v26_m40c_wcs | 41.8 | 41.8 | 0.0 | 1.61 | `369b268` | pass |
| sf_1v14_m40c | 29.5 | 29.5 | 0.0 | 1.47 | `369b268` | pass |
| fs_1v14_m40c | 35.5 | 35.5 | 0.0 | 1.51 | `369b268` | pass |
| tt_1v26_m40c | 39.2 | 39.2 | 0.0 | 1.67 | `369b268` | pass |
| tt_1v14_125c | 44.0 | 44.0 | 0.0 | 1.35 | `369b268` | pass |

Files as run, by digest and modification time: `analog/refbuf.spice` 5de8c2f2be11 of 2026-12-23 04:05:02 UTC, `analog/div.spice` 3921657acc94 of 2026-12-23 04:05:02 UTC, `analog/pfd.spice` 0e661d2fdbce of 2026-12-23 04:05:02 UTC, `analog/slipdet.spice` 6290e5582d38 of 2026-12-23 04:05:02 UTC, `analog/cp.spice` c6ce273522c8 of 2026-12-23 04:05:02 UTC, `analog/bias.spice` 1bb12273f032 of 2026-12-23 04:05:02 UTC, `benches/pfdcp_bench.py` da0580873cf5 of 2026-12-23 04:11:18 UTC.

## Loop filter

Bench: `python -m benches.rundeck benches/lpf_check.sp --corner CROSSING`.

| limit | reason |
|---|---|
| preset_error_mv from -27 to 27 | A preset error moves the frequency that the band search reads by up to 1.1 per volt of the ring's Kvco/f, which must stay inside the 3 % band overlap. |
| r_kohm from 20 to 30 | 25 k within 20 %. The kit's corners move rppd by 10 %, so more is a broken leg or switch. |
| c1_pf from 14.4 to 21.6 | 18 pF within 20 %, on the same grounds. |

| crossing | preset error (mV) | R (kohm) | C1 (pF) | R C1 (us) | CPU-min | commit | verdict |
|---|---|---|---|---|---|---|---|
| ss_1v14_m40c | -5.3 | 26.33 | 19.77 | 0.521 | 0.02 | `369b268` | pass |
| ff_1v14_125c | -1.4 | 22.20 | 16.23 | 0.360 | 0.02 | `369b268` | pass |
| ss_1v14_125c_bcs | -4.8 | 22.20 | 16.23 | 0.360 | 0.02 | `369b268` | pass |
| ff_1v26_m40c_wcs | -1.7 | 26.33 | 19.77 | 0.521 | 0.02 | `369b268` | pass |
| sf_1v14_m40c | -2.6 | 23.96 | 18.00 | 0.431 | 0.02 | `369b268` | pass |
| fs_1v14_m40c | -4.1 | 23.96 | 18.00 | 0.431 | 0.02 | `369b268` | pass |
| tt_1v26_m40c | -3.2 | 23.96 | 18.00 | 0.431 | 0.02 | `369b268` | pass |
| tt_1v14_125c | -3.0 | 24.67 | 18.01 | 0.444 | 0.02 | `369b268` | pass |

Files as run, by digest and modification time: `analog/lpf.spice` 9b44ac4d75b4 of 2026-12-23 04:05:02 UTC, `benches/rundeck.py` ed5b04efa128 of 2026-12-23 04:17:36 UTC, `benches/lpf_check.sp` aa0f6e100998 of 2026-12-23 04:05:02 UTC.

## Divider

Bench: `python -m benches.rundeck benches/div_check.sp --corner CROSSING`.

The deck runs its top case at 1.4 GHz. A crossing at which the oscillator bench's f_high_mhz lies above the deck's top frequency fails, because the divider has not been run at the ring's top there. So does a crossing with no passing oscillator run.

| limit | reason |
|---|---|
| div_ratio_errors at most 0 | The deck's own count of ratios off N or VCO/4 by 0.01, of uneven periods and of a delay spread over 2 ps. |
| ratios_timed from 9 to 9 | Ratio figures printed: every code at 300 MHz and at the top, and N = 10 at 500 MHz. |
| count_clocks_timed from 9 to 9 | CNT_CLK figures printed, one beside each ratio. |

| crossing | top input (MHz) | ring's top (MHz) | delay at top (ps) | power at 500 MHz (uW) | deck errors | CPU-min | commit | verdict |
|---|---|---|---|---|---|---|---|---|
| ss_1v14_m40c | 1400 | 711 | 663 | 54.9 | 0 | 2.16 | `369b268` | pass |
| ff_1v14_125c | 1400 | 886 | 448 | 60.0 | 0 | 2.15 | `369b268` | pass |
| ss_1v14_125c_bcs | 1400 | 832 | 682 | 55.4 | 0 | 2.10 | `369b268` | pass |
| ff_1v26_m40c_wcs | 1400 | 799 | 355 | 70.3 | 0 | 2.31 | `369b268` | pass |
| sf_1v14_m40c | 1400 | 816 | 536 | 56.0 | 0 | 2.33 | `369b268` | pass |
| fs_1v14_m40c | 1400 | 758 | 545 | 55.7 | 0 | 2.25 | `369b268` | pass |
| tt_1v26_m40c | 1400 | 842 | 430 | 68.5 | 0 | 2.35 | `369b268` | pass |
| tt_1v14_125c | 1400 | 787 | 551 | 56.9 | 0 | 2.21 | `369b268` | pass |

Files as run, by digest and modification time: `analog/div.spice` 3921657acc94 of 2026-12-23 04:05:02 UTC, `analog/pfd.spice` 0e661d2fdbce of 2026-12-23 04:05:02 UTC, `benches/rundeck.py` ed5b04efa128 of 2026-12-23 04:17:36 UTC, `benches/div_check.sp` 39981ef0f309 of 2026-12-23 04:05:02 UTC.

## Bias

Bench: `python -m benches.rundeck benches/bias_check.sp --corner CROSSING`.

| limit | reason |
|---|---|
| settle_en_us at most 0.32 | The sequencer gives the bias 16 reference cycles before the band search. |
| ramp_mismatch_pct at most 1 | Difference between the copy started by the supply ramp and the one started by EN. Both must leave the zero-current state. |
| off_pct at most 1 | Current with EN low, in percent of the current with EN high. |

| crossing | current (uA) | Icp R (mV) | settled from EN (us) | start from ramp (us) | compliance spread (%) | CPU-min | commit | verdict |
|---|---|---|---|---|---|---|---|---|
| ss_1v14_m40c | 3.078 | 88.9 | 0.228 | 0.794 | 1.40 | 0.33 | `369b268` | pass |
| ff_1v14_125c | 6.931 | 168.7 | 0.151 | 0.870 | 6.08 | 0.32 | `369b268` | pass |
| ss_1v14_125c_bcs | 6.352 | 154.7 | 0.287 | 0.707 | 2.07 | 0.35 | `369b268` | pass |
| ff_1v26_m40c_wcs | 3.222 | 93.0 | 0.146 | 0.629 | 1.40 | 0.36 | `369b268` | pass |
| sf_1v14_m40c | 3.462 | 90.9 | 0.174 | 0.745 | 1.34 | 0.42 | `369b268` | pass |
| fs_1v14_m40c | 3.473 | 91.2 | 0.192 | 0.744 | 1.29 | 0.40 | `369b268` | pass |
| tt_1v26_m40c | 3.513 | 92.3 | 0.159 | 0.680 | 1.44 | 0.41 | `369b268` | pass |
| tt_1v14_125c | 5.886 | 159.2 | 0.226 | 0.818 | 3.76 | 0.33 | `369b268` | pass |

Files as run, by digest and modification time: `analog/bias.spice` 1bb12273f032 of 2026-12-23 04:05:02 UTC, `analog/cp.spice` c6ce273522c8 of 2026-12-23 04:05:02 UTC, `benches/rundeck.py` ed5b04efa128 of 2026-12-23 04:17:36 UTC, `benches/bias_check.sp` b726e27ced27 of 2026-12-23 04:05:02 UTC.

## Oscillator

Bench: `python -m benches.vco_bench --corner CROSSING`.

| limit | reason |
|---|---|
| f_low_mhz at most 400 | The specification's f_low row. |
| f_high_mhz at least 600 | The specification's f_high row. |
| overlap_min_pct at least 3 | The specification's band_overlap row. |

| crossing | f_low (MHz) | f_high (MHz) | overlap (%) | Kvco/f spread (%) | CPU-min | commit | verdict |
|---|---|---|---|---|---|---|---|
| ss_1v14_m40c | 281 | 711 | 13.4 | 13.9 | 2.96 | `369b268` | pass |
| ff_1v14_125c | 362 | 886 | 20.5 | 12.2 | 3.32 | `369b268` | pass |
| ss_1v14_125c_bcs | 384 | 832 | 10.2 | 10.9 | 3.03 | `369b268` | pass |
| ff_1v26_m40c_wcs | 242 | 799 | 35.8 | 17.3 | 3.39 | `369b268` | pass |
| sf_1v14_m40c | 329 | 816 | 16.2 | 8.5 | 3.21 | `369b268` | pass |
| fs_1v14_m40c | 281 | 758 | 23.8 | 15.9 | 3.10 | `369b268` | pass |
| tt_1v26_m40c | 293 | 842 | 28.6 | 13.7 | 3.36 | `369b268` | pass |
| tt_1v14_125c | 316 | 787 | 16.2 | 11.2 | 3.04 | `369b268` | pass |

Files as run, by digest and modification time: `analog/vco.spice` a7fa7b66a2fe of 2026-12-23 04:05:02 UTC, `analog/div.spice` 3921657acc94 of 2026-12-23 04:05:02 UTC, `analog/outbuf.spice` 4decf5e03121 of 2026-12-23 04:05:02 UTC, `analog/monfilt.spice` 1ec24c671e17 of 2026-12-23 04:05:02 UTC, `benches/vco_bench.py` 36d54d7ca3d0 of 2026-12-23 04:22:58 UTC.

## Output buffer

Bench: `python -m benches.buffer_bench --corner CROSSING`.

| limit | reason |
|---|---|
| duty_pct from 47 to 53 | The specification's duty_cycle row. |

| crossing | band | control (V) | output (MHz) | ring duty (%) | duty (%) | CPU-min | commit | verdict |
|---|---|---|---|---|---|---|---|---|
| ss_1v14_m40c | 3 | 0.677 | 500.00 | 51.03 | 50.97 | 0.85 | `369b268` | pass |
| ff_1v14_125c | 5 | 0.545 | 498.39 | 50.31 | 50.16 | 0.64 | `369b268` | pass |
| ss_1v14_125c_bcs | 5 | 0.543 | 500.10 | 50.91 | 50.64 | 0.83 | `369b268` | pass |
| ff_1v26_m40c_wcs | 3 | 0.697 | 499.96 | 50.17 | 50.14 | 1.01 | `369b268` | pass |
| sf_1v14_m40c | 4 | 0.569 | 498.15 | 50.50 | 50.22 | 0.65 | `369b268` | pass |
| fs_1v14_m40c | 3 | 0.589 | 499.27 | 51.01 | 51.32 | 0.70 | `369b268` | pass |
| tt_1v26_m40c | 4 | 0.674 | 498.44 | 50.52 | 50.58 | 0.71 | `369b268` | pass |
| tt_1v14_125c | 4 | 0.621 | 497.96 | 50.63 | 50.50 | 0.61 | `369b268` | pass |

Files as run, by digest and modification time: `analog/vco.spice` a7fa7b66a2fe of 2026-12-23 04:05:02 UTC, `analog/div.spice` 3921657acc94 of 2026-12-23 04:05:02 UTC, `analog/outbuf.spice` 4decf5e03121 of 2026-12-23 04:05:02 UTC, `analog/monfilt.spice` 1ec24c671e17 of 2026-12-23 04:05:02 UTC, `benches/buffer_bench.py` 6a62213aa4a9 of 2026-12-23 04:38:59 UTC.

## Duty-cycle monitor

Bench: `python -m benches.monitor_bench --corner CROSSING`.

| limit | reason |
|---|---|
| trip_error_pts at most 1 | The specification's monitor_trip row. |

| crossing | CLK_OUT at 50 % (%) | edge offset (points) | low trip (%) | high trip (%) | resolution (points) | power (uW) | trip error (points) | CPU-min | commit | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_1v14_m40c | 50.27 | -0.154 | 45.168 | 55.132 | 0.032 | 26.5 | 0.168 | 0.28 | `369b268` | pass |
| ff_1v14_125c | 50.37 | -0.018 | 45.043 | 55.022 | 0.036 | 36.1 | 0.043 | 0.28 | `369b268` | pass |
| ss_1v14_125c_bcs | 50.16 | -0.159 | 45.163 | 55.156 | 0.036 | 30.1 | 0.163 | 0.28 | `369b268` | pass |
| ff_1v26_m40c_wcs | 50.35 | -0.050 | 45.077 | 55.052 | 0.031 | 41.8 | 0.077 | 0.28 | `369b268` | pass |
| sf_1v14_m40c | 50.48 | -0.043 | 45.072 | 55.054 | 0.031 | 31.4 | 0.072 | 0.28 | `369b268` | pass |
| fs_1v14_m40c | 50.26 | -0.156 | 45.166 | 55.153 | 0.035 | 29.0 | 0.166 | 0.29 | `369b268` | pass |
| tt_1v26_m40c | 50.36 | -0.112 | 45.139 | 55.118 | 0.031 | 39.6 | 0.139 | 0.27 | `369b268` | pass |
| tt_1v14_125c | 50.32 | -0.108 | 45.135 | 55.124 | 0.030 | 31.9 | 0.135 | 0.28 | `369b268` | pass |

Files as run, by digest and modification time: `analog/refbuf.spice` 5de8c2f2be11 of 2026-12-23 04:05:02 UTC, `analog/outbuf.spice` 4decf5e03121 of 2026-12-23 04:05:02 UTC, `analog/strongarm.spice` 20f551dcdca8 of 2026-12-23 04:05:02 UTC, `analog/monfilt.spice` 1ec24c671e17 of 2026-12-23 04:05:02 UTC, `analog/monitor.spice` d8455a77a832 of 2026-12-23 04:05:02 UTC, `benches/monitor_bench.py` 6ab4a4c740d6 of 2026-12-23 04:12:59 UTC.

## Cases that do not pass

Every block passes at every crossing.

The results on this page took 71.1 CPU-min in all.
