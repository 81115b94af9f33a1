# Crossings

This page is written by `make crossings` (`model/crossings.py`) from the runs in
`build/runs/crossings/`. Do not edit it by hand: rerun the block instead.

The specification's three corners pair slow devices with hot, low supply and worst-case
passives, and fast devices with cold, high supply and best-case passives. The crossings below
are other combinations that its ranges allow. Each block's shortest bench is run once at each
of them, outside CI, every figure from the schematic, with the detector and pump from their
extraction (`make layout`) in the blocks whose benches hold them.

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

You run every block at every crossing with `make crossings`. After a change you rerun one
block or one crossing, for example `make crossings BLOCKS=div CROSSINGS=ff_1v14_125c`, and the
page is written again from every stored run. A run that fails or cannot be read is a failing
case, and a case with no stored run reads "not run".

Where a row of the specification applies at every corner, the crossing is held to it. The other
blocks are held to their own function, taken from the figures that their decks print.

## Reference buffer

Bench: `python model/rundeck.py benches/refbuf_check.sp --corner CROSSING`.

| limit | reason |
|---|---|
| ref_edge_ps at most 100 | Slower REF edge, 10 to 90 %. The buffer must not slow the reference's own 100 ps edges. |
| clk_edge_ps at most 100 | Slower REF_CLK edge, held the same way for the logic's clock. |
| ref_shift_ps at most 1 | Move of the REF edges when the logic's load on REF_CLK is doubled. REF has its own driver, so the detector's edge must stay put. |
| cin_ff at most 50 | Input capacitance, within the block's budget, which keeps the 50 ohm source's edge. |

| crossing | REF delay (ps) | REF edge (ps) | REF_CLK edge (ps) | REF shift (ps) | input (fF) | power (uW) | CPU-min | verdict |
|---|---|---|---|---|---|---|---|---|
| ss_1v14_m40c | 115 | 67 | 75 | 0.00 | 11.5 | 4.7 | 0.54 | pass |
| ff_1v14_125c | 83 | 53 | 58 | 0.00 | 12.4 | 5.0 | 0.54 | pass |
| ss_1v14_125c_bcs | 116 | 76 | 84 | 0.00 | 11.4 | 4.7 | 0.55 | pass |
| ff_1v26_m40c_wcs | 72 | 40 | 45 | 0.00 | 12.6 | 6.0 | 0.56 | pass |
| sf_1v14_m40c | 99 | 56 | 60 | 0.00 | 12.0 | 4.8 | 0.56 | pass |
| fs_1v14_m40c | 98 | 61 | 66 | 0.00 | 11.9 | 4.8 | 0.57 | pass |
| tt_1v26_m40c | 84 | 47 | 53 | 0.00 | 12.1 | 5.8 | 0.56 | pass |
| tt_1v14_125c | 97 | 63 | 70 | 0.00 | 11.9 | 4.8 | 0.55 | pass |

Files as run: `analog/refbuf.spice` of 2026-12-21 16:56:58 UTC, `analog/pfd.spice` of 2026-12-21 16:56:58 UTC, `model/rundeck.py` of 2026-12-21 16:56:58 UTC, `benches/refbuf_check.sp` of 2026-12-21 16:56:58 UTC.

## Detector and pump

Bench: `python model/pfdcp_bench.py --corner CROSSING`.

| limit | reason |
|---|---|
| spe_ps at most 120 | The specification's static_phase_error row. |
| spe_ps at most 60 (stretch, not gating) | The specification's stretch row, printed only. |

| crossing | static phase error (ps) | worst zero offset (ps) | worst dead zone (ps) | CPU-min | verdict |
|---|---|---|---|---|---|
| ss_1v14_m40c | 21.9 | -21.9 | 0.0 | 0.52 | pass |
| ff_1v14_125c | 143.0 | 143.0 | 0.0 | 0.43 | fail |
| ss_1v14_125c_bcs | 107.1 | -107.1 | 0.0 | 0.45 | pass |
| ff_1v26_m40c_wcs | 18.2 | 18.2 | 0.0 | 0.50 | pass |
| sf_1v14_m40c | 16.0 | -16.0 | 0.0 | 0.48 | pass |
| fs_1v14_m40c | 10.7 | 10.7 | 0.0 | 0.47 | pass |
| tt_1v26_m40c | 14.9 | 14.9 | 0.0 | 0.47 | pass |
| tt_1v14_125c | 84.1 | 84.1 | 0.0 | 0.43 | pass |

Files as run: `analog/refbuf.spice` of 2026-12-21 16:56:58 UTC, `analog/div.spice` of 2026-12-21 16:56:58 UTC, `analog/pfd.spice` of 2026-12-21 16:56:58 UTC, `analog/cp.spice` of 2026-12-21 16:56:58 UTC, `analog/bias.spice` of 2026-12-21 16:56:58 UTC, `model/pfdcp_bench.py` of 2026-12-21 16:56:58 UTC.

## Loop filter

Bench: `python model/rundeck.py benches/lpf_check.sp --corner CROSSING`.

| limit | reason |
|---|---|
| preset_error_mv from -27 to 27 | A preset error moves the frequency that the band search reads by up to 1.1 per volt of the ring's Kvco/f, which must stay inside the 3 % band overlap. |
| r_kohm from 20 to 30 | 25 k within 20 %. The kit's corners move rppd by 10 %, so more is a broken leg or switch. |
| c1_pf from 14.4 to 21.6 | 18 pF within 20 %, on the same grounds. |

| crossing | preset error (mV) | R (kohm) | C1 (pF) | R C1 (us) | CPU-min | verdict |
|---|---|---|---|---|---|---|
| ss_1v14_m40c | -7.3 | 26.33 | 19.78 | 0.521 | 0.01 | pass |
| ff_1v14_125c | -2.2 | 22.20 | 16.23 | 0.360 | 0.01 | pass |
| ss_1v14_125c_bcs | -5.8 | 22.20 | 16.23 | 0.360 | 0.01 | pass |
| ff_1v26_m40c_wcs | -2.3 | 26.33 | 19.77 | 0.521 | 0.01 | pass |
| sf_1v14_m40c | -3.4 | 23.96 | 18.00 | 0.431 | 0.01 | pass |
| fs_1v14_m40c | -4.9 | 23.96 | 18.00 | 0.431 | 0.01 | pass |
| tt_1v26_m40c | -3.9 | 23.96 | 18.00 | 0.431 | 0.01 | pass |
| tt_1v14_125c | -3.8 | 24.67 | 18.01 | 0.444 | 0.01 | pass |

Files as run: `analog/lpf.spice` of 2026-12-21 16:56:58 UTC, `model/rundeck.py` of 2026-12-21 16:56:58 UTC, `benches/lpf_check.sp` of 2026-12-21 16:56:58 UTC.

## Divider

Bench: `python model/rundeck.py benches/div_check.sp --corner CROSSING`.

The deck runs its top case at 1.4 GHz. A crossing at which the oscillator bench's f_high_mhz lies above the deck's top frequency fails, because the divider has not been run at the ring's top there. So does a crossing with no passing oscillator run.

| limit | reason |
|---|---|
| div_ratio_errors at most 0 | The deck's own count of ratios off N or VCO/4 by 0.01, of uneven periods and of a delay spread over 2 ps. |
| ratios_timed from 9 to 9 | Ratio figures printed: every code at 300 MHz and at the top, and N = 10 at 500 MHz. |
| count_clocks_timed from 9 to 9 | CNT_CLK figures printed, one beside each ratio. |

| crossing | top input (MHz) | ring's top (MHz) | delay at top (ps) | power at 500 MHz (uW) | deck errors | CPU-min | verdict |
|---|---|---|---|---|---|---|---|
| ss_1v14_m40c | 1400 | 734 | 651 | 53.8 | 0 | 2.12 | pass |
| ff_1v14_125c | 1400 | 1214 | 437 | 58.8 | 0 | 2.11 | pass |
| ss_1v14_125c_bcs | 1400 | 913 | 670 | 54.1 | 0 | 2.05 | pass |
| ff_1v26_m40c_wcs | 1400 | 1185 | 348 | 69.5 | 0 | 2.15 | pass |
| sf_1v14_m40c | 1400 | 915 | 526 | 54.7 | 0 | 2.09 | pass |
| fs_1v14_m40c | 1400 | 911 | 532 | 54.6 | 0 | 2.10 | pass |
| tt_1v26_m40c | 1400 | 1107 | 422 | 67.1 | 0 | 2.16 | pass |
| tt_1v14_125c | 1400 | 1015 | 539 | 55.7 | 0 | 2.08 | pass |

Files as run: `analog/div.spice` of 2026-12-21 16:56:58 UTC, `analog/pfd.spice` of 2026-12-21 16:56:58 UTC, `model/rundeck.py` of 2026-12-21 16:56:58 UTC, `benches/div_check.sp` of 2026-12-21 16:56:58 UTC.

## Bias

Bench: `python model/rundeck.py benches/bias_check.sp --corner CROSSING`.

| limit | reason |
|---|---|
| settle_en_us at most 0.32 | The sequencer gives the bias 16 reference cycles before the band search. |
| ramp_mismatch_pct at most 1 | Difference between the copy started by the supply ramp and the one started by EN. Both must leave the zero-current state. |
| off_pct at most 1 | Current with EN low, in percent of the current with EN high. |

| crossing | current (uA) | Icp R (mV) | settled from EN (us) | start from ramp (us) | compliance spread (%) | CPU-min | verdict |
|---|---|---|---|---|---|---|---|
| ss_1v14_m40c | 3.078 | 88.9 | 0.228 | 0.794 | 1.40 | 0.26 | pass |
| ff_1v14_125c | 6.931 | 168.7 | 0.151 | 0.870 | 6.08 | 0.25 | pass |
| ss_1v14_125c_bcs | 6.352 | 154.7 | 0.288 | 0.712 | 2.07 | 0.26 | pass |
| ff_1v26_m40c_wcs | 3.222 | 93.0 | 0.145 | 0.629 | 1.40 | 0.26 | pass |
| sf_1v14_m40c | 3.462 | 90.9 | 0.174 | 0.745 | 1.34 | 0.26 | pass |
| fs_1v14_m40c | 3.473 | 91.2 | 0.192 | 0.744 | 1.29 | 0.25 | pass |
| tt_1v26_m40c | 3.513 | 92.3 | 0.159 | 0.680 | 1.44 | 0.26 | pass |
| tt_1v14_125c | 5.886 | 159.2 | 0.227 | 0.818 | 3.76 | 0.25 | pass |

Files as run: `analog/bias.spice` of 2026-12-21 16:56:58 UTC, `analog/cp.spice` of 2026-12-21 16:56:58 UTC, `model/rundeck.py` of 2026-12-21 16:56:58 UTC, `benches/bias_check.sp` of 2026-12-21 16:56:58 UTC.

## Oscillator

Bench: `python model/vco_bench.py --corner CROSSING`.

| limit | reason |
|---|---|
| f_low_mhz at most 400 | The specification's f_low row. |
| f_high_mhz at least 600 | The specification's f_high row. |
| overlap_min_pct at least 3 | The specification's band_overlap row. |

| crossing | f_low (MHz) | f_high (MHz) | overlap (%) | Kvco/f spread (%) | CPU-min | verdict |
|---|---|---|---|---|---|---|
| ss_1v14_m40c | 165 | 734 | 11.5 | 15.8 | 1.08 | pass |
| ff_1v14_125c | 348 | 1214 | 8.8 | 11.8 | 1.05 | pass |
| ss_1v14_125c_bcs | 256 | 913 | 8.1 | 11.2 | 1.03 | pass |
| ff_1v26_m40c_wcs | 256 | 1185 | 16.7 | 13.9 | 1.13 | pass |
| sf_1v14_m40c | 226 | 915 | 12.1 | 9.1 | 1.08 | pass |
| fs_1v14_m40c | 220 | 911 | 13.7 | 14.3 | 1.08 | pass |
| tt_1v26_m40c | 256 | 1107 | 16.8 | 13.0 | 1.09 | pass |
| tt_1v14_125c | 265 | 1015 | 7.7 | 11.4 | 1.04 | pass |

Files as run: `analog/vco.spice` of 2026-12-21 16:56:58 UTC, `analog/div.spice` of 2026-12-21 16:56:58 UTC, `analog/outbuf.spice` of 2026-12-21 16:56:58 UTC, `model/vco_bench.py` of 2026-12-21 18:08:48 UTC.

## Output buffer

Bench: `python model/buffer_bench.py --corner CROSSING`.

| limit | reason |
|---|---|
| duty_pct from 47 to 53 | The specification's duty_cycle row. |

| crossing | band | control (V) | output (MHz) | ring duty (%) | duty (%) | CPU-min | verdict |
|---|---|---|---|---|---|---|---|
| ss_1v14_m40c | 1 | 0.483 | 502.38 | 50.65 | 50.56 | 0.59 | pass |
| ff_1v14_125c | 6 | 0.713 | 500.12 | 50.54 | 50.38 | 0.32 | pass |
| ss_1v14_125c_bcs | 3 | 0.437 | 500.03 | 50.69 | 50.40 | 0.31 | pass |
| ff_1v26_m40c_wcs | 4 | 0.580 | 499.91 | 50.14 | 50.09 | 0.35 | pass |
| sf_1v14_m40c | 3 | 0.570 | 500.48 | 50.28 | 50.02 | 0.33 | pass |
| fs_1v14_m40c | 3 | 0.579 | 499.99 | 50.72 | 50.98 | 0.33 | pass |
| tt_1v26_m40c | 4 | 0.620 | 500.56 | 50.36 | 50.39 | 0.34 | pass |
| tt_1v14_125c | 4 | 0.603 | 500.25 | 50.59 | 50.44 | 0.31 | pass |

Files as run: `analog/vco.spice` of 2026-12-21 16:56:58 UTC, `analog/div.spice` of 2026-12-21 16:56:58 UTC, `analog/outbuf.spice` of 2026-12-21 16:56:58 UTC, `model/buffer_bench.py` of 2026-12-21 18:08:48 UTC.

## Duty-cycle monitor

Bench: `python model/monitor_bench.py --corner CROSSING`.

| limit | reason |
|---|---|
| trip_error_pts at most 1 | The specification's monitor_trip row. |

| crossing | CLK_OUT at 50 % (%) | edge offset (points) | low trip (%) | high trip (%) | resolution (points) | power (uW) | trip error (points) | CPU-min | verdict |
|---|---|---|---|---|---|---|---|---|---|
| ss_1v14_m40c | 50.27 | -0.154 | 45.168 | 55.132 | 0.032 | 26.5 | 0.168 | 0.37 | pass |
| ff_1v14_125c | 50.37 | -0.018 | 45.043 | 55.022 | 0.036 | 36.0 | 0.043 | 0.32 | pass |
| ss_1v14_125c_bcs | 50.16 | -0.159 | 45.163 | 55.156 | 0.036 | 30.0 | 0.163 | 0.33 | pass |
| ff_1v26_m40c_wcs | 50.35 | -0.050 | 45.077 | 55.052 | 0.031 | 41.7 | 0.077 | 0.35 | pass |
| sf_1v14_m40c | 50.48 | -0.043 | 45.072 | 55.057 | 0.034 | 31.3 | 0.072 | 0.35 | pass |
| fs_1v14_m40c | 50.26 | -0.156 | 45.166 | 55.153 | 0.035 | 28.9 | 0.166 | 0.35 | pass |
| tt_1v26_m40c | 50.36 | -0.112 | 45.137 | 55.118 | 0.031 | 39.5 | 0.137 | 0.37 | pass |
| tt_1v14_125c | 50.32 | -0.108 | 45.135 | 55.124 | 0.030 | 31.8 | 0.135 | 0.34 | pass |

Files as run: `analog/refbuf.spice` of 2026-12-21 16:56:58 UTC, `analog/outbuf.spice` of 2026-12-21 16:56:58 UTC, `analog/strongarm.spice` of 2026-12-21 18:02:04 UTC, `analog/monfilt.spice` of 2026-12-21 18:02:10 UTC, `analog/monitor.spice` of 2026-12-21 17:12:37 UTC, `model/monitor_bench.py` of 2026-12-21 17:51:21 UTC.

## Failing cases

- Detector and pump at ff_1v14_125c: spe_ps = 143 against at most 120 (worst setting code00_high).

Stretch rows missed where the row itself is met (printed, not gating):

- Detector and pump at ss_1v14_125c_bcs: spe_ps = 107.1 against at most 60 (worst setting code00_low).
- Detector and pump at tt_1v14_125c: spe_ps = 84.11 against at most 60 (worst setting code00_high).

The stored runs took 41.4 CPU-min in all.
