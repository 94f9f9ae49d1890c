* gm/ID characterisation of sg13_lv_nmos and sg13_lv_pmos, tt, 27 C
.lib cornerMOSlv.lib mos_tt
.temp 27

* NMOS, drain at 0.6 V
Vgn gn 0 0
Vdn dn 0 0.6
XN13 dn gn 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XN26 dn gn 0 0 sg13_lv_nmos w=2u l=0.26u ng=1
XN50 dn gn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
XN100 dn gn 0 0 sg13_lv_nmos w=2u l=1u ng=1

* PMOS, drain at -0.6 V
Vgp gp 0 0
Vdp dp 0 -0.6
XP13 dp gp 0 0 sg13_lv_pmos w=2u l=0.13u ng=1
XP26 dp gp 0 0 sg13_lv_pmos w=2u l=0.26u ng=1
XP50 dp gp 0 0 sg13_lv_pmos w=2u l=0.5u ng=1
XP100 dp gp 0 0 sg13_lv_pmos w=2u l=1u ng=1

.control
* device quantities to save
let devices = 0
foreach dev xn13 xn26 xn50 xn100
  save @n.{$dev}.nsg13_lv_nmos[ids] @n.{$dev}.nsg13_lv_nmos[gm] @n.{$dev}.nsg13_lv_nmos[gds]
  save @n.{$dev}.nsg13_lv_nmos[cgg] @n.{$dev}.nsg13_lv_nmos[cgsol] @n.{$dev}.nsg13_lv_nmos[cgdol]
  save @n.{$dev}.nsg13_lv_nmos[vth] @n.{$dev}.nsg13_lv_nmos[vdss]
end
foreach dev xp13 xp26 xp50 xp100
  save @n.{$dev}.nsg13_lv_pmos[ids] @n.{$dev}.nsg13_lv_pmos[gm] @n.{$dev}.nsg13_lv_pmos[gds]
  save @n.{$dev}.nsg13_lv_pmos[cgg] @n.{$dev}.nsg13_lv_pmos[cgsol] @n.{$dev}.nsg13_lv_pmos[cgdol]
  save @n.{$dev}.nsg13_lv_pmos[vth] @n.{$dev}.nsg13_lv_pmos[vdss]
end

* NMOS gate sweep
dc vgn 0 1.2 0.005
foreach dev xn13 xn26 xn50 xn100
  wrdata nmos_{$dev}.dat @n.{$dev}.nsg13_lv_nmos[ids] @n.{$dev}.nsg13_lv_nmos[gm] @n.{$dev}.nsg13_lv_nmos[gds] @n.{$dev}.nsg13_lv_nmos[cgg] @n.{$dev}.nsg13_lv_nmos[cgsol] @n.{$dev}.nsg13_lv_nmos[cgdol] @n.{$dev}.nsg13_lv_nmos[vth] @n.{$dev}.nsg13_lv_nmos[vdss]
end

* PMOS gate sweep
dc vgp 0 -1.2 -0.005
foreach dev xp13 xp26 xp50 xp100
  wrdata pmos_{$dev}.dat @n.{$dev}.nsg13_lv_pmos[ids] @n.{$dev}.nsg13_lv_pmos[gm] @n.{$dev}.nsg13_lv_pmos[gds] @n.{$dev}.nsg13_lv_pmos[cgg] @n.{$dev}.nsg13_lv_pmos[cgsol] @n.{$dev}.nsg13_lv_pmos[cgdol] @n.{$dev}.nsg13_lv_pmos[vth] @n.{$dev}.nsg13_lv_pmos[vdss]
end
.endc
.end
