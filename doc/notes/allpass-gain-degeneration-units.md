# All-pass gain of 1.05 from unlike degeneration devices

With the output stage rebuilt as three like stages (gm3, gm5 and a self-connected gm4), the blocks
bench read an all-pass gain of 1.051 at tt_27C_3v0 (schematic, run blocks0). Probing the core at
10 Hz in the same deck gave a core gain of 2.055 against the lowpass output, so the error sat in
gm1/gm2 and not in the output stage.

The gm1 cells degenerate with 2.5 um x 3.95 um halves, and the gm2 cell had 5 um x 7.9 um halves
of the same W/L, sized up for matching. In weak-inversion triode the two geometries do not give
the same conductance per square (narrow-width and short-channel effects differ), and the larger
half made gm2 2.8 % weaker. The L0 pole moved with it, since the lowpass uses the same gm2 cell.

Fix: every gm2 half is a 3 x 3 mesh of the gm cell's own 2.5 um x 3.95 um half (three rows of
three in parallel, the rows in series), so W/L is the same, each device is the same, and the ratio
is a count. Each half is 89 um2. The blocks bench then read 0.995 and the impulse bench L0 pole
99.7 Hz at code 16 (tt_27C_3v0, schematic, runs blocks1 and imp1).
