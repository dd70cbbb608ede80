# Core LVS and the schematic's wire loads

`signoff extract signoff/lagwell_core.toml` matches the drawn core against cells/lagwell_core.sp
("Circuits match uniquely"). The lvs check of `signoff run signoff/lagwell_core.toml` still fails,
because the schematic holds ideal capacitors that no layout can draw: the estimated wire loads
(Cw_*), the well capacitances (Cwell_*) and the Cd plate parasitics (Cpt_*, Cpb_*) of the lowpass,
the all-pass and their subcells, 262 in all.

The drawn cells lose these estimated loads once the core's layout key is in signoff/lagwell.toml,
since the extracted netlist then carries the real ones. Until the cells drop them, the match was
checked on a copy of the cells with every line starting with C removed, where the lvs check passes
as well.

A port labelled on its Metal3 track once shorted outp to nbias in the lowpass test cell. The pin
box reached 1.7 um along the track, past the end of a one-drop net and onto the next net sharing
that track. Fix: a track's pin covers only its own via landing.
