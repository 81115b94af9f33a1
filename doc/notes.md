# Design notes

Each design failure met so far, with its cause and its fix. Figures come from
the schematic unless a note says otherwise. The monitor's failures are in
`doc/monitor.md` (Design notes) and the logic flow's in `doc/flow.md`
(Failures met).

## Charge pump

**Slow up legs and 170 ps of offset.** The first pump put each group's enable
device in the gate line of its legs. Every switched source node then kicked
the leg gates by +130 mV and -260 mV through the enable device, so the up
legs turned on slowly. The gates are now driven straight from IREF and the
NMOS bias line, and a static enable device sits in series with each group's
switch at the rail.

**Pump codes off by 10 %.** Groups of three and two units drawn as one wide
device read about 10 % off because of narrow-width effects, and a shared
switch added another 9 % through its voltage drop. Each group now repeats the
unit device and has its own switch, and the reference diode carries a
one-unit replica of the enable and the switch.

**Down current 15 % high.** The NMOS unit's output conductance (gm/gds 27 at
L = 0.5 um) let the down current follow the control voltage. The down legs are
now cascoded, and the mirror's drain is held at mid-window through 41 k of
rppd. A remaining 11 % came from a replica device missing from the mirror leg,
which was added.

**Timestep too small in the detector cases deck.** The 1 nF load of the
cases deck rang under the trapezoidal rule with a 10 ps maximum step. A 0.1 ns
maximum step and 100 ohm in series with the load fixed it. The deck now holds
the pump's output with a source instead, and keeps a 1 ns maximum step,
because 3 ns gave "timestep too small" at the fast corner.

**Static phase error of 136 ps at the slow corner.** The first run of the
detector and pump bench gave 136 ps at ss_1v14_125c and 64 ps at typical. An
up leg's source node had to rise about 0.45 V through two series PMOS of 1 um
a unit before the legs conducted, so an up pulse delivered 60 to 170 ps less
charge than its width. At the window ends the off legs also conduct backwards
through the clamps (about -35 nA for the up legs at 0.79 V at ss, +20 nA for
the down legs at 0.35 V). The up enable and switch devices are now 1.75 um a
unit, and the inverters that drive UPB are 1.75 times wider, which balances
the pump at mid-window. The backward conduction still spreads the zero-charge
offset at ss from -71 to +63 ps, so the slow corner misses the 60 ps stretch
row (71.5 ps). A clamp level that follows the control voltage would remove it,
which is an architecture change.

**Off legs leaking 50 nA at 125 C.** The clamps held each off leg's switched
source at the legs' gate level. Once OUT rose above IREF the up legs
conducted backwards from OUT into their clamp, and the down legs did the same
below vbn. At ff, where the nmos threshold is low, the down legs also leaked
forward at zero vgs. The leak bench (``benches/leak_bench.py``, schematic pump
on its own bias, code 00, every switch open) read 18.0, 35.4 and 50.5 nA out
of OUT at the low, middle and high control levels at ff_1v14_125c, and -4.9,
1.1 and 8.1 nA at ss_1v14_125c. Each clamp node is now held at OUT by its own
amplifier, an nmos pair for the up clamps and a pmos pair for the down ones,
so an off leg has no voltage across it. The same bench then reads 3.2, -0.6
and -0.7 nA at ff_1v14_125c and 0.3, -0.5 and 0.5 nA at ss_1v14_125c.

**Amplifier load out of headroom.** The first up-clamp amplifier had
1.5 um by 1 um loads, whose diode dropped 0.68 V at ss and 125 C. At OUT =
0.8 V that left the OUT-side input device 40 mV of drain voltage, and the
clamp sat 50 to 80 mV below OUT (DC sweep, schematic). The loads are now 6 um
wide, in weak inversion, and the clamps follow OUT within 30 mV over the
window at every corner run.

**Clamping to OUT moved the balance by up to 66 ps at the top of the window.**
With the clamp devices left at 0.3 um (up) and 0.2 um (down) a unit, the
amplifiers removed the leak but the zero-charge offset at ss_1v14_125c went
from -50 to -66 ps at vdd - 0.35 V, against +49 to +20 ps with the old clamp
(pfdcp bench, schematic). A clamp that pulls toward OUT instead of the gate
level has less drive as the source node falls through the legs' cut-off.
Three times wider clamps gave -22 to -40 ps there, and six times wider up
clamps -14 to -31 ps. The up clamps are now 1.8 um a unit, the same as the
switches, and the down clamps 0.6 um.

**No operating point at ss, -40 C.** From code 00 at the low control level
the detector and pump deck found no operating point at ss_1v14_m40c and
fs_1v14_m40c. The old pump failed the same way at code 00 at the middle
level, which the bench never started from before. The amplifiers' load
diodes float where OUT is below an input pair's range, so each amplifier now
carries a trickle (0.15 um by 20 um and by 10 um devices off the bias lines)
that keeps its diode and its output defined, and the deck adds 1e12 ohm from
every node to ground (1 pA at 1 V). With both, the operating point converges
at every corner and crossing, and the figures at ss_1v14_125c did not move.

**A change of code within a run kicked the extracted pump's bias.** On the
extracted pump the first cycle after each code change carried 1 to 1.7 fC
more, and the charge took about 400 ns to settle, through the enables'
coupling to IREF and the bias lines. The schematic showed neither. Code 10
read a 160 ps dead zone and code 01 a gain of six units. Each code and
control voltage is now its own run from its operating point, so every
setting is measured as a locked loop holds it.

**Mismatch samples reading 131 ps at the slow corner.** The first run of
``make pfdcp-mismatch`` read 38 to 57 ps for 17 samples but 72, 75 and
131 ps for three, with dead zones of up to 40 ps. The operating point of a
run could start a detector flop fired, so the pump drove one side for the
whole first cycle (up to 180 fC), and the clamp amplifiers took four or five
cycles to recover, inside the measured cycles. The deck now starts both flops
in reset, as the jitter estimate's leg deck does, and settles two cycles. The
samples then read 36.3 to 74.8 ps (``doc/charge_pump.md``).

**Model steps 900 to 2900 % off at the slow corner.** The first clean-clone
CI run with the clamp amplifiers met every row but the two model step rows,
which read 921 to 1004 % and 2241 to 2884 % at ss_1v14_125c at every ratio.
The model's detector deck measured an overlap of 19228 ps there: its
operating point started the down flop fired, and from that state every up
pulse, which now drives six times the clamp gate, reset itself before it
reset the down flop, so DN stayed high. From both flops in reset, and with
the feedback leading by 10 or 15 ns, the same deck resets both flops at every
edge. The deck now starts both flops in reset, as the detector and pump
bench does.

**Charge per cycle read wrongly from saved currents.** Integrating the saved
pump current after the run was off by up to 0.2 fC a cycle, from
backward-Euler steps after the source corners and trapezoidal ringing on the
held node. The detector and pump bench sums the current on 1 pF inside the
simulator, from zero at the start (else the operating point's leakage drops
out), and runs at reltol 1e-4, because at 3e-4 the slow-corner cycles jumped
between solutions 0.2 fC apart.

**Pump tail estimate.** With the same in-simulator sum, ``benches/cp_tail.sp``
reads an up tail of 127 ps, a down tail of 154 ps and a null offset of -10 ps
at typical. The earlier 43 to 90 ps came from integrating the ringing
current.

**Detector and pump bench at 1.5 CPU-min a run.** The bench ran its 12
settings (three control voltages, four codes) as 12 ngspice processes, and
each read the kit and the netlist again. The cycles themselves hold no slack:
the step count is set by the truncation error (a run at trtol 0.7 gave the
charges of a run at reltol 1e-5), and a looser Newton tolerance saved 5 % of
the iterations. The 12 settings now run in one process, which alters the
control voltage and the code and runs each transient from its own operating
point. Every printed figure stayed the same at the three corners, and a bench
run takes 1.52, 1.36 and 1.61 CPU-min at tt, ss and ff against 1.55 to 1.70,
1.43 and 1.66 (outside signoff on this machine, extracted detector and pump).
One settling cycle in place of two was refused: at tt with code 11 the first
cycle's charge sits 0.083 fC from its settled value and the second 0.039 fC.

## Loop bench

**Phase error at release missed its 3 ns.** The bench first shifted the
reference so that its first edge after release sat 3 ns ahead of the feedback
edge seen in a pre-run. Wrapping the shift by a reference period moved that
edge one cycle later, after the loop had already reacted, and the error came
out at 7.9 ns. The pre-run now holds the pump off past release, a reference
edge is placed 3 ns ahead of a measured feedback edge, and PRESET is released
1 ns before that edge. The bench refuses a run whose error at release is
under 2 ns. The behavioural oscillator used while closing the loop
(XSPICE d_osc) still moves its edges by a few ns with the time steps, so only
the transistor runs land on 3 ns.

**Every loop run read unlocked once the ring's fixed current was filtered.**
The whole deck starts its ring from the ring run, which keeps PRESET high,
while the deck holds PRESET low. The preset switch's inverter therefore
opened the switch at the start of the deck, and ndf stepped as at a release:
the phase error went from +97.6 to -160.2 ps over the 25 cycles at tt,
N = 10, and the sign check failed at all nine points (clean-clone CI run of
commit 3883e02). A loop long in lock never sees that step, so the deck now
starts presetb at its level in lock; the same deck's error then falls from
120 ps to 11 to 16 ps against the settling deck's 25 ps. The release itself
stays in the whole bench, which runs it from the preset state.

## Output buffer

**Duty cycle pulled low by the linearized ring.** The ring's own output duty
moved from 50.4 to 50.7 % to 49.0 to 49.2 % when its bias was linearized, so
CLK_OUT sat 0.9 to 1.4 points low (buffer bench: 48.6 to 49.1 % at the
corners, 48.3 % worst of 20 samples, schematic). The buffer's own share is
-0.1 to -0.4 points. The ring's output tap was then centred (see Oscillator).

**Buffer bench over its time budget.** At 100 steps a cycle, 7-cycle probes
and 5 settling cycles, three of 23 runs passed 1 CPU-min. The cost follows
the Newton iterations at the edges, not the time points. The bench now runs
70 steps a cycle for the fine probe and the measuring run, 5-cycle search
probes and 4 settling cycles, which read the frequency within 0.15 % and the
duty within 0.03 points of a 200-step run. At 50 steps a cycle the ring reads
0.2 % slow, too close to the bench's 0.5 % window.

**Duty cycle 1.3 points low.** The last stage rose in 117 ps against a 70 ps
fall, which put the duty cycle at 48.7 %. Widening the PMOS barely helped,
because the models make a single 24 um PMOS finger about 50 % slower than the
same width in fingers. Fingers are now 3 um or less, and the duty cycle is
49.9 to 50.2 % over the corners (`benches/outbuf_check.sp`, ideal 50 % input).

**Buffer bench stalled 0.9 % short of 500 MHz at two crossings.** At
ff_1v14_125c and ff_1v26_m40c_wcs the coarse probes, the fine probe and the
measuring runs read the ring up to 1.4 % apart at the same control voltage.
The coarse probe at mid-window sat just above 500 MHz, so every refinement
interpolated between it and a measuring run and crept toward it (495.3,
495.6 and 495.7 MHz, `make crossings`). The refinements now step along the
slope of the two coarse probes from the last measuring run's miss.

**Buffer bench at 3 CPU-min a run.** Every run of the bench started from zero,
spent 90 ns on the ring's start-up and carried the whole divider on the ring,
so one bench run took 2.99 CPU-min at tt_1v20_25c (3.41 at ss_1v14_125c, 3.29
at ff_1v26_m40c, outside signoff on this machine, schematic with the drawn
blocks extracted) and the 23 runs of the last CI took 109.9 CPU-min. The
warm start of the ring runs (Oscillator, "Ring runs that start warm") alone
made it slower, 4.24 CPU-min at tt: with the ring's nets held, the operating
point had to solve the divider's flip-flops, and ngspice mostly reached it only
by source stepping. The ring now carries the divider's front (the stages
within two gates of RING, as in the oscillator bench), whose later stages are
not on RING and cannot move CLK_OUT with an ideal supply, and every run after
the first starts warm and skips 45 ns. A bench run then takes 0.86 CPU-min at
tt, 0.80 at ss and 0.92 at ff, and duty_pct moved by +0.004, +0.004 and +0.023
points. The probes count only the edges after the start-up, because the first
part of a warm run still holds the previous band's period.

Two traps came with it. The warm operating point set the monitor filter's
capacitors to CLK_OUT's level, VDD wherever the ring's levels left CLK_OUT
high, and their 250 ns settling outlasts the run, so the duty cycle read
0.05 points high at ss. A warm run holds them at 0 V, as a run from zero starts
them. A mismatch sample draws each device's deviations in the order of the
instances in the deck, so the shorter divider ahead of the buffer gave the
buffer other draws (sample 1 moved by 0.15 points). The divider is now placed
last; sample 1 reads 50.512 % against 50.510 % for the old bench with only
the divider moved last, and 49.838 % before the move. The mismatch row's 20
samples are therefore new draws and can't be compared one for one with the
runs before the change.

## Bias

**Output current moved 6 to 7 % over its compliance at the slow corner.** The
cascode bias left the output mirror 0.11 V, so it ran in triode. A
quarter-width top diode in the cascode bias and 2 um mirror units bring it to
1.1 % from IREF = 0.4 V to vdd.

**Settling read 1.13 us at typical, against 0.17 us.** After IREF slewed into
the pump's 2 pF decoupling, the trapezoidal rule left the sink current
drifting by about 1 % for microseconds while every node voltage was still.
`benches/bias_check.sp` uses Gear integration, which gives 0.17 us, and says
why.

## Loop filter

**R read 26.5 k, not 25 k.** The legs were first sized from a step-response
estimate, which missed C2's charge moving into C1 after the step. A DC
measurement of the same legs gave 26.5 k, and the legs are now 96 um, which
reads 24.9 k by DC at typical.

**The preset divider drew 141 uA while the IP was off.** PRESET is high
whenever EN is low, and the divider was switched by PRESET alone. It is now
on only while PRESET and EN are both high, and the filter with EN low draws
0.24 nA at tt and 4.1 nA at ss (DC operating point, schematic). The control
node and C1 then start from wherever leakage left them when EN rises: from
0 V they come within 1 mV of the preset level 0.31 us after EN at tt and
0.39 us at ss (transient of the filter alone, schematic), inside the 0.40 us
before the first search trial counts.

## Divider

**No operating point at the fast corner with code 11.** The TSPC nodes have
no DC path, so ngspice failed its initial operating point ("timestep too
small"). The divider bench ramps the supply and NSEL from 0 over 2 ns, which
makes the operating point trivial.

**A precharged flop can give a false rising edge.** A precharged TSPC flop's
output can glitch while it holds low, which the detector would take as a
feedback edge. The divider's flops have no precharged stage, and the clocked
device sits at the output of every stack, so an off stage shares no charge
with its dynamic output.

**The divider drew 70 to 218 uA with EN low.** Once the ring stopped, every
TSPC stage kept a node that nothing drove, leakage moved it, and the gates
behind it conducted (``benches/off_bench.py`` at ss_1v14_125c, ff_1v26_m40c and
ff_1v14_125c, schematic divider). The divider now has an EN input. Its input
inverter became a NAND with EN, so its clock stops low, and 0.3u pulls gated by
the inverse of EN hold qb, qqb and both p-latch nodes of each counter flop low.
The divider alone then reads 1.8 nA at tt_1v20_25c and 0.32 uA at
ff_1v14_125c in a DC operating point with EN low, with FB, FB_CLK and CNT_CLK
low, and ``benches/div_check.sp`` reads no ratio error up to 1.4 GHz at the
three corners.

## Monitor

**Balanced SR latches in the off state's operating point.** With EN low both
reset nodes of each comparator sit low, so its NOR latch holds any state, and
the operating point of the powered-down top level could land with q and qb
near 0.6 V (36 to 116 uA of the monitor's share, no die's state). A 0.3u pmos
gated by EN now holds qb high while EN is low.

**The off pull lost to a latch holding q high.** A comparator whose latch
holds q high when EN falls keeps q high: the 0.3u pmos on qb loses to the
NOR's 0.5u nmos, which q holds on, and the two fight. The powered-down top
level drew 197.3 uA at ff_1v26_m40c, nearly all in the monitor, where the
operating point found that state (power-down bench, clean-clone CI run of
commit 6a384fe). The pull is now 2 um and flips the latch: 0.038 uA at
ff_1v26_m40c and 1.18 uA at ss_1v14_125c, from an operating point that starts
both latches with q high (power-down bench, schematic). The monitor's trip
points and resolution at tt did not move (monitor bench).

## Oscillator

**Top band too slow at the slow corner.** With its inverters at L = 0.26 um
the ring reached only 563 MHz in its fastest band at ss. The inverters set the
speed, not the starving current, so they moved to Lmin while the starving
devices keep 0.26 um for flicker. The fastest band now reaches 814 MHz at ss.

**Ring too fast at the bottom of the range at the fast corner.** With 12 fF
unit band capacitors the slowest band started at 399 MHz at ff. 14 fF units
bring it to 357 MHz while the overlap at ss stays 7.7 %.

**Oscillator bench three times over its time budget.** Each transient's
operating point, with EN held low, needed gmin and source stepping, about
45 % of all iterations. Every transient now starts from zero with uic and
EN rises at 0.2 ns, and each transient is sized from the last measured
period. The frequencies agree with the operating-point runs within 0.3 %.

**Kvco 2.5 times the plan.** The first ring's speed spreads about 2.1 times
from ss to ff, so with 8 binary bands each band had to span about 1.5 times
over the window to cover 400 to 600 MHz with overlap, and its NMOS starving
device moved from weak to strong inversion across the window. Kvco was about
500 MHz/V at 500 MHz (Kvco/f about 0.8/V, S-shaped, +/-41 % at ff), and the
closed-loop bandwidth 4.7 to 5.1 MHz at typical on the pump's smallest code.
The stage current is now a fixed part plus a linear, rppd-degenerated part of
the control voltage (an NMOS V-to-I carries the slope at the top of the
window, a PMOS V-to-I at the bottom), and seven graded capacitors a stage,
decoded from the three band bits, space the codes evenly about 1.17 apart.
Kvco/f is 0.51 to 0.67 per volt and within 13.3 % of each band's mean over
the window (oscillator bench, three corners, schematic).

**The first linear bias gave bands of only 1.10 times.** At 0.55 mA a stage
the minimum-length inverters set most of the delay, so 2.3 times the current
gave only 1.6 times the frequency. The stage current was lowered and the bias
given a span of 1.45 times.

**Bias settled about 10 ns after enable.** A 1:12 mirror with 1.2 pF on pbias
left the oscillator bench too few cycles. A smaller mirror ratio fixed it and
the pbias pull-up was removed, because the NAND stage keeps the ring static.

**Kvco/f spread 26 % at the cold slow crossing.** A wider NMOS V-to-I and a
weaker PMOS side bring it to 15.8 % (ss_1v14_m40c), while the three corners
went from 8.5 to 11.2 % to 11.7 to 13.3 %.

**Jitter over the row from the ring's bias lines.** The first estimate on the
linearized ring gave 15.3 ps against 12 ps (tt, N = 10, schematic, estimate).
Flicker noise of the bias network reaches all five stages at once (pbias and
nbias sensitivities -0.0161 and +0.0100 rad/fC), and the largest sources were
the 1:4 mirror devices at L = 0.26 um, then the rppd legs of the V-to-I. The
mirrors are now 1:1.23, so the bias carries 0.8 of a stage's current, and each
mirror diode is three 0.26 um devices in series, which has the flicker of a
0.78 um device while keeping the stage devices' threshold (a single 0.52 um
NMOS diode moved its mirror ratio 2.2 times over the corners and crossings,
the stack 1.2 times). The estimate fell to 5.65 ps, 5.22 ps of it from the
oscillator, for 1.50 mW of ring power at 500 MHz instead of 0.88 mW. The
control node now sees about 69 fF of gate beside C2, up from 27 fF.

**Duty cycle pulled low by the linearized ring.** The ring's output duty fell
to about 49 %. The output tap and the four stage dummies went from 0.6 um to
0.8 um NMOS, which puts it at 50.2 to 50.5 % over the corners.

**Oscillator bench over its time budget.** The whole divider took 54 % of the
bench's time while changing no frequency by more than 0.031 %. The bench and
the model's ring measurements load the ring with the divider's first two
stages, and the bench runs one simulation at a time, so that a corner costs
2.0 to 2.5 CPU-min.

**The divider check printed empty delay spreads.** ngspice ``let`` vectors
are lost across transients, so ``benches/div_check.sp`` keeps them in ``set``
variables.

**A held band could not follow the die's drift.** The fixed part of the stage
current was (vdd - Vsg)/Rf, so at a fixed control voltage the ring moved +79
to +106 %/V with the supply and +380 to +1020 ppm/C with temperature
(oscillator bench, three corners, schematic), and the drift bench read
negative margins at every corner but one. Even a fixed current leaves +350 to
+650 ppm/C and about +17 %/V from the stage itself, because the starving
mirrors' drain voltages follow vdd. Ifix now comes from a Vgs-over-R
reference inside the oscillator (Xr1 at about 4.8 uA/um, -700 ppm/C), and Isub,
a pmos held on from VSS, takes current back as the supply rises. At 500 MHz
the ring now moves -88 to +238 ppm/C and -11.6 to +7.0 %/V (oscillator bench,
three corners, schematic, clean-clone CI run of commit 8e2a097). The reference and Isub cost power: the ring takes 1.8 to
2.5 mW at 500 MHz over the corners (2.2 mW at tt), against 1.5 mW before.

**The ring's reference rang for tens of nanoseconds.** While the 94 um output
device hung on x, x swung from 0.17 to 0.5 V as the ring ran, and at ff it
tripped the start-up again. The output copy now goes through its own pmos
branch into a diode, so x carries only Xr1's gate.

**Ifix lost its headroom at 1.14 V and -40 C.** A cascode on the output,
biased from y, left 90 mV of drain at ss (pbias sits at 0.48 V there). The
cascode went, and about 0.15 V of source degeneration on both mirror devices
holds the ratio instead (+45 %/V of Ifix before, +26 %/V after).

**A strong start-up never let go.** A 0.5/0.5 um pull-up on the start-up node
held the reference at x = 0.16 V at every corner. 0.3/1 um against a 16 um
sense device starts it within 4 ns.

**The ring took 30 ns to settle after enable.** The start-up's 1 um pull on q
overshot the reference, and the output mirror's 1 pF gate at L = 1 um
settled through 2.3 k of degeneration, so the period crept for 30 ns at ss,
against the 2 ns that the oscillator, loop and noise benches allowed before
they measured (the noise bench refused it). A 0.4 um pull, the output mirror
at L = 0.5 um and no compensation capacitor on y bring the period within
0.1 % 16 to 26 ns after enable, and the benches now start counting at 26 ns
(oscillator) and 20 ns plus four cycles (buffer).

**The ring's reference stayed on with EN low.** The pulls on q and x lost to
the running loop, and with EN low the oscillator drew 545 uA (the whole top
with EN low, tt, schematic). A series switch under Rr and a pull on y now
open the loop. The oscillator alone then draws 0.3 uA at tt, 1.0 uA at ss and
9.8 uA at ff and 125 C with EN low (DC operating point, schematic).

**Bands spaced 1.185 times left too little room for drift.** A search leaves
the target up to half a step plus one count from the picked band's preset
frequency, 10 % at 1.185 times, about 0.19 V of control at the slow corner's
0.48 per volt, most of the 0.22 V half-window at 1.14 V. The bands now step
1.10 times (1.097 to 1.103 at ss mid-window), with a 27.6 fF capacitor always
on, and cover 247 to 615 MHz at ss, 273 to 727 MHz at tt and 303 to 857 MHz
at ff (oscillator bench, schematic, clean-clone CI run of commit 8e2a097).
The pulls that hold every ring node while EN is low and the reference's series
switch made the ring about 2 % slower (627 to 615 MHz at the slow corner's top), so
the slow corner's top band keeps only 2.5 % above 600 MHz.

**The preset at vdd/2 left no room at the top of the 1.14 V window.** A
search at 1.26 V started from 0.63 V. The preset divider now sets
0.475 vdd, which with the ring's small supply pushing leaves the same room at
both supply ends. The synthetic plants of the logic's testbench now set their
bands at the preset level, where the search reads them.

**The ring decks loaded CLK_OUT with more than the monitor.** The oscillator,
drift and buffer benches, the loop's band pick and ring run and the jitter
estimate carried 20 fF for the monitor's input, which the monitor bench reads
as 12.38 to 13.14 fF at ss to ff. They now carry the monitor's filter cell on
CLK_OUT, or where the netlist lacks it a capacitor of the corner's measured
value. The oscillator's figures at tt moved by under 0.1 % (`vco` and
`buffer` benches at tt, extracted ring), and the rows that changed in CI are
listed in `doc/run_time.md`.

**The ring's fixed current carried the reference's noise to every stage.**
Ifix, about 750 uA, is a 13:1 copy of the 57 uA Vgs-over-R reference and is
summed into pbias, so the noise of the reference's devices, its mirror and
the mirror input reached all five stages 13 times over. With each bias line's
noise taken as its Norton current (see Jitter estimate) the estimate read
29.56 ps against the 12 ps row (`benches/noise_bench.py --corner
tt_1v20_25c`, extracted ring, before the change). Three filters on Xfix's gate
were tried, each with the same bench on the old extraction and the new
devices added by hand:

- a 4 pF nmos capacitor behind 150 k of rppd gave 13.9 ps, and the ring took
  71 ns to settle after enable. The thin oxide leaks about 2.9 nA per 100 um2
  at 125 C, which would shift Ifix by about 1 % behind a large resistor;
- a MIM charged by a replica of the mirror input during PRESET and switched
  onto the gate when PRESET falls kept the ring's start-up at 26 ns but gave
  12.0 ps. The switch between the capacitor and the gate is in series with
  the filter, and its channel's thermal noise (13.7 pA/rtHz from each of its
  two devices) reached the gate unfiltered;
- a 5 pF MIM directly on the gate behind 450 k gives 9.49 ps. The last
  resistor before the gate sets the filtered noise, sqrt(4kT/R) over the
  capacitor's reactance near the loop bandwidth, so R and C are both large.

The kept filter needs the capacitor charged at enable. The preset switch
shorts the resistor while PRESET is high, and the mirror input runs at eight
times the reference (456 uA) so that it charges the MIM. The period comes
within 0.1 % of its final value 45.5 / 86.4 / 44.6 ns after enable at tt /
ss / ff (oscillator bench, `start_ns`, clean-clone CI run of commit 3883e02),
so the ring decks skip 90 ns of start-up instead of 26 ns, and the oscillator
bench stops where the start-up is later. The ring benches take about three
times their former CPU for it. The switch's pmos is 1.5 times its nmos so
that their channel charges cancel when PRESET falls: on the schematic 10/15
um stepped ndf by under 0.1 mV, where 20/40 um stepped it by 1.1 mV (+0.56 %
in frequency). In the drawing the gate wires of the switch couple to ndf, and
ndf steps by -0.5 mV when PRESET falls, -0.24 % in frequency at tt, which the
resistor removes over about 3 us (a transient of the extracted ring alone at
0.57 V, run outside the benches). A single-finger 20 um switch
read 12.7 k at ss, 1.14 V, -40 C against 609 ohm for the same width in four
fingers, and the ring took 150 ns to settle with it, so every switch device
is fingered at 5 um or less.

**Ring runs that start warm.** A ring run from zero spends 90 ns of its
107 ns on the start-up, so every run after a corner's first now starts from
the levels of the ring's nets that the run before it left in the nearest band.
The first try held those levels with `.ic` under `uic`, as the runs from zero
start. Each kit device's inner gate node then started at 0 V against its held
gate, the first time step kicked the bias lines (nd0 to 1.5 V, pd1 to 2.2 V),
and the period took 50 ns to come within 0.1 % at tt, no sooner than from
zero. Without `uic` the operating point is solved with every net of the ring
held at its level, so the inner nodes and the loads agree with them, and the
fixed current's filter node stays at its level (0.5756 V at tt) from the first
time step. From band 0's levels at the bottom of the window, band 7 at the
bottom settles within 0.1 % after 29.4 / 39.9 / 26.8 ns at tt / ss / ff
(oscillator bench, `warm_start_ns`, clean-clone CI run of commit 38492d2), so
a warm run skips 45 ns and the oscillator bench stops where that settling is
later. The tuning tables at tt and ss read
within 0.3 MHz (0.07 %) of the runs from zero of commit d03e267.

A warm run and a run from zero need not settle to the same frequency. The
model bench's deck for band 1 at 0.57 V at tt, run on to 300 ns, read 628.1 to
628.2 MHz from 40 ns on when started from band 2's levels (commit 38492d2) and
628.9 MHz from 80 ns on when started from zero (commit d03e267). Some net of
the ring keeps what the run before left it for longer than 300 ns; which one
was not traced. The band capacitors' plates behind open switches hold only by
their capacitance and are the first suspects. The model bench's figures at
tt, N = 10 moved by at most 0.2 % in bandwidth and 0.05 ps in jitter, and the
drift bench's margins at ss by 2 mV (0.1050 and 0.0747 V against 0.1068 and
0.0753 V; the drift bench on the first version of the change).

## Loop

**The slow corner at N = 12 had not settled after 2 us.** Its band reads
676 MHz at mid-window, 13 % above 600 MHz, so the loop must carry C1 from
0.56 V down to 0.46 V. The phase error then decays with the filter zero's
time constant, R C1 = 0.45 us, and was still 123 ps peak to peak over the
last 20 cycles of a 2 us run (lock bench, ss_1v14_125c, N = 12, schematic).
The bench now runs 3 us after release. A faster tail needs a smaller R C1,
which the model will weigh against the phase margin.

**The swap sequence ran while the settling time was raised.** In
`doc/swaps.md`, steps 0 to 4 ran with 2 us of settling after release, steps 5
and 6 with 2.5 us and steps 7 and 8 with 3 us, as their decks' stop times
show. Every step locked.

**Bandwidth over 4 MHz at fast transistors, 1.26 V, 125 C.** The model bench
read 5.16 and 5.47 MHz there at N = 8 (bands 6 and 7; blocks extracted, model).
Two causes. The bias's drop on R is PTAT and its rppd moves only 170 ppm/K, so
the pump current rose with temperature: Icp R read 273 / 343 / 476 mV at tt,
-40 / 25 / 125 C, 512 mV at ff, 1.26 V, 125 C and 262 mV at ss, 1.14 V, -40 C
(pump DC sweep at code 00 and the filter's R by .ac), while the ring's Kvco/f
is flat. And the linear loop took the held DC current, where the slope of the
pump's net charge per reference cycle at the lock point is 1.5 to 1.8 times
that (33.97 against 22.41 uA there): the source-switched legs and the
cascode nodes keep delivering charge after each short pulse. The model bench
now reads that slope with the detector and pump bench's deck at the middle
operating point and builds its linear loop on it (row pump_gain), and the
bias resistor is rsil, whose 3100 ppm/K is about 1/T: Icp R 349 / 352 / 377 mV
at tt and 428 mV at ff, 1.26 V, 125 C with the old current. Attempts, each
with the filter at R = 25 k and C1 = 18 pF, at N = 8:
1. rsil legs of 760 um (the pump's unit at about 3 uA): 4.13 to 4.37 MHz at
   ff, 1.26 V, 125 C, still over.
2. rsil legs of 950 um (the unit at 2.5 uA): 1.95 to 3.50 MHz over six
   crossings, but the static phase error rose to 67.7 ps at ss (against
   39.6), the control node's load read 154 to 171 fF from 1 to 10 MHz at ss,
   125 C because the clamp amplifiers slowed, which the model bench refuses,
   and vbn still moved 31 mV in the last 200 ns of the loop bench's 1.6 us
   preset at ss, 125 C, the bias slewing the pump's 2 pF on 2.5 uA.
3. Kept: rsil legs of 530 um, the pump's unit at about 4.5 uA as before, and
   the loop's gain taken down in the filter, R = 13.5 k with C1 = 32 pF and
   C2 = 0.8 pF, which hold the zero near 370 kHz (R = 15 k read up to
   3.70 MHz at ff, 1.26 V, -40 C, N = 12, and was lowered for margin). Its
   figures over every
   crossing of supply and temperature with tt, ss and ff transistors are in
   Loop gain over supply and temperature.

The first charge run gave each offset its own detector, bias and pump, and
every copy's output on one holding source stopped on "timestep too small".
Its charges also came from integrating the saved current afterwards, which the
detector and pump bench had already found wrong by up to 0.1 fC a cycle;
the model bench now uses that bench's deck, which sums the charge in the
simulator.

## Control logic

**A write lost after reset.** A register write one edge after rst_n rose was
dropped by the two-flop reset synchronizer. Writes are taken from the third
edge after rst_n rises, which the control page states and the testbenches
follow.

**Counter left unknown in the reset test.** The CNT_CLK-domain counter stayed
X when rst_n was low from time zero and CNT_CLK had no edge. The reset test
now starts from X, as at power-up, and the counter's reset is asynchronous.

**The Python sequence and the RTL counted one apart.** The ring ran in a
leftover band during the bias wait. The logic and the model now start the ring
in the first trial's band.

**A drift case read for the count rule.** With loss of lock judged on the
phase, the cocotb case that slows the ring by 15 % in 6 us raised lol 34
cycles into the drift, when the ring had slowed by 1.7 %. A ramp of 2.5 % a
microsecond makes the loop lag by about the slip detector's threshold, so
this is the rule working, and the loop locked and lost lock again while the
ring moved. The case's checks, one search and relock within 600 cycles, were
written for the count rule. It now checks lol during the drift and lock on a
faster band after it, held for 8 us (614 cycles after the drift ends). A new
case, `drift_relock_slow`, slows the ring over 60 us and holds the original
checks: one loss at 88.4 %, one search, the next faster band.

## Slip detector

**A delayed reference edge alone misses a leading loop.** DN rises at the
feedback edge and falls at the reference edge plus the detector's overlap, so
at the reference edge delayed by 1 ns it is always low. A loop pinned fast
would never be flagged. DN has its own delay from FB, and the two samples
are taken at their own delayed edges.

**Taps on UP and DN moved the static phase error.** With the inputs on UP and
DN the balance moved by -1.6 to -4.4 ps at every setting at ss_1v14_125c (74.6 to
79.0 ps). DN reaches the down switches through the detector's transmission
gate, where 1.2 fF more slows its edge, and UP only the up clamps. With the
taps on UPB and DNB, which strong inverters drive, the static phase error is
10.7 / 71.3 / 13.3 ps at tt / ss / ff (pfdcp bench, extracted pair). Each
flop's output is then taken from the slave's feedback inverter, so that
SLIP_UP is still high when UP was.

**A MIM delay capacitor spread too far.** With cap_cmim the RC ran about 10 %
high at the slow corner together with the resistor, and with the detector's
own spread no delay fitted both the delay and threshold windows. The
capacitor is a pmos gate in inversion, whose oxide runs thick at the slow
corner against the resistor, and the squaring inverter trips near the nmos
threshold, which partly cancels the RC's spread.

**Slow samples near the threshold.** At ss_1v14_125c a sample taken within a
few picoseconds of the threshold left the flop near its metastable point, and
two of 66 reads 0.5 ns after the clock were not within 10 % of a rail. The
bench reads 2 ns after the clock, and the logic takes both samples through
two synchronizer flops.

## Settling deck

**A fast behavioural edge was stepped over.** With a 30 ps edge, the phase
integrator's feedback edges moved 45 to 70 ps between 200 ps and 100 ps
maximum steps, because the step control let a whole fast edge fall between
two time points. The integrator's edge is now 1 ns long and is sharpened by
the divider's own output cells, which keeps its edges within 3 ps of a 20 ps
run at a 100 ps step.

**A hard start slipped the phase.** A hard switch at release put up to half a
time step of slip into the integrated phase. The phase now starts over about
2 ns.

**Release after the wrong edge.** PRESET was released 1 ns before the
feedback edge, which gave 0.9 ns of error at ss, N = 12, where the ring runs
13 % fast at mid-window. It is now released 1 ns before the reference edge.

**The fitted curve was off near its knee at ss.** The stand-in's tuning
curve was 0.12 % off near the knee at ss. The ring-and-divider transistor run
at the expected lock voltage now adds its own point to the curve.

**Closed-loop time-step sensitivity.** Over the first 25 cycles after
release, halving the settling deck's maximum step from 100 to 50 ps moved the
feedback edges by 13 ps (tt, N = 10), against the 5 ps asked of the stand-in.
The pump's net charge per cycle moved by about +/-0.1 fC with the step, and
neither reltol 1e-4 nor chgtol 1e-16 alone settled it. Together they do. At a
400 ps maximum step with reltol 3e-4 and chgtol 1e-16, the stand-in's edges
over those 25 cycles stay within 0.4 ps of a run at a 25 ps step with reltol
1e-4 and chgtol 1e-17, while the default tolerances at 100 ps were 13.7 ps
off. Over the whole settling run the defaults had put 10.8 ps of offset into
the locked phase error and up to 35 ps into the step records (the tight
tolerances give 0.4 ps). Reltol 3e-4 or 1e-4, or chgtol 1e-17, alone left 8
to 16 ps over the first 25 cycles. Reltol 5e-4 with chgtol 1e-16 stopped with
a too-small time step at tt, N = 10, and chgtol 1e-15 with reltol 3e-4 at ff,
N = 10. The deck now runs
at reltol 3e-4 and chgtol 1e-16 with a 400 ps step. The step check of
``benches/loop_bench.py --step-check`` (tt, N = 10) then moves the edges by
0.21 ps, and the model's step errors there fell from 5.0 and 6.3 % to 4.5 and
3.6 %. The deck costs about 40 % more (13.6 to 15.4 CPU-min a run against 9.8
to 11.1, eight runs side by side).

**The preset run stalled at typical, N = 12.** The power-up run (Gear, 400 ps
maximum step) stopped with "timestep too small" at 1.58 us, as the stand-in's
first feedback edge, 1 ns long, was crossed in one step. At 200 ps the preset
runs of all nine corner and ratio decks of that CI run complete, for about
10 s more each.

**Loop released with the pump unbiased.** Both transistor benches released
PRESET 0.3 us after EN, but the pump's bias lines (IREF, and vbn behind 41 k
and 2 pF) need about 0.85 us at typical, and vbn read 8 mV at release. The
loop slipped a cycle at tt, N = 10: the error grew from 3.2 to 8.6 ns and the
control voltage fell to 0.45 V. Both benches now start from a preset state
reached after 1.6 us, and refuse it unless IREF and every decoupled pump net
moved less than 1 mV over its last 200 ns. The lock time at tt, N = 10 fell
from 1.82 to 0.98 us.

**Detector started in the wrong state.** The stand-in's feedback edges began
before the reference, so the detector paired each feedback edge with the next
reference edge and gave 16.8 ns of DN instead of 3.2 ns of UP. The stand-in
now stays low until two reference edges have reached the detector.

**Loop bench over its time budget.** The loop bench took 15 CPU-min a run and
the whole bench 25. The band is now found by bisection as the logic does (3 or
4 transients, not 8), the tuning curve is five points in one deck with the
divider's first stages as the ring's load, and the whole-deck cycles stop just
after their 26th reference edge: 10.3 and 11.8 CPU-min (tt, N = 10). At the
default tolerances a longer maximum step moved the settling deck's records
(up to 96 ps at 150 ps), which the tolerances above have since removed. The whole
deck's 50 steps a ring cycle stay: at 25 the ring ran slow, the sign check
failed and the spur read -42.7 dBc instead of -64.3 dBc.

**CI over its run budget.** With the settling deck at tight tolerances, a
loop run takes 16 to 21 CPU-min in CI, and the clean-clone `make test` of
commit 67cd258 took 48.7 min with 254.7 CPU-min for `.ci/run`, and that of
commit 341f2df about 49.7 min with 264.1 CPU-min on a machine running 14 to
22 % slower (``doc/run_time.md``), against the architecture's 30 to 35 min
and 250 CPU-min. The wall time has a floor
that no tolerance moves: signoff starts the runs in the order of the
specification's rows, so the whole bench starts only when the first loop
run ends, after the short benches and one loop run, and it takes about
16.7 CPU-min alone; with the Python set-up, the tests and the planted faults
the floor is about 6.4 + 7 + 16 + 16.7 = 46 min (``doc/run_time.md``). Three
attempts are recorded:

1. The loop bench trimmed (above, "Loop bench over its time budget"): band
   search by bisection, a five-point tuning curve in one deck, whole-deck
   cycles stopped after their 26th reference edge. A whole deck at 25 steps a
   ring cycle instead of 50 was refused: the ring ran slow and the sign check
   failed.
2. The detector cases at the three corners run side by side in the tests:
   pytest 300 s to 131 s.
3. The settling deck's time-step control (below): reltol 1e-3, chgtol 1e-15
   and trtol 1 keep its edges within 2.6 ps of the earlier settings for 10
   to 16 % fewer iterations; every cheaper setting tried moved them or added
   numerical jitter.

The run budget stayed listed as open, with its best figures (48.7 min,
254.7 CPU-min), and grew to 65.5 to 67.7 min once the detector and pump were
extracted. The clean-clone run of commit ee1e2ae, with the monitor and the
flow added, took 28.2 min and 183.8 CPU-min on a machine on which a loop run
took 10 to 13.5 min instead of 20.5 to 26.6. No change to the benches made
that difference, so the budget is met on that machine and would be missed on
the earlier one (`doc/run_time.md`). The drift bench and the ring's own
current reference took it to 31.7 min and 219.6 CPU-min (commit 8e2a097),
and the blocks held for power-down to 36.7 min and 253.2 CPU-min (commit
ad61e33), with the loop runs 17.4 CPU-min longer; the share of each added
device in that was not measured.

**The settling deck's time-step control.** The settling deck is nearly all
device evaluation (136 of 153 s over its first 1.5 us at tt, N = 10; 1.5 ms
an iteration for 143 PSP devices), and its 258 time points a reference cycle
sit at the edges: about 100 around the rising reference and feedback edges
and the pump's pulses, 58 at the reference's falling edge and 32 at the
feedback's falling edge; the 400 ps maximum step sets only about 40. Over
600 ns from release (tt, N = 10, eight decks side by side) against a 25 ps
run at reltol 1e-4 and chgtol 1e-17, reltol 3e-4 with chgtol 1e-16 (65 s) was
within 0.33 ps. Chgtol 1e-15 cost 48 s (1.47 ps); trtol 20, 46 s but 26.5 ps
off; Gear, 90 s; xmu 0.45 (damped trapezoidal), 61 s with a 2 ps bias; a
1 ns maximum step, 63 s; chgtol 3e-16 stopped with a too-small step at the
reference input. A 200 fF pad on the reference input, or no source
resistance, left the count of time points unchanged, so the stiff 50 ohm
input node is not what costs. Over the full 9.1 us decks of the CI run,
chgtol 1e-15 alone cost 32 % less (364 k against 528 k Newton iterations at
tt, N = 10), but the locked feedback edges wandered by 4 to 11 ps peak to
peak over 20 cycles, against 0.3 to 1.3 ps at chgtol 1e-16. A tighter
truncation error restores them: reltol 1e-3, chgtol 1e-15 and trtol 1 (55.7 s
and 0.61 ps over the first 600 ns) ran the nine full decks of the CI run with
388 k to 488 k iterations (446 k and 488 k against 528 k and 543 k at tt and
ff, N = 10), the edges steady to 0.1 to 1.9 ps peak to peak over the last
20 cycles of each step (0.6 to 2.3 ps before), and every feedback edge within
2.6 ps of the chgtol 1e-16 run. The
deck now runs at those settings.
The step check (`benches/loop_bench.py --step-check`, tt, N = 10) then moves
the edges by 0.32 ps when the maximum step is halved, and the model's step
errors there read 4.55 and 3.61 % (4.54 and 3.60 % before).

**The preset run stopped again, at ff, N = 12.** With the drift-compensated
ring and the preset at 0.475 vdd, the preset deck (Gear, 200 ps largest step)
stopped with a time step too small 3 ns after a REF_IN edge at 1.54 us (clean-clone
CI run). Gear of order 2 alone did not help; a 100 ps largest step runs
through and costs about 30 s more a run.

**The model bench read a band out of order at ss, N = 8.** With the preset
level at 0.5415 V, the upper gain point of band 3 fell at 0.5411 V, and the
two runs 0.4 mV apart read 406.69 and 406.65 MHz, so the band did not rise
(clean-clone CI run). A gain point within a quarter step of a point already
measured now takes that point (tests/test_blockfit.py).

**The loop bench folded its tuning curve at ff, N = 10.** The ring run at the
lock point (0.631 V, the whole divider as load) read 0.1 % below the table,
whose 0.630 V point (the divider's first stages as load) stood 1 mV away, so
the curve fell between them (clean-clone CI run). A table point within 20 mV
of the lock point now gives way to it (tests/test_ring_standin.py).

**A preset run split at the power-up missed its bias check at ss.** The
preset run, which brings the loop and whole benches to the preset state,
simulates 1.6 us from power-up with Gear at a 100 ps largest step, and at tt,
N = 10, 14,916 of its 16,084 time points fall before the first reference
edge, where nothing switches. It was split into a power-up to 1.48 us at a
1 ns largest step, whose last 200 ns the bias check read, and the five
reference cycles from its end state at 100 ps. That took 10.4 to 12.0 CPU-s
against 44.4 to 50.3, and the loop bench's figures at tt, N = 10 and ff,
N = 12 moved by at most 0.04 ps and 0.04 points (outside signoff). In the
clean-clone CI run of commit d20b8f6 the three loop runs at ss_1v14_125c then
stopped, because vbn moved 1.35 mV over the check's window (1 mV allowed)
against 0.003 mV at tt. The one-deck preset run reads 0.86 mV there (clean-clone
CI run of commit e717149), so the bias at ss is still on its tail at 1.6 us
and has little room under the check. The split's window ended 20 ns earlier
and its long steps crossed that tail; which of the two moved the reading was
not traced. The preset run is one deck again, as before the split.

The settling and whole decks now save only the vectors that are written or
measured, which took a loop run's peak memory from 761 MB to 210 MB (tt,
N = 10) and no CPU time; that part passed in the same CI run.

Three cuts of the settling deck were tried and dropped. KLU stops every deck
that starts from .ic ("KLU mode cannot create a new element"), and device
loading takes 32.4 of the deck's 36.2 s anyway. At 130 acquisition cycles in
place of 150 the loop is still on its slow tail when the phase step comes:
phase_pp_ps rose from 1.14 to 4.51 and phase_step_error_pct from 4.74 to 4.93
at tt, N = 10. A largest step of 200 or 300 ps costs more Newton iterations
than 400 ps (35,255 and 33,693 against 33,304 over the first 0.6 us), because
26 % of the attempted points are rejected by the truncation error at any of
them. The deck holds about 230 time points a reference cycle, 90 of them at
the rising edges and pump pulses, at 4.4 iterations a point.

## Loop model

**Filter fit refused at high frequency and at 125 C.** Fitting R, C1 and C2 to
the filter's impedance from 1 kHz to 1 GHz failed by 3.9 %, because the rppd
legs' own capacitance makes R look distributed above 100 MHz, and at the slow
corner the preset switches' leakage showed beside C1 below 10 kHz (5 %). The
fit now spans 10 kHz to 100 MHz, which holds the loop's whole band.

**Frequency step one cycle late in the model.** The model first started a
new reference period at the first edge after the step, one edge later than
the bench's source, which shifted its response by a cycle (14 % error at
tt, N = 10). A new period now starts from the last edge ahead of the step
(5.3 %).

**A reference edge lost to a coinciding divider edge.** The model skipped a
reference edge whenever a divider boundary fell exactly on it, because a
piece that ended on a boundary went straight on to the next piece. A ring
pinned 0.3 % slow made the two meet (the feedback lag equal to the divider's
delay), and the logic's bench saw a slip in 16 cycles where the phase allowed
33. A boundary that lands on an event's time now falls through to the event.

**Model bench at 7 CPU-min a run.** Two thirds of the bench went to the
ring's single-point runs (282 of 420 CPU-s at tt, N = 10). Each warm run
skipped the 45 ns start-up that the oscillator bench needs for its jump from
band 0 to the slowest band, though most of the model's points lie a few tens
of millivolts from one it has just run. Each ring run now starts from the
levels that the bench's own runs left nearest in control voltage, and skips
20 ns from a run within 70 mV, else 30 ns; long fine-step runs at tt and ss
read the ring within 0.9e-4 of its settled frequency after those start-ups.
The impulse-sensitivity run starts from the ring's levels near the lock point,
so its first kick comes 15 cycles in rather than 40 (fit residual 11 fs from
23 fs). The model's detector run reads three cycles from an edge at 5 ns in
place of four from 20 ns (0.06 ps apart), and the bias start-up run ends at
1.5 us, where its settling time reads the same. Outside signoff on this
machine, with the original code run beside the new, a bench run took 4.94 and
6.08 CPU-min against 6.28 and 7.65 at tt, N = 10, 2.30 against 2.93 at ss,
N = 12, and 4.71 against 7.04 at ff, 125 C, N = 12. The phase margin moved by
at most 0.01 deg, the bandwidths by at most 0.27 %, the jitter from 10.179 to
10.204 ps, and the lock times not at all. The KLU solver made a ring run
slower (16.4 s against 13.2 s), and saving only the vectors read gave nothing,
because the kit's transistor models take 9.4 s of its 11.4 s.

## Jitter estimate

**Method fixes.** The pump's leg currents rang by +/-5 uA under trap, so the
transient that times the legs' conduction uses Gear. With the detector left
as a subcircuit instance, every frozen operating point needed gmin stepping,
so it is flattened and its gate nodes held. The divider costs two thirds of
the ring transient while it moves the period by 5 ppm, so the oscillator
bench's inverter stands in for it there.

**The ring's settling tail spoiled the impulse sensitivity.** With the ring's
own current reference, the period still moves by a few parts in ten thousand
28 ns after enable. The fit took that drift for the kicks' phase shifts:
twice the charge gave 1.66 times the shift and the estimate stopped (tt,
N = 10, clean-clone CI run). The first kick now comes 40 cycles after enable,
and twice the charge gives 1.99 times the shift (fit residual 13 fs, from
55 fs).

**The pump's legs read one detector flop fired from the start.** Once the
detector's y nodes had keepers, each flop held either state at DC, and the
operating point of the leg-timing transient started the reference flop fired.
The quiet current before the first edge then held the up leg's current, and
the estimate stopped with the up leg conducting for 18923 ps a period
(tt, N = 10, clean-clone CI run of commit 12c6fa0). The deck now starts both
flops in reset (``.ic`` on the y nodes, as in the detector cases), and the
estimate reads 6.587 ps (``benches/noise_bench.py --corner tt_1v20_25c``, schematic
with the extracted detector and pump).

**The bias lines' noise was taken with their own network held.** The frozen
.noise held every gate node of the oscillator, and the bias lines' noise was
the current into pbias and nbias with those holds in place. The reference's
nodes (nd0, q, x, y, s) are gate nodes, so their devices' noise went into the
holding sources and never reached pbias: 11.8 pA/rtHz at 10 MHz and 6.93 ps,
where the lines' Norton current, with only the lines held, is 74.4 pA/rtHz
and 29.56 ps (tt, N = 10, extracted ring before the filter on Ifix). The
bench now takes the lines' noise in a deck of its own that holds the bias
lines, the ring nodes and the gates they drive, and leaves the bias network
free from a nodeset at the frozen point.

## Detector and pump layout

**Metal1 pads under their least area.** The first gate pads were 0.29 um
squares, 0.084 um2 against the 0.09 um2 of M1.d, at all 32 gates of the
detector. They are now 0.30 by 0.32 um.

**Tap ring short of pSD.** The substrate ring's pSD was grown only on its outer
edges, which failed pSD.c1 (0.03 um enclosure of p+ Activ) on the inner edges
and Cnt.g2 (0.09 um of pSD over each contact). The pSD frame now overlaps the
ring's Activ by 0.03 um on both sides.

**LVS split the flops' outputs.** The layout script's netlist reader kept the
flop's port Y and its inner net y apart, so yu and yd came out as two nets
each. SPICE names ignore case, so the reader keeps inner nets in lower case.

**Short tracks and shared tracks.** Tracks with one or two close stubs fell
under the 0.144 um2 of M3.d; they are now at least 0.8 um long, rounded to
the 5 nm grid (the first rounding halved an odd length and failed the grid
rule). Two nets sharing a track then came within 0.21 um (M3.b), because the
packing used the bare spans; it now packs the tracks' drawn ends.

**Resistor head beside a gate stub, top plate too close.** The rppd's left
head came down 0.085 um from an nmos gate stub (M2.b), so both heads now lie
outside the rows. A top plate's drop tab came 1.63 um from the top plate of
the row below (TM1.b, 1.64 um); the strip under each MIM row is now 3 um.

**Detector nets of 30 to 50 fF.** The first routing took every net that
reaches more than one channel to a spine at the block's right edge, so tracks
ran the whole width: qu read 53 fF and the flops' inner nodes x and y 48 to
50 fF (``signoff extract``). Spines now sit on the free slot nearest the
middle of their net's stubs, and the flops mirror each other about the middle
with the reset stacks side by side: qu fell to 15 fF, x to 9 to 10 fF and y
to 10 to 12 fF.

**Overlap of 284 to 319 ps at ss on the extracted detector.** The detector
cases deck (``tests/test_detector.py``) bounds the overlap at 250 ps. With
the extraction's 8 fF on x and 11 fF on y, the 1.5 um reset stack and
evaluate pull-up stretched it from 175 to 188 ps (schematic with no wire
load, ss) to 303 to 315 ps. Adding each group of the extraction's loads to
the schematic in turn gave +55 ps from x and its stack nodes, +50 ps from y,
+27 ps from qu and qd and nothing from the output stage. The reset stack and
the evaluate pull-up are now 3 um: the extracted overlap reads 203 to 223 ps
at ss, 141 to 153 ps at tt and 106 to 111 ps at ff (``benches/pfd_cases.sp``
through ``benches/rundeck.py``, the layout and schematics of commit 69e9a73).

**Pump currents and turn-off tails, extracted against schematic.**
``benches/cp_tail.sp`` (``benches/rundeck.py``, the detector and pump
extracted, or with ``--schematic`` from their schematics without wire loads):

| corner | view | up pulse (uA) | down pulse (uA) | up tail (ps) | down tail (ps) | null offset (ps) |
|---|---|---|---|---|---|---|
| tt | extracted | 18.88 | 17.71 | 80.9 | 83.6 | -31.9 |
| tt | schematic | 18.56 | 17.68 | 126.1 | 126.9 | -30.8 |
| ss | extracted | 18.92 | 17.61 | 116.3 | 120.1 | -45.9 |
| ss | schematic | 18.71 | 17.67 | 151.4 | 155.6 | -57.9 |
| ff | extracted | 18.74 | 18.37 | 64.8 | 61.0 | -8.0 |
| ff | schematic | 18.47 | 18.03 | 108.3 | 114.0 | -10.5 |

The extraction shortens both tails by 35 to 45 ps at every corner and moves
the pulse currents by under 2 %; the cause of the shorter tails was not
traced. These runs have the 3 um reset stack (the layout and schematics of
commit 69e9a73).

**The detector's y nodes floated with both clocks low.** With REF and FB
stopped low, y of each flop was held by nothing (XPe off behind a precharged
x, XNe1 off), so a DC operating point put yu and yd at 0.80 to 1.09 V and the
output inverters drew up to 49 uA at ff_1v26_m40c (extracted detector alone;
the top level read 65.8 uA at tt_1v20_25c 50 us after power-up). A fired flop
could not hold its state at all. Each flop now has a keeper on y. Its
pull-up (XPkc on CK in series with XPky on Q) is cut by the clock before the
evaluate stage pulls y down, and its pull-down (XNky on Q) runs into ev, so
XNe2 cuts it at reset. Neither half fights an edge, so minimum devices do.
The detector alone then holds the reset and both fired states with y and Q
at the rails, 1 nA at tt and 0.25 uA at ff_1v14_125c (extracted). A plain
weak inverter from Q cost 13 ps of delay through its gate load on Q.

**Adding devices to the detector's rows moved its balance by 25 to 40 ps.**
The keepers alone move the delay and overlap by about 2 ps at tt, but the
new placement changed the wiring on x, y and the outputs. The nmos row now
starts 1.5 um in (``Row.offset``), the order chosen from 40 extracted
placements benched at tt and then checked at ss and ff. The extracted
detector's UP and DN delays still move by 11 to 22 ps at tt, equally enough
that the static phase error reads 12.3, 74.6 and 11.6 ps at tt, ss and ff
(row static_phase_error, clean-clone CI runs of commits 12c6fa0 and ad61e33,
extracted pair), from 11.8, 67.3 and 15.1 ps.

**The pump drew 13 to 18 uA with EN low.** With the bias off IREF carries
only leakage, vcas falls to 0.06 to 0.11 V and turns off XNcr, the cascode
of the vbn diode. vbn then floats up to 0.5 V, and XNcs (since replaced by the up clamp's
amplifier) draws current from the vcp diode through XPcd (18.4 uA at ff_1v26_m40c, 13.3 uA at
tt_1v20_25c, schematic pump alone). XNcb (0.15u/2u, on PRESET) now shorts
the cascode while PRESET is high, so vbn stays a diode. The pump then draws
2 to 4 nA at those corners and 0.46 uA at ff_1v14_125c, a copy of the bias's
leakage into IREF. During the band search, with the bias running, the narrow
switch leaves vbn 5 to 12 mV low, and the down charge in the 200 ns after
release is 14 to 76 fC short of 2.5 to 3.1 pC. Pulling vbn to VSS instead
would leave the down bias about 200 ns to recover after release.

**A reference stopped high left a detector flop's x floating.** With its
clock high, x is held by nothing once the flop has fired, and the output
behind y conducts (17 to 112 uA over the four corners with REF held high,
extracted detector alone). A keeper on x made the pmos row longer still and
no placement kept the balance. The reference buffer's detector path now
starts with a NAND with EN instead of an inverter, so REF stays low while the
IP is off whatever REF_IN does.

## Ring layout

**MIM under its least area and off the grid.** The smallest band capacitor,
g, was a 1.140 um square, 1.2996 um2 against the 1.30 um2 of MIM.f, and four
MIM sides (3.723, 5.474, 1.701 and 1.217 um) lay off the 5 nm grid. Every
side is now on the grid and at least 1.145 um, and `reports/band_plan.py`
keeps both when it sizes the capacitors.

**Ring nodes of 40 fF.** An early drawing ran the five ring wires side by
side and beside the band and enable lines along the stage row, and each ring
node carried 40.1 to 41.1 fF, 4.1 to 4.6 fF of it to each neighbouring ring
wire and 4.3 to 5.8 fF to BAND0 to BAND2, EN and enb (`signoff extract`).
The ring wires now have a band of third-metal tracks of their own at 1.5 um
pitch, ordered so that neighbouring wires are two stages apart, each output
is gathered on first metal at its stage and the top plates are shorter: each
ring node carries 25.0 to 25.5 fF.

**Merged fingers ran the ring 4 to 8 % fast.** The first merge joined each
device's fingers into one instance of ng fingers. On the oscillator bench at
typical, on an early drawing of the ring, it ran 4.4 % (band 7) to 8.0 %
(band 0) faster than Magic's netlist of one device a finger. The kit's model gives a device of ng fingers less gate
overlap and fringe capacitance than ng devices of one finger: an 8 um nmos of
4 fingers at tt has cgsol 3.87 fF against 4 x 1.26 fF (an operating point
of both forms side by side, a deck that the project does not keep). The merge now keeps one-finger devices under m with
the fingers' mean junctions, which the model multiplies exactly. On the
drawn ring as it stands (`reports/merge_hold.py` at tt, netlists of commit
822ded1) the merged netlist holds Magic's within 0.016 %, and its ngspice run
takes 43 CPU-s against 205 CPU-s:

| band | control (V) | merged (MHz) | Magic's (MHz) |
|---|---|---|---|
| 0 | 0.350 | 591.47 | 591.46 |
| 0 | 0.600 | 702.75 | 702.76 |
| 0 | 0.850 | 817.70 | 817.70 |
| 7 | 0.350 | 303.40 | 303.44 |
| 7 | 0.600 | 363.79 | 363.80 |
| 7 | 0.850 | 427.35 | 427.35 |

The same merge turns the drawn pump's 110 fingers into 68
instances and the detector's 56 into 38, and both pass signoff's pex and lvs
checks with `extracted` set on the cells (`signoff run` of `signoff/pfdcp.toml`
with `--only drawn`, outside CI). The pair still runs from Magic's own
netlist, whose 166 fingers cost little.

**The drawn ring ran 0.86 to 0.96 times the loaded schematic.** With the
band capacitors unchanged the extraction gave 234.2 to 532.0 MHz at ss,
259.3 to 634.7 MHz at tt and 289.6 to 758.1 MHz at ff (oscillator bench,
merged extraction), against 247.5 to 615.0, 272.7 to 726.5 and 302.8 to
856.6 MHz for the schematic with its estimated wire loads (clean-clone CI run
of commit 1f08656). The fastest band lost the most, 11 to 14 %, because the
wiring adds a fixed load that weighs most where the band capacitors are off. The top band
at the slow corner was 68 MHz under the row. Each stage carries about 94 fF
of its own at ss, where the schematic's loads gave about 71 fF (the line fit
of `reports/band_plan.py`), so the always-on capacitor went from 28.3 to 4.5 fF
and the band capacitors were graded again on the extraction's tuning. The
ring now covers 275.5 to 695.8 MHz at ss, 303.4 to 817.7 MHz at tt and 336.8
to 959.2 MHz at ff (oscillator bench, merged extraction, clean-clone CI run
of commit 822ded1), with steps of 1.103
to 1.106 at the slow corner's mid-window and Kvco/f as before (0.49 to 0.87
per volt).

## Divider and buffer layout

The divider and the output buffer are each a short KLayout script
(`layout/div.py`, `layout/outbuf.py`) that places the kit's own `nmos`,
`pmos` and `ptap1` PCells and draws the block's wires at coordinates of its
own. The two scripts share `layout/kit.py`: layer numbers, a straight wire,
a via stack and a port label. Figures below come from `signoff run` of
`signoff/div.toml` and `signoff/outbuf.toml` on the drawn blocks, outside
CI, before the clean-clone run.

**Pads under their least area in the first trial.** An inverter of the kit's
PCells, drawn to try the shared module, failed M2.d and M3.d on the pads of
its port vias (0.29 um squares, 0.084 um2 against 0.144 um2) and Act.d on a
hand-drawn well tie of 0.3 by 0.4 um (0.12 against 0.122 um2). A via stack
that stands alone now gets pads of each metal's least area (`alone=True`),
and the well ties are 0.4 um squares or longer. The inverter then passed drc,
lvs and pex.

**KLayout's Python ignores PYTHONPATH.** A script run by `klayout -zz -r`
could not import the shared module. KLayout's own Python reads
`KLAYOUT_PYTHONPATH`, which the Makefile sets to the project root.

**Two KLayout runs at once lost a PCell module.** The clean-clone CI run of
0860afb stopped in its first stage: `make -j` drew the divider and the buffer
at once, and the divider's run failed with "No such file or directory:
/tmp/ntap1_code_pre.py". The kit's PCell library writes each preprocessed
device module to the temporary folder under a fixed name and deletes it once
loaded, so the buffer's run removed a file that the divider's was reading, and
the library never registered. Each block's KLayout run now has a temporary
folder of its own under build/tmp; three parallel `make -j 8 layout-div
layout-outbuf` runs on a clean clone then drew both blocks.

**The output wire doubled with metal over the sources.** A first drawing of
the buffer ran second metal over the output stage's sources as well as its
drains and put 16.5 fF of wiring on OUT. With the sources on first metal and
the supply rails alone, OUT carries 9.0 fF (n1 1.25, n2 2.42, n3 5.90 fF,
against 1, 1 and 3 fF estimated).

**The divider's counter clock at 3.5 times its estimate.** Each flop reaches
its four clocked gates with 4.6 um of first metal, and the spine crosses the
middle row to the flops above and below it. The first drawing put 11.7 fF on
clk. Landing each flop's clock on the end next to the spine brought it to
10.65 fF, against the 3 fF that the schematic carried; qb, cntb and fbq carry
2.5 to 3.1 fF against 1 to 2 fF. The divider still follows every input up to
the bench's top run (below), so the x4 clock driver was left as it is.

| block | figure | schematic with estimated wire loads | extracted |
|---|---|---|---|
| div | div_f_max, tt / ss / ff | 2468.8 / 2468.8 / 2468.8 MHz | 2468.8 / 2468.8 / 2468.8 MHz |
| outbuf | outbuf_duty, tt / ss / ff | 50.33 / 50.24 / 50.37 % | 50.27 / 50.25 / 50.34 % |
| outbuf | delay, rise and fall, tt | 236.5 / 236.6 ps | 210.9 / 209.7 ps |
| outbuf | delay, rise and fall, ss | 336.3 / 330.7 ps | 302.8 / 297.0 ps |
| outbuf | delay, rise and fall, ff | 170.9 / 172.1 ps | 150.5 / 151.0 ps |

The divider's search passed all seven runs at every corner on both views, so
its real limit lies above 2468.8 MHz and the bench does not resolve it (at ss
a single run at 4000 MHz failed, outside the bench's search). The extracted
buffer is about 11 % faster than its schematic. Its extraction holds one
device a finger with each finger's own junctions, where the schematic gave
each multi-finger device the kit's shared-diffusion areas; which of the two
gives the difference was not measured.

**A flat extraction has no inner cells.** The settling deck, the model's
detector deck, the detector and pump bench and three plain decks
instantiated the divider's output inverters, and the settling deck found the
divider's output flop through them. They now place `benches/fb_stage.spice`,
the project's own copy of that stage with 1 fF between its inverters, and the
ring run probes the divider's own nets clk and fbq, which the extraction
keeps. With the same devices the detector and pump bench printed the same
figures to every digit (static phase error 40.08 ps at tt), and so did
`cp_tail.sp`, `pfd_cases.sp` and `slipdet_check.sp` at tt. The model's
detector deck had no capacitor between the stages before, and the stand-in's
1 fF moved its overlap by 0.2 to 0.3 ps (219.10 against 219.41 ps at ss,
153.81 against 154.03 ps at tt).

**The ring stand-in's control input at 3.4 times the ring's.** The settling
deck loaded the control node with the ring's gate area on it at the oxide
capacitance, 264 fF at ss with the drawn ring's wire, where the ring draws
78 fF. The loop bench now measures the ring's own input in the same run (the
ring alone in its band, AC at its operating point at the preset level: 78.1 fF
at ss, flat to 0.03 fF from 1 to 10 MHz) and gives the stand-in that load. In
the loop bench at ss, N = 10, the frequency step's error against the model
went from 3.33 to 5.84 %: the settling deck rises faster than the model in
the first cycles of the step, as it did before, and the lighter load makes
the gap larger. The lock time went from 1.201 to 1.221 us, and the power
(2.194 mW) and spur (-61.08 dBc) did not move.

**The monitor bench called its extracted buffer a schematic.** Its first
line was a fixed text, "figures from the schematic", written before the
output buffer was drawn, so the clean-clone CI run of commit fbce0f3 printed
that label over a run that held the extracted buffer (its trip errors moved
from 0.13 / 0.16 / 0.08 to 0.14 / 0.20 / 0.11 points at tt / ss / ff with the
buffer's extraction). The bench now names its source from the netlist it
reads, as the other benches do.

## Crossings

**Static phase error over the row at two hot crossings.** At 125 C with fast
devices or best-case passives the detector and pump bench reads 152 ps at
ff_1v14_125c and 125 ps at ss_1v14_125c_bcs against 120 ps, at pump code 00
with the control voltage at vdd - 0.35 V (``make crossings``, schematic). The
offset times the pump gain is almost the same at every code (3.15 to 3.30 fC
a cycle), which points to a leak of about 160 nA rather than a timing
mismatch: the off legs, whose clamps hold their sources near the gate level,
conduct at 125 C. Both cases are listed. A clamp level that follows the
control voltage, named under Charge pump, would remove it. On the extracted
detector and pump, with the 3 um reset stack, the two crossings read 143.0
and 107.1 ps (``make crossings``), so only ff_1v14_125c stays listed. With
the detector's y keepers, the pump's off-state switch and the layout drawn
for them they read 137.4 and 114.4 ps. With every off leg's source held at OUT by the clamp
amplifiers they read 51.5 and 56.5 ps, and every crossing passes (``make
crossings``, extracted pair).

**The divider deck stopped short of the ring.** ``benches/div_check.sp`` chose
its top input frequency from the supply alone (900 MHz at 1.14 V), while the
ring reaches up to 1214 MHz at the crossings at 1.14 V. The deck now runs its
top case at 1.4 GHz everywhere.

**Icp R spreads 1.90 times over the crossings** (88.9 to 168.7 mV, bias
deck), against 1.63 times over the three corners. The model rows run at the
corners only.

**The model started its acquisition at mid-window.** The filter's preset
holds the control node at 0.596 V, not vdd/2, and the model's acquisition
started from 0.6 V, which put 10.7 % of error on the whole-deck comparison.
The model now starts from the transistor run's level at release.


**A partial rerun lost every other block's results.** The page was written
from the runs stored in `build/runs/crossings/`, so on a fresh checkout
`make crossings BLOCKS=div CROSSINGS=ff_1v14_125c` wrote every other case as
"not run", and "not run" did not fail the target. Each result now lives with
its commit in `doc/crossings.json`, which the page is written from and a
partial rerun updates case by case, and a case with no result reads
"missing" and fails the target (`tests/test_crossings.py`).

## Macro model

The macro's real-number model (`views/dobrix_analog.sv`) runs unchanged in
Icarus and Verilator. The failures below were met on the way to the logic
bench's comparison and example runs.

**Ring edges at whole nanoseconds in Verilator.** Verilator 5.032 and 5.046
evaluate `$realtime * 1e-9` in whole time units, so the ring's edges came at
wrong times while lock and the count stayed right, and the lock figures hid
it. Fix: `$realtime` is taken into a real variable first. The logic bench now
also requires the example top to print the same lines in both simulators,
CLK_OUT's period range among them.

**Intra-assignment delays dropped.** When `x <= #d y` is scheduled again
while one is pending, Verilator keeps only one, delivered at the first time
with the second value. Fix: each delay runs in its own `fork ... join_none`
process calling an automatic task, whose arguments carry the values, because
Icarus does not support automatic variables inside a fork block.

**A reference path that differed between the simulators.** A forked delay
on the reference did not settle at time zero in Verilator 5.046, and relayed
through a named event it made REF_CLK lag by half a period in Verilator 5.032.
Fix: delayed continuous assignments.

**A reset with no edge.** With rst_n low from time zero and never falling,
the CNT_CLK counter stayed unknown (no clock reaches it while the ring is
off), the band went unknown and lock never came. Fix: the example asserts
reset with an edge, and the datasheet's Integration section says so.

**A comment read as a pragma.** A block comment that began with the word
Verilator was read as a pragma (BADVLTPRAGMA). Fix: the comment was
reworded.

## Logic power

The logic's power from simulated activity came to 1.720 mW at typical, four
times the architecture's 0.4 mW. Three cuts of the RTL (the search keeps two
counts instead of eight, the counter is one Gray register, a 4-bit count)
brought it to 1.051 mW, and the budget stays open with that figure. The cuts,
their figures and the failures of the gate-level run are in `doc/flow.md`
(Power, Failures met).
