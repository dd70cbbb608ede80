# Crossings

Each block's shortest bench was run once at the corners that the three locked corners do
not cover, on the schematic, by `make crossings` (benches/crossings.py, which wrote this
file). The corners are defined in benches/crossings.toml; input common-mode offsets use the
bench parameter incm. Every figure below is signoff's own judgement of the row at that case,
except the impulse bench's, whose rows are judged on mismatch samples only, so its nominal
figures are given as printed. Each command names the commit it ran at.

## ss_0C_3v6

Slow and cold at the high supply (corner ss_0C_2v5, 0 C, 3.6 V)

| bench | row | worst | limit | status |
|---|---|---|---|---|
| startup | bias core current after a supply ramp divided by UT ln K over the resistance measured in the same run | 1.025  | at least 0.7, at most 1.3 | met on the schematic |
| startup | start-up injection into the core after each supply ramp (100 us, 10 ms, 100 ms) and after the knock-out | 9.137e-18 nA | at most 1 | met on the schematic |
| startup | bias core current over UT ln K / R, read 9 to 10 ms after the core's gates were released from 1 ms pulled to the rails at a steady supply | 1.025  | at least 0.7, at most 1.3 | met on the schematic |
| startup | bias core current over UT ln K / R, read 4 to 5 ms after the end of a 100 ms supply ramp | 1.025  | at least 0.7, at most 1.3 | met on the schematic |
| blocks | gain of each all-pass section at 10 Hz | 0.9957  | at least 0.98, at most 1.02 | met on the schematic |
| blocks | pole of each all-pass output and of the summing output with its real load | 72.86 kHz | at least 50 | met on the schematic |
| cmfb | phase margin of every common-mode feedback loop, one value printed for each loop | 65.16 deg | at least 50 | met on the schematic |
| pole | L0 pole after one trim code per process corner, chosen at 27 C and 3.0 V | 101.73 Hz | at least 90, at most 110 | met on the schematic |
| pole | stretch: L0 pole within 5 percent | 101.73 Hz | at least 95, at most 105 | met on the schematic (stretch) |
| multiplier | gain from L to the summed output with every weight at +50 mV, times T / 300 K, within 10 percent of typical; typical is 0.797, from this bench at tt_27C_3v0 with 27 C, 3.0 V and wshift 0 (0.9 and 1.1 times that) | 0.80479  | at least 0.717, at most 0.877 | met on the schematic |
| impulse | figures as printed, rows judged on mismatch samples only | l0_offset_mv=-0.0002105, l1_offset_mv=-0.0001891, l2_offset_mv=-0.0001406, l0_pole_hz=85.07, l0_nrmse_pct=0.4997, l1_pole_hz=85.55, l1_nrmse_pct=1.234, l2_pole_hz=85.24, l2_nrmse_pct=1.764, gain=16.14  |  | printed |
| noise | L2 differential output noise from 1 Hz to 1 kHz, from .noise | 78.059 uVrms | at most 200 | met on the schematic |
| thd | THD at L2 for a 10 mV peak differential input at 50 Hz | -60.62 dBc | at most -40 | met on the schematic |
| thd | stretch: THD at L2 | -60.62 dBc | at most -46 | met on the schematic (stretch) |

Commands:

```
signoff sim benches/crossings.toml startup --corner ss_0C_2v5 --schematic --samples 0 -j 1 --out build/crossings/ss_0C_3v6_startup --at temp=0 --at vdd=3.6 --at wshift=0  # at 8939dce
signoff sim benches/crossings.toml blocks --corner ss_0C_2v5 --schematic --samples 0 -j 1 --out build/crossings/ss_0C_3v6_blocks --at temp=0 --at vdd=3.6 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml cmfb --corner ss_0C_2v5 --schematic --samples 0 -j 1 --out build/crossings/ss_0C_3v6_cmfb --at temp=0 --at vdd=3.6 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml pole --corner ss_0C_2v5 --schematic --samples 0 -j 1 --out build/crossings/ss_0C_3v6_pole --at temp=0 --at vdd=3.6 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml multiplier --corner ss_0C_2v5 --schematic --samples 0 -j 1 --out build/crossings/ss_0C_3v6_multiplier --at temp=0 --at vdd=3.6 --at wshift=0  # at 33b9335
signoff sim benches/crossings.toml impulse --corner ss_0C_2v5 --schematic --samples 0 -j 1 --out build/crossings/ss_0C_3v6_impulse --at temp=0 --at vdd=3.6 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml noise --corner ss_0C_2v5 --schematic --samples 0 -j 1 --out build/crossings/ss_0C_3v6_noise --at temp=0 --at vdd=3.6 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml thd --corner ss_0C_2v5 --schematic --samples 0 -j 1 --out build/crossings/ss_0C_3v6_thd --at temp=0 --at vdd=3.6 --at wshift=0  # at fa2fdf8
```

## ff_70C_2v5

Fast and hot at the low supply (corner ff_70C_3v6, 70 C, 2.5 V)

| bench | row | worst | limit | status |
|---|---|---|---|---|
| startup | bias core current after a supply ramp divided by UT ln K over the resistance measured in the same run | 1.024  | at least 0.7, at most 1.3 | met on the schematic |
| startup | start-up injection into the core after each supply ramp (100 us, 10 ms, 100 ms) and after the knock-out | 8.015e-10 nA | at most 1 | met on the schematic |
| startup | bias core current over UT ln K / R, read 9 to 10 ms after the core's gates were released from 1 ms pulled to the rails at a steady supply | 1.024  | at least 0.7, at most 1.3 | met on the schematic |
| startup | bias core current over UT ln K / R, read 4 to 5 ms after the end of a 100 ms supply ramp | 1.024  | at least 0.7, at most 1.3 | met on the schematic |
| blocks | gain of each all-pass section at 10 Hz | 0.994  | at least 0.98, at most 1.02 | met on the schematic |
| blocks | pole of each all-pass output and of the summing output with its real load | 80.42 kHz | at least 50 | met on the schematic |
| cmfb | phase margin of every common-mode feedback loop, one value printed for each loop | 65.96 deg | at least 50 | met on the schematic |
| pole | L0 pole after one trim code per process corner, chosen at 27 C and 3.0 V | 96.965 Hz | at least 90, at most 110 | met on the schematic |
| pole | stretch: L0 pole within 5 percent | 96.965 Hz | at least 95, at most 105 | met on the schematic (stretch) |
| multiplier | gain from L to the summed output with every weight at +50 mV, times T / 300 K, within 10 percent of typical; typical is 0.797, from this bench at tt_27C_3v0 with 27 C, 3.0 V and wshift 0 (0.9 and 1.1 times that) | 0.78902  | at least 0.717, at most 0.877 | met on the schematic |
| impulse | figures as printed, rows judged on mismatch samples only | l0_offset_mv=-0.0001015, l1_offset_mv=-0.0001272, l2_offset_mv=-0.0001055, l0_pole_hz=120.9, l0_nrmse_pct=0.5933, l1_pole_hz=121.8, l1_nrmse_pct=1.385, l2_pole_hz=121.4, l2_nrmse_pct=1.936, gain=19.4  |  | printed |
| noise | L2 differential output noise from 1 Hz to 1 kHz, from .noise | 91.513 uVrms | at most 200 | met on the schematic |
| thd | THD at L2 for a 10 mV peak differential input at 50 Hz | -62.6 dBc | at most -40 | met on the schematic |
| thd | stretch: THD at L2 | -62.6 dBc | at most -46 | met on the schematic (stretch) |

Commands:

```
signoff sim benches/crossings.toml startup --corner ff_70C_3v6 --schematic --samples 0 -j 1 --out build/crossings/ff_70C_2v5_startup --at temp=70 --at vdd=2.5 --at wshift=0  # at 8939dce
signoff sim benches/crossings.toml blocks --corner ff_70C_3v6 --schematic --samples 0 -j 1 --out build/crossings/ff_70C_2v5_blocks --at temp=70 --at vdd=2.5 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml cmfb --corner ff_70C_3v6 --schematic --samples 0 -j 1 --out build/crossings/ff_70C_2v5_cmfb --at temp=70 --at vdd=2.5 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml pole --corner ff_70C_3v6 --schematic --samples 0 -j 1 --out build/crossings/ff_70C_2v5_pole --at temp=70 --at vdd=2.5 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml multiplier --corner ff_70C_3v6 --schematic --samples 0 -j 1 --out build/crossings/ff_70C_2v5_multiplier --at temp=70 --at vdd=2.5 --at wshift=0  # at 33b9335
signoff sim benches/crossings.toml impulse --corner ff_70C_3v6 --schematic --samples 0 -j 1 --out build/crossings/ff_70C_2v5_impulse --at temp=70 --at vdd=2.5 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml noise --corner ff_70C_3v6 --schematic --samples 0 -j 1 --out build/crossings/ff_70C_2v5_noise --at temp=70 --at vdd=2.5 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml thd --corner ff_70C_3v6 --schematic --samples 0 -j 1 --out build/crossings/ff_70C_2v5_thd --at temp=70 --at vdd=2.5 --at wshift=0  # at fa2fdf8
```

## tt_27C_3v0_rcwcs

Typical mos, slow resistors and capacitors (corner tt_27C_3v0_rcwcs, 27 C, 3.0 V)

| bench | row | worst | limit | status |
|---|---|---|---|---|
| startup | bias core current after a supply ramp divided by UT ln K over the resistance measured in the same run | 1.022  | at least 0.7, at most 1.3 | met on the schematic |
| startup | start-up injection into the core after each supply ramp (100 us, 10 ms, 100 ms) and after the knock-out | 5.161e-14 nA | at most 1 | met on the schematic |
| startup | bias core current over UT ln K / R, read 9 to 10 ms after the core's gates were released from 1 ms pulled to the rails at a steady supply | 1.022  | at least 0.7, at most 1.3 | met on the schematic |
| startup | bias core current over UT ln K / R, read 4 to 5 ms after the end of a 100 ms supply ramp | 1.022  | at least 0.7, at most 1.3 | met on the schematic |
| blocks | gain of each all-pass section at 10 Hz | 0.9953  | at least 0.98, at most 1.02 | met on the schematic |
| blocks | pole of each all-pass output and of the summing output with its real load | 70.85 kHz | at least 50 | met on the schematic |
| cmfb | phase margin of every common-mode feedback loop, one value printed for each loop | 65.92 deg | at least 50 | met on the schematic |
| pole | L0 pole after one trim code per process corner, chosen at 27 C and 3.0 V | 100.44 Hz | at least 90, at most 110 | met on the schematic |
| pole | stretch: L0 pole within 5 percent | 100.44 Hz | at least 95, at most 105 | met on the schematic (stretch) |
| multiplier | gain from L to the summed output with every weight at +50 mV, times T / 300 K, within 10 percent of typical; typical is 0.797, from this bench at tt_27C_3v0 with 27 C, 3.0 V and wshift 0 (0.9 and 1.1 times that) | 0.80397  | at least 0.717, at most 0.877 | met on the schematic |
| impulse | figures as printed, rows judged on mismatch samples only | l0_offset_mv=-0.0001858, l1_offset_mv=-0.0001761, l2_offset_mv=-3.492e-05, l0_pole_hz=83.97, l0_nrmse_pct=0.5436, l1_pole_hz=84.48, l1_nrmse_pct=1.294, l2_pole_hz=84.2, l2_nrmse_pct=1.828, gain=16.12  |  | printed |
| noise | L2 differential output noise from 1 Hz to 1 kHz, from .noise | 81.392 uVrms | at most 200 | met on the schematic |
| thd | THD at L2 for a 10 mV peak differential input at 50 Hz | -62.96 dBc | at most -40 | met on the schematic |
| thd | stretch: THD at L2 | -62.96 dBc | at most -46 | met on the schematic (stretch) |

Commands:

```
signoff sim benches/crossings.toml startup --corner tt_27C_3v0_rcwcs --schematic --samples 0 -j 1 --out build/crossings/tt_27C_3v0_rcwcs_startup --at temp=27 --at vdd=3.0 --at wshift=0  # at 8939dce
signoff sim benches/crossings.toml blocks --corner tt_27C_3v0_rcwcs --schematic --samples 0 -j 1 --out build/crossings/tt_27C_3v0_rcwcs_blocks --at temp=27 --at vdd=3.0 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml cmfb --corner tt_27C_3v0_rcwcs --schematic --samples 0 -j 1 --out build/crossings/tt_27C_3v0_rcwcs_cmfb --at temp=27 --at vdd=3.0 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml pole --corner tt_27C_3v0_rcwcs --schematic --samples 0 -j 1 --out build/crossings/tt_27C_3v0_rcwcs_pole --at temp=27 --at vdd=3.0 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml multiplier --corner tt_27C_3v0_rcwcs --schematic --samples 0 -j 1 --out build/crossings/tt_27C_3v0_rcwcs_multiplier --at temp=27 --at vdd=3.0 --at wshift=0  # at 33b9335
signoff sim benches/crossings.toml impulse --corner tt_27C_3v0_rcwcs --schematic --samples 0 -j 1 --out build/crossings/tt_27C_3v0_rcwcs_impulse --at temp=27 --at vdd=3.0 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml noise --corner tt_27C_3v0_rcwcs --schematic --samples 0 -j 1 --out build/crossings/tt_27C_3v0_rcwcs_noise --at temp=27 --at vdd=3.0 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml thd --corner tt_27C_3v0_rcwcs --schematic --samples 0 -j 1 --out build/crossings/tt_27C_3v0_rcwcs_thd --at temp=27 --at vdd=3.0 --at wshift=0  # at fa2fdf8
```

## tt_27C_3v0_rcbcs

Typical mos, fast resistors and capacitors (corner tt_27C_3v0_rcbcs, 27 C, 3.0 V)

| bench | row | worst | limit | status |
|---|---|---|---|---|
| startup | bias core current after a supply ramp divided by UT ln K over the resistance measured in the same run | 1.027  | at least 0.7, at most 1.3 | met on the schematic |
| startup | start-up injection into the core after each supply ramp (100 us, 10 ms, 100 ms) and after the knock-out | 3.797e-14 nA | at most 1 | met on the schematic |
| startup | bias core current over UT ln K / R, read 9 to 10 ms after the core's gates were released from 1 ms pulled to the rails at a steady supply | 1.027  | at least 0.7, at most 1.3 | met on the schematic |
| startup | bias core current over UT ln K / R, read 4 to 5 ms after the end of a 100 ms supply ramp | 1.027  | at least 0.7, at most 1.3 | met on the schematic |
| blocks | gain of each all-pass section at 10 Hz | 0.9951  | at least 0.98, at most 1.02 | met on the schematic |
| blocks | pole of each all-pass output and of the summing output with its real load | 84.06 kHz | at least 50 | met on the schematic |
| cmfb | phase margin of every common-mode feedback loop, one value printed for each loop | 65.23 deg | at least 50 | met on the schematic |
| pole | L0 pole after one trim code per process corner, chosen at 27 C and 3.0 V | 99.511 Hz | at least 90, at most 110 | met on the schematic |
| pole | stretch: L0 pole within 5 percent | 99.511 Hz | at least 95, at most 105 | met on the schematic (stretch) |
| multiplier | gain from L to the summed output with every weight at +50 mV, times T / 300 K, within 10 percent of typical; typical is 0.797, from this bench at tt_27C_3v0 with 27 C, 3.0 V and wshift 0 (0.9 and 1.1 times that) | 0.78913  | at least 0.717, at most 0.877 | met on the schematic |
| impulse | figures as printed, rows judged on mismatch samples only | l0_offset_mv=-0.0001391, l1_offset_mv=-0.0001645, l2_offset_mv=-0.0001229, l0_pole_hz=124.1, l0_nrmse_pct=0.522, l1_pole_hz=125, l1_nrmse_pct=1.271, l2_pole_hz=124.6, l2_nrmse_pct=1.769, gain=19.55  |  | printed |
| noise | L2 differential output noise from 1 Hz to 1 kHz, from .noise | 85.688 uVrms | at most 200 | met on the schematic |
| thd | THD at L2 for a 10 mV peak differential input at 50 Hz | -59.68 dBc | at most -40 | met on the schematic |
| thd | stretch: THD at L2 | -59.68 dBc | at most -46 | met on the schematic (stretch) |

Commands:

```
signoff sim benches/crossings.toml startup --corner tt_27C_3v0_rcbcs --schematic --samples 0 -j 1 --out build/crossings/tt_27C_3v0_rcbcs_startup --at temp=27 --at vdd=3.0 --at wshift=0  # at 8939dce
signoff sim benches/crossings.toml blocks --corner tt_27C_3v0_rcbcs --schematic --samples 0 -j 1 --out build/crossings/tt_27C_3v0_rcbcs_blocks --at temp=27 --at vdd=3.0 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml cmfb --corner tt_27C_3v0_rcbcs --schematic --samples 0 -j 1 --out build/crossings/tt_27C_3v0_rcbcs_cmfb --at temp=27 --at vdd=3.0 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml pole --corner tt_27C_3v0_rcbcs --schematic --samples 0 -j 1 --out build/crossings/tt_27C_3v0_rcbcs_pole --at temp=27 --at vdd=3.0 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml multiplier --corner tt_27C_3v0_rcbcs --schematic --samples 0 -j 1 --out build/crossings/tt_27C_3v0_rcbcs_multiplier --at temp=27 --at vdd=3.0 --at wshift=0  # at 33b9335
signoff sim benches/crossings.toml impulse --corner tt_27C_3v0_rcbcs --schematic --samples 0 -j 1 --out build/crossings/tt_27C_3v0_rcbcs_impulse --at temp=27 --at vdd=3.0 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml noise --corner tt_27C_3v0_rcbcs --schematic --samples 0 -j 1 --out build/crossings/tt_27C_3v0_rcbcs_noise --at temp=27 --at vdd=3.0 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml thd --corner tt_27C_3v0_rcbcs --schematic --samples 0 -j 1 --out build/crossings/tt_27C_3v0_rcbcs_thd --at temp=27 --at vdd=3.0 --at wshift=0  # at fa2fdf8
```

## ss_0C_2v5_rcbcs

Slow mos, fast resistors and capacitors (corner ss_0C_2v5_rcbcs, 0 C, 2.5 V)

| bench | row | worst | limit | status |
|---|---|---|---|---|
| startup | bias core current after a supply ramp divided by UT ln K over the resistance measured in the same run | 1.029  | at least 0.7, at most 1.3 | met on the schematic |
| startup | start-up injection into the core after each supply ramp (100 us, 10 ms, 100 ms) and after the knock-out | 5.533e-18 nA | at most 1 | met on the schematic |
| startup | bias core current over UT ln K / R, read 9 to 10 ms after the core's gates were released from 1 ms pulled to the rails at a steady supply | 1.029  | at least 0.7, at most 1.3 | met on the schematic |
| startup | bias core current over UT ln K / R, read 4 to 5 ms after the end of a 100 ms supply ramp | 1.029  | at least 0.7, at most 1.3 | met on the schematic |
| blocks | gain of each all-pass section at 10 Hz | 0.9955  | at least 0.98, at most 1.02 | met on the schematic |
| blocks | pole of each all-pass output and of the summing output with its real load | 86.14 kHz | at least 50 | met on the schematic |
| cmfb | phase margin of every common-mode feedback loop, one value printed for each loop | 64.31 deg | at least 50 | met on the schematic |
| pole | L0 pole after one trim code per process corner, chosen at 27 C and 3.0 V | 102.55 Hz | at least 90, at most 110 | met on the schematic |
| pole | stretch: L0 pole within 5 percent | 102.55 Hz | at least 95, at most 105 | met on the schematic (stretch) |
| multiplier | gain from L to the summed output with every weight at +50 mV, times T / 300 K, within 10 percent of typical; typical is 0.797, from this bench at tt_27C_3v0 with 27 C, 3.0 V and wshift 0 (0.9 and 1.1 times that) | 0.78977  | at least 0.717, at most 0.877 | met on the schematic |
| impulse | figures as printed, rows judged on mismatch samples only | l0_offset_mv=-0.0001513, l1_offset_mv=-0.0001858, l2_offset_mv=-0.0001475, l0_pole_hz=125.4, l0_nrmse_pct=0.4725, l1_pole_hz=126.3, l1_nrmse_pct=1.217, l2_pole_hz=125.8, l2_nrmse_pct=1.731, gain=19.56  |  | printed |
| noise | L2 differential output noise from 1 Hz to 1 kHz, from .noise | 82.144 uVrms | at most 200 | met on the schematic |
| thd | THD at L2 for a 10 mV peak differential input at 50 Hz | -57.68 dBc | at most -40 | met on the schematic |
| thd | stretch: THD at L2 | -57.68 dBc | at most -46 | met on the schematic (stretch) |

Commands:

```
signoff sim benches/crossings.toml startup --corner ss_0C_2v5_rcbcs --schematic --samples 0 -j 1 --out build/crossings/ss_0C_2v5_rcbcs_startup --at temp=0 --at vdd=2.5 --at wshift=0  # at 8939dce
signoff sim benches/crossings.toml blocks --corner ss_0C_2v5_rcbcs --schematic --samples 0 -j 1 --out build/crossings/ss_0C_2v5_rcbcs_blocks --at temp=0 --at vdd=2.5 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml cmfb --corner ss_0C_2v5_rcbcs --schematic --samples 0 -j 1 --out build/crossings/ss_0C_2v5_rcbcs_cmfb --at temp=0 --at vdd=2.5 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml pole --corner ss_0C_2v5_rcbcs --schematic --samples 0 -j 1 --out build/crossings/ss_0C_2v5_rcbcs_pole --at temp=0 --at vdd=2.5 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml multiplier --corner ss_0C_2v5_rcbcs --schematic --samples 0 -j 1 --out build/crossings/ss_0C_2v5_rcbcs_multiplier --at temp=0 --at vdd=2.5 --at wshift=0  # at 33b9335
signoff sim benches/crossings.toml impulse --corner ss_0C_2v5_rcbcs --schematic --samples 0 -j 1 --out build/crossings/ss_0C_2v5_rcbcs_impulse --at temp=0 --at vdd=2.5 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml noise --corner ss_0C_2v5_rcbcs --schematic --samples 0 -j 1 --out build/crossings/ss_0C_2v5_rcbcs_noise --at temp=0 --at vdd=2.5 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml thd --corner ss_0C_2v5_rcbcs --schematic --samples 0 -j 1 --out build/crossings/ss_0C_2v5_rcbcs_thd --at temp=0 --at vdd=2.5 --at wshift=0  # at fa2fdf8
```

## ff_70C_3v6_rcwcs

Fast mos, slow resistors and capacitors (corner ff_70C_3v6_rcwcs, 70 C, 3.6 V)

| bench | row | worst | limit | status |
|---|---|---|---|---|
| startup | bias core current after a supply ramp divided by UT ln K over the resistance measured in the same run | 1.025  | at least 0.7, at most 1.3 | met on the schematic |
| startup | start-up injection into the core after each supply ramp (100 us, 10 ms, 100 ms) and after the knock-out | 1.342e-09 nA | at most 1 | met on the schematic |
| startup | bias core current over UT ln K / R, read 9 to 10 ms after the core's gates were released from 1 ms pulled to the rails at a steady supply | 1.025  | at least 0.7, at most 1.3 | met on the schematic |
| startup | bias core current over UT ln K / R, read 4 to 5 ms after the end of a 100 ms supply ramp | 1.025  | at least 0.7, at most 1.3 | met on the schematic |
| blocks | gain of each all-pass section at 10 Hz | 0.9941  | at least 0.98, at most 1.02 | met on the schematic |
| blocks | pole of each all-pass output and of the summing output with its real load | 67.75 kHz | at least 50 | met on the schematic |
| cmfb | phase margin of every common-mode feedback loop, one value printed for each loop | 67.57 deg | at least 50 | met on the schematic |
| pole | L0 pole after one trim code per process corner, chosen at 27 C and 3.0 V | 96.377 Hz | at least 90, at most 110 | met on the schematic |
| pole | stretch: L0 pole within 5 percent | 96.377 Hz | at least 95, at most 105 | met on the schematic (stretch) |
| multiplier | gain from L to the summed output with every weight at +50 mV, times T / 300 K, within 10 percent of typical; typical is 0.797, from this bench at tt_27C_3v0 with 27 C, 3.0 V and wshift 0 (0.9 and 1.1 times that) | 0.8065  | at least 0.717, at most 0.877 | met on the schematic |
| impulse | figures as printed, rows judged on mismatch samples only | l0_offset_mv=-0.0001505, l1_offset_mv=-0.0001377, l2_offset_mv=-0.000112, l0_pole_hz=82.16, l0_nrmse_pct=0.6063, l1_pole_hz=82.71, l1_nrmse_pct=1.393, l2_pole_hz=82.45, l2_nrmse_pct=1.947, gain=16.02  |  | printed |
| noise | L2 differential output noise from 1 Hz to 1 kHz, from .noise | 86.838 uVrms | at most 200 | met on the schematic |
| thd | THD at L2 for a 10 mV peak differential input at 50 Hz | -66.04 dBc | at most -40 | met on the schematic |
| thd | stretch: THD at L2 | -66.04 dBc | at most -46 | met on the schematic (stretch) |

Commands:

```
signoff sim benches/crossings.toml startup --corner ff_70C_3v6_rcwcs --schematic --samples 0 -j 1 --out build/crossings/ff_70C_3v6_rcwcs_startup --at temp=70 --at vdd=3.6 --at wshift=0  # at 8939dce
signoff sim benches/crossings.toml blocks --corner ff_70C_3v6_rcwcs --schematic --samples 0 -j 1 --out build/crossings/ff_70C_3v6_rcwcs_blocks --at temp=70 --at vdd=3.6 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml cmfb --corner ff_70C_3v6_rcwcs --schematic --samples 0 -j 1 --out build/crossings/ff_70C_3v6_rcwcs_cmfb --at temp=70 --at vdd=3.6 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml pole --corner ff_70C_3v6_rcwcs --schematic --samples 0 -j 1 --out build/crossings/ff_70C_3v6_rcwcs_pole --at temp=70 --at vdd=3.6 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml multiplier --corner ff_70C_3v6_rcwcs --schematic --samples 0 -j 1 --out build/crossings/ff_70C_3v6_rcwcs_multiplier --at temp=70 --at vdd=3.6 --at wshift=0  # at 33b9335
signoff sim benches/crossings.toml impulse --corner ff_70C_3v6_rcwcs --schematic --samples 0 -j 1 --out build/crossings/ff_70C_3v6_rcwcs_impulse --at temp=70 --at vdd=3.6 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml noise --corner ff_70C_3v6_rcwcs --schematic --samples 0 -j 1 --out build/crossings/ff_70C_3v6_rcwcs_noise --at temp=70 --at vdd=3.6 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml thd --corner ff_70C_3v6_rcwcs --schematic --samples 0 -j 1 --out build/crossings/ff_70C_3v6_rcwcs_thd --at temp=70 --at vdd=3.6 --at wshift=0  # at fa2fdf8
```

## sf_27C_3v0

Slow nmos, fast pmos (corner sf_27C_3v0, 27 C, 3.0 V)

| bench | row | worst | limit | status |
|---|---|---|---|---|
| startup | bias core current after a supply ramp divided by UT ln K over the resistance measured in the same run | 1.025  | at least 0.7, at most 1.3 | met on the schematic |
| startup | start-up injection into the core after each supply ramp (100 us, 10 ms, 100 ms) and after the knock-out | 1.13e-14 nA | at most 1 | met on the schematic |
| startup | bias core current over UT ln K / R, read 9 to 10 ms after the core's gates were released from 1 ms pulled to the rails at a steady supply | 1.025  | at least 0.7, at most 1.3 | met on the schematic |
| startup | bias core current over UT ln K / R, read 4 to 5 ms after the end of a 100 ms supply ramp | 1.025  | at least 0.7, at most 1.3 | met on the schematic |
| blocks | gain of each all-pass section at 10 Hz | 0.9952  | at least 0.98, at most 1.02 | met on the schematic |
| blocks | pole of each all-pass output and of the summing output with its real load | 76.55 kHz | at least 50 | met on the schematic |
| cmfb | phase margin of every common-mode feedback loop, one value printed for each loop | 66.05 deg | at least 50 | met on the schematic |
| pole | L0 pole after one trim code per process corner, chosen at 27 C and 3.0 V | 99.457 Hz | at least 90, at most 110 | met on the schematic |
| pole | stretch: L0 pole within 5 percent | 99.457 Hz | at least 95, at most 105 | met on the schematic (stretch) |
| multiplier | gain from L to the summed output with every weight at +50 mV, times T / 300 K, within 10 percent of typical; typical is 0.797, from this bench at tt_27C_3v0 with 27 C, 3.0 V and wshift 0 (0.9 and 1.1 times that) | 0.8094  | at least 0.717, at most 0.877 | met on the schematic |
| impulse | figures as printed, rows judged on mismatch samples only | l0_offset_mv=-0.0001673, l1_offset_mv=-0.0001695, l2_offset_mv=-0.0001174, l0_pole_hz=101.5, l0_nrmse_pct=0.534, l1_pole_hz=102.2, l1_nrmse_pct=1.286, l2_pole_hz=101.8, l2_nrmse_pct=1.793, gain=17.71  |  | printed |
| noise | L2 differential output noise from 1 Hz to 1 kHz, from .noise | 83.236 uVrms | at most 200 | met on the schematic |
| thd | THD at L2 for a 10 mV peak differential input at 50 Hz | -60.88 dBc | at most -40 | met on the schematic |
| thd | stretch: THD at L2 | -60.88 dBc | at most -46 | met on the schematic (stretch) |

Commands:

```
signoff sim benches/crossings.toml startup --corner sf_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/sf_27C_3v0_startup --at temp=27 --at vdd=3.0 --at wshift=0  # at 8939dce
signoff sim benches/crossings.toml blocks --corner sf_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/sf_27C_3v0_blocks --at temp=27 --at vdd=3.0 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml cmfb --corner sf_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/sf_27C_3v0_cmfb --at temp=27 --at vdd=3.0 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml pole --corner sf_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/sf_27C_3v0_pole --at temp=27 --at vdd=3.0 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml multiplier --corner sf_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/sf_27C_3v0_multiplier --at temp=27 --at vdd=3.0 --at wshift=0  # at 33b9335
signoff sim benches/crossings.toml impulse --corner sf_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/sf_27C_3v0_impulse --at temp=27 --at vdd=3.0 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml noise --corner sf_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/sf_27C_3v0_noise --at temp=27 --at vdd=3.0 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml thd --corner sf_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/sf_27C_3v0_thd --at temp=27 --at vdd=3.0 --at wshift=0  # at fa2fdf8
```

## fs_27C_3v0

Fast nmos, slow pmos (corner fs_27C_3v0, 27 C, 3.0 V)

| bench | row | worst | limit | status |
|---|---|---|---|---|
| startup | bias core current after a supply ramp divided by UT ln K over the resistance measured in the same run | 1.024  | at least 0.7, at most 1.3 | met on the schematic |
| startup | start-up injection into the core after each supply ramp (100 us, 10 ms, 100 ms) and after the knock-out | 1.93e-13 nA | at most 1 | met on the schematic |
| startup | bias core current over UT ln K / R, read 9 to 10 ms after the core's gates were released from 1 ms pulled to the rails at a steady supply | 1.024  | at least 0.7, at most 1.3 | met on the schematic |
| startup | bias core current over UT ln K / R, read 4 to 5 ms after the end of a 100 ms supply ramp | 1.024  | at least 0.7, at most 1.3 | met on the schematic |
| blocks | gain of each all-pass section at 10 Hz | 0.9952  | at least 0.98, at most 1.02 | met on the schematic |
| blocks | pole of each all-pass output and of the summing output with its real load | 77.14 kHz | at least 50 | met on the schematic |
| cmfb | phase margin of every common-mode feedback loop, one value printed for each loop | 65.16 deg | at least 50 | met on the schematic |
| pole | L0 pole after one trim code per process corner, chosen at 27 C and 3.0 V | 100.56 Hz | at least 90, at most 110 | met on the schematic |
| pole | stretch: L0 pole within 5 percent | 100.56 Hz | at least 95, at most 105 | met on the schematic (stretch) |
| multiplier | gain from L to the summed output with every weight at +50 mV, times T / 300 K, within 10 percent of typical; typical is 0.797, from this bench at tt_27C_3v0 with 27 C, 3.0 V and wshift 0 (0.9 and 1.1 times that) | 0.78913  | at least 0.717, at most 0.877 | met on the schematic |
| impulse | figures as printed, rows judged on mismatch samples only | l0_offset_mv=-0.0001576, l1_offset_mv=-0.0001681, l2_offset_mv=-0.0001371, l0_pole_hz=100.6, l0_nrmse_pct=0.5305, l1_pole_hz=101.3, l1_nrmse_pct=1.281, l2_pole_hz=100.9, l2_nrmse_pct=1.787, gain=17.63  |  | printed |
| noise | L2 differential output noise from 1 Hz to 1 kHz, from .noise | 83.581 uVrms | at most 200 | met on the schematic |
| thd | THD at L2 for a 10 mV peak differential input at 50 Hz | -60.91 dBc | at most -40 | met on the schematic |
| thd | stretch: THD at L2 | -60.91 dBc | at most -46 | met on the schematic (stretch) |

Commands:

```
signoff sim benches/crossings.toml startup --corner fs_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/fs_27C_3v0_startup --at temp=27 --at vdd=3.0 --at wshift=0  # at 8939dce
signoff sim benches/crossings.toml blocks --corner fs_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/fs_27C_3v0_blocks --at temp=27 --at vdd=3.0 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml cmfb --corner fs_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/fs_27C_3v0_cmfb --at temp=27 --at vdd=3.0 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml pole --corner fs_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/fs_27C_3v0_pole --at temp=27 --at vdd=3.0 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml multiplier --corner fs_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/fs_27C_3v0_multiplier --at temp=27 --at vdd=3.0 --at wshift=0  # at 33b9335
signoff sim benches/crossings.toml impulse --corner fs_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/fs_27C_3v0_impulse --at temp=27 --at vdd=3.0 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml noise --corner fs_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/fs_27C_3v0_noise --at temp=27 --at vdd=3.0 --at wshift=0  # at fa2fdf8
signoff sim benches/crossings.toml thd --corner fs_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/fs_27C_3v0_thd --at temp=27 --at vdd=3.0 --at wshift=0  # at fa2fdf8
```

## tt_incm_low

Input common mode 200 mv below vcm (corner tt_27C_3v0, 27 C, 3.0 V, incm=-0.2)

| bench | row | worst | limit | status |
|---|---|---|---|---|
| startup | bias core current after a supply ramp divided by UT ln K over the resistance measured in the same run | 1.024  | at least 0.7, at most 1.3 | met on the schematic |
| startup | start-up injection into the core after each supply ramp (100 us, 10 ms, 100 ms) and after the knock-out | 4.46e-14 nA | at most 1 | met on the schematic |
| startup | bias core current over UT ln K / R, read 9 to 10 ms after the core's gates were released from 1 ms pulled to the rails at a steady supply | 1.024  | at least 0.7, at most 1.3 | met on the schematic |
| startup | bias core current over UT ln K / R, read 4 to 5 ms after the end of a 100 ms supply ramp | 1.024  | at least 0.7, at most 1.3 | met on the schematic |
| blocks | gain of each all-pass section at 10 Hz | 0.9952  | at least 0.98, at most 1.02 | met on the schematic |
| blocks | pole of each all-pass output and of the summing output with its real load | 76.86 kHz | at least 50 | met on the schematic |
| cmfb | phase margin of every common-mode feedback loop, one value printed for each loop | 65.61 deg | at least 50 | met on the schematic |
| pole | L0 pole after one trim code per process corner, chosen at 27 C and 3.0 V | 99.033 Hz | at least 90, at most 110 | met on the schematic |
| pole | stretch: L0 pole within 5 percent | 99.033 Hz | at least 95, at most 105 | met on the schematic (stretch) |
| multiplier | gain from L to the summed output with every weight at +50 mV, times T / 300 K, within 10 percent of typical; typical is 0.797, from this bench at tt_27C_3v0 with 27 C, 3.0 V and wshift 0 (0.9 and 1.1 times that) | 0.7972  | at least 0.717, at most 0.877 | met on the schematic |
| impulse | figures as printed, rows judged on mismatch samples only | l0_offset_mv=-0.0001584, l1_offset_mv=-0.0001674, l2_offset_mv=-0.0001527, l0_pole_hz=101.2, l0_nrmse_pct=0.5367, l1_pole_hz=101.8, l1_nrmse_pct=1.297, l2_pole_hz=101.5, l2_nrmse_pct=1.815, gain=17.67  |  | printed |
| noise | L2 differential output noise from 1 Hz to 1 kHz, from .noise | 83.401 uVrms | at most 200 | met on the schematic |
| thd | THD at L2 for a 10 mV peak differential input at 50 Hz | -60.88 dBc | at most -40 | met on the schematic |
| thd | stretch: THD at L2 | -60.88 dBc | at most -46 | met on the schematic (stretch) |

Commands:

```
signoff sim benches/crossings.toml startup --corner tt_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/tt_incm_low_startup --at temp=27 --at vdd=3.0 --at wshift=0 --at incm=-0.2  # at 8939dce
signoff sim benches/crossings.toml blocks --corner tt_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/tt_incm_low_blocks --at temp=27 --at vdd=3.0 --at wshift=0 --at incm=-0.2  # at fa2fdf8
signoff sim benches/crossings.toml cmfb --corner tt_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/tt_incm_low_cmfb --at temp=27 --at vdd=3.0 --at wshift=0 --at incm=-0.2  # at fa2fdf8
signoff sim benches/crossings.toml pole --corner tt_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/tt_incm_low_pole --at temp=27 --at vdd=3.0 --at wshift=0 --at incm=-0.2  # at fa2fdf8
signoff sim benches/crossings.toml multiplier --corner tt_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/tt_incm_low_multiplier --at temp=27 --at vdd=3.0 --at wshift=0  # at 33b9335
signoff sim benches/crossings.toml impulse --corner tt_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/tt_incm_low_impulse --at temp=27 --at vdd=3.0 --at wshift=0 --at incm=-0.2  # at fa2fdf8
signoff sim benches/crossings.toml noise --corner tt_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/tt_incm_low_noise --at temp=27 --at vdd=3.0 --at wshift=0 --at incm=-0.2  # at fa2fdf8
signoff sim benches/crossings.toml thd --corner tt_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/tt_incm_low_thd --at temp=27 --at vdd=3.0 --at wshift=0 --at incm=-0.2  # at fa2fdf8
```

## tt_incm_high

Input common mode 200 mv above vcm (corner tt_27C_3v0, 27 C, 3.0 V, incm=0.2)

| bench | row | worst | limit | status |
|---|---|---|---|---|
| startup | bias core current after a supply ramp divided by UT ln K over the resistance measured in the same run | 1.024  | at least 0.7, at most 1.3 | met on the schematic |
| startup | start-up injection into the core after each supply ramp (100 us, 10 ms, 100 ms) and after the knock-out | 4.46e-14 nA | at most 1 | met on the schematic |
| startup | bias core current over UT ln K / R, read 9 to 10 ms after the core's gates were released from 1 ms pulled to the rails at a steady supply | 1.024  | at least 0.7, at most 1.3 | met on the schematic |
| startup | bias core current over UT ln K / R, read 4 to 5 ms after the end of a 100 ms supply ramp | 1.024  | at least 0.7, at most 1.3 | met on the schematic |
| blocks | gain of each all-pass section at 10 Hz | 0.9952  | at least 0.98, at most 1.02 | met on the schematic |
| blocks | pole of each all-pass output and of the summing output with its real load | 76.86 kHz | at least 50 | met on the schematic |
| cmfb | phase margin of every common-mode feedback loop, one value printed for each loop | 65.61 deg | at least 50 | met on the schematic |
| pole | L0 pole after one trim code per process corner, chosen at 27 C and 3.0 V | 99.033 Hz | at least 90, at most 110 | met on the schematic |
| pole | stretch: L0 pole within 5 percent | 99.033 Hz | at least 95, at most 105 | met on the schematic (stretch) |
| multiplier | gain from L to the summed output with every weight at +50 mV, times T / 300 K, within 10 percent of typical; typical is 0.797, from this bench at tt_27C_3v0 with 27 C, 3.0 V and wshift 0 (0.9 and 1.1 times that) | 0.7972  | at least 0.717, at most 0.877 | met on the schematic |
| impulse | figures as printed, rows judged on mismatch samples only | l0_offset_mv=-0.0001584, l1_offset_mv=-0.0001715, l2_offset_mv=-0.0001529, l0_pole_hz=101.1, l0_nrmse_pct=0.5353, l1_pole_hz=101.8, l1_nrmse_pct=1.295, l2_pole_hz=101.5, l2_nrmse_pct=1.813, gain=17.66  |  | printed |
| noise | L2 differential output noise from 1 Hz to 1 kHz, from .noise | 83.402 uVrms | at most 200 | met on the schematic |
| thd | THD at L2 for a 10 mV peak differential input at 50 Hz | -60.89 dBc | at most -40 | met on the schematic |
| thd | stretch: THD at L2 | -60.89 dBc | at most -46 | met on the schematic (stretch) |

Commands:

```
signoff sim benches/crossings.toml startup --corner tt_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/tt_incm_high_startup --at temp=27 --at vdd=3.0 --at wshift=0 --at incm=0.2  # at 8939dce
signoff sim benches/crossings.toml blocks --corner tt_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/tt_incm_high_blocks --at temp=27 --at vdd=3.0 --at wshift=0 --at incm=0.2  # at fa2fdf8
signoff sim benches/crossings.toml cmfb --corner tt_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/tt_incm_high_cmfb --at temp=27 --at vdd=3.0 --at wshift=0 --at incm=0.2  # at fa2fdf8
signoff sim benches/crossings.toml pole --corner tt_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/tt_incm_high_pole --at temp=27 --at vdd=3.0 --at wshift=0 --at incm=0.2  # at fa2fdf8
signoff sim benches/crossings.toml multiplier --corner tt_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/tt_incm_high_multiplier --at temp=27 --at vdd=3.0 --at wshift=0  # at 33b9335
signoff sim benches/crossings.toml impulse --corner tt_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/tt_incm_high_impulse --at temp=27 --at vdd=3.0 --at wshift=0 --at incm=0.2  # at fa2fdf8
signoff sim benches/crossings.toml noise --corner tt_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/tt_incm_high_noise --at temp=27 --at vdd=3.0 --at wshift=0 --at incm=0.2  # at fa2fdf8
signoff sim benches/crossings.toml thd --corner tt_27C_3v0 --schematic --samples 0 -j 1 --out build/crossings/tt_incm_high_thd --at temp=27 --at vdd=3.0 --at wshift=0 --at incm=0.2  # at fa2fdf8
```

## ss_incm_low

Input common mode 200 mv below vcm (corner ss_0C_2v5, 0 C, 2.5 V, incm=-0.2)

| bench | row | worst | limit | status |
|---|---|---|---|---|
| startup | bias core current after a supply ramp divided by UT ln K over the resistance measured in the same run | 1.024  | at least 0.7, at most 1.3 | met on the schematic |
| startup | start-up injection into the core after each supply ramp (100 us, 10 ms, 100 ms) and after the knock-out | 7.415e-18 nA | at most 1 | met on the schematic |
| startup | bias core current over UT ln K / R, read 9 to 10 ms after the core's gates were released from 1 ms pulled to the rails at a steady supply | 1.024  | at least 0.7, at most 1.3 | met on the schematic |
| startup | bias core current over UT ln K / R, read 4 to 5 ms after the end of a 100 ms supply ramp | 1.024  | at least 0.7, at most 1.3 | met on the schematic |
| blocks | gain of each all-pass section at 10 Hz | 0.9957  | at least 0.98, at most 1.02 | met on the schematic |
| blocks | pole of each all-pass output and of the summing output with its real load | 72.62 kHz | at least 50 | met on the schematic |
| cmfb | phase margin of every common-mode feedback loop, one value printed for each loop | 65.15 deg | at least 50 | met on the schematic |
| pole | L0 pole after one trim code per process corner, chosen at 27 C and 3.0 V | 101.45 Hz | at least 90, at most 110 | met on the schematic |
| pole | stretch: L0 pole within 5 percent | 101.45 Hz | at least 95, at most 105 | met on the schematic (stretch) |
| multiplier | gain from L to the summed output with every weight at +50 mV, times T / 300 K, within 10 percent of typical; typical is 0.797, from this bench at tt_27C_3v0 with 27 C, 3.0 V and wshift 0 (0.9 and 1.1 times that) | 0.80575  | at least 0.717, at most 0.877 | met on the schematic |
| impulse | figures as printed, rows judged on mismatch samples only | l0_offset_mv=-0.0002197, l1_offset_mv=-0.0001825, l2_offset_mv=-0.0001354, l0_pole_hz=84.86, l0_nrmse_pct=0.5032, l1_pole_hz=85.38, l1_nrmse_pct=1.254, l2_pole_hz=85.11, l2_nrmse_pct=1.78, gain=16.13  |  | printed |
| noise | L2 differential output noise from 1 Hz to 1 kHz, from .noise | 78.076 uVrms | at most 200 | met on the schematic |
| thd | THD at L2 for a 10 mV peak differential input at 50 Hz | -60.79 dBc | at most -40 | met on the schematic |
| thd | stretch: THD at L2 | -60.79 dBc | at most -46 | met on the schematic (stretch) |

Commands:

```
signoff sim benches/crossings.toml startup --corner ss_0C_2v5 --schematic --samples 0 -j 1 --out build/crossings/ss_incm_low_startup --at temp=0 --at vdd=2.5 --at wshift=0 --at incm=-0.2  # at 8939dce
signoff sim benches/crossings.toml blocks --corner ss_0C_2v5 --schematic --samples 0 -j 1 --out build/crossings/ss_incm_low_blocks --at temp=0 --at vdd=2.5 --at wshift=0 --at incm=-0.2  # at fa2fdf8
signoff sim benches/crossings.toml cmfb --corner ss_0C_2v5 --schematic --samples 0 -j 1 --out build/crossings/ss_incm_low_cmfb --at temp=0 --at vdd=2.5 --at wshift=0 --at incm=-0.2  # at fa2fdf8
signoff sim benches/crossings.toml pole --corner ss_0C_2v5 --schematic --samples 0 -j 1 --out build/crossings/ss_incm_low_pole --at temp=0 --at vdd=2.5 --at wshift=0 --at incm=-0.2  # at fa2fdf8
signoff sim benches/crossings.toml multiplier --corner ss_0C_2v5 --schematic --samples 0 -j 1 --out build/crossings/ss_incm_low_multiplier --at temp=0 --at vdd=2.5 --at wshift=0  # at 33b9335
signoff sim benches/crossings.toml impulse --corner ss_0C_2v5 --schematic --samples 0 -j 1 --out build/crossings/ss_incm_low_impulse --at temp=0 --at vdd=2.5 --at wshift=0 --at incm=-0.2  # at fa2fdf8
signoff sim benches/crossings.toml noise --corner ss_0C_2v5 --schematic --samples 0 -j 1 --out build/crossings/ss_incm_low_noise --at temp=0 --at vdd=2.5 --at wshift=0 --at incm=-0.2  # at fa2fdf8
signoff sim benches/crossings.toml thd --corner ss_0C_2v5 --schematic --samples 0 -j 1 --out build/crossings/ss_incm_low_thd --at temp=0 --at vdd=2.5 --at wshift=0 --at incm=-0.2  # at fa2fdf8
```

## ss_incm_high

Input common mode 200 mv above vcm (corner ss_0C_2v5, 0 C, 2.5 V, incm=0.2)

| bench | row | worst | limit | status |
|---|---|---|---|---|
| startup | bias core current after a supply ramp divided by UT ln K over the resistance measured in the same run | 1.024  | at least 0.7, at most 1.3 | met on the schematic |
| startup | start-up injection into the core after each supply ramp (100 us, 10 ms, 100 ms) and after the knock-out | 7.415e-18 nA | at most 1 | met on the schematic |
| startup | bias core current over UT ln K / R, read 9 to 10 ms after the core's gates were released from 1 ms pulled to the rails at a steady supply | 1.024  | at least 0.7, at most 1.3 | met on the schematic |
| startup | bias core current over UT ln K / R, read 4 to 5 ms after the end of a 100 ms supply ramp | 1.024  | at least 0.7, at most 1.3 | met on the schematic |
| blocks | gain of each all-pass section at 10 Hz | 0.9957  | at least 0.98, at most 1.02 | met on the schematic |
| blocks | pole of each all-pass output and of the summing output with its real load | 72.62 kHz | at least 50 | met on the schematic |
| cmfb | phase margin of every common-mode feedback loop, one value printed for each loop | 65.15 deg | at least 50 | met on the schematic |
| pole | L0 pole after one trim code per process corner, chosen at 27 C and 3.0 V | 101.45 Hz | at least 90, at most 110 | met on the schematic |
| pole | stretch: L0 pole within 5 percent | 101.45 Hz | at least 95, at most 105 | met on the schematic (stretch) |
| multiplier | gain from L to the summed output with every weight at +50 mV, times T / 300 K, within 10 percent of typical; typical is 0.797, from this bench at tt_27C_3v0 with 27 C, 3.0 V and wshift 0 (0.9 and 1.1 times that) | 0.80575  | at least 0.717, at most 0.877 | met on the schematic |
| impulse | figures as printed, rows judged on mismatch samples only | l0_offset_mv=-0.0002112, l1_offset_mv=-0.0001872, l2_offset_mv=-0.0001442, l0_pole_hz=84.85, l0_nrmse_pct=0.5021, l1_pole_hz=85.37, l1_nrmse_pct=1.253, l2_pole_hz=85.11, l2_nrmse_pct=1.779, gain=16.12  |  | printed |
| noise | L2 differential output noise from 1 Hz to 1 kHz, from .noise | 78.076 uVrms | at most 200 | met on the schematic |
| thd | THD at L2 for a 10 mV peak differential input at 50 Hz | -60.82 dBc | at most -40 | met on the schematic |
| thd | stretch: THD at L2 | -60.82 dBc | at most -46 | met on the schematic (stretch) |

Commands:

```
signoff sim benches/crossings.toml startup --corner ss_0C_2v5 --schematic --samples 0 -j 1 --out build/crossings/ss_incm_high_startup --at temp=0 --at vdd=2.5 --at wshift=0 --at incm=0.2  # at 8939dce
signoff sim benches/crossings.toml blocks --corner ss_0C_2v5 --schematic --samples 0 -j 1 --out build/crossings/ss_incm_high_blocks --at temp=0 --at vdd=2.5 --at wshift=0 --at incm=0.2  # at fa2fdf8
signoff sim benches/crossings.toml cmfb --corner ss_0C_2v5 --schematic --samples 0 -j 1 --out build/crossings/ss_incm_high_cmfb --at temp=0 --at vdd=2.5 --at wshift=0 --at incm=0.2  # at fa2fdf8
signoff sim benches/crossings.toml pole --corner ss_0C_2v5 --schematic --samples 0 -j 1 --out build/crossings/ss_incm_high_pole --at temp=0 --at vdd=2.5 --at wshift=0 --at incm=0.2  # at fa2fdf8
signoff sim benches/crossings.toml multiplier --corner ss_0C_2v5 --schematic --samples 0 -j 1 --out build/crossings/ss_incm_high_multiplier --at temp=0 --at vdd=2.5 --at wshift=0  # at 33b9335
signoff sim benches/crossings.toml impulse --corner ss_0C_2v5 --schematic --samples 0 -j 1 --out build/crossings/ss_incm_high_impulse --at temp=0 --at vdd=2.5 --at wshift=0 --at incm=0.2  # at fa2fdf8
signoff sim benches/crossings.toml noise --corner ss_0C_2v5 --schematic --samples 0 -j 1 --out build/crossings/ss_incm_high_noise --at temp=0 --at vdd=2.5 --at wshift=0 --at incm=0.2  # at fa2fdf8
signoff sim benches/crossings.toml thd --corner ss_0C_2v5 --schematic --samples 0 -j 1 --out build/crossings/ss_incm_high_thd --at temp=0 --at vdd=2.5 --at wshift=0 --at incm=0.2  # at fa2fdf8
```

## ff_incm_low

Input common mode 200 mv below vcm (corner ff_70C_3v6, 70 C, 3.6 V, incm=-0.2)

| bench | row | worst | limit | status |
|---|---|---|---|---|
| startup | bias core current after a supply ramp divided by UT ln K over the resistance measured in the same run | 1.028  | at least 0.7, at most 1.3 | met on the schematic |
| startup | start-up injection into the core after each supply ramp (100 us, 10 ms, 100 ms) and after the knock-out | 9.502e-10 nA | at most 1 | met on the schematic |
| startup | bias core current over UT ln K / R, read 9 to 10 ms after the core's gates were released from 1 ms pulled to the rails at a steady supply | 1.028  | at least 0.7, at most 1.3 | met on the schematic |
| startup | bias core current over UT ln K / R, read 4 to 5 ms after the end of a 100 ms supply ramp | 1.028  | at least 0.7, at most 1.3 | met on the schematic |
| blocks | gain of each all-pass section at 10 Hz | 0.994  | at least 0.98, at most 1.02 | met on the schematic |
| blocks | pole of each all-pass output and of the summing output with its real load | 80.64 kHz | at least 50 | met on the schematic |
| cmfb | phase margin of every common-mode feedback loop, one value printed for each loop | 66.48 deg | at least 50 | met on the schematic |
| pole | L0 pole after one trim code per process corner, chosen at 27 C and 3.0 V | 97.534 Hz | at least 90, at most 110 | met on the schematic |
| pole | stretch: L0 pole within 5 percent | 97.534 Hz | at least 95, at most 105 | met on the schematic (stretch) |
| multiplier | gain from L to the summed output with every weight at +50 mV, times T / 300 K, within 10 percent of typical; typical is 0.797, from this bench at tt_27C_3v0 with 27 C, 3.0 V and wshift 0 (0.9 and 1.1 times that) | 0.79115  | at least 0.717, at most 0.877 | met on the schematic |
| impulse | figures as printed, rows judged on mismatch samples only | l0_offset_mv=-0.0001069, l1_offset_mv=-0.0001257, l2_offset_mv=-0.000102, l0_pole_hz=121.5, l0_nrmse_pct=0.5878, l1_pole_hz=122.4, l1_nrmse_pct=1.378, l2_pole_hz=122, l2_nrmse_pct=1.93, gain=19.49  |  | printed |
| noise | L2 differential output noise from 1 Hz to 1 kHz, from .noise | 91.487 uVrms | at most 200 | met on the schematic |
| thd | THD at L2 for a 10 mV peak differential input at 50 Hz | -62.44 dBc | at most -40 | met on the schematic |
| thd | stretch: THD at L2 | -62.44 dBc | at most -46 | met on the schematic (stretch) |

Commands:

```
signoff sim benches/crossings.toml startup --corner ff_70C_3v6 --schematic --samples 0 -j 1 --out build/crossings/ff_incm_low_startup --at temp=70 --at vdd=3.6 --at wshift=0 --at incm=-0.2  # at 8939dce
signoff sim benches/crossings.toml blocks --corner ff_70C_3v6 --schematic --samples 0 -j 1 --out build/crossings/ff_incm_low_blocks --at temp=70 --at vdd=3.6 --at wshift=0 --at incm=-0.2  # at fa2fdf8
signoff sim benches/crossings.toml cmfb --corner ff_70C_3v6 --schematic --samples 0 -j 1 --out build/crossings/ff_incm_low_cmfb --at temp=70 --at vdd=3.6 --at wshift=0 --at incm=-0.2  # at fa2fdf8
signoff sim benches/crossings.toml pole --corner ff_70C_3v6 --schematic --samples 0 -j 1 --out build/crossings/ff_incm_low_pole --at temp=70 --at vdd=3.6 --at wshift=0 --at incm=-0.2  # at fa2fdf8
signoff sim benches/crossings.toml multiplier --corner ff_70C_3v6 --schematic --samples 0 -j 1 --out build/crossings/ff_incm_low_multiplier --at temp=70 --at vdd=3.6 --at wshift=0  # at 33b9335
signoff sim benches/crossings.toml impulse --corner ff_70C_3v6 --schematic --samples 0 -j 1 --out build/crossings/ff_incm_low_impulse --at temp=70 --at vdd=3.6 --at wshift=0 --at incm=-0.2  # at fa2fdf8
signoff sim benches/crossings.toml noise --corner ff_70C_3v6 --schematic --samples 0 -j 1 --out build/crossings/ff_incm_low_noise --at temp=70 --at vdd=3.6 --at wshift=0 --at incm=-0.2  # at fa2fdf8
signoff sim benches/crossings.toml thd --corner ff_70C_3v6 --schematic --samples 0 -j 1 --out build/crossings/ff_incm_low_thd --at temp=70 --at vdd=3.6 --at wshift=0 --at incm=-0.2  # at fa2fdf8
```

## ff_incm_high

Input common mode 200 mv above vcm (corner ff_70C_3v6, 70 C, 3.6 V, incm=0.2)

| bench | row | worst | limit | status |
|---|---|---|---|---|
| startup | bias core current after a supply ramp divided by UT ln K over the resistance measured in the same run | 1.028  | at least 0.7, at most 1.3 | met on the schematic |
| startup | start-up injection into the core after each supply ramp (100 us, 10 ms, 100 ms) and after the knock-out | 9.501e-10 nA | at most 1 | met on the schematic |
| startup | bias core current over UT ln K / R, read 9 to 10 ms after the core's gates were released from 1 ms pulled to the rails at a steady supply | 1.028  | at least 0.7, at most 1.3 | met on the schematic |
| startup | bias core current over UT ln K / R, read 4 to 5 ms after the end of a 100 ms supply ramp | 1.028  | at least 0.7, at most 1.3 | met on the schematic |
| blocks | gain of each all-pass section at 10 Hz | 0.994  | at least 0.98, at most 1.02 | met on the schematic |
| blocks | pole of each all-pass output and of the summing output with its real load | 80.64 kHz | at least 50 | met on the schematic |
| cmfb | phase margin of every common-mode feedback loop, one value printed for each loop | 66.48 deg | at least 50 | met on the schematic |
| pole | L0 pole after one trim code per process corner, chosen at 27 C and 3.0 V | 97.534 Hz | at least 90, at most 110 | met on the schematic |
| pole | stretch: L0 pole within 5 percent | 97.534 Hz | at least 95, at most 105 | met on the schematic (stretch) |
| multiplier | gain from L to the summed output with every weight at +50 mV, times T / 300 K, within 10 percent of typical; typical is 0.797, from this bench at tt_27C_3v0 with 27 C, 3.0 V and wshift 0 (0.9 and 1.1 times that) | 0.79115  | at least 0.717, at most 0.877 | met on the schematic |
| impulse | figures as printed, rows judged on mismatch samples only | l0_offset_mv=-9.78e-05, l1_offset_mv=-0.0001259, l2_offset_mv=-0.0001015, l0_pole_hz=121.5, l0_nrmse_pct=0.5912, l1_pole_hz=122.4, l1_nrmse_pct=1.383, l2_pole_hz=122, l2_nrmse_pct=1.933, gain=19.41  |  | printed |
| noise | L2 differential output noise from 1 Hz to 1 kHz, from .noise | 91.473 uVrms | at most 200 | met on the schematic |
| thd | THD at L2 for a 10 mV peak differential input at 50 Hz | -62.49 dBc | at most -40 | met on the schematic |
| thd | stretch: THD at L2 | -62.49 dBc | at most -46 | met on the schematic (stretch) |

Commands:

```
signoff sim benches/crossings.toml startup --corner ff_70C_3v6 --schematic --samples 0 -j 1 --out build/crossings/ff_incm_high_startup --at temp=70 --at vdd=3.6 --at wshift=0 --at incm=0.2  # at 8939dce
signoff sim benches/crossings.toml blocks --corner ff_70C_3v6 --schematic --samples 0 -j 1 --out build/crossings/ff_incm_high_blocks --at temp=70 --at vdd=3.6 --at wshift=0 --at incm=0.2  # at fa2fdf8
signoff sim benches/crossings.toml cmfb --corner ff_70C_3v6 --schematic --samples 0 -j 1 --out build/crossings/ff_incm_high_cmfb --at temp=70 --at vdd=3.6 --at wshift=0 --at incm=0.2  # at fa2fdf8
signoff sim benches/crossings.toml pole --corner ff_70C_3v6 --schematic --samples 0 -j 1 --out build/crossings/ff_incm_high_pole --at temp=70 --at vdd=3.6 --at wshift=0 --at incm=0.2  # at fa2fdf8
signoff sim benches/crossings.toml multiplier --corner ff_70C_3v6 --schematic --samples 0 -j 1 --out build/crossings/ff_incm_high_multiplier --at temp=70 --at vdd=3.6 --at wshift=0  # at 33b9335
signoff sim benches/crossings.toml impulse --corner ff_70C_3v6 --schematic --samples 0 -j 1 --out build/crossings/ff_incm_high_impulse --at temp=70 --at vdd=3.6 --at wshift=0 --at incm=0.2  # at fa2fdf8
signoff sim benches/crossings.toml noise --corner ff_70C_3v6 --schematic --samples 0 -j 1 --out build/crossings/ff_incm_high_noise --at temp=70 --at vdd=3.6 --at wshift=0 --at incm=0.2  # at fa2fdf8
signoff sim benches/crossings.toml thd --corner ff_70C_3v6 --schematic --samples 0 -j 1 --out build/crossings/ff_incm_high_thd --at temp=70 --at vdd=3.6 --at wshift=0 --at incm=0.2  # at 33b9335
```

## Misses

None.
