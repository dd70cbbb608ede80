* startup: bias in the channel after supply ramps, a supply dip, with heavy lines and with the K branch held open, code 16
.include $ROOT/benches/supply_ramp.inc
.include $ROOT/cells/lagwell_channel.sp
.include $ROOT/benches/channel.inc
.include $ROOT/build/nodeset/zero.inc
vquietp sp spc 0
vquietn spc sn 0

* heavy lines
* Each line's own capacitance is estimated from the gate area on it, every PU and NU gate of the
* channel counted (gm cell and output-stage tails, sinks, CMFB tails, Gilbert tails, bleeders and
* the bias's own devices), at the gate capacitance that one 100 x 10 um device shows over the
* start-up swing (tt, 27 C, gate ramped 0.8 V down from vdd for the pMOS, 0.7 V up from vss for
* the nMOS).
*   pbias, gate widths at L = 10 um:
*     core 112 x 8 + 12 x 84 + 4 x 2 + 2 x 3 = 1,918 um, second all-pass 80 x 8 + 12 x 84
*     + 2 x 2 + 2 x 3 = 1,658 um, Gilbert cells 6 x 10 = 60 um, bias 2 x 40 + 2 x 14 + 2 = 110 um,
*     3,746 um x 10 um = 37,460 um2 at 1.96 fF/um2 = 73.4 pF, so 4 x 73.4 = 294 pF is added,
*     to vdd like the pMOS gates
*   nbias, gate widths at L = 10 um:
*     core 96 x 1 + 2 x 120 = 336 um, second all-pass 64 x 1 + 2 x 120 = 304 um, summing load
*     2 x 17 = 34 um, bias 40 + 320 = 360 um,
*     1,034 um x 10 um = 10,340 um2 at 1.72 fF/um2 = 17.8 pF, so 4 x 17.8 = 71 pF is added, to vss
.param heavy=0
cheavyp xdut.pbias vdd {heavy*294p}
cheavyn xdut.nbias 0 {heavy*71p}

* K branch held open
* kopen pulls the cascode's source to vdd through 10 kOhm, so no K-branch current reaches pbias
* and the start-up must stay on. The current is exactly zero with kopen = 0.
.param kopen=0
bopen vdd xdut.xbias.kdrain i={kopen}*(v(vdd)-v(xdut.xbias.kdrain))/10k

* saved vectors
* The switch's own terminal current cannot be probed, so the post bounds the leak by the
* magnitudes of its channel, junction and GIDL currents and those of the bypass, added.
.save v(vdd) v(xdut.xbias.ksource) v(xdut.xbias.wake)
.save @n.xdut.xbias.xminject_switch.nsg13_hv_nmos[ids] @n.xdut.xbias.xminject_switch.nsg13_hv_nmos[ijd]
.save @n.xdut.xbias.xminject_switch.nsg13_hv_nmos[ijs] @n.xdut.xbias.xminject_switch.nsg13_hv_nmos[igidl]
.save @n.xdut.xbias.xminject_switch.nsg13_hv_nmos[igisl] @n.xdut.xbias.xmbypass.nsg13_hv_nmos[ids]
.save @n.xdut.xbias.xmbypass.nsg13_hv_nmos[ijd] @n.xdut.xbias.xmbypass.nsg13_hv_nmos[ijs]
.save @n.xdut.xbias.xmbypass.nsg13_hv_nmos[igidl] @n.xdut.xbias.xmbypass.nsg13_hv_nmos[igisl]

.options method=gear reltol=1e-4 trtol=1
.control
set num_threads=1

* 100 us ramp, then the dip at 6 ms
alterparam tdip=6m
reset
tran 10u 12.1m 0 20u
write startup_fast.raw

* 10 ms ramp
alterparam tdip=1
alterparam tramp=10m
reset
tran 10u 15.1m 0 10u
write startup_slow.raw

* 100 ms ramp
* Step limit 10 us, because the bias takes over near 2.2 V at ss_0C_2v5 and longer steps lose that
* edge.
alterparam tramp=100m
reset
tran 10u 105.1m 0 10u
write startup_ramp100.raw

* heavy lines, the three ramps again
alterparam heavy=1
alterparam tramp=100u
reset
tran 10u 5.2m 0 20u
write startup_heavy_fast.raw

alterparam tramp=10m
reset
tran 10u 15.1m 0 10u
write startup_heavy_slow.raw

alterparam tramp=100m
reset
tran 10u 105.1m 0 10u
write startup_heavy_ramp100.raw

* K branch held open, 100 us ramp
alterparam heavy=0
alterparam kopen=1
alterparam tramp=100u
reset
tran 10u 5.2m 0 20u
write startup_open.raw
.endc
.end
