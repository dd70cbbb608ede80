# Tail units by inversion level

A tail unit's current sigma is its Vt sigma times its gm/ID, so at the same gate area a unit in
strong inversion matches several times better than one in weak inversion. We compared three units
of one PU (0.8 nA at 27 C), each on a diode of its own kind (benches/tail_units.py, `python3
benches/tail_units.py`, schematic, at commit 045a312):

| corner | unit | gate area (um2) | VSG (V) | gm/ID (1/V) | Vt sigma (mV) | current sigma (%) |
|---|---|---|---|---|---|---|
| tt_27C_3v0 | 8 x 8 mesh of 1 um x 10 um (drawn) | 640 | 0.568 | 23.93 | 0.178 | 0.426 |
| tt_27C_3v0 | stack of 64 devices of 0.3 um x 10 um | 192 | 0.953 | 5.85 | 0.325 | 0.190 |
| tt_27C_3v0 | the mesh's 64 fingers as one chain | 640 | 0.825 | 9.29 | 0.178 | 0.165 |
| ss_0C_2v5 | mesh | 640 | 0.655 | 26.24 | 0.178 | 0.467 |
| ss_0C_2v5 | stack | 192 | 1.002 | 6.37 | 0.325 | 0.207 |
| ss_0C_2v5 | chain | 640 | 0.891 | 10.07 | 0.178 | 0.179 |
| ff_70C_3v6 | mesh | 640 | 0.456 | 20.67 | 0.178 | 0.368 |
| ff_70C_3v6 | stack | 192 | 0.907 | 5.09 | 0.325 | 0.165 |
| ff_70C_3v6 | chain | 640 | 0.749 | 8.16 | 0.178 | 0.145 |

The stack reaches gm/ID 5 to 6.4 and the chain 8 to 10. Neither can share pbias with the weak-inversion
units, so a section built on them needs its own tail line: a diode of the same unit fed one NU from
nbias. That diode's mismatch moves every tail of the section alike and so only the section pole.

## What the section gains (attempts 5 and 5b)

The sensitivity run of the drawn tails (run sens_tt_a1, schematic, tt_27C_3v0, mismatch budget
note) gives the section gain's change per sigma of each tail group. Over the mesh's current sigma of
0.426 % that is 0.49 % of gain per % of current for each gm1 tail and 0.98 % for each gm2 tail. With
the same sensitivities the stack (attempt 5) would take the gm1 and gm2 tail shares from 0.42 and
0.59 % to 0.19 and 0.26 %, and the chain (attempt 5b) to 0.16 and 0.23 %. The section-gain sigma
would then be 1.45 % and 1.44 % against the drawn 1.59 %.

These are projections from the unit runs and the drawn section's sensitivities, not section runs.
We built attempt 5 as cells (gm cells' tails as stacks, each section with its tail line), but the
section's operating point did not converge. The lowpass alone on the bench bias took 214 s for its
operating point (0.9 s with the mesh), where Newton's iteration and both kinds of gmin stepping failed
and only source stepping finished. With a nodeset on the tail line it took 24 s, and the all-pass
with its next section had not finished after 24 minutes, in both the stack and the chain form. A
start from a supply-ramp transient stopped at its first time point. Every channel bench and each
mismatch sample solves such a point, so the stacks were not taken into the drawn core.

## Why 1.3 % is out of reach by the tails alone

Without any tail term, the drawn section's input devices and degeneration halves alone give 1.35 %
(run sens_tt_a1). With gm2's input devices as two-level stacks (attempt 4, run sens_tt_a2) that
floor is 1.29 %, and adding the stacks' core tails (0.19 and 0.26 %) with the output-stage tails at a
third of their drawn share gives about 1.33 %. The remaining large terms are gm1's degeneration halves (0.55 % each side), gm3's
input devices and degeneration halves (0.47 and 0.52 %), which must stay like gm5's and gm4's. gm1's
halves and the output stages' devices sit on the wide-band nodes, where four times their area
pulled the first all-pass output pole to 50 kHz in an earlier build (the gm cell's degeneration comment). So
1.3 % needs a trade against the output pole, not larger tails.

| attempt | change | section sigma, tt_27C_3v0 | from | area |
|---|---|---|---|---|
| 3 (drawn) | 64-finger PU meshes, two-level output tails | 1.59 % | sens_tt_a1, section run | 0.200 mm2 |
| 4 | as 3, with 256-finger PU arrays and gm2's inputs as two-level stacks | 1.40 % | sens_tt_a2, section run | about 0.25 mm2 |
| 5 | as 3, with the core tails as 64-device stacks on a section tail line | 1.45 % | unit runs and sens_tt_a1 | below 0.200 mm2 |
| 5b | as 5, with the chain in place of the stack | 1.44 % | unit runs and sens_tt_a1 | 0.200 mm2 |

The drawn core keeps attempt 3, which meets the impulse rows on the extracted core (L2 note).
