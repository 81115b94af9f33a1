# Control logic

The control logic (`dobrix_ctrl`, clocked by REF_CLK) is not built yet. This
page holds the rules that it must follow, so that the design and its cocotb
bench start from them.

## Start-up and band search

After reset the sequencer enables the bias and waits for the bias to settle
(0.17 us at typical and 0.29 us at the slow corner in the bias bench). PRESET
then holds the control node and C1 at mid-window with the pump off, and the
band search picks BAND by counting CNT_CLK against 16 N over 32 reference
cycles for each trial code. Every trial's count is kept, and the nearer of the
two codes that bracket the target wins. PRESET is released next. From 1.5 us
after release, lock is raised after two 32-cycle windows in a row whose count
is 16 N within one count. Loss of lock is armed only while lock is high.

## Ratio changes

Every accepted write of a new ratio restarts the sequence from PRESET and the
band search, because a band that holds one ratio's frequency cannot reach
another's (a band spans about 1.5 times in frequency over the window, and
400 to 600 MHz is 1.5 times). A refused ratio (code 11) changes nothing and
sets the refused bit in STATUS.

## Tracking timeout

After release, if lock has not risen within a tracking timeout, the search
restarts when relock is on, and search_fail is raised when it is off. This
catches a loop that never reaches lock, which loss of lock cannot see since
it is armed only while lock is high.

## Band held across drift

A band chosen at one supply and temperature is held while the loop runs. The
oscillator bench's drift run (`model/vco_bench.py --drift`, tt, schematic)
shows that a band chosen at 1.26 V and -40 C can no longer reach 500 MHz
inside the control window at 1.14 V and 125 C. The logic must therefore
relock with a fresh band search when the loop is lost (relock on), and the
datasheet must say that with relock off a band search is needed after a
large drift of supply or temperature.

## Frequency count read

The count is 12 bits and the register port 8. Reading COUNT low latches the
upper bits of the same count, and reading COUNT high returns the latched
bits, so a two-byte read is never split across an update. Read COUNT low
first.
