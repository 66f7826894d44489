# Design notes

Each note records a design failure met while building the column, with its cause and its fix.

## Column bench final writes collided with the count-15 conversion

The first schedule wrote rows 3 and 9 right after the count-15 vector's hold period. Depending on the release phase, the conversion that captured count 15 could still be in its cycles 1 to 4 when the first of those writes landed, so it returned VALID low and count 15 was never judged. The measurement tests found it on a synthetic run. The writes now start three cycles later, after the last cycle in which that conversion can still be deciding.

## First conversion after release came out valid

The flag that marks the first finished conversion had a constant 1 as its data. Synthesis folded it into a latch whose data and enable both followed the release signal, so it captured 1 at release and the first conversion came out valid in the gate-level bench. The flag now loads the cycle 0 decode, which is high whenever its gate is open, so the latch keeps its reset pin.

## Logic net shorted to ground in the SPICE netlist

The netlist writer turned the Yosys net name `_0_` into `0`, which is SPICE ground, and the logic drew 63 uA of static current. Net names that do not start with a letter now get a prefix.

## Clock spread into decode gates

ABC merged the clock into the word-line decode gates despite keep attributes, which added clock load and energy. Every cell that sees the clock is now instantiated by hand in the RTL.

## Input hold with zero input delay

The activation latches and the write flops close a clock-gate delay after the sampling edge, while a CPU's flops change the inputs right after that edge. A timing run with propagated clocks and zero input delay missed hold by 0.10 ns (fast), 0.15 ns (typical) and 0.28 ns (slow). Each of the 21 data inputs now passes through a kit delay cell (dlygate4sd3) before it reaches a latch or a flop.
