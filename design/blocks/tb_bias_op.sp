tisal_bias operating point
.include ../corners/tt.inc
.include ../../circuits/tisal_bias.sp

vsup vdd 0 {vdd}
vload vddl 0 {vdd}
xbias ibn ibp vcm vdd 0 tisal_bias

* core stand-ins
xcoren ibn ibn vddl vddl sg13_lv_pmos w=20u l=1u
xcorep ibp ibp 0 0 sg13_lv_nmos w=10u l=1u
.nodeset v(xbias.ng)=0.3 v(xbias.pg)={vdd-0.5}

.control
op
let i_ibn = 1e6 * @n.xcoren.nsg13_lv_pmos[ids]
let i_ibp = 1e6 * @n.xcorep.nsg13_lv_nmos[ids]
let i_bias = -1e6 * i(vsup)
let i_total = i_bias + i_ibn
let i_startup = 1e6 * @n.xbias.xms1.nsg13_lv_pmos[ids]
let i_kick = 1e6 * @n.xbias.xms3.nsg13_lv_nmos[ids]
let i_core = 1e6 * @n.xbias.xmnd.nsg13_lv_nmos[ids]
let i_vgsr = 1e6 * @n.xbias.xm2v.nsg13_lv_nmos[ids]
let i_replica = 1e6 * @n.xbias.xmnr.nsg13_lv_nmos[ids]
let allowance = v(vdd) - v(xbias.vs)
let vsg_replica = v(xbias.vs) - v(xbias.vr)
echo "ibn_ua      $&i_ibn"
echo "ibp_ua      $&i_ibp"
echo "vcm_v       $&v(vcm)"
echo "allowance_v $&allowance"
echo "vsg_rep_v   $&vsg_replica"
echo "ibias_ua    $&i_bias"
echo "itotal_ua   $&i_total"
echo "icore_ua    $&i_core"
echo "ivgsr_ua    $&i_vgsr"
echo "irep_ua     $&i_replica"
echo "istart_ua   $&i_startup"
echo "ikick_ua    $&i_kick"
echo "v_ibn       $&v(ibn)"
echo "v_ibp       $&v(ibp)"

* saturation margin, vds minus vdss
let m_xmp1 = @n.xbias.xmp1.nsg13_lv_pmos[vds] - @n.xbias.xmp1.nsg13_lv_pmos[vdss]
let m_xmn2 = @n.xbias.xmn2.nsg13_lv_nmos[vds] - @n.xbias.xmn2.nsg13_lv_nmos[vdss]
let m_xmc2 = @n.xbias.xmc2.nsg13_lv_nmos[vds] - @n.xbias.xmc2.nsg13_lv_nmos[vdss]
let m_xmnd = @n.xbias.xmnd.nsg13_lv_nmos[vds] - @n.xbias.xmnd.nsg13_lv_nmos[vdss]
let m_xmcd = @n.xbias.xmcd.nsg13_lv_nmos[vds] - @n.xbias.xmcd.nsg13_lv_nmos[vdss]
let m_xmno = @n.xbias.xmno.nsg13_lv_nmos[vds] - @n.xbias.xmno.nsg13_lv_nmos[vdss]
let m_xmco = @n.xbias.xmco.nsg13_lv_nmos[vds] - @n.xbias.xmco.nsg13_lv_nmos[vdss]
let m_xmpb = @n.xbias.xmpb.nsg13_lv_pmos[vds] - @n.xbias.xmpb.nsg13_lv_pmos[vdss]
let m_xm1v = @n.xbias.xm1v.nsg13_lv_nmos[vds] - @n.xbias.xm1v.nsg13_lv_nmos[vdss]
let m_xm2v = @n.xbias.xm2v.nsg13_lv_nmos[vds] - @n.xbias.xm2v.nsg13_lv_nmos[vdss]
let m_xmpo = @n.xbias.xmpo.nsg13_lv_pmos[vds] - @n.xbias.xmpo.nsg13_lv_pmos[vdss]
let m_xmnr = @n.xbias.xmnr.nsg13_lv_nmos[vds] - @n.xbias.xmnr.nsg13_lv_nmos[vdss]
let m_xmcr = @n.xbias.xmcr.nsg13_lv_nmos[vds] - @n.xbias.xmcr.nsg13_lv_nmos[vdss]
echo "margin_v    xmp1=$&m_xmp1 xmn2=$&m_xmn2 xmc2=$&m_xmc2 xmnd=$&m_xmnd xmcd=$&m_xmcd xmno=$&m_xmno xmco=$&m_xmco"
echo "margin_v    xmpb=$&m_xmpb xm1v=$&m_xm1v xm2v=$&m_xm2v xmpo=$&m_xmpo xmnr=$&m_xmnr xmcr=$&m_xmcr"
.endc
.end
