# Power at the typical trim code

## Fault

The power bench ran at code 16, the untrimmed middle of the string. A typical part does not run
there: at tt_27C_3v0, 27 C and 3.0 V the L0 pole reads 96.07 Hz at code 16 and 99.99 Hz at code
14, so the pole row trims a typical part to code 14 (pole bench, `signoff sim signoff/lagwell.toml
pole --corner tt_27C_3v0` at commit daef248, extracted core). Every current of the channel is a
copy of the bias reference, which rises by the tap ratio of about 2 % with each code down, so the
trimmed channel drew about 4 % more than the bench saw. With the bench at the code that the pole
bench chooses for the corner at 27 C and 3.0 V, the power row read 2.2131 uW (737.7 nA) against
2.2 uW, where code 16 gave 2.127 uW (power bench, `signoff sim ... power --corner tt_27C_3v0` at
commit 0bb6db4, whose bench is the only change from daef248, extracted core).

## Cause

The pole is gm/C, so re-centring the string alone would leave the same current at 100 Hz. What is
left to take is current that sets no gm. The bias cell drew 134.5 nA at code 16 against its
110 nA allocation (benches/cells/lagwell_bias_tb.sp at daef248, schematic), and most of it was the
reference: two branches of 46.5 nA at code 16 and about 48.4 nA at code 14, where the
architecture gives each branch 40 nA. The reference devices were 50 units each (XMunit, XMmirror,
XMpbias, and XMwide of 400), so the branches carried 50 unit currents where the copies need only
the unit's current density.

## Fix (attempt 1)

The reference devices are 40 units each (XMunit, XMmirror and XMpbias 40, XMwide 320, the
cascode 16 um instead of 20 um), and the string is 1.25 times longer (tap0_length 2122 um instead
of 1697 um). Every device of the reference keeps its current density, so pbias, nbias and each
copy stay where they were, and each code keeps its pole. The bias cell bench at code 16 reads:

| figure | before (daef248) | after |
|---|---|---|
| reference branch, iref_na | 46.53 nA | 37.22 nA |
| bias cell supply current, idd_na | 134.5 nA | 115.8 nA |
| one PU copy, iu_na | 0.93290 nA | 0.93281 nA |
| bias ratio, iref_ratio | 1.0234 | 1.0237 |
| mux drop against the tap | 0.142 % | 0.114 % |

The first cut had tap0_length at 2121 um, 1.25 times the old length rounded down. Its copies ran
0.04 % high, which was enough to move ss_0C_2v5's trim from code 4 (101.0 Hz, against 98.96 Hz at
code 5) to code 5, and with it that corner's poles from 97.85 to 103.05 Hz to 95.96 to 101.04 Hz.
2122 um brings the copies back within 0.01 % and the trim back to code 4.

## Runs after the fix

Each run is `signoff sim signoff/lagwell.toml BENCH --corner CORNER` on the working tree of the
fix, with the drawn core extracted where the bench holds it (all but the multiplier bench).

| row | before | after |
|---|---|---|
| power at the trim code, tt_27C_3v0 | 2.2131 uW at code 14 | 2.1547 uW at code 14 (718.2 nA) |
| pole, ss_0C_2v5 | 97.847 to 103.05 Hz, code 4 | 97.854 to 103.04 Hz, code 4 |
| pole, tt_27C_3v0 | 96.864 to 102.11 Hz, code 14 | 96.862 to 102.09 Hz, code 14 |
| pole, ff_70C_3v6 | 97.482 to 102.70 Hz | 97.393 to 102.69 Hz |
| startup rows, three corners | 1.024 to 1.028 | 1.024 to 1.028 (tap0_length 2121 um, heavy lines 295 and 77 pF) |
| startup_leak | 0.0018 to 0.47 pA | 0.0018 to 0.47 pA (as above) |
| startup_open | 143 to 3118 nA | 143 to 3118 nA (as above) |
| multiplier_gain, ss_0C_2v5 | 26 of 27 points, the one at 27 C and 2.5 V stops | 26 of 27 points, the one at 0 C and 2.5 V stops |

The "before" poles and multiplier points are the same benches run at commit daef248, the startup
figures are from the signoff run at commit b32e5c1, and the power figure is the run at 0bb6db4. Both
multiplier runs stop with a timestep too small at nbias during the start-up's hand-over in one
point (pending, multiplier_gain); the points that run read 0.7807 to 0.8049 after the fix.

The sensitivity run (`make sensitivity`, tt_27C_3v0, schematic) reads a section-gain sigma of
1.59 % before and after, since the bias's devices move the gain by at most 0.004 % a sigma. Their
pull on the output loop's controlled sink grows with their smaller area, from 0.56 and 1.01 NU a
sigma (mirror and nMOS diode) to 0.63 and 1.13, and the loop has to cover 4.16 NU at 3 sigma
instead of 3.78 NU, against a sink at 6.82 NU with a range of 0 to 12 NU. The K pair's own offset
is about 0.7 % of I_ref (0.35 mV on XMunit and 0.12 mV on XMwide against UT ln 8 = 53.8 mV), which
the trim takes up. The core is not touched, so its layout, area and coupling stand as they were,
and the model's parameters, which come from block simulations on the same copies, move by the
copies' 0.01 %; make model was not rerun.

The signoff run of signoff/lagwell.toml at commit ac69aac met every row that it met at b32e5c1, with
the power row at 2.1547 uW, the pole at 96.862 to 103.04 Hz and impulse_l2 at 3.081 % (ss_0C_2v5,
sample 9), and the planted start-up fault still caught by the ramp and power rows. The README's
results give the rest. In that run the multiplier bench stopped three points at 0 C and 2.5 V
(ss_0C_2v5 with wshift 0, tt_27C_3v0 with wshift -0.1 and +0.1) with a timestep too small at nbias,
where the working-tree run had stopped one, so the smaller reference had made the bench's
numerical trouble at the end of the ramp worse. The bench now sets ngspice's gmin to 1e-15, and
all 81 points read 0.7807 to 0.8086 (note: operating points with the rebuilt start-up).
