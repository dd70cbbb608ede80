# Core layout: Cd straps that missed their bar

In the first table-driven core the corridor of spines lay to the right of the lowpass Cd array's P
bar, and the TopMetal2 strap was drawn from the l0p spine to the right only. The P bar, the P
stripes and every unit plate on them were left floating. `signoff extract
signoff/lagwell_core.toml` reported an unmatched net holding the plates of the array's first dummy
unit, and l0p short of one cap_cmim.

Fix: each strap runs from its spine over the whole of its own bar, wherever the bar lies, and
layout/core_gds.py stops if the other bar of the array would lie under a strap. The straps of the
lowpass array now run left from the corridor and those of the all-pass array right, and LVS
matched.
