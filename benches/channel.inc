* channel under test with its bench sources
xdut vdd 0 trim4 trim3 trim2 trim1 trim0 inp inn w0p w0n w1p w1n w2p w2n outp outn vcm wcm lagwell_channel

* trim code, static levels that follow the supply
.param code=16
etrim4 trim4 0 vdd 0 {floor(code/16)-2*floor(code/32)}
etrim3 trim3 0 vdd 0 {floor(code/8)-2*floor(code/16)}
etrim2 trim2 0 vdd 0 {floor(code/4)-2*floor(code/8)}
etrim1 trim1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
etrim0 trim0 0 vdd 0 {code-2*floor(code/2)}

* input at the channel's own vcm, through 10 kOhm a side
* incm moves the input common mode off vcm for the crossing runs
.param incm=0
ecm spc cmshift vcm 0 1
vcmshift cmshift 0 {incm}
rinp sp inp 10k
rinn sn inn 10k

* weights around wcm, through 10 kOhm a side
* wshift moves the weights' common mode within the tolerance that the datasheet gives the host
.param w0=0 w1=0 w2=0 wshift=0
ew0p w0ps wcm vol='wshift+w0/2'
ew0n w0ns wcm vol='wshift-w0/2'
ew1p w1ps wcm vol='wshift+w1/2'
ew1n w1ns wcm vol='wshift-w1/2'
ew2p w2ps wcm vol='wshift+w2/2'
ew2n w2ns wcm vol='wshift-w2/2'
rw0p w0ps w0p 10k
rw0n w0ns w0n 10k
rw1p w1ps w1p 10k
rw1n w1ns w1n 10k
rw2p w2ps w2p 10k
rw2n w2ns w2n 10k

* next stage, a comparator input
cloadp outp 0 0.5p
cloadn outn 0 0.5p
