* Converter testbench fixture

* front end and pin levels
.include frontend.spice
.param vinref=1.2 vblp=0.85 vbln=1.55

* front end's 1 kOhm, counted in the input resistor
rfe fe in 1k

* reference pins, each through 10 Ohm
* A 13.574 kOhm resistor makes 15 nV/rtHz at 27 C, and a noiseless VCVS of gain
* pinnoise puts it in series with each pin source. The noise bench sets the gain to
* sqrt(300.15 K / T) so that the density stays 15 nV/rtHz at every temperature.
.param pinnoise=0
vinref inref_set 0 {vinref}
einref inref_src inref_set inref_noise 0 {pinnoise}
rinref_noise inref_noise 0 13.574k
rinref inref_src inref 10
vblp vblp_set 0 {vblp}
eblp vblp_src vblp_set vblp_noise 0 {pinnoise}
rblp_noise vblp_noise 0 13.574k
rblp vblp_src vblp 10
vbln vbln_set 0 {vbln}
ebln vbln_src vbln_set vbln_noise 0 {pinnoise}
rbln_noise vbln_noise 0 13.574k
rbln vbln_src vbln 10

* link load
cloadp outp 0 5p
cloadn outn 0 5p
rload outp outn 100k
