# Model THD above the transistors'

The model's THD of L2 for a 10 mV peak, 50 Hz input reads -50.9, -48.5 and -54.5 dBc at tt_27C_3v0,
ss_0C_2v5 and ff_70C_3v6 (make model at db87f51 and make model-records at abe71c5, parameters from
the schematic). On transistors the thd row reads -62.5 to -60.9 dBc over the same corners (CI runs at
84a9f46 and abe71c5, extracted core). The model is 8 to 13 dB pessimistic.

The cause is the stage law. A tanh carries a cubic term of -x^3/3, while the gm cells' split
degeneration (m near 0.5) cancels the cubic term, so a real stage distorts at fifth order for small
inputs. Each stage's tanh is fitted over +-100 mV (doc/notes, characterisation for the model), and
that fit puts back a third harmonic that the circuit does not make.

We left it as it is. The model gives each section a tanh limit, and the fit range was chosen so that
a 50 mV spike is compressed as the circuit compresses it. The datasheet gives the model's THD
against level labelled as the model's, and the THD row is judged on transistors only. If the model
is ever used for distortion, a stage law with a fifth-order term would follow the circuit.
