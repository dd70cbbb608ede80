# Core layout: the vss shield over the tails

The first table-driven core covered the tails row with one Metal4 plate tied to vss. DRC (`signoff
run signoff/lagwell_core.toml --only drc`) failed three rules:

- Slt.c.M4: a Metal4 plate wider than 30 um needs slits, and the plate was 569 um x 143 um.
- V3.a and V3.b: the row of Via3 ties along the shield's vss track overlapped the Via3 landings of
  the vss spines that come down to the same track, which left cuts of odd width and too close.
- M4.b, once the plate was split: a gap between two strips fell under a vss spine and left a notch
  narrower than 0.21 um.

Fix: the shield is drawn as strips at most 22 um wide with 0.6 um gaps, and a gap that would fall
within 1.5 um of a vss spine moves to the nearest free place (at most 10 um). A 1.8 um Metal3 strip
under each gap, tied by Via3 to both neighbours, closes the cover, so every tail mesh has metal over
all of it. The tie cuts skip the vss spines' landings. DRC then passed with 0 errors.
