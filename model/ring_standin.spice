* ring and divider as one phase integrator
*
* The deck defines ring_hz(v), the chosen band's tuning curve in Hz, as a
* .func. The phase is kept against the reference grid (fgrid, then fnext from
* tnext on), so it stays within a few cycles and keeps its accuracy under
* reltol. delay is the divider's own delay from the ring edge to its output
* flop; edge is the output's 10 to 90 % time. The output stays low until
* gate, which the deck places where the output would be low anyway.

.subckt ring_standin VDD VSS VCTRL FB ratio=10 fgrid=50e6 fnext=50e6 tnext=1 start=0 delay=0.5n duty=0.5 edge=1n gate=-10n cphase=100p

* phase against the grid, one feedback cycle a volt
* The phase is held until start and set moving over about 2 ns; a hard
* switch would put up to half a time step of slip into it.
Bslip VSS theta i = {cphase} * (ring_hz(v(VCTRL)) / {ratio} - (time < {tnext} ? {fgrid} : {fnext})) * (0.5 + 0.5 * tanh((time - {start}) / 1n))
Ctheta theta VSS {cphase}
Rtheta theta VSS 1e15

* feedback phase, less the divider's delay at the present frequency
Bphase phase VSS v = {fgrid} * time + ({fnext} - {fgrid}) * max(time - {tnext}, 0) + v(theta)
+ - {delay} * ring_hz(v(VCTRL)) / {ratio}
Rphase phase VSS 1meg

* output flop edge, rising at whole cycles
* ngspice's step control lets a fast behavioural edge fall between two time
* points, so the edge is slow (1 ns) and the copy of the divider's output stage
* after it gives the detector a real one.
Bout FB VSS v = 0.5 * v(VDD, VSS) * (1 + tanh((cos(6.283185307179586 * (v(phase) - {duty} / 2))
+ - cos(3.141592653589793 * {duty})) / (6.283185307179586 * sin(3.141592653589793 * {duty}) * {fgrid} * {edge} / 2.197)))
+ * (0.5 + 0.5 * tanh((time - {gate}) / 0.2n))

.ends ring_standin
