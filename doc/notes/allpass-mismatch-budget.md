# All-pass mismatch budget

With three like output stages the section gain is a ratio of like devices, and what mismatch leaves
is the match of those devices. benches/sensitivity.py moves each device group's threshold by the
group's own sigma (the kit's 4.5 mV um for pMOS and 7 mV um for nMOS over the root of the gate
area behind one draw) through a series source at its gates, once up and once down, and reads the
section gain at 10 Hz. The section runs on bench bias currents at tt, 27 C and 3.0 V and drives a
copy of itself, as in the cell bench. A group's share of the budget is its gain change per sigma
times the root of its number of copies in a section, and the shares add in power.

## Budget

Schematic, `python3 benches/sensitivity.py`, on the revision with gm2's tails as four PU arrays
(nominal gain 0.992 at 10 Hz):

| group | sigma (mV) | gain per sigma (%) | copies | share (%) |
|---|---|---|---|---|
| gm1 tail arrays, 16 fingers | 0.356 | 0.416 | 4 | 0.83 |
| gm2 tail arrays, 4 x 16 fingers | 0.178 | 0.416 | 2 | 0.59 |
| gm1 input devices | 0.45 | 0.174 | 4 | 0.35 |
| gm2 input devices | 0.45 | 0.347 | 2 | 0.49 |
| gm1 degeneration halves | 1.43 | 0.276 | 8 | 0.78 |
| gm2 degeneration halves, 3 x 3 units | 0.477 | 0.184 | 4 | 0.37 |
| gm3 tails | 0.237 | 0.526 | 2 | 0.74 |
| gm5 tails | 0.237 | 0.26 | 2 | 0.37 |
| gm4 tails | 0.237 | 0.264 | 2 | 0.37 |
| gm3 input devices | 0.45 | 0.338 | 2 | 0.48 |
| gm5 input devices | 0.45 | 0.167 | 2 | 0.24 |
| gm4 input devices | 0.45 | 0.17 | 2 | 0.24 |
| gm3 degeneration halves | 0.712 | 0.267 | 4 | 0.53 |
| gm5 degeneration halves | 0.712 | 0.132 | 4 | 0.26 |
| gm4 degeneration halves | 0.712 | 0.135 | 4 | 0.27 |
| core sinks, fixed and controlled | 0.553 | below 0.001 | 6 | below 0.001 |
| core and output CMFB sense devices | 0.64 to 1.01 | below 0.001 | 8 | below 0.001 |
| output sinks, fixed and controlled | 0.217 and 1.11 | 0.002 | 4 | 0.003 |
| root-sum-square | | | | 1.93 |

The sinks and the loops have dropped out of the gain, as the architecture intended: their terms are
a thousand times smaller than under the old diode load, and none is of second order any more
(every second-order term is below 0.003 %). gm3 counts twice because it carries the core's output
of gain 2, and gm4 counts as much as gm5. The degeneration halves of every cell count only a
little less than their tails, because m = 0.5 puts a third of each cell's Gm on the triode.

The first cut of the rebuilt section, with gm2's tails as one 16-finger array, read 0.83 % a sigma
for those tails (1.17 % share) and 2.28 % in all.

## Check against the mismatch run

The blocks bench over 10 samples at ss_0C_2v5 (first cut, run blocks_ss10) gave 20 section gains
with a sigma of 2.27 %, against the 2.28 % that the first cut's budget gives at tt. The budget
predicts the spread, and the cold corner does not add much to it.

The impulse bench over the same 10 samples at ss_0C_2v5 read (first cut, run imp_ss10):

| output | nominal | worst sample | mismatch part, worst less nominal in power |
|---|---|---|---|
| L1 | 1.32 % | 3.30 % | 3.0 % |
| L2 | 1.86 % | 3.54 % | 3.0 % |

So a section gain sigma of 2.3 % costs about 3 % of NRMSE in the worst of 10 samples, and L2, which
carries both sections, does not read more than L1 because their errors partly cancel after the
pole fit. L2 missed the 3.5 % design aim by 0.04 %. The 64-finger gm2 tails take the section's
budget to 1.93 %, which should bring the mismatch part to about 2.5 % and the worst L2 sample to
about 3.1 %.
