# Characterisation for the model: sweeps, tanh fits and the output node's noise

lagwell/characterise.py measures the model's parameters in the channel. Four things went wrong on
the way, all at tt_27C_3v0 with the extracted core and code 15 (runs of lagwell.characterise on the
header and cells of a `signoff sim` pole run, and the model bench's first run).

## Sweeps through the channel

The first sweep deck hung copies of the three stage kinds and the Gilbert cells on the channel's own
bias lines and swept them by .dc inside the channel deck. One sweep of 161 points had not finished
after 16 minutes. With the copies on a bias copy of their own, the .dc sweeps that started at the
end of the range (-0.4 V on the stages, -150 mV and -100 mV on a multiplier) lost their operating
point: gmin stepping, source stepping and the transient operating point all failed.

Fix: the bias copy starts from nodesets taken from the channel's operating point in the same run
(the bias, and the second all-pass's stages, the Gilbert cells and the summing load for the
copies), the stages are swept by .dc outwards from zero, and the multipliers' grid is a staircase in
one transient. A staircase did not work for the stages, because at the ends of the range the
feedback stage's off side was still moving by 1.5 % of the peak current at the end of a 100 us
step. Each multiplier's staircase is brought in over five steps and runs L up and down in turn, and
a step counts only if its output moved less than 0.5 % of the peak in its second half. The sweep
deck takes about 37 s.

## The tanh fit and the small-signal g

Fitted over +-0.4 V, i = g limit tanh(v/limit) gave the gm cell g = 9.20 nS against a slope at zero
of 8.27 nS, 11 % high, with an rms residual of 1.2 % of the peak. The split degeneration (m near
0.5) cancels the cubic term, so the stage stays linear further than a tanh and then saturates more
sharply, and a tanh fitted to the whole curve compresses a 50 mV spike by 7 % where the stage
compresses it by 1.8 %.

Fix: the sweep covers +-100 mV, twice the spike, where the tanh fits with an rms residual of 0.3 %
and its g is 1.1 to 2.4 % above the channel's (g_agreement.txt in each run folder). The model takes
g from the channel and the limit from the sweep. The limits are 142 mV for the gm cells and 172 mV
for the output stage.

## Noise of an all-pass output

Taking the core's noise through gm3 off the output's noise takes too much. The section input's
noise reaches the output through gm5 and, doubled, through the core and gm3, with opposite signs,
so at low frequency it arrives at gain 1, not 2, and the difference went negative.

Fix: every node's voltage noise is the sum, over itself and the nodes before it, of the squared
transimpedance from each node times that node's own current noise. The transimpedances come from
the injection runs, so the own noise follows node by node from L0 to L2. The two all-pass cores
then read the same own noise to within 0.2 %, and so do the two outputs.

## Capacitance of an all-pass output

Im(Y)/omega at L1 is 0.91 pF at 1 Hz, 0.76 pF at 1 kHz and 0.70 pF at 1 MHz. The second
all-pass's gm1 pairs have their gates on L1 and their drains on the core node, which follows L1 with
a gain of 2 below 100 Hz, so their gate-drain capacitance counts about three times there.

Fix: Co is read a decade above the output's pole of about 60 kHz (600 kHz to 6 MHz), where the
output node works, and g + j omega Co must follow the admittance within 5 % from 1 Hz to 6 MHz.
