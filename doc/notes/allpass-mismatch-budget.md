# All-pass mismatch budget

With three like output stages the section gain is a ratio of like devices, and what mismatch leaves
is the match of those devices. benches/sensitivity.py moves each device group's threshold by the
group's own sigma (the kit's 4.5 mV um for pMOS and 7 mV um for nMOS over the root of the gate
area behind one draw) through a series source at its gates, once up and once down, and reads the
section gain at 10 Hz. The section drives a copy of itself, as in the cell bench, and sits on a
bench copy of the bias cell's pMOS diode, pMOS mirror and nMOS diode, so the three devices that
set the PU to NU ratio are groups of their own. A group's share of the budget is its gain change
per sigma times the root of its number of copies in a section, and the shares add in power. The
same runs read the output loop's diode, so each group's pull on the output loop's controlled sink
(in NU of one sink) is tabled beside its gain share. `make sensitivity` runs tt_27C_3v0, and a
corner name as the second argument runs another corner.

## Budget

Schematic, tt_27C_3v0, 27 C, 3.0 V. The merged schematic (run sens_tt, nominal gain 0.9954)
has 16-finger PU arrays and 42 PU output tails of one device each. Attempt 3 (run sens_tt_a1,
0.9954) has 64-finger PU arrays and each output tail as two levels of 84 fingers. Attempt 4 (run
sens_tt_a2, 1.0007) has 256-finger PU arrays and gm2's input devices as two-level stacks of four
times the area (doc/notes, L2 under mismatch: the outlying sample).

| group | copies | merged: sigma (mV) | merged: share (%) | attempt 3: share (%) | attempt 4: share (%) | controlled sink per sigma (NU) |
|---|---|---|---|---|---|---|
| gm1 tail arrays | 4 | 0.356 | 0.83 | 0.42 | 0.21 | 0 |
| gm2 tail arrays | 2 | 0.356 | 1.17 | 0.59 | 0.29 | 0 |
| gm1 input devices | 4 | 0.45 | 0.35 | 0.35 | 0.35 | 0 |
| gm2 input devices | 2 | 0.45 | 0.49 | 0.49 | 0.25 | 0 |
| gm1 degeneration halves, own input | 4 | 1.43 | 0.55 | 0.55 | 0.55 | 0 |
| gm1 degeneration halves, opposite input | 4 | 1.43 | 0.55 | 0.55 | 0.55 | 0 |
| gm2 degeneration halves, 3 x 3 units | 4 | 0.477 | 0.37 | 0.37 | 0.37 | 0 |
| core sinks, CMFB sense devices | 10 | 0.55 to 0.64 | below 0.001 | below 0.001 | below 0.001 | 0 |
| gm3 tails | 2 | 0.22 | 0.68 | 0.34 | 0.34 | -0.11, then -0.05 at two levels |
| gm5 tails | 2 | 0.22 | 0.34 | 0.17 | 0.17 | as gm3 |
| gm4 tails | 2 | 0.22 | 0.34 | 0.17 | 0.17 | as gm3 |
| gm3 input devices | 2 | 0.45 | 0.47 | 0.47 | 0.47 | 0 |
| gm5 input devices | 2 | 0.45 | 0.23 | 0.23 | 0.23 | 0 |
| gm4 input devices | 2 | 0.45 | 0.24 | 0.24 | 0.24 | 0 |
| gm3 degeneration halves | 4 | 0.712 | 0.52 | 0.52 | 0.52 | 0 |
| gm5 degeneration halves | 4 | 0.712 | 0.26 | 0.26 | 0.26 | 0 |
| gm4 degeneration halves | 4 | 0.712 | 0.27 | 0.27 | 0.27 | 0 |
| output fixed sinks | 2 | 0.202 | 0.002 | 0.002 | 0.002 | -0.33 |
| output controlled sinks | 2 | 0.904 | below 0.001 | below 0.001 | below 0.001 | -0.08 |
| output CMFB sense devices | 4 | 1.01 | below 0.001 | below 0.001 | below 0.001 | below 0.001 |
| bias pMOS diode | 1 | 0.201 | below 0.001 | below 0.001 | below 0.001 | 0.03 |
| bias pMOS mirror | 1 | 0.201 | 0.003 | 0.003 | 0.003 | 0.56 |
| bias nMOS diode | 1 | 0.313 | 0.005 | 0.005 | 0.005 | 1.01 |
| root-sum-square | | | 2.15 | 1.59 | 1.40 | 1.26 |

In attempt 3 the PU arrays' sigma is 0.178 mV and the output tails' 0.110 mV, and in attempt 4
the PU arrays' is 0.089 mV and gm2's input devices' 0.225 mV. Every second-order term stays below
0.006 %.

The sinks, the loops and the bias have dropped out of the gain, as the architecture intended.
gm3 counts twice because it carries the core's output of gain 2, and gm4 counts as much as gm5.
The degeneration halves count only a little less than the tails, because m = 0.5 puts a third of
each cell's Gm on the triode. The bias's three devices move the gain by at most 0.005 % a sigma,
because both loops take up any PU to NU error, but they are the largest pull on the output loop.
With the output fixed sinks and the tails the loop has to cover 3.8 NU at 3 sigma, against a
controlled sink that can go from 0 to 12 NU and sits at 5.9 NU (merged schematic) or 6.8 NU
(attempt 3, whose two-level tails run 0.7 % high) at tt_27C_3v0. The table's bias rows are for
devices of 500 um2. With the reference's 40-unit devices (400 um2, note: power at the typical trim
code) the bias pMOS diode, mirror and nMOS diode pull the sink by 0.04, 0.63 and 1.13 NU a sigma,
the loop has to cover 4.16 NU at 3 sigma against the sink's 6.82 NU of 0 to 12, and the
section-gain sigma stays 1.59 % (make sensitivity at tt_27C_3v0, schematic).

Before the 64-finger arrays, gm2's two tails counted as much as gm1's four. Building each of them
from four 16-finger arrays (attempt 2 in the note on the all-pass gain spread) took their share to
0.59 % and the total to 1.93 %, but moved the nominal gain, because only gm2's tails changed, and
was undone. Attempt 3 changes every gm cell's tails alike, so the nominal gain stays at 0.9954. Attempt 4 moves
the nominal gain to 1.0007, closer to the ideal 1. Its tails change alike in every gm cell, so we
take the shift to come from gm2's stacked inputs, whose VSG differs a little from that of one
10 um x 10 um device and so moves gm2's degeneration ratio. After attempt 4 the largest terms
are gm1's degeneration halves (0.78 % together), which sit on the previous section's wide-band
output, and gm3's degeneration halves and input devices (0.52 and 0.47 %), which must stay like
gm5's and gm4's.

The drawn core carries attempt 3's tails again, with the rebuilt start-up. Units by inversion level
(stacks in strong inversion and series chains, attempts 5 and 5b) are compared in the note on tail
units by inversion level, which also shows why the tails alone cannot bring the section sigma to
1.3 %.

## Check against the mismatch run

The blocks bench over 10 samples at ss_0C_2v5 (run blocks_ss10) gave 20 section gains with a sigma
of 2.27 %, against the 2.18 % of the budget at tt. The budget predicts the spread, and the cold
corner adds about 4 %.

The impulse bench over the same 10 samples at ss_0C_2v5 read (run imp_ss10):

| output | nominal, tt | worst sample | mismatch part, worst less nominal in power |
|---|---|---|---|
| L1 | 1.32 % | 3.30 % | 3.0 % |
| L2 | 1.86 % | 3.54 % | 3.0 % |

A section gain sigma of about 2.2 % costs about 3 % of NRMSE in the worst of 10 samples. L2, which
carries both sections, reads no more than L1 here, because the two sections' errors partly cancel
in the pole fit. To bring the worst L2 sample to 3.5 % at every corner with some margin, the
section sigma has to come down to about 1.7 %, which means larger tail arrays in every gm cell of
the core (the four largest shares above). Attempts 3 and 4 did that (note: L2 under mismatch, the
outlying sample).

## Output offset

The same runs print each output's DC offset. Over 10 samples the L2 offset has a sigma of 6.16 mV
at tt_27C_3v0, 6.17 mV at ss_0C_2v5 and 6.14 mV at ff_70C_3v6 (runs imp3_tt10, imp3_ss10 and
imp3_ff10), against the budget of 10 mV rms (project row l2_offset). Each new draw set moves this
sigma by about a fifth either way, as 10 samples allow. The merged schematic read 4.74 mV at
tt_27C_3v0 (run imp_tt10_base), and attempt 3 read 7.00 mV at tt_27C_3v0 and 7.01 mV at
ss_0C_2v5 (runs imp_tt10_a1 and imp_ss10_a1), where one sample carries 15 mV at L2 from a 6.3 mV
L0 offset. The offset has no sensitivity run of its own yet, so we cannot yet tell this draw from
a change in its budget.
