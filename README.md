# Lagwell

Lagwell is analog IP on IHP SG13G2: one channel of the kernel front end of an implantable
hippocampal prosthesis. A differential spike train enters a gm-C lowpass section, whose output is
the zeroth Laguerre function L0. Two identical all-pass sections give L1 and L2. Three Gilbert
multipliers scale L0, L1 and L2 by weights that arrive as differential voltages, and their output
currents meet in one summing load, which gives the estimate of the post-synaptic potential. A
weak-inversion beta multiplier sets every transconductance from one trimmed rppd resistor, so gm/C,
and with it the 100 Hz pole, holds from 0 to 70 C and from 2.5 to 3.6 V. Every device is a
thick-oxide (sg13_hv) transistor, and the channel, trimmed to its 100 Hz pole, draws about 2.15 uW
at 3.0 V.

The architecture is the Laguerre expansion of Volterra kernels of Ghaderi ("A Biomimetic Approach
to Non-Linear Signal Processing in Ultra Low Power Analog Circuits", sections 5.2 and 5.5), carried
to SG13G2 at p = 2 pi 100 per second. Here the all-pass section's factor of 2 sits in its lowpass
core, so its output stage is three like degenerated transconductances: gm3 from the core, gm5 from
the section input, and gm4, self-connected, as the load, over nMOS sinks under an output CMFB loop.
The lowpass and the first all-pass form the core, which is drawn; the rest of the channel is
simulated from its schematics.

```
            trim[4:0]
               |
          +----------+  pbias, nbias, vcm, wcm
          |   bias   |-----------------------------------------------+
          +----------+                                               |
 inp/inn +----+ L0  +------+ L1  +------+ L2                         |
 ------->| LP |--+->| AP1  |--+->| AP2  |--+                         |
         +----+  |  +------+  |  +------+  |                         |
                 v            v            v                         |
             +-------+    +-------+    +-------+  w0, w1, w2         |
             | gil 0 |    | gil 1 |    | gil 2 |<--------------------+
             +-------+    +-------+    +-------+
                 \  current  |   current  /
                  +--------> sum <-------+---> outp/outn
```

## Results

The [datasheet](doc/datasheet.md) (made by `make datasheet`) gives every row at every corner with its
margin, the mismatch spread, the pole over temperature and supply, the model's parameters and
records, and the changes from the published design. It still describes the design of commit
abe71c5 (the first start-up and 16-unit tails) and was not made again for this one.

The figures below are from `signoff run signoff/lagwell.toml` at commit ac69aac, on the channel with
the drawn core extracted by Magic, its parallel fingers merged and its wells added
(layout/core_extracted.py), the other blocks as schematics. The multiplier row is from `signoff
sim signoff/lagwell.toml multiplier --corner CORNER` at the three corners with the bench of commit
8577a4d, which adds the lines' estimated capacitance and sets ngspice's gmin to 1e-15. Each figure is
the worst over the three locked corners, and the impulse rows are the worst of the 10 mismatch
samples. The trim code is 16 except in the pole, power and model rows, which choose one code per
process corner at 27 C and 3.0 V, so the power row reads a typical part at its trim code, code 14. The model column is from the model's
parameter sets (make model at db87f51, block simulations of the schematic of that commit) and its
long records (make model-records at abe71c5), so it describes the earlier design.

| row (bench) | limit | extracted core, commit ac69aac | model, earlier design |
|---|---|---|---|
| pole (pole), 0 to 70 C, 2.5 to 3.6 V | 90 to 110 Hz | 96.9 to 103.0 Hz | 96.6 to 103.1 Hz, L0 pole of the 27 parameter sets |
| impulse_l0 (impulse) | 5 % | 0.20 % | - |
| impulse_l1 (impulse) | 5 % | 2.34 % | - |
| impulse_l2 (impulse) | 5 % | 3.08 % (ss_0C_2v5, sample 9) | - |
| l2_offset (impulse), sigma of the samples | 10 mV | 2.91 mV | - |
| weights and weights_wcm (weights) | 10 % | 1.25 % | - |
| thd (thd), 10 mV peak, 50 Hz, L2 | -40 dBc | -60.7 dBc | -48.5 dBc (tanh stages, see Model) |
| noise (noise), L2, 1 Hz to 1 kHz | 200 uVrms | 90.2 uVrms | 93.5 uVrms, 10 s record |
| power (power), tt_27C_3v0 at its trim code 14 | 2.2 uW | 2.15 uW | - |
| cmfb_pm (cmfb), five loops | 50 deg | 85.4 deg | - |
| ramp (ramp), common-mode settling | 50 ms | 0.90 ms | - |
| startup (startup), 100 us and 10 ms ramps | 0.7 to 1.3 | 1.024 to 1.028 | - |
| restart (startup), after a supply dip to 1.0 V | 0.7 to 1.3 | 1.024 to 1.028 | - |
| slow_ramp (startup), after a 100 ms ramp | 0.7 to 1.3 | 1.024 to 1.028 | - |
| heavy_lines (startup), four times the lines' capacitance added | 0.7 to 1.3 | 1.024 to 1.028 | - |
| startup_leak (startup), released start-up | 1 pA | 0.47 pA | - |
| startup_open (startup), K branch held open | at least 100 nA | 143 nA | - |
| multiplier_gain (multiplier), gain x T/300 K | 0.717 to 0.877 | 0.781 to 0.809 | - |
| function_typ (spikes), tt_27C_3v0 | 5 % | 1.49 % | - |
| function (spikes), summed output | 10 % | 1.34 % | - |
| allpass_gain (blocks), at 10 Hz | 0.98 to 1.02 | 0.994 to 0.996 | - |
| wideband_pole (blocks), lowest | 50 kHz | 58.9 kHz | - |
| core_pole (pole, signoff/lagwell_core.toml) | 90 to 110 Hz | 96.9 to 103.1 Hz (CI at f56fab9) | - |
| model (model), model's L0 pole against the channel's | 3 % | 0.10 % | - |
| model_stage_g (model), stage sweeps against the channel | 5 % | 2.93 % | - |

Every row of the table is met. With ngspice's default gmin of 1 pS the multiplier bench's supply
ramp stopped with a timestep too small at nbias in three of its 81 points, all at 0 C and 2.5 V
(doc/notes, operating points with the rebuilt start-up). Over 30 mismatch samples at ss_0C_2v5 the L2 error is recorded in the note on
L2 under mismatch. function_typ is judged at tt_27C_3v0 alone.

The model's long records over a 10 s spike train (50 spikes per second, weights of 40, 20 and 10 mV)
give an SNR of 22.0 to 23.6 dB at L0, 8.0 to 9.8 dB at L2 and 17.4 to 18.9 dB at the summed output
over the three corners (make model-records at abe71c5).

## Running it

On a fresh machine with the kit under $PDK_ROOT, ngspice 45 and signoff on the path:

```
make typ            # whole channel at typical: fitted pole and error of L0, L1 and L2
bash .ci/run        # CI: tables, pytest (make test), signoff run, pending list
make model          # the model's parameter sets at 27 points, from the schematics (about 8 minutes, JOBS=6)
make model-records  # the model's long records at the three corners (about 1 minute)
make datasheet      # doc/datasheet.md from the last signoff run and the model's records
```

`make test` runs the pytest suite alone, `make tables` regenerates the gm/ID tables in tables/, and
`make cells` runs each block's own bench in benches/cells/ (about 1.5 minutes), and `make sensitivity`
prints the all-pass mismatch budget from benches/sensitivity.py (1 min 47 s at commit ac69aac).

The project needs `signoff`, the sign-off command of this workplace, which runs every bench of
signoff/lagwell.toml at the three locked corners and holds each figure to the specification. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss
stands in signoff/pending, which CI prints. Before the core was drawn, two whole CI runs on 8 cores
took 7 min 59 s and 10 min 3 s (.ci/run on clean clones with an empty HOME, 2026-12-24). The first
runs with the extracted core did not finish in two hours. Nodesets on every net, merged extracted
fingers and a shorter weights run brought the whole CI at commit a4cf2c8 to 34 min 56 s on 8
cores, with crossing runs taking two to three more cores beside it, and at commit 84a9f46 to 29 min
45 s, with two other simulations beside it (.ci/run on clean clones with an empty HOME, 2026-12-25).
With the model bench and a fourth planted fault, the whole CI at commit abe71c5 took 29 min 9 s, of
which the spec check of signoff/lagwell.toml took 16.7 min. With the larger tails and the rebuilt
start-up, the spec check of signoff/lagwell.toml at commit b32e5c1 took 17.3 min on its own on 8
cores (signoff run, its items' time), and its four planted faults 14.8 min. The whole CI at commit
f56fab9 took 40 min 8 s on 8 cores (.ci/run on a clean clone with an empty HOME, 2026-12-26), past
the 30-minute aim: the spec check of signoff/lagwell.toml took 15.3 min, its five planted faults
21 min (the start-up fault's startup bench at three corners, twice, takes most of it), and
signoff/lagwell_core.toml 3 min. The signoff run of signoff/lagwell.toml at commit ac69aac, whose
figures the table gives, took 47 min 24 s with other simulations beside it. The whole CI at commit
fe5ec28 took 45 min 33 s on 8 cores (.ci/run on a clean clone with an empty HOME, 2026-12-26): the
spec check of signoff/lagwell.toml 17.0 min, its five planted faults 23.6 min (the power bench now
runs a trim search first, under the start-up fault too) and signoff/lagwell_core.toml 3 min, and it
read the same figures as that signoff run.

make typ first builds what its benches include through `make prepare`: the spike trains, the drawn
core with its extraction, and the nodesets (lagwell/nodeset.py), which CI builds through the same
target. From a fresh clone it took 5 min 4 s on 8 cores at commit 8c0dedd, make prepare included,
with another simulation beside it, and 6 min 42 s at commit fe5ec28 with an empty HOME. The nodesets are the channel's levels at 0, 27 and 70 C and at 2.5, 3.0 and 3.6 V, and a
deck's supply picks its set (doc/notes, operating points with the rebuilt start-up).

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 2.5 to 3.6 V | the implant's rectified rail |
| trim4 to trim0 | input | static, vss or vdd | pole trim, 32 codes of about 2 % each. A higher code gives a lower pole, and code 16 is the untrimmed middle |
| inp, inn | input | common mode at vcm | differential spike train, spikes of 50 mV and 100 us. The benches drive each pin through 10 kOhm |
| w0p/w0n, w1p/w1n, w2p/w2n | input | common mode at wcm, within 100 mV | weights of L0, L1 and L2, full scale 50 mV differential |
| outp, outn | output | one diode voltage above vss | post-synaptic estimate, drives a comparator input of 0.5 pF a side |
| vcm | output | 0.467 V at tt_27C_3v0 | common-mode level for the input pins |
| wcm | output | 1.064 V at tt_27C_3v0 | common-mode level for the weight pins |

vcm and wcm are bias outputs for the host's input and weight drivers and carry no load current.
Their levels are from the power bench at tt_27C_3v0 at code 14 (signoff run at commit ac69aac,
extracted core).

## Blocks

| block | file | what it does |
|---|---|---|
| bias | cells/lagwell_bias.sp | beta multiplier, K = 8, whose start-up injects a switched copy of the keeper into nbias and shorts the string until a copy of the pbias diode's current shows the loop closed, 32 geometric rppd taps (ratio 1.02) and a 5-bit transmission-gate tree mux, vcm and wcm replicas |
| gm cell | cells/lagwell_gm.sp | weak-inversion pMOS pair with triode degeneration, wells on the sources |
| gm2 cell | cells/lagwell_gm_feedback.sp | the gm cell with each degeneration half a 3 x 3 mesh of the gm cell's own half, for the integrating node |
| output stage | cells/lagwell_gm_output.sp | one of gm3, gm5 and gm4, about 500 nS a side |
| unit arrays | cells/lagwell_pu_array.sp, cells/lagwell_nu_array.sp | one PU or NU of current from 16 fingers of 1 um x 10 um, four rows of four |
| CMFB | cells/lagwell_cmfb.sp | one sense pair a side against vcm, drives the integrating-node sinks |
| output CMFB | cells/lagwell_cmfb_output.sp | as the CMFB, with small sense gates, drives the all-pass output sinks |
| lowpass | cells/lagwell_lp.sp | gm1 and gm2 into Cd = 12 pF, L0 = G/(1 + s/p) |
| all-pass | cells/lagwell_ap.sp | lowpass core of gain 2 and an output stage gm3 = gm5 = gm4 (gm4 self-connected) on sinks under an output CMFB loop, (p - s)/(p + s) |
| core | cells/lagwell_core.sp | the lowpass and the first all-pass, the part that is drawn |
| Gilbert cell | cells/lagwell_gilbert.sp | pMOS weight pair with triode degeneration over a Laguerre quad |
| summing load | cells/lagwell_sum.sp | diode loads with bleeders, pole above 50 kHz into 0.5 pF |
| channel | cells/lagwell_channel.sp | instantiates the blocks above |

## Drawn core

The core (cells/lagwell_core.sp, the lowpass and the first all-pass with their CMFB loops and both
12 pF Cd arrays) is drawn by layout/core_gds.py with gdstk from a floorplan table of rows, spines and
tracks, with common centroids for the Cd units, the unit arrays and the input pairs, vss tracks
beside every differential pair and a vss shield over the tails (doc/core_layout.md). `make
core-gds` writes the GDS and the LVS netlist (the cells without their estimated loads, from
layout/core_netlist.py) into build/core_gds/. `make core-extracted` runs Magic's extraction through
layout/magic_extract.toml and adds the NWell capacitance that the kit's extraction rules leave out
(layout/core_extracted.py); signoff/lagwell.toml and signoff/lagwell_core.toml simulate that
netlist wherever the core is used. layout/kit_rules.py measures LU.b, counting only contacted p+
joined to vss as a substrate tie, and the wide-line spacing on the merged layers, notches included,
on the GDS, and CI runs it after the build. `make coupling` prints the largest coupling onto the
integrating nodes of the extracted core and the balance of their two sides (lagwell/coupling.py).

![Drawn core](doc/core_layout.png)

The summing load's port is its output pair, and the three Gilbert cells' currents meet on it. The
architecture drew separate current ports (iop, ion), which a load wired as a diode does not need.

Lagwell has no clocked logic, so the sign-off's logic checks (self-checking bench, reset test,
OpenROAD flow) do not apply.

## Model

lagwell/model.py is the channel's behavioural model. Each section has a transconductance, a tanh
limit and an offset for every stage, a capacitance for each node and a noise density, and the
multipliers and summing output have their gains and limits. All of them come from block simulations
at the corner (lagwell/characterise.py), and each pole is stepped exactly, so long records take
seconds.

```python
from lagwell.model import Channel
from lagwell.spikes import spike_times

ch = Channel.at_corner("ss", vdd=2.5, temp=0)
y = ch.respond(spike_times(1, 2.0), weights=(0.04, 0.02, 0.01))   # y.time, y.l0, y.l1, y.l2, y.out
```

`make model` writes the parameter sets into build/model/ for tt, ss and ff at 0, 27 and 70 C and
2.5, 3.0 and 3.6 V, each with the trim code chosen at 27 C and 3.0 V, and `Channel.at_corner`
interpolates between them. It refuses a missing or stale set. In CI the model bench
(benches/model.py) characterises the channel with the extracted core at each corner and compares the
model's L0 pole with the channel's. The model's THD is 8 to 13 dB above the transistors', because a
tanh keeps the cubic term that the split degeneration cancels (doc/notes, model THD).

## Layout of the project

cells/ holds one block a file, benches/ the ngspice decks and command benches (benches/cells/ the
blocks' own benches), lagwell/ the Python package (raw-file reader, ideal Laguerre functions, pole
fit, NRMSE, THD, spike trains, gm/ID tables, trim search, block characterisation, the model, its
records and the datasheet generator), tables/ the generated gm/ID tables, layout/ the core's layout
script and its checks, signoff/ the configurations, the locked limits and the pending list, tests/ the pytest suite with its cases, and
doc/ the datasheet, the design review table and the design notes.
