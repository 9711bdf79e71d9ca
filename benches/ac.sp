ALBIS small-signal gain and bandwidth
.include ../spice/albis.spice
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
