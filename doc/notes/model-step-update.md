# Model records: slow steps and a frozen update that stopped following the tanh

The first long records took an hour at each corner. Every 10 us step of the model computes a matrix
exponential of the 6 x 6 chain, and numpy's BLAS spread those small products over every core, which
made each step about five times slower than on one thread (a 160 ms sine ran 7.2 s on eight threads
and 1.5 s on one). lagwell/records.py now sets one BLAS thread a process before numpy loads, and the
model keeps a step's update while every stage's conductance stays within 1e-4 of the value it was
frozen at. A 10 s record then takes well under a minute.

The first version of that check compared each conductance with its frozen value by their ratio. A
multiplier whose weight is zero has zero conductance, the ratio was 0/0, and a comparison with NaN
is never true, so the update was never rebuilt and the whole chain stayed linear at its first
operating point. The typed-in test parameters read -65 dBc of THD at L2 for 10 mV, against -42 dBc
with the update rebuilt every step. The comparison is now on the difference against 1e-4 of the
frozen value, which reads -42.45 dBc, and a test integrates the lowpass's own equation with
solve_ivp for a 80 mV sine and fails the model if it stays linear (tests/test_model.py, runs by hand
on the typed-in set at 082badd).
