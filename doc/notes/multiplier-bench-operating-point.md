# Multiplier bench lost the operating point

The first multiplier bench took its gain from .op and .ac. At 2 of the 27 points of a corner
(multiplier bench, schematic, tt_27C_3v0 and ss_0C_2v5), gmin and source stepping failed and ngspice
fell back to a transient operating point that had not settled, with the bias at 2 to 5 % of its
current. Node sets on the bias helped at some points and not at others.

Fix: the bench starts the bias from a 100 us supply ramp and steps L from -10 to +10 mV in one 3 ms
transient, and it prints no gain unless the bias ratio in the same run lies within 0.7 to 1.3. At
tt_27C_3v0, 27 C and 3.0 V the step reads 0.7972 against 0.7977 from .ac, 0.07 % lower. At
ss_0C_2v5, 0 C and 2.5 V the ramp stopped with 'timestep too small' at nbias until the bench took
trtol=1.
