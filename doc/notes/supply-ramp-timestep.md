# Time step too small during the supply ramp

The startup and ramp benches stopped with "timestep too small" at node xdut.nbias, about 11 us into
the 100 us supply ramp (0.33 V), and the startup bench again at 3.3 ms into the 10 ms ramp. The
bias wakes up while the supply passes the low volts, and the step control lost the fast edge with a
50 us step limit. A 2 us step limit over the whole run worked but made the 100 ms ramp bench slow.

Fix: the ramp is drawn in benches/supply_ramp.inc as 50 straight pieces. Each corner is a
breakpoint, so the step stays short during the ramp only. The 10 ms ramp keeps a 10 us step limit.
Both benches now run at tt_27C_3v0, the ramp bench in about 10 s.
