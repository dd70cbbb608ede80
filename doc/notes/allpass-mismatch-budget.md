# All-pass mismatch budget

With three like output stages the section gain is a ratio of like devices, and what mismatch leaves
is the match of those devices. benches/sensitivity.py moves each device group's threshold by the
group's own sigma (the kit's 4.5 mV um for pMOS and 7 mV um for nMOS over the root of the gate
area behind one draw) through a series source at its gates, once up and once down, and reads the
section gain at 10 Hz. The section runs on bench bias currents at tt, 27 C and 3.0 V and drives a
copy of itself, as in the cell bench. A group's share of the budget is its gain change per sigma
times the root of its number of copies in a section, and the shares add in power.

## Budget

Schematic, `python3 benches/sensitivity.py` (run sens3, nominal gain 0.995 at 10 Hz):

| group | sigma (mV) | gain per sigma (%) | copies | share (%) |
|---|---|---|---|---|
| gm1 tail arrays, 16 fingers | 0.356 | 0.415 | 4 | 0.83 |
| gm2 tail arrays, 16 fingers | 0.356 | 0.83 | 2 | 1.17 |
| gm1 input devices | 0.45 | 0.173 | 4 | 0.35 |
| gm2 input devices | 0.45 | 0.346 | 2 | 0.49 |
| gm1 degeneration halves | 1.43 | 0.276 | 8 | 0.78 |
| gm2 degeneration halves, 3 x 3 units | 0.477 | 0.184 | 4 | 0.37 |
| gm3 tails | 0.237 | 0.525 | 2 | 0.74 |
| gm5 tails | 0.237 | 0.259 | 2 | 0.37 |
| gm4 tails | 0.237 | 0.264 | 2 | 0.37 |
| gm3 input devices | 0.45 | 0.337 | 2 | 0.48 |
| gm5 input devices | 0.45 | 0.167 | 2 | 0.24 |
| gm4 input devices | 0.45 | 0.17 | 2 | 0.24 |
| gm3 degeneration halves | 0.712 | 0.267 | 4 | 0.53 |
| gm5 degeneration halves | 0.712 | 0.132 | 4 | 0.26 |
| gm4 degeneration halves | 0.712 | 0.135 | 4 | 0.27 |
| core sinks, fixed and controlled | 0.553 | below 0.001 | 6 | below 0.001 |
| core and output CMFB sense devices | 0.64 to 1.01 | below 0.001 | 8 | below 0.001 |
| output sinks, fixed and controlled | 0.217 and 1.11 | 0.002 | 4 | 0.003 |
| root-sum-square | | | | 2.18 |

The sinks and the loops have dropped out of the gain, as the architecture intended. Their terms
are about a thousand times smaller than under the old diode load, and every second-order term is
below 0.003 %, where the old output offset gave 0.45 % per sigma squared. gm3 counts twice because
it carries the core's output of gain 2, and gm4 counts as much as gm5. The degeneration halves
count only a little less than the tails, because m = 0.5 puts a third of each cell's Gm on the
triode.

gm2's two tails count as much as gm1's four, so they are the largest share. Building each of them
from four 16-finger arrays (attempt 2 in the note on the all-pass gain spread) took their share to
0.59 % and the total to 1.93 %, but moved the nominal gain and slowed the channel, and was undone.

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
the core (the four largest shares above).

## Output offset

The same runs print each output's DC offset. Over 10 samples the L2 offset has a sigma of 6.16 mV
at tt_27C_3v0, 6.17 mV at ss_0C_2v5 and 6.14 mV at ff_70C_3v6 (runs imp3_tt10, imp3_ss10 and
imp3_ff10), against the budget of 10 mV
rms (project row l2_offset).
