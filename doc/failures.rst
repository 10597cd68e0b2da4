Design failures
===============

Each note gives what failed, its cause and its fix.

Test sequence counted twice as fast
-----------------------------------

The first test-mode run strobed every 400 ns instead of every 800 ns, and
each strobe lasted well under a nanosecond. The input bridge of the sequencer
had separate low and high thresholds, so every clock edge passed through an
unknown state, and Verilog counts both 0 to x and x to 1 as a rising edge. The
bridge thresholds are now both set at half of VDD_DIG.

Supply ramps started from the full supply
-----------------------------------------

A ramp source with a DC value starts the transient from an operating point at
that DC value, because ngspice uses the DC value for the initial operating
point. The start-up bench therefore gives its ramp sources no DC value, so the
run begins from 0 V.
