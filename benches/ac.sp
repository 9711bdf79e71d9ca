ALBIS small-signal gain and bandwidth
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

* gain is referred to the front end's source, behind its 1 kOhm
vsupply vdd 0 {vdd}
iref 0 iref 10u
vfesrc fe 0 dc {vfe} ac 1
xdut in inref vblp vbln iref outp outn vdd 0 albis

.control
save v(outp) v(outn)
ac dec 50 10k 1g
let gain_db_curve = db(v(outp) - v(outn))
meas ac gain_db find gain_db_curve at=100k
let gain = 10^(gain_db / 20)
print gain
let corner_db = gain_db - 3
meas ac f3db when gain_db_curve=corner_db fall=1
let f3db_mhz = f3db / 1e6
print f3db_mhz
write ac.raw v(outp) v(outn)
.endc
