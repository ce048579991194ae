gm/ID sweep of sg13_lv_nmos and sg13_lv_pmos
.lib cornerMOSlv.lib mos_tt

* one device per length, 10 um wide, vds = 0.4 V
xn1 dn g 0 0 sg13_lv_nmos w=10u l=0.13u
xn2 dn g 0 0 sg13_lv_nmos w=10u l=0.2u
xn3 dn g 0 0 sg13_lv_nmos w=10u l=0.3u
xn4 dn g 0 0 sg13_lv_nmos w=10u l=0.5u
xn5 dn g 0 0 sg13_lv_nmos w=10u l=1u
xn6 dn g 0 0 sg13_lv_nmos w=10u l=2u
xp1 dp gp 0 0 sg13_lv_pmos w=10u l=0.13u
xp2 dp gp 0 0 sg13_lv_pmos w=10u l=0.2u
xp3 dp gp 0 0 sg13_lv_pmos w=10u l=0.3u
xp4 dp gp 0 0 sg13_lv_pmos w=10u l=0.5u
xp5 dp gp 0 0 sg13_lv_pmos w=10u l=1u
xp6 dp gp 0 0 sg13_lv_pmos w=10u l=2u
vdn dn 0 0.4
vdp dp 0 -0.4
vg g 0 0
egp gp 0 g 0 -1

.control
set wr_singlescale
set wr_vecnames
option numdgt=6
foreach dev n p
  foreach k 1 2 3 4 5 6
    save @n.x{$dev}{$k}.nsg13_lv_{$dev}mos[ids]
    save @n.x{$dev}{$k}.nsg13_lv_{$dev}mos[gm]
    save @n.x{$dev}{$k}.nsg13_lv_{$dev}mos[gds]
    save @n.x{$dev}{$k}.nsg13_lv_{$dev}mos[cgg]
  end
end
dc vg 0.05 1.0 0.01
foreach dev n p
  foreach k 1 2 3 4 5 6
    let id = abs(@n.x{$dev}{$k}.nsg13_lv_{$dev}mos[ids])
    let gm = @n.x{$dev}{$k}.nsg13_lv_{$dev}mos[gm]
    let gds = @n.x{$dev}{$k}.nsg13_lv_{$dev}mos[gds]
    let cgg = @n.x{$dev}{$k}.nsg13_lv_{$dev}mos[cgg]
    wrdata $ROOT_OUT/{$dev}{$k}.dat id gm gds cgg
  end
end
.endc
.end
