tisal_stage3 operating point with its cmfb and load
.include ../corners/tt.inc
.include ../../circuits/tisal_stage3.sp
.include ../../circuits/tisal_cmfb.sp
.param vcm=0.50

vsup vdd 0 {vdd}
vref vcm 0 {vcm}
ibs 0 ibs 50u
ibc 0 ibc 50u

* stage 2 holds the o2 common mode at vq
eo2p o2p 0 vq 0 1
eo2n o2n 0 vq 0 1

x3 o2p o2n outp outn cm vq ibs 0 0 vdd 0 tisal_stage3
xc outp outn vcm cm ibc vdd 0 tisal_cmfb

* feedback network and next stage
rfp outp vcm 1k
rfn outn vcm 1k
cfp outp vgp 9p
cfn outn vgn 9p
rinp vgp 0 20
rinn vgn 0 20
clp outp 0 2p
cln outn 0 2p
rl outp outn 10k

.control
op
let iq_n = @n.x3.xmnp.nsg13_lv_nmos[ids]
let iq_p = -@n.x3.xmpp.nsg13_lv_pmos[ids]
let i13 = -@n.x3.xm13p.nsg13_lv_pmos[ids]
let i9 = @n.x3.xm9n.nsg13_lv_nmos[ids]
let irep = @n.x3.xmr1.nsg13_lv_nmos[ids] + @n.x3.xmr2.nsg13_lv_nmos[ids] + @n.x3.xmr3.nsg13_lv_nmos[ids] + @n.x3.xmr4.nsg13_lv_nmos[ids]
let isteal = @n.x3.xmnm.nsg13_lv_nmos[ids]
let itail = -@n.xc.xmt.nsg13_lv_pmos[ids]
let i3 = -i(vsup)
let cm_err = (v(outp) + v(outn))/2 - v(vcm)
print iq_n iq_p i13 i9 irep isteal itail i3
print v(vq) v(outp) v(outn) v(cm) v(xc.cms) v(xc.tail) v(xc.d1) cm_err
print @n.x3.xmnp.nsg13_lv_nmos[vdss] @n.x3.xmnp.nsg13_lv_nmos[vds] @n.x3.xmpp.nsg13_lv_pmos[vdss] @n.x3.xmpp.nsg13_lv_pmos[vds]
print @n.x3.xm13p.nsg13_lv_pmos[vdss] @n.x3.xm13p.nsg13_lv_pmos[vds] @n.xc.xmt.nsg13_lv_pmos[vdss] @n.xc.xmt.nsg13_lv_pmos[vds]
print @n.xc.xm2.nsg13_lv_pmos[vdss] @n.xc.xm2.nsg13_lv_pmos[vds] @n.xc.xm4.nsg13_lv_nmos[vdss] @n.xc.xm4.nsg13_lv_nmos[vds]
print @n.x3.xmnp.nsg13_lv_nmos[gm] @n.x3.xmnp.nsg13_lv_nmos[gds] @n.x3.xmpp.nsg13_lv_pmos[gds] @n.x3.xm13p.nsg13_lv_pmos[gm] @n.x3.xm13p.nsg13_lv_pmos[gds]
.endc
.end
