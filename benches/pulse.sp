ALBIS pulse response
.include ../spice/albis.spice

* Signoff drops these where its configuration lists the cell, so the same deck
* serves the analog configuration of each leaf, where that leaf alone is listed.
.include ../build/netlist/albis_bias_ref.spice
.include ../build/netlist/albis_bias_out.spice
.include ../build/netlist/albis_fda.spice
.include ../build/netlist/albis_fda_rnet.spice
.include ../build/netlist/albis_ni.spice
.include ../build/netlist/albis_ni_rnet.spice
.include fixture.spice
.option method=gear reltol=1e-4

* amp is the pulse at the front end, of either sign; the pin levels come from
* the fixture and set the mode
.param amp=0.35 tstart=2u

vsupply vdd 0 {vdd}
iref 0 iref 10u
bfe fe 0 v = {vfe} + {amp} * crrc4(time - {tstart})
xdut in inref vblp vbln iref outp outn vdd 0 albis

.control
save v(outp) v(outn) v(fe) v(vdd) i(vsupply) i(vblp) i(vbln)
tran 2n 4.5u

* quiescent power before the pulse
let supply_power = -v(vdd) * i(vsupply)
meas tran power_w avg supply_power from=1.2u to=1.9u
let power_mw = power_w * 1e3
print power_mw

* differential step, with the sign of its larger excursion
let vdiff = v(outp) - v(outn)
meas tran vdiff_base avg vdiff from=1.5u to=1.95u
meas tran vdiff_max max vdiff from=2u to=4.5u
meas tran vdiff_min min vdiff from=2u to=4.5u
let vdiff_up = vdiff_max - vdiff_base
let vdiff_down = vdiff_min - vdiff_base
if vdiff_up > -vdiff_down
  let vdiff_peak = vdiff_up
else
  let vdiff_peak = vdiff_down
end
print vdiff_peak

* current that each baseline pin's source drives into the converter, at rest and
* at both ends of the pulse
let vblp_ua = -i(vblp) * 1e6
let vbln_ua = -i(vbln) * 1e6
meas tran vblp_rest_ua avg vblp_ua from=1.5u to=1.95u
meas tran vblp_high_ua max vblp_ua from=2u to=4.5u
meas tran vblp_low_ua min vblp_ua from=2u to=4.5u
meas tran vbln_rest_ua avg vbln_ua from=1.5u to=1.95u
meas tran vbln_high_ua max vbln_ua from=2u to=4.5u
meas tran vbln_low_ua min vbln_ua from=2u to=4.5u
print vblp_rest_ua vblp_low_ua vblp_high_ua vbln_rest_ua vbln_low_ua vbln_high_ua

meas tran outp_base avg v(outp) from=1.5u to=1.95u
meas tran outn_base avg v(outn) from=1.5u to=1.95u
write pulse.raw v(outp) v(outn) v(fe)
.endc
