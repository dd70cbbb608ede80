# Lagwell

Lagwell is analog IP on IHP SG13G2: one channel of the kernel front end of an implantable
hippocampal prosthesis. A differential spike train enters a gm-C lowpass section, whose output is
the zeroth Laguerre function L0. Two identical all-pass sections give L1 and L2. Three Gilbert
multipliers scale L0, L1 and L2 by weights that arrive as differential voltages, and their output
currents meet in one summing load, which gives the estimate of the post-synaptic potential. A
weak-inversion beta multiplier sets every transconductance from one trimmed rppd resistor, so gm/C,
and with it the 100 Hz pole, holds from 0 to 70 C and from 2.5 to 3.6 V. Every device is a
thick-oxide (sg13_hv) transistor, and the channel draws about 1.2 uW at 3.0 V.

The architecture is the Laguerre expansion of Volterra kernels of Ghaderi ("A Biomimetic Approach
to Non-Linear Signal Processing in Ultra Low Power Analog Circuits", sections 5.2 and 5.5), carried
to SG13G2 at p = 2 pi 100 per second. Here the all-pass section's factor of 2 sits in its lowpass
core, so its output stage is three equal transconductances with a bleeder on the diode load.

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

All figures are from the schematic (transistors with estimated wire loads and MIM plate
parasitics), from `signoff sim signoff/lagwell.toml BENCH --corner CORNER` runs of the bench named
in the row on this revision. The trim code is 16 except in the pole row, which chooses one code
per process corner at 27 C and 3.0 V (16 at tt, 6 at ss, 27 at ff). The impulse rows give the
worst of the 10 mismatch samples and, in brackets, the nominal run.

| row (bench) | limit | tt_27C_3v0 | ss_0C_2v5 | ff_70C_3v6 |
|---|---|---|---|---|
| pole (pole), 0 to 70 C, 2.5 to 3.6 V | 90 to 110 Hz | 96.6 to 102.2 Hz | 97.2 to 102.7 Hz | 95.8 to 101.3 Hz |
| impulse_l0 (impulse) | 5 % | 0.56 % (0.53) | 0.53 % (0.49) | 0.62 % (0.59) |
| impulse_l1 (impulse) | 5 % | **13.7 %** (1.77) | **15.6 %** (1.84) | **11.8 %** (2.12) |
| impulse_l2 (impulse) | 5 % | **33.1 %** (2.78) | **40.0 %** (3.01) | **26.7 %** (3.52) |
| weights (weights), sets 1 to 3 | 10 % | 1.28 % | 1.39 % | 1.22 % |
| weights_wcm (weights), wcm -100 and +100 mV | 10 % | 1.29 % | 1.41 % | 1.23 % |
| thd (thd), 10 mV peak, 50 Hz, L2 | -40 dBc | -51.8 dBc | -51.3 dBc | -53.9 dBc |
| noise (noise), L2, 1 Hz to 1 kHz | 200 uVrms | 127.4 uVrms | 121.9 uVrms | 138.0 uVrms |
| power (power) | 2.2 uW | 1.22 uW | | |
| cmfb_pm (cmfb), every loop | 50 deg | 87.7 deg | 87.7 deg | 87.6 deg |
| ramp (ramp), common-mode settling | 50 ms | 0.51 ms | 0.65 ms | 0.33 ms |
| startup (startup), bias current ratio | 0.7 to 1.3 | 1.024 | 1.024 | 1.028 |
| startup_leak (startup) | 1 nA | below 1e-13 nA | below 1e-17 nA | 7.7e-10 nA |
| function_typ (spikes), worst Laguerre output | 5 % | 2.72 % | 2.95 % | 3.46 % |
| function (spikes), summed output | 10 % | 1.19 % | 1.42 % | 1.24 % |
| allpass_gain (blocks), at 10 Hz | 0.98 to 1.02 | 1.006 | 1.008 | 1.009 |
| wideband_pole (blocks), lowest | 50 kHz | 63.5 kHz | 57.6 kHz | 64.1 kHz |
| model | 3 % | not built | not built | not built |

Figures in bold miss their limit and stand in signoff/pending. The impulse rows fail under
mismatch only, because the all-pass gain spreads far beyond its budget. The gm cell's 10 um2 tails
are the expected cause, and the fix (tails as arrays of unit fingers) is the next piece of work
(doc/notes, "All-pass gain spread under mismatch"). function_typ is judged at
tt_27C_3v0 alone; the other corners' figures are given for reference.

## Running it

On a fresh machine with the kit under $PDK_ROOT, ngspice 45 and signoff on the path:

```
make typ          # whole channel at typical: fitted pole and error of L0, L1 and L2
bash .ci/run      # CI: tables, pytest (make test), signoff run, pending list
```

`make test` runs the pytest suite alone, `make tables` regenerates the gm/ID tables in tables/, and
`make cells` runs each block's own bench in benches/cells/.

The project needs `signoff`, the sign-off command of this workplace, which runs every bench of
signoff/lagwell.toml at the three locked corners and holds each figure to the specification. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss
stands in signoff/pending, which CI prints. Two whole CI runs on 8 cores took 7 min 59 s and 10 min 3
s (.ci/run on clean clones with an empty HOME, 2026-12-24), within the 30 minutes that review R16
allows.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 2.5 to 3.6 V | the implant's rectified rail |
| trim4 to trim0 | input | static, vss or vdd | pole trim, 32 codes of about 2 % each. A higher code gives a lower pole, and code 16 is the untrimmed middle |
| inp, inn | input | common mode at vcm | differential spike train, spikes of 50 mV and 100 us. The benches drive each pin through 10 kOhm |
| w0p/w0n, w1p/w1n, w2p/w2n | input | common mode at wcm, within 100 mV | weights of L0, L1 and L2, full scale 50 mV differential |
| outp, outn | output | one diode voltage above vss | post-synaptic estimate, drives a comparator input of 0.5 pF a side |
| vcm | output | 0.466 V at tt_27C_3v0 | common-mode level for the input pins |
| wcm | output | 1.061 V at tt_27C_3v0 | common-mode level for the weight pins |

vcm and wcm are bias outputs for the host's input and weight drivers and carry no load current.
Their levels are from the power bench at tt_27C_3v0 (schematic).

## Blocks

| block | file | what it does |
|---|---|---|
| bias | cells/lagwell_bias.sp | beta multiplier, K = 8, with a start-up that switches off, 32 geometric rppd taps (ratio 1.02) and a 5-bit transmission-gate tree mux, vcm and wcm replicas |
| gm cell | cells/lagwell_gm.sp | weak-inversion pMOS pair with triode degeneration, wells on the sources |
| CMFB | cells/lagwell_cmfb.sp | one sense pair a side against vcm, drives the integrating-node sinks |
| lowpass | cells/lagwell_lp.sp | gm1 and gm2 into Cd = 12 pF, L0 = G/(1 + s/p) |
| all-pass | cells/lagwell_ap.sp | lowpass core of gain 2 and an output stage gm3 = gm5 = gm4, (p - s)/(p + s) |
| Gilbert cell | cells/lagwell_gilbert.sp | pMOS weight pair with triode degeneration over a Laguerre quad |
| summing load | cells/lagwell_sum.sp | diode loads with bleeders, pole above 50 kHz into 0.5 pF |
| channel | cells/lagwell_channel.sp | instantiates the blocks above |

The summing load's port is its output pair, and the three Gilbert cells' currents meet on it. The
architecture drew separate current ports (iop, ion), which a load wired as a diode does not need.

Lagwell has no clocked logic, so the sign-off's logic checks (self-checking bench, reset test,
OpenROAD flow) do not apply.

## Layout of the project

cells/ holds one block a file, benches/ the ngspice decks and command benches (benches/cells/ the
blocks' own benches), lagwell/ the Python package (raw-file reader, ideal Laguerre functions, pole
fit, NRMSE, THD, spike trains, gm/ID tables), tables/ the generated gm/ID tables, signoff/ the
configuration, the locked limits and the pending list, tests/ the pytest suite with its cases, and
doc/ the design review table and the design notes.
