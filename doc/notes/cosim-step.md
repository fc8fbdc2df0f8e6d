# calctrl beside the model in ngspice

The model decks run calctrl through XSPICE's d_cosim code model, compiled by Verilator through
`ngspice vlnggen`, one controller a draw beside one instance of the Verilog-A model. Three
things in ngspice 45 had to be worked round before the logic behaved as it does in Icarus.

## Several instances in one deck

Icarus's shim (simulation="ivlng") refused a second instance in the same run ("This VVP
simulation has already run and can not be reused"). With Verilator, two instances of one shared
library shared its state, and a counter in each counted the other's edges as well. Two d_cosim
model lines with the same `irreversible` rank crashed ngspice (segmentation fault, after
"Duplicate value 1 in cm_irreversible()").

Fix: each draw gets its own copy of build/rtl/calctrl_cosim.so in the run folder and its own
`irreversible` rank (model/calibration.py). Two counters side by side then counted exactly
their own edges.

## The clock

d_osc makes its edges at analog time points. In one deck with a 1 us output step its cycles came
out uneven, so the clock is a NAND gate fed back on itself with 25 ns of delay, which is purely
event-driven and gave exactly 25 ns between edges over the 2.5 ms run.

## The step

d_cosim keeps the inputs of a time step and runs the logic only once the step is accepted. With
the analog step left free (up to 1 us), ngspice rejected about a quarter of its time points and
printed "XSPICE time is behind vtime" 1,079 times in a four-draw deck. calctrl then saw more
clock edges than there were, and the logic bench found 395 faults in that deck: auto-zero
windows of 199 to 238 cycles instead of 240, latch waits of 159 to 199 cycles instead of 200,
and codes that did not follow the votes. With the step held at 25 ns (half a clock period) the
same deck gave no fault, and 12 of those messages remained. The logic bench checks every wait
and every kept bit on the events that calctrl put out, so a return of the fault shows there.

The 25 ns step costs about 1.1 s of CPU time a draw over 2.5 ms, against 0.2 s with the free
step, and a deck's time then grows linearly with its draws (5 draws 6.2 s, 50 draws 55 s, 100
draws 131 s, model decks at tt with guessed coefficients, run by calling `model/calibration.py`
directly outside CI). The logic bench's 395 and 0 faults above came from the same direct runs of
its four-draw deck, with an early stand-in for the coefficients. The model and worst benches run fifty
draws a deck.
