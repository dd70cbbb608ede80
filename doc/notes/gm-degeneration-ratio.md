# Degeneration ratio off target

The first sizing of the gm cell's triode degeneration, from an extrapolated fit, gave m = 0.455
instead of 0.5. m was then measured against a copy of the cell with the degeneration shorted, and
the degeneration length set to 7.9 um (m = 0.50). The output-stage pairs measure m = 0.51.
