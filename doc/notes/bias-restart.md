# Bias did not restart at a steady supply

The first start-up fired only through a MIM cap on the rising rail. With the core's gates pulled to
the rails for 1 ms at a steady supply and released, the bias stayed off (24 pA of supply current
37 ms later at tt_27C_3v0, 0.4 pA at ss_0C_2v5, from the design review of the first build), because
nothing sensed that the core had stopped.

Fix: wake is now held up by a level, not an edge. A keeper of three long pMOS diodes in series runs
1 to 10 nA from the supply, XMpull copies it into wake, and XMsu injects from pbias into nbias
whenever wake is high. The running core's nbias turns on XMcutoff (30 NU), which holds wake a few mV
above vss, so XMsu sits at VGS = -nbias. In the startup bench at ss_0C_2v5 (schematic) wake sits
at 2.05 V during the knock-out and at 0.6 mV once the core runs, with 0.55 nA in XMpull. The
restart and slow_ramp rows cover it.

Two trials failed on the way, both in the startup bench on the schematic. With wake at the bottom
of the diode stack itself, wake reached only 0.64 V at ss_0C_2v5, and XMsu's 0.3 nA charged the
channel's 14 pF on nbias too slowly, so the bias was still off 4 ms after the ramp. The copy
through XMpull lifts wake to within about 0.5 V of vdd. With only about 40 fF on wake, its fast
fall as the core took over stopped the 100 us ramp with 'timestep too small' at nbias (tt_27C_3v0).
A 0.2 pF cap on wake slows the hand-over, and the startup, ramp and multiplier benches run with
trtol=1.

The keeper's diode stack also stopped .op of the channel at ss_0C_2v5 (blocks bench), which then
fell back to an unsettled transient operating point with the bias nearly off. The bias cell now
gives .nodeset values for keep1, keep2 and wake.
