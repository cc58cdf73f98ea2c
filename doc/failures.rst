Design failures met on the way
==============================

Each entry: what failed, its cause, and the fix. Newest last.

Controller clocked twice on one clock edge (d_cosim)
----------------------------------------------------
*Seen:* in a first d_cosim run of ``tupix_ctrl`` the fast conversion ended after 229 instead of 256
cycles; Icarus showed two rising edges 1 ns apart on some clock edges.
*Cause:* the input ``adc_bridge`` had ``in_low = 0.5 V`` and ``in_high = 0.7 V``; a time point that fell
inside that band made the digital clock unknown, and Verilog counts both 0 -> x and x -> 1 as rising edges.
*Fix:* one threshold at VDD/2 (``in_low = in_high``) for every input bridge of the controller.

Integrator reset and HALF changing inside phi1
----------------------------------------------
*Seen (in the sequence, before simulation):* with the controller on the rising edge and the clock block
latching its outputs while CLK is low, the first conversion cycle would still be a reset cycle in phi1, so
the comparator would decide on the OTA's open-loop output and the second half would lose its half-step
start.
*Cause:* outputs that change just after the edge that also starts phi1 race with phi1.
*Fix:* the controller is clocked on the falling edge (mid-cycle, where BSE has been stable for about
450 ns) and ``tupix_clk`` takes INT_RST and HALF through rising-edge flip-flops, so both change in the
non-overlap gap before phi1 and the analog and logic agree on every cycle's kind.
