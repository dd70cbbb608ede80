# Operating points of the extracted channel and the solver's pivot order

The CI run of the previous submission did not finish in its two hours. Its ss_0C_2v5 runs of the
extracted channel took 14 to 26 minutes each (pole points, impulse samples) or more than the
bench's 30 minutes (weights, spikes), and its tt pole points 5 to 11 minutes.

We reran one of them by hand, sample 1 of the impulse bench at ss_0C_2v5 on the extracted core, with
`rusage all` after the operating point and after the transient. It took 1064 s. The operating point
needed 3339 iterations of dynamic gmin stepping in 271 s, and the 28 ms transient 5649 iterations in
792 s, about 85 ms an iteration. Of the 1064 s, 820 s went to the matrix factor, and the matrix had
91705 fill-in entries against 75613 original ones. The typical corner's operating point of the same
netlist had 12954.

ngspice's sparse solver chooses its pivot order at the first factorisation, from the values in the
matrix at that moment, and keeps it for the whole run. From the all-zero start the devices' small
conductances leave weak diagonals, and at that corner the order it chose was a poor one. The same
deck with a nodeset on every net at its typical-corner level ran the operating point in 68 s and the
transient in 106 s, with 20499 fill-in entries, because each nodeset puts a large conductance on its
net's diagonal at the first factorisation.

Fix: `make nodesets` (lagwell/nodeset.py) solves the channel once at tt, 27 C and 3.0 V on the
schematic and on the extracted core, and writes build/nodeset/channel.inc with a nodeset for every
net of both. Every channel bench at a steady supply includes it (impulse, spikes, weights, thd,
noise, power, and the pole, blocks and cmfb commands through lagwell.bench). The startup and ramp
benches do not, because they start from a zero supply, where most nets float and a nodeset leaves
them charged: with it the startup bench stopped with "timestep too small" at xdut.nbias in three
crossing runs. A nodeset
only starts the Newton iteration, so it changes no figure, and a net that a netlist lacks is
ignored. With it, the pole bench at tt_27C_3v0, 0 C and 2.5 V took 100 s (679 s in the CI run),
and its five search runs converged without gmin stepping. Two impulse samples at ss_0C_2v5 took
157 s on two cores.

KLU was tried first. It solved the same operating point in 26 s, but its transient steps stayed
near 1 us and the run was stopped, and KLU with the nodesets stopped with "doAnalyses: out of
memory". Setting pivrel to 1e-5 or 1e-2 left the fill-in at 92000.

The startup bench's knock-out used ideal switches, which stopped the transient with "timestep too
small" at their release on the extracted core at tt_27C_3v0. They are now conductances that follow
the knock pulse, exactly zero outside it.

In the CI run at commit 0b48994 the planted bias faults went uncaught: with the start-up's cut-off
device left out, the startup bench's 100 ms ramp at ss_0C_2v5 stopped with "timestep too small" at
nbias at 82.7 ms, and a run that gives no value is no catch. A 20 us step limit on that ramp, in
place of 50 us, lets the faulted run finish (bias ratio 4.46, start-up current 3 uA), and the
clean bench still reads 1.024 to 1.028 at the three corners.
