tisal_bias vcm against a stage 1 tail and pair
.include ../corners/tt.inc
.include ../../circuits/tisal_bias.sp

vsup vdd 0 {vdd}
xbias ibn ibp vcm vdd 0 tisal_bias
vsn ibnl ibn 0
xcoren ibnl ibnl vdd vdd sg13_lv_pmos w=20u l=1u
xcorep ibp ibp 0 0 sg13_lv_nmos w=10u l=1u

* tail at 28 times ibn, sized as the stage 1 tail
fmirror tref 0 vsn 28
xtref tref tref vdd vdd sg13_lv_pmos w=5400u l=1u ng=270
xtail cs tref vdd vdd sg13_lv_pmos w=5400u l=1u ng=270

* input pair with both gates at vcm, nwell on the common source
xpairp dp vcm cs cs sg13_lv_pmos w=200u l=0.2u ng=20
xpairn dn vcm cs cs sg13_lv_pmos w=200u l=0.2u ng=20
vdp dp 0 0.2
vdn dn 0 0.2
.nodeset v(xbias.ng)=0.3 v(xbias.pg)={vdd-0.5}

.control
op
let allowance = v(vdd) - v(xbias.vs)
let vsg_replica = v(xbias.vs) - v(xbias.vr)
let vsg_pair = v(cs) - v(vcm)
let tail_vsd = v(vdd) - v(cs)
let tail_vdss = @n.xtail.nsg13_lv_pmos[vdss]
let tail_margin = tail_vsd - tail_vdss
let tail_ma = 1e3 * @n.xtail.nsg13_lv_pmos[ids]
let pair_gmid = @n.xpairp.nsg13_lv_pmos[gm] / @n.xpairp.nsg13_lv_pmos[ids]
echo "vcm_v            $&v(vcm)"
echo "allowance_v      $&allowance"
echo "vsg_replica_v    $&vsg_replica"
echo "vsg_pair_v       $&vsg_pair"
echo "tail_ma          $&tail_ma"
echo "tail_vsd_v       $&tail_vsd"
echo "tail_vdss_v      $&tail_vdss"
echo "tail_margin_v    $&tail_margin"
echo "pair_gmid        $&pair_gmid"
.endc
.end
