# Bias current above its allocation

The bias block draws 125.9 nA at 3.0 V, 27 C, typical (benches/cells/lagwell_bias_tb.sp,
schematic) against its 110 nA allocation. The same bench gave 119.3 nA before the level-sensing
start-up, so the keeper and XMpull add 6.6 nA. Most of the excess is the reference itself, which
runs at 46.5 nA instead of 40 nA at code 16 since the string was retuned for the pole.

The whole channel then read 1.25 uW (417 nA) in the power bench at tt_27C_3v0, well inside the
600 nA target, so the overrun only ate margin. It was left until the power row, read at the trim
code of a typical part, missed its 2.2 uW; the reference now has 40-unit devices on a string 1.25
times longer and runs at 37.2 nA a branch at code 16 (note: power at the typical trim code).
