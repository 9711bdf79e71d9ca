ALBIS loop gain of the fully differential amplifier
.include ../spice/albis.spice

* Signoff drops these where its configuration lists the cell, so the same deck
* serves as fda_alone in signoff/albis_fda.toml, where albis_fda alone is listed.
.include ../build/netlist/albis_bias_ref.spice
.include ../build/netlist/albis_bias_out.spice
.include ../build/netlist/albis_fda_rnet.spice
.include ../build/netlist/albis_ni.spice
.include ../build/netlist/albis_ni_rnet.spice
.include fixture.spice

vsupply vdd 0 {vdd}
iref 0 iref 10u
vfesrc fe 0 {vfe}
xdut in inref vblp vbln iref outp outn vdd 0 outp_f outn_f fda_p fda_n outp outn albis_core

* Tian probes at the FDA output pins: a series voltage and a shunt current on
* each side, driven in opposite phase (mode -1) or in phase (mode 1)
.param vinj=1 iinj=0 mode=-1
vprobep outp_f fda_p dc 0 ac {vinj}
iprobep 0 outp_f dc 0 ac {iinj}
vproben outn_f fda_n dc 0 ac {vinj * mode}
iproben 0 outn_f dc 0 ac {iinj * mode}

.control
save v(outp_f) v(outn_f) i(vprobep) i(vproben)

* differential loop
alterparam vinj=1
alterparam iinj=0
alterparam mode=-1
reset
ac dec 40 1k 2g
let vv = (v(outp_f) - v(outn_f)) / 2
let iv = (i(vprobep) - i(vproben)) / 2
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 1k 2g
let vi = (v(outp_f) - v(outn_f)) / 2
let ii = (i(vprobep) - i(vproben)) / 2
let loop = -1 / (1 - 1 / (2 * (ac1.iv * vi - ac1.vv * ii) + ac1.vv + ii))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac fc_dm when loop_db=0 fall=1
meas ac phase_dm find loop_deg at=fc_dm
let pm_dm_deg = 180 + phase_dm
let fc_dm_mhz = fc_dm / 1e6
print pm_dm_deg fc_dm_mhz

* common-mode loop
alterparam vinj=1
alterparam iinj=0
alterparam mode=1
reset
ac dec 40 1k 2g
let vv = (v(outp_f) + v(outn_f)) / 2
let iv = (i(vprobep) + i(vproben)) / 2
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 1k 2g
let vi = (v(outp_f) + v(outn_f)) / 2
let ii = (i(vprobep) + i(vproben)) / 2
let loop = -1 / (1 - 1 / (2 * (ac3.iv * vi - ac3.vv * ii) + ac3.vv + ii))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac fc_cm when loop_db=0 fall=1
meas ac phase_cm find loop_deg at=fc_cm
let pm_cm_deg = 180 + phase_cm
let fc_cm_mhz = fc_cm / 1e6
print pm_cm_deg fc_cm_mhz
.endc
