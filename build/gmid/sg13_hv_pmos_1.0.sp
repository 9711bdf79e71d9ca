* gm/ID sweep sg13_hv_pmos L=1.0u
vg g 0 0
vd d 0 -1.0
xm1 d g 0 0 sg13_hv_pmos w=10.0u l=1.0u ng=1
.control
set wr_singlescale
set wr_vecnames
save @n.xm1.nsg13_hv_pmos[ids] @n.xm1.nsg13_hv_pmos[gm] @n.xm1.nsg13_hv_pmos[gds] @n.xm1.nsg13_hv_pmos[cgg] @n.xm1.nsg13_hv_pmos[vth]
dc vg 0 -2.5 -0.01
wrdata table.txt @n.xm1.nsg13_hv_pmos[ids] @n.xm1.nsg13_hv_pmos[gm] @n.xm1.nsg13_hv_pmos[gds] @n.xm1.nsg13_hv_pmos[cgg] @n.xm1.nsg13_hv_pmos[vth]
.endc
