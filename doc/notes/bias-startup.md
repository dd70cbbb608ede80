# Bias start-up for heavy lines

The start-up in cells/lagwell_bias.sp now injects a switched copy of the keeper's current from vdd
into nbias, shorts the resistor string while it does, and lets go only when a pMOS copy of the
pbias diode says that the K branch carries current. The larger tail arrays stay, and the start-up
carries four times the lines' own capacitance on top of them.

## How it works

The keeper is unchanged: three long pMOS diodes in series across the supply, 0.55 nA at
ss_0C_2v5, 3.3 nA at tt_27C_3v0 and 9.1 nA at ff_70C_3v6 (XMpull's copy, bias cell with lumped
lines). A 10-device copy of it feeds two nMOS diodes in series (node casc, about 1.2 V), which
are there as soon as the supply is, so they now drive the gate of the cascode XMcascode. wcm, which
the pbias current makes, no longer gates the K branch. The first build of this start-up gated the
cascode from the keeper's lower tap keep2, which left .op unable to converge away from 27 C and
3.0 V (note on operating points with the rebuilt start-up).

The wake node sits on 0.2 pF to vdd, so every ramp or dip starts with wake high. While wake is
high:

- XMinject (6 um x 10 um, 400 times the keeper diode's W/L, gate on keep1) sources current through
  the nMOS switch XMinject_switch into nbias, about 0.14 uA at ss_0C_2v5 and 1 uA at tt_27C_3v0.
- XMbypass shorts the string from ksource to vss.

With nbias lifted and the string shorted, XMwide pulls pbias down with several times the
injection. Only the K branch can do this, because nothing is injected into pbias. As pbias falls,
XMpbias starts to conduct and XMsense (2 PU) copies its current into an nMOS diode. Its mirror
XMsense_mirror (four times the diode) pulls wake down against XMpull. Once the mirror wins, wake
falls, the injection and the bypass switch off, the inverter drives run high, and XMhold_switch
adds XMhold, a second mirror of the same size. The start-up therefore releases when the pbias
current exceeds about 6 times XMpull's current (50 / (2 x 4)) and comes back only when it falls
below about 3 times. A pbias current that only the K branch supplies cannot be faked by the
injection itself, which was the trap of a release sensed on nbias or on the cascode's drain.

The string bypass is the part that the first trial lacked. Without it the K branch's own resistor
holds its current to about 1.5 I_ref whatever the injection, since more current into nbias raises
the branch current only logarithmically.

| device | size | job |
|---|---|---|
| XMinject | pMOS 6 um x 10 um, gate keep1 | copy of the keeper, the injection |
| XMinject_switch | nMOS 2 um x 10 um, gate wake | switch into nbias |
| XMbypass | nMOS 1 um x 5 um, gate wake | shorts the string during start-up |
| XMsense, XMsense_diode | 2 PU, 2 NU | copy of the pbias diode's current |
| XMsense_mirror, XMhold | 8 NU each | pull-down on wake, and the hysteresis |
| XMhold_switch | nMOS 1 um x 1 um, gate run | adds XMhold once released |
| XMrun_up, XMrun_down | 1 um x 10 um | inverter from wake to run |
| XCwake, XCrun | 0.2 pF to vdd, 0.1 pF to vss | start state and the pace of the snap |

## The startup bench

benches/startup.sp runs the channel at code 16 through seven transients: ramps of 100 us, 10 ms
and 100 ms, a supply dip at 6 ms in the first (vdd to 1.0 V for 1 ms with 10 us edges, nothing
else forced), the three ramps again with heavy lines, and a 100 us ramp with the K branch held
open. Every ratio is I_ref over UT ln 8 / R (the drop across the selected resistance in the same
run over UT ln 8), read 4 to 5 ms after the end of its ramp or dip.

The heavy lines add four times each line's own capacitance. The bench lists the gate area on each
line: 37,460 um2 of pMOS gate on pbias and 10,340 um2 of nMOS gate on nbias. A transient of one
100 um x 10 um device at tt_27C_3v0, its gate swept 0.8 V from vdd (pMOS) or 0.7 V from vss
(nMOS), gives 1.96 and 1.72 fF/um2, so the lines carry about 73 pF and 18 pF of their own, and
the bench adds 294 pF from pbias to vdd and 71 pF from nbias to vss. The 73 pF agrees with the
architecture's 68 pF estimate for the larger tails.

The released start-up's leak cannot be read as a terminal current, because no bench element can
sit between the switch and nbias. The post bounds it by the magnitudes of the channel, junction and
GIDL currents of XMinject_switch and XMbypass, added, and it reads them only while wake is below a
tenth of the supply for the whole window. Where wake is not at that level the post prints no leak
and exits non-zero, so the rows fail. The measurements are in lagwell/startup.py with tests in
tests/test_startup.py.

## Results

Schematic bias and cells with the extracted core, `signoff sim signoff/lagwell.toml startup
--corner CORNER` at commit 0c5fa76.

| row | limit | ss_0C_2v5 | tt_27C_3v0 | ff_70C_3v6 |
|---|---|---|---|---|
| startup, 100 us and 10 ms ramps | 0.7 to 1.3 | 1.022 | 1.024 | 1.028 |
| restart, after the dip | 0.7 to 1.3 | 1.022 | 1.024 | 1.028 |
| slow_ramp, 100 ms ramp | 0.7 to 1.3 | 1.022 | 1.024 | 1.028 |
| heavy_lines, three ramps | 0.7 to 1.3 | 1.022 to 1.023 | 1.024 | 1.028 |
| startup_leak, worst of seven windows | 1 pA | 0.0018 pA | 0.010 pA | 0.47 pA |
| startup_open, K branch held open | 100 nA | 143 nA | 1047 nA | 3118 nA |

At ff_70C_3v6 the leak bound is almost all XMbypass's channel current (0.44 pA), with wake at
20 mV. That current flows from ksource to vss beside the string, about 8 ppm of I_ref, and not
into nbias. The switch itself accounts for 0.03 pA, mostly the junction of its node on the
keeper's side.

The bias cell's own bench (benches/cells/lagwell_bias_tb.sp, tt, 27 C, 3.0 V, schematic) reads
127.8 nA from the supply, 1.9 nA more than with the old start-up, which is XMsense's branch.

## Other rows

Each was run once, `signoff sim signoff/lagwell.toml BENCH --corner CORNER`, with the cells as at
0c5fa76 and the nodesets of commit 1efd620 (extracted core).

| row | corner | figure | limit |
|---|---|---|---|
| power | tt_27C_3v0 | 2.106 uW | 2.2 uW |
| ramp | ss_0C_2v5 | 0.61 ms | 50 ms |
| ramp | tt_27C_3v0 | 0.51 ms | 50 ms |
| pole | tt_27C_3v0 | 97.3 to 102.2 Hz at 3.0 V, wrong at 2.5 and 3.6 V before the fixes of the operating-point note | 90 to 110 Hz |

The planted fault (tests/faults/bias_switch_always_on.patch, the switch's gate on vdd) was applied
to a copy of the worktree and run at ss_0C_2v5: startup read 1.685 and startup_leak 143,100 pA, and
the ramp bench printed 100 ms. The startup rows met their limits in two crossing runs of
benches/crossings.toml at 1efd620 (the cells as at 0c5fa76, schematic core): ss_0C_2v5 at 3.6 V
read 1.025 everywhere, 0.0084 pA and 1983 nA, and ff_70C_3v6 at 2.5 V read 1.024, 0.31 pA and
633 nA. Three more at f3fc44f (the same cells) met them too: sf_27C_3v0 read 1.024 to 1.025,
0.0094 pA and 1219 nA, fs_27C_3v0 1.024, 0.013 pA and 891 nA, and tt_27C_3v0_rcwcs 1.022,
0.010 pA and 1047 nA. The other nine crossings were not run, and doc/notes' crossing table was not
regenerated.

## The channel's operating point

With this start-up the channel's .op no longer found the running state from nodesets taken at 27 C
and 3.0 V alone. The fixes (nodesets at each supply and temperature, the cascode's own gate
diodes, and the pole bench's ramp fallback) are in the note on operating points with the rebuilt
start-up. In the signoff run at commit b32e5c1 every startup row reads 1.024 to 1.028, 0.0018 to
0.47 pA of leak and 143 to 3118 nA in the open-K case over the three corners.

## The planted fault in CI

In the signoff run at commit b32e5c1 the patched copy read startup 1.687 and 143,100 pA at
ss_0C_2v5 and 3.229 and 3.1e6 pA at ff_70C_3v6, and the ramp row failed, but at tt_27C_3v0 the
startup bench's supply-dip transient stopped with a timestep too small at nbias. That error leaves
the startup and startup_leak entries of the fault undecided, so both stand in signoff/pending. A
fourth entry aims the same patch at the power row, which read 8.40 uW at tt_27C_3v0 on a patched
copy (`signoff sim signoff/lagwell.toml power` at commit 8c0dedd with the patch applied).
## Failures on the way

**The K branch could not move the heavy lines.** The first trial had the injection and the
release sense but no bypass. In a deck of the bias alone with the lines as lumped capacitors (own
plus four times own) at ss_0C_2v5, nbias rose within 0.5 ms, but XMwide then carried only about
1.5 I_ref (57 nA) against 370 pF on pbias, which needed 4.2 ms for 0.65 V. The start-up released
at 4.69 ms after the 100 us ramp, and the 4 to 5 ms window read 1.35 with the injection still on.
With XMbypass the same deck released at 0.89 ms and read 1.023.

**A pMOS switch leaked GIDL into nbias.** The first switch was a pMOS with its well at vdd and its
drain on nbias. Held off (gate and source at 3.6 V, drain at 0.4 V) at ff_70C_3v6 its terminal
current was 9.3 pA, of which 9.0 pA was GIDL and 0.12 pA channel current. The nMOS switch, gated
by wake, has its gate below nbias once off and no well at vdd next to nbias.

**The 100 ms ramp stopped with 'timestep too small'.** The first full runs at tt_27C_3v0 and
ff_70C_3v6 stopped at 33.26 ms at nbias. A deck of that run alone showed the start-up releasing
near 1.2 V of supply at ff_70C_3v6, with run snapping up through the hysteresis on the 2 fF of
its own wiring. 0.1 pF on run slows the snap, and the same deck then ran through.

**The bench's save list was lost.** `save` inside the control block does not survive `reset`, so
each raw file held all 6554 vectors (575 MB for a 100 ms run) and the post found none of the
switch's currents. The vectors are now listed with `.save` in the netlist.

## The old start-up at ss_0C_2v5

Before the change, the same tails at commit 5d408ef (`signoff sim signoff/lagwell.toml startup
--corner ss_0C_2v5`, the bench as it was, with the knock-out) read 5.2e-5 and 6.1e-5 for the
startup row and 6.2e-5 for slow_ramp, and startup_leak passed at 0.93 nA, which is the stalled
start-up's own injection.
