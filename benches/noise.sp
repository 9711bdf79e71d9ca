ALBIS output noise
.include ../spice/albis.spice
.include fixture.spice

vsupply vdd 0 {vdd}
iref 0 iref 10u
vfesrc fe 0 dc {vfe} ac 1
xdut in inref vblp vbln iref outp outn vdd 0 albis

* thermometer for the pin-noise gain: 1 kOhm with 1 %/K
vthermo thermo 0 1
rthermo thermo 0 1k tc1=0.01

.control
* converter alone, with its 1 kOhm source
noise v(outp, outn) vfesrc dec 50 1k 100meg
setplot noise1
write noise_own.raw onoise_spectrum

* again with 15 nV/rtHz on INREF, VBLP and VBLN
op
let kelvin = 300.15 + (1 / (1000 * abs(i(vthermo))) - 1) / 0.01
let pin_gain = sqrt(300.15 / kelvin)
alterparam pinnoise = $&pin_gain
reset
noise v(outp, outn) vfesrc dec 50 1k 100meg
setplot noise3
write noise_pins.raw onoise_spectrum
.endc
