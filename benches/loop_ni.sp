ALBIS loop gain of the non-inverting stages
.include ../spice/albis.spice

* Signoff drops these where its configuration lists the cell, so the same deck
* serves as ni_alone in signoff/albis_ni.toml, where albis_ni alone is listed.
.include ../build/netlist/albis_bias_ref.spice
.include ../build/netlist/albis_bias_out.spice
.include ../build/netlist/albis_fda.spice
.include ../build/netlist/albis_fda_rnet.spice
.include ../build/netlist/albis_ni_rnet.spice
.include fixture.spice

vsupply vdd 0 {vdd}
iref 0 iref 10u
vfesrc fe 0 {vfe}
xdut in inref vblp vbln iref outp outn vdd 0 outp_f outn_f outp_f outn_f nip_out nin_out albis_core

* Tian probe at each stage's output pin, one stage at a time
.param vinjp=0 iinjp=0 vinjn=0 iinjn=0
vprobep outp nip_out dc 0 ac {vinjp}
iprobep 0 outp dc 0 ac {iinjp}
vproben outn nin_out dc 0 ac {vinjn}
iproben 0 outn dc 0 ac {iinjn}

.control
save v(outp) v(outn) i(vprobep) i(vproben)

* stage on OUTP
alterparam vinjp=1
reset
ac dec 40 1k 2g
let vv = v(outp)
let iv = i(vprobep)
alterparam vinjp=0
alterparam iinjp=1
reset
ac dec 40 1k 2g
let loop = -1 / (1 - 1 / (2 * (ac1.iv * v(outp) - ac1.vv * i(vprobep)) + ac1.vv + i(vprobep)))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac fc_p when loop_db=0 fall=1
meas ac phase_p find loop_deg at=fc_p
let pm_p_deg = 180 + phase_p
let fc_p_mhz = fc_p / 1e6
print pm_p_deg fc_p_mhz

* stage on OUTN
alterparam iinjp=0
alterparam vinjn=1
reset
ac dec 40 1k 2g
let vv = v(outn)
let iv = i(vproben)
alterparam vinjn=0
alterparam iinjn=1
reset
ac dec 40 1k 2g
let loop = -1 / (1 - 1 / (2 * (ac3.iv * v(outn) - ac3.vv * i(vproben)) + ac3.vv + i(vproben)))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac fc_n when loop_db=0 fall=1
meas ac phase_n find loop_deg at=fc_n
let pm_n_deg = 180 + phase_n
let fc_n_mhz = fc_n / 1e6
print pm_n_deg fc_n_mhz

* smaller margin of the two stages
if ac2.pm_p_deg < pm_n_deg
  let pm_deg = ac2.pm_p_deg
else
  let pm_deg = pm_n_deg
end
print pm_deg
.endc
