* gm/ID sweep sg13_hv_nmos L=1.0u
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
vg g 0 0
vd d 0 1.0
xm1 d g 0 0 sg13_hv_nmos w=10.0u l=1.0u ng=1
.control
set wr_singlescale
set wr_vecnames
save @n.xm1.nsg13_hv_nmos[ids] @n.xm1.nsg13_hv_nmos[gm] @n.xm1.nsg13_hv_nmos[gds] @n.xm1.nsg13_hv_nmos[cgg] @n.xm1.nsg13_hv_nmos[vth]
dc vg 0 2.5 0.01
wrdata table.txt @n.xm1.nsg13_hv_nmos[ids] @n.xm1.nsg13_hv_nmos[gm] @n.xm1.nsg13_hv_nmos[gds] @n.xm1.nsg13_hv_nmos[cgg] @n.xm1.nsg13_hv_nmos[vth]
.endc
