# Time step too small during the supply ramp

The startup and ramp benches stopped with "timestep too small" at node xdut.nbias, about 11 us into
the 100 us supply ramp (0.33 V), and the startup bench again at 3.3 ms into the 10 ms ramp. The
bias wakes up while the supply passes the low volts, and the step control lost the fast edge with a
50 us step limit. A 2 us step limit over the whole run worked but made the 100 ms ramp bench slow.

Fix: the ramp is drawn in benches/supply_ramp.inc as 50 straight pieces. Each corner is a
breakpoint, so the step stays short during the ramp only. The 10 ms ramp keeps a 10 us step limit.
Both benches now run at tt_27C_3v0, the ramp bench in about 10 s.

The 100 ms ramp of the startup bench stopped the same way in one crossing run (ss_0C_2v5 with the
input common mode 200 mV below vcm, schematic), at 91.5 ms with a 20 us step limit. At that corner
the bias is off from about 22 ms (0.55 V) until the keeper wakes the start-up near 2.2 V, and the
take-over at that point needs the shorter step. With a 10 us limit the run finishes and reads a
slow_ramp ratio of 1.024, and a 5 us limit read the same figure (runs by hand on the crossing's
run.sp). The bench now uses 10 us on that ramp, and the startup crossings were run again with it.
