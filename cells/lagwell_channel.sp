* lagwell_channel: one Laguerre kernel channel

.subckt lagwell_channel vdd vss trim4 trim3 trim2 trim1 trim0 inp inn w0p w0n w1p w1n w2p w2n outp outn vcm wcm

* bias
xbias vdd vss trim4 trim3 trim2 trim1 trim0 pbias nbias vcm wcm lagwell_bias

* Laguerre sections
xcore vdd vss inp inn l0p l0n l1p l1n pbias nbias vcm lagwell_core
xap2 vdd vss l1p l1n l2p l2n pbias nbias vcm lagwell_ap

* weighting
xgil0 vdd vss l0p l0n w0p w0n outp outn pbias lagwell_gilbert
xgil1 vdd vss l1p l1n w1p w1n outp outn pbias lagwell_gilbert
xgil2 vdd vss l2p l2n w2p w2n outp outn pbias lagwell_gilbert

* summing load
xsum vdd vss outp outn nbias lagwell_sum

* wire loads between blocks
Cw_l0p l0p vss 10f
Cw_l0n l0n vss 10f
Cw_l1p l1p vss 10f
Cw_l1n l1n vss 10f
Cw_l2p l2p vss 10f
Cw_l2n l2n vss 10f
Cw_pbias pbias vss 20f
Cw_nbias nbias vss 20f
Cw_vcm vcm vss 20f
Cw_wcm wcm vss 10f
Cw_outp outp vss 10f
Cw_outn outn vss 10f
.ends lagwell_channel
