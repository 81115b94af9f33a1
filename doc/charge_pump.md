# Charge pump

The pump (`analog/cp.spice`, drawn by `layout/pfdcp.py`) switches the sources
of its unit legs. Each group of legs has a static enable and a switch in
series at the rail, and a clamp that pulls the switched source node to a
clamp level whenever its switch is open. The up legs are groups of 3, 1 and 2
pmos units on IREF, the down legs the same groups of cascoded nmos units on
vbn and vcas. Code 00 enables the group of three, ICP0 adds one unit and
ICP1 two.

## Clamp levels

Each clamp level is a copy of OUT, so an off leg has no voltage across it and
carries no current at any temperature. Two small amplifiers in unity gain
make the copies, each with its own 294 fF MIM:

| node | amplifier | clamps | follows OUT where |
|---|---|---|---|
| vcp | nmos pair, one tail unit on vbn, 6 um pmos loads | up legs (1.8 um a unit) | OUT is high, where an up leg would conduct backwards |
| vcn | pmos pair, one tail unit on IREF, 3 um nmos loads | down legs (0.6 um a unit) | OUT is low, where a down leg would conduct backwards |

Where OUT leaves a pair's input range (cold, at a window end), a trickle
through the load diode and twice that through the node (70 to 180 nA on the
nmos side, 15 to 40 nA on the pmos side at ss and ff, 125 C, DC operating point of the
schematic pump) keeps the
amplifier defined. The node then settles on the side where its legs stay
off. The clamp charge of each edge lands on these nodes and never on OUT.

## Leakage at 125 C

`make leak` runs the leakage bench (`benches/leak_bench.py`) at the four 125 C
conditions. It opens every switch, splits OUT into one ammeter for each leg
group, and sweeps OUT over the three control levels at codes 00 and 11, with
the bias as transistors. The table gives the net current drawn out of OUT at
code 00, extracted pump, from a run of `make leak` on commit 84566bc's netlists.

| condition | low (nA) | middle (nA) | high (nA) |
|---|---|---|---|
| ss_1v14_125c | 0.19 | -0.49 | 0.40 |
| tt_1v14_125c | 1.10 | -0.53 | 0.06 |
| ff_1v14_125c | 2.88 | -0.57 | -0.99 |
| ss_1v14_125c_bcs | 0.52 | -0.49 | 1.25 |

With the earlier clamps at the legs' gate levels the same bench read 18.0,
35.4 and 50.5 nA at ff_1v14_125c (schematic pump).

## Static phase error

The detector and pump bench (`benches/pfdcp_bench.py`) runs each code at each
control level as its own transient from its operating point, two reference
cycles settling and five measured, so the disabled groups are settled as a
locked loop holds them. Its CI figures are in the README.

`make -j 8 pfdcp-mismatch` runs the 20 fixed-seed mismatch samples at the
slow corner (ss, 1.14 V, 125 C, worst-case passives) on the extracted pair,
outside CI. In the run on the drawing that this page describes, the static phase error
ranged from 36.3 to 74.8 ps, with a median of 46.7 ps. Seed 16 is the only
sample over 60 ps: at the top of the window (vdd - 0.35 V) its balance point
sits at -60 to -75 ps at every code. The specification's mismatch rows are
held at typical.

| seeds | static phase error (ps) |
|---|---|
| 1 to 5 | 50.8, 57.6, 36.3, 37.5, 48.5 |
| 6 to 10 | 56.4, 42.1, 45.7, 47.6, 52.6 |
| 11 to 15 | 56.5, 49.7, 45.0, 39.4, 40.1 |
| 16 to 20 | 74.8, 40.5, 56.1, 45.7, 45.1 |
