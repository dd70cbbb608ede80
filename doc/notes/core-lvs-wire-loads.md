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

The well capacitances are the exception. The kit's Magic extraction rules carry no NWell to
substrate capacitance (they mark it as still to be done), so the extracted core has none, and
Cwell_* must stay in the cells, or move to the chain's deck, when the extracted core goes back in.
The drawn wells are also larger than the cells assume, because each gm side has two wells with
their own guard rings. With the cells' 0.041 fF/um2 and 0.36 fF/um, the wells that layout/core_gds.py draws for the
cells of the all-pass branch at b1ea5d9 give these figures for one side (layout, NWell measured in
the generated cells).

| Cell | Drawn NWell a side | Estimate from the drawn well | Cwell in the cell |
|---|---|---|---|
| lagwell_gm | two wells, 621 um2, 161 um edge | 83 fF | 33 fF |
| lagwell_gm_feedback | two wells, 1221 um2, 217 um edge | 128 fF | 58 fF |
| lagwell_gm_output | two wells, 766 um2, 161 um edge | 89 fF | 45 fF |
| lagwell_cmfb | one well, 400 um2, 80 um edge | 45 fF | 28 fF |
| lagwell_cmfb_output | one well, 279 um2, 68 um edge | 36 fF | 23 fF |
