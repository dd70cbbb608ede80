# L2 under mismatch: the outlying sample

On the merged schematic the impulse bench at tt_27C_3v0 over 10 samples read L2 at 5.24 % in
sample 5, while the other nine read 1.67 to 3.29 % (run imp_tt10_base, schematic, the core from its
LVS netlist as `--schematic` takes it). Sample 5 is also the worst at L1 (3.51 %). We reran that
sample's deck, with the run's own header and cells, as an operating point and a 1 Hz ac run, and
read each section's gain:

| sample | lowpass | first all-pass | second all-pass | L1 | L2 |
|---|---|---|---|---|---|
| 5 | 1.012 | 0.947 | 0.973 | 3.51 % | 5.24 % |
| 2 | 1.015 | 0.991 | 1.015 | 1.63 % | 1.69 % |

Both sections of sample 5 are low, by 4.8 % and 2.2 % against the nominal 0.995, and L2 carries
both. The offsets are small (L1 -1.8 mV) and both output loops sit well inside their range: the
first all-pass's controlled sinks carry 7.3 and 7.1 nA, about 8 of the 0 to 12 NU that the loop
can set, and the second's 7.1 and 7.4 nA.

## Where the error sits

In the same deck we then took the mismatch off one device group after another (delvto to zero
and factuo to one through alter, each step keeping the steps before) and read the gain after each
step. The first all-pass gain of sample 5 moved as follows.

| group, first all-pass | part of the gain error |
|---|---|
| gm2 tail arrays | -2.49 % |
| gm1 tail arrays | -0.79 % |
| gm1 degeneration halves | -0.64 % |
| gm5 tails | -0.61 % |
| gm3 degeneration halves | -0.60 % |
| gm2 input devices and degeneration halves | -0.61 % |
| gm4 tails | +0.47 % |
| the other gm3, gm5 and gm4 devices and gm1's inputs | +0.28 % |
| sinks, both loops, dummies, lowpass, bias | below 0.01 % |

The gm cells' tails carry 3.3 % of the 4.8 %, and gm2's two arrays alone 2.5 %, a draw of about
2.1 sigma against that group's 1.17 % share of the budget. No single device is far out, and what
remains is spread over the degeneration halves and the input devices. The second section's
steps that finished before the run was stopped show the same pattern (gm2 tail arrays -1.33 %,
gm1 tail arrays -0.56 %).

## What it is not

The budget (doc/notes, all-pass mismatch budget) now carries the bias cell's three
ratio-setting devices and reads the output loop's controlled sink in every run. The bias's pMOS
diode, its mirror and its nMOS diode move the section gain by 0.001 to 0.005 % a sigma, because
both loops take up any PU to NU error. They do load the output loop. At 3 sigma the tails, the
output fixed sinks and the bias ask 3.8 NU of one controlled sink at tt_27C_3v0 (run sens_tt),
mostly through the bias's nMOS diode (1.0 NU a sigma) and mirror (0.56 NU). We take that as 4.2 NU
at 0 C and 3.3 NU at 70 C, since a Vt offset weighs as 1/UT. The controlled sink can carry 0 to
12 NU (twice the current of the output loop's two 3 PU tails). Its nominal level comes from an
operating point of the channel without mismatch at each corner (own decks with the runs' headers
and cells):

| corner | controlled sink, merged schematic | controlled sink, attempt 3 | 3 sigma imbalance |
|---|---|---|---|
| tt_27C_3v0 | 5.9 NU | 6.8 NU | 3.8 NU |
| ss_0C_2v5 | 5.9 NU | 6.8 NU | 4.2 NU |
| ff_70C_3v6 | 5.7 NU | 6.6 NU | 3.3 NU |

So the 6 NU under the output loop cover a 3 sigma imbalance of the 126 PU of tails against 120 NU
at every corner, with at least 1 NU to spare on the tighter side. The two-level output tails of
attempt 3 run 0.7 % high and move the loop up by 0.9 NU, which costs nothing. Attempt 4 leaves
the output nodes' devices as attempt 3 has them.

## Cause

The section-gain sigma of the merged schematic is 2.15 % (run sens_tt), against 2.18 % before the
merge. What the merge changed is the draws. The bias is the first block of the channel netlist,
and its start-up and keeper added 80 devices, so every later device takes another mismatch
draw, and this draw set puts a 2.3 sigma first section and a 1 sigma second section of the same
sign into one sample. The worst of 20 sections lands at 2 to 2.5 sigma in many draw sets, so the
3.54 to 3.60 % read before the merge was a fortunate set and not a margin. The extracted core's
sample 6 is the same effect on its own device order.

A fix outside the core cannot reach the aim. The bias's share of the gain is nil, the Gilbert
cells are not in the L2 path, and a perfect second all-pass would leave sample 5 with the first
section's 4.8 %, about 3.8 % at L2 (the architecture's 0.8 of the two sections' sum) before the
nominal error is added in power. The core's own gm
cells have to match better.

## Attempts

The recorded attempts before these are the three like output stages (attempt 1, met) and gm2's
tails as four arrays (attempt 2, undone), in the note on the all-pass gain spread under mismatch,
and the run of the drawn core in the note on L2 under mismatch on the extracted core. Attempts 3
and 4 below enlarge the devices with the largest shares of the budget, each as a stack of the
existing unit, so the gain stays a ratio of like devices (gm2's stacked inputs aside, see the note
on the all-pass mismatch budget). Every figure is from the schematic with
10 fixed-seed samples, the core from its LVS netlist, and a change of device count gives every
attempt its own draws.

| attempt | change | section sigma (budget) | corner (run) | L1 worst | L2 worst | L2 offset sigma |
|---|---|---|---|---|---|---|
| merged schematic | 16-finger PU arrays, 42 PU output tails as one device | 2.15 % | tt_27C_3v0 (imp_tt10_base) | 3.51 % | 5.24 % | 4.74 mV |
| 3 | 64-finger PU arrays, each output tail as two levels of 84 fingers | 1.59 % | tt_27C_3v0 (imp_tt10_a1) | 2.36 % | 3.16 % | 7.00 mV |
| 3 | same | | ss_0C_2v5 (imp_ss10_a1) | 2.73 % | 3.82 % | 7.01 mV |
| 4 | as 3, with 256-finger PU arrays and gm2's input devices as two-level stacks | 1.40 % | tt_27C_3v0 (imp_tt10_a2) | 1.54 % | 2.32 % | 3.43 mV |
| 4 | same | | ss_0C_2v5 (imp_ss10_a2) | 1.66 % | 2.85 % | 3.42 mV |
| 4 | same | | ff_70C_3v6 (imp_ff10_a2) | 1.53 % | 2.42 % | 3.46 mV |

Attempt 3 met the rows and the 3.5 % aim at tt_27C_3v0, but read 3.82 % at ss_0C_2v5 in sample
6. Attempt 4 meets the aim at all three corners. Its nominal run reads L1 at 1.25 % and L2 at
1.67 % at tt_27C_3v0 (imp_tt0_a2, against 1.27 and 1.77 % for attempt 3 in imp_tt0_a1). The other rows that
the change can move, on the schematic:

| row | attempt 4 | run |
|---|---|---|
| allpass_gain, tt_27C_3v0 and ss_0C_2v5 | 1.000 to 1.001 | blocks_tt_a2, blocks_ss_a2 |
| wideband_pole, lowest, ss_0C_2v5 | 72.9 kHz (merged schematic 72.6 kHz) | blocks_ss_a2, blocks_ss_base |
| power, tt_27C_3v0 | 2.10 uW | power_tt_a2 |
| cmfb_pm, five loops, three corners | 85.3 deg lowest (all-pass rework 85.3 deg) | cmfb_tt_27C_3v0_a2, cmfb_ss_0C_2v5_a2, cmfb_ff_70C_3v6_a2 |

At the time of these runs the cmfb bench could not find the lowpass inside the core's LVS netlist,
whose subcells carry the core's own names, so its runs took the core from cells/ with its
estimated loads. The bench now reads the renamed sections. The L2 offset
sigma of 10 samples moves with each draw set (4.74, 7.00 and 3.43 mV at tt_27C_3v0 in the three
runs), and it stays inside its 10 mV.

## What was drawn, and undone

Attempt 3 was drawn (8 x 8 PU tail meshes and two-level output-stage tails, note on the core layout
with the tails at four times the gate area), and the core grew from 0.120 to 0.200 mm2. On the
extracted core, with its parallel fingers merged into the schematic's devices, the impulse bench
over the three corners and 10 samples each read L0 at 0.33 %, L1 at 2.40 % and L2 at 2.91 % at
worst (ss_0C_2v5, sample 4), and an L2 offset sigma of 6.36 mV (`signoff sim signoff/lagwell.toml
impulse -j 4` at commit 94f2b4d). But the bias no longer started after a supply ramp at
ss_0C_2v5 (note on the larger tail arrays and the start-up), so the change was undone, and the
core is again the one of commit a906fd0.

With the change undone and the extracted fingers merged, the impulse bench read L2 at 5.04 % in
sample 1 at ss_0C_2v5, 4.91 % at tt_27C_3v0 and 3.86 % at ff_70C_3v6, with L1 at most 2.38 %
and an L2 offset sigma of 3.83 mV (`signoff sim signoff/lagwell.toml impulse -j 4`, run imp_r at
commit fa2fdf8, extracted core). impulse_l2 stands in signoff/pending.

Attempt 4 was not taken into the layout. Its 256-finger arrays (16 levels of one w=16u ng=16
device) and two-level gm2 inputs would add about 42,000 um2 of gate area against attempt 3's
14,300 um2, so the core would pass 0.25 mm2. Its 10-sample impulse runs took 16 minutes at
tt_27C_3v0 and 27 at ss_0C_2v5 on one thread, against 12 and 12 for attempt 3, and the CI time
was then 35 minutes against its 30 (29 min 45 s at commit 84a9f46, README). It stays on record as the way to the aim,
if the area and the run time can be spent.

## The larger tails with the rebuilt start-up

With the bias start-up rebuilt (bias start-up note), attempt 3's tails came back, and the core was
drawn again from its floorplan table (core layout doc). On the extracted core the impulse bench
over 10 samples a corner read L2 at 3.37 % worst (ss_0C_2v5, sample 9), L1 at 2.34 % and L0 at
0.16 %, with an L2 offset sigma of at most 2.92 mV (`signoff run signoff/lagwell.toml` at commit
b32e5c1). impulse_l2 has left signoff/pending.

Ten samples are not a margin, so the same bench ran 30 samples at ss_0C_2v5 on the extracted core
(`signoff sim signoff/lagwell.toml impulse --corner ss_0C_2v5 --samples 30`, at commit 1bc4513,
whose cells are those of b32e5c1; samples 1 to 10 are CI's):

| output | mean | sigma | worst | worst sample |
|---|---|---|---|---|
| L1 | 1.43 % | 0.46 % | 2.34 % | 5 |
| L2 | 2.13 % | 0.70 % | 3.88 % | 21 |

The L2 offset sigma over the 30 samples is 3.74 mV. The mean plus 2.5 sigma of L2 is 3.88 %, inside
the architecture's 4.5 % at 2.5 sigma, although the section-gain sigma of these tails is 1.59 %
against the budget's 1.3 % (tail-unit note). An earlier run of the same tails with the first table
layout and the first build of the new start-up read 2.16 % mean, 0.82 % sigma and 4.09 % worst
over 30 samples (run imp_ss30_v1 at commit fef7c5c), because each netlist change reorders the
mismatch draws.
