# Operating points with the rebuilt start-up

With the rebuilt start-up (bias start-up note) every bench that starts from .op began to fail away
from 27 C and 3.0 V. The pole bench at tt_27C_3v0 read 7.2 kHz at 27 C and 2.5 V and 16.8 Hz at
27 C and 3.6 V, and the power bench at ss_0C_2v5 stopped with a timestep too small at nbias. In each
case Newton's iteration, both kinds of gmin stepping and source stepping failed, and ngspice's
fallback, a 10 us transient, ended with the start-up still on and pbias near the rail. Such a
fallback can also finish without an error and leave a pole of 25 kHz (tt_27C_3v0 at 0 C and 3.0 V),
so it is never taken as a result.

We found three causes, each with a run of the channel's operating point (own decks with the
benches' header and cells, tt, extracted core):

| case | result |
|---|---|
| nodesets at 27 C and 3.0 V, op at 2.5 V | fails, fallback leaves the start-up on |
| the same without the bias cell's nodesets | fails the same way |
| nodesets from a ramp at 27 C and 2.5 V, op at 2.5 V | converges in 3 s |
| those nodesets, op at ss, 0 C, 2.5 V and at ff, 70 C, 2.5 V | converges |
| nodesets at each point, op at 0 C, 3.0 V (pole bench, code 14) | fails |
| the same with the cascode on wcm, or without XMhold_switch | converges |

So the nodesets must come from the point's own supply and temperature, and the keeper's chain must
not sit on a gate of the K loop. The cascode gate keep2 was the mid tap of three 20-device chains,
whose nodes Newton moves slowly (as with the series-chain tails, tail-unit note). Its gate is now
two nMOS diodes on a 10-device copy of the keeper (node casc, about 1.2 V), a level that still
exists before the loop closes. The hysteresis stays.

## Fixes

- make nodesets (lagwell/nodeset.py) takes the channel's levels 10 ms after a 100 us ramp at 27 C
  and 2.5, 3.0 and 3.6 V, and the operating points at 0 and 70 C from those levels. Each file
  holds one nodeset set a supply, and the deck's vdd picks one through .if: channel.inc with each
  corner's own temperature for the decks, channel_0C.inc, channel_27C.inc and channel_70C.inc
  for the pole bench's points. The values are numbers, because ngspice stops with a syntax error
  on an expression nodeset of a net that the netlist lacks.
- The pole bench (lagwell/trim.py) takes a point whose .op still falls back to the transient once
  more, with nodesets read 10 ms after a 100 us ramp at that point and code, and fails where the
  start-up is still on by then. At ff_70C_3v6 the search at code 24 took this path once (6.4
  minutes with the machine loaded) and read 100.6 Hz.

The points of the pole bench then read 96.9 to 102.1 Hz at tt_27C_3v0 and 97.8 to 103.1 Hz at
ss_0C_2v5 (`signoff sim signoff/lagwell.toml pole --corner CORNER`, extracted core, at commit
b32e5c1), and the startup rows at ss_0C_2v5 read 1.024 to 1.025 with 143 nA of injection in the
open-K case and 0.0018 pA of leak.

## The multiplier bench's hand-over

The multiplier bench starts the bias, three Gilbert cells and the summing load from a 100 us supply
ramp. In the signoff run at commit b32e5c1 three of its 27 points at ss_0C_2v5 stopped with a
timestep too small at nbias as the start-up handed over (0 C at 2.5 V with wshift -0.1 and +0.1,
and 27 C at 2.5 V with wshift 0). The bench's lines then carried only those cells. With the rest of
the channel's gate load on them (74 pF on pbias, 19 pF on nbias, the startup bench's estimate) one
point still stops, 27 C at 2.5 V with wshift 0, at 105 us (run t_mult_ss at commit 1bc4513), while
tt_27C_3v0 and ff_70C_3v6 read 0.785 to 0.810 at all their points. A step limit of 5 us, a ramp of
500 us, trapezoidal integration, more iterations and tighter tolerances each stopped the same way,
so the hand-over itself is too abrupt for the simulator with these light lines, although the
channel's own startup bench passes at every corner. The point stood in signoff/pending.

After the reference's 40-unit devices (note: power at the typical trim code) the signoff run at
commit ac69aac stopped three points the same way, all at 0 C and 2.5 V (ss_0C_2v5 with wshift 0,
tt_27C_3v0 with wshift -0.1 and +0.1), about 3 us after the ramp. The saved levels there show no
snap: pbias is still at the rail, nbias at 21 to 30 mV, and the cascode's gate at 0.1 V, since
the keeper carries femtoamperes at 0 C and 2.5 V until the ramp has settled, and the start-up
crawls. ngspice's default gmin puts 1 pS beside every junction, a picoampere for each volt, which
is more than the start-up's currents at that moment. With gmin at 1e-15 each of the three points
runs (0.7998, 0.8045 and 0.8050), and a point that ran before reads the same gain to seven digits
at tt_27C_3v0, 27 C and 3.0 V (0.79718); across the 78 points that ran both ways the gain moves by
0.17 % on average and by at most 0.73 % (ss_0C_2v5, 0 C), the smaller gmin being the closer to the
devices. With it the multiplier bench reads all 81 points, 0.7807 to 0.8086 (`signoff sim
signoff/lagwell.toml multiplier --corner CORNER` at the three corners). The earlier tries (step limit,
ramp, integration, iterations, tolerances) were not run again with it. The startup bench keeps the
default gmin, and its planted-fault dip run still stops at tt_27C_3v0 (pending); the smaller gmin
was not tried there.
