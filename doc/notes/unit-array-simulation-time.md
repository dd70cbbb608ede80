# Unit arrays and simulation time

The first 16-finger unit arrays were four separate strings of four 1 um x 10 um fingers in series,
12 inner nodes an array. With about 40 arrays in the channel the impulse bench at tt_27C_3v0 took
7 min 15 s instead of 15 s (schematic, `signoff sim signoff/lagwell.toml impulse --corner
tt_27C_3v0 --samples 0`). ngspice's statistics put 67 s of an 80 s run of the first 1 ms in the
matrix factor, so the cost was fill-in rather than device evaluation.

Fix: each array is a mesh, four levels of four parallel fingers with the levels in series on
shared nodes r1 to r3, which is also how the layout straps them. The same bench then took 44 s, and
a run of the first 1 ms spent 1.75 s in the matrix factor against 1.26 s with plain devices.
KLU did not help: a run with `.options klu` had not finished after 14 minutes.
