# Design notes

Each design failure met so far, with its cause and its fix. Figures come from
the schematic unless a note says otherwise.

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
maximum step and 100 ohm in series with the load fixed it.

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

## Output buffer

**Duty cycle 1.3 points low.** The last stage rose in 117 ps against a 70 ps
fall, which put the duty cycle at 48.7 %. Widening the PMOS barely helped,
because the models make a single 24 um PMOS finger about 50 % slower than the
same width in fingers. Fingers are now 3 um or less, and the duty cycle is
49.9 to 50.2 % over the corners (`benches/outbuf_check.sp`, ideal 50 % input).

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

**Kvco 2.5 times the plan.** The ring's speed spreads about 2.1 times from ss
to ff, so with 8 binary bands each band must span about 1.5 times over the
window to cover 400 to 600 MHz with overlap. Kvco is about 500 MHz/V at
500 MHz (Kvco/f about 0.8/V, S-shaped, +/-41 % at ff), not the planned
200 MHz/V. With 25 k and the pump's smallest code (13 uA) the crossover at
N = 10 is about 2.6 MHz, above the planned 1.4 MHz. The loop bench therefore
runs pump code 0 at every ratio. The pump unit and the filter are to be set
again from the model.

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
