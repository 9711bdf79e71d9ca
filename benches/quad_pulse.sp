ALBIS four channels, full-scale step and crosstalk
.include ../spice/albis.spice
.include frontend.spice
.option method=gear reltol=1e-4

* 1 TOhm from every node to ground lets the operating point converge. Where it
* fails, ngspice falls back to a transient operating point that leaves the pin
* capacitors uncharged, and their charging through 10 Ohm would read as
* crosstalk. The shunts draw a few pA.
.option rshunt=1e12

* cdec is the decoupling capacitor at each baseline pin. cdec=0 leaves none,
* since a capacitor of 0 F carries no current at all.
.param amp=0.7 tone=2u tthree=5u cdec=1u
.param vfe1=1.188 vfe2=1.196 vfe3=1.204 vfe4=1.212 vblp=0.85 vbln=1.55

* supply through the package
vsupply vdd_board 0 {vdd}
lvdd vdd_board vdd_bond 1n
rvdd vdd_bond vdd 0.2
rvss vss vss_bond 0.2
lvss vss_bond 0 1n
iref 0 iref 10u

* baseline pins: source, decoupling at the pin, bond wire, one on-chip branch a channel
vblp vblp_set 0 {vblp}
rblp vblp_set vblp_pin 10
cblp vblp_pin vblp_esr {cdec}
rblp_esr vblp_esr 0 10m
lblp vblp_pin vblp_bond 1n
rblp_bond vblp_bond vblp_pad 0.2
rblp1 vblp_pad vblp1 2
rblp2 vblp_pad vblp2 2
rblp3 vblp_pad vblp3 2
rblp4 vblp_pad vblp4 2
vbln vbln_set 0 {vbln}
rbln vbln_set vbln_pin 10
cbln vbln_pin vbln_esr {cdec}
rbln_esr vbln_esr 0 10m
lbln vbln_pin vbln_bond 1n
rbln_bond vbln_bond vbln_pad 0.2
rbln1 vbln_pad vbln1 2
rbln2 vbln_pad vbln2 2
rbln3 vbln_pad vbln3 2
rbln4 vbln_pad vbln4 2

* front ends: channel 1 alone at tone, channels 1 to 3 at tthree, channel 4 quiet
bfe1 fe1 0 v = {vfe1} + {amp} * (crrc4(time - {tone}) + crrc4(time - {tthree}))
bfe2 fe2 0 v = {vfe2} + {amp} * crrc4(time - {tthree})
bfe3 fe3 0 v = {vfe3} + {amp} * crrc4(time - {tthree})
vfe4 fe4 0 {vfe4}
rfe1 fe1 in1 1k
rfe2 fe2 in2 1k
rfe3 fe3 in3 1k
rfe4 fe4 in4 1k

* each INREF at its own front end's baseline
vinref1 inref_set1 0 {vfe1}
vinref2 inref_set2 0 {vfe2}
vinref3 inref_set3 0 {vfe3}
vinref4 inref_set4 0 {vfe4}
rinref1 inref_set1 inref1 10
rinref2 inref_set2 inref2 10
rinref3 inref_set3 inref3 10
rinref4 inref_set4 inref4 10

xdut in1 in2 in3 in4 inref1 inref2 inref3 inref4 vblp1 vblp2 vblp3 vblp4 vbln1 vbln2 vbln3 vbln4 iref
+ outp1 outp2 outp3 outp4 outn1 outn2 outn3 outn4 vdd vss albis_quad_core

* link loads
cloadp1 outp1 0 5p
cloadn1 outn1 0 5p
rload1 outp1 outn1 100k
cloadp2 outp2 0 5p
cloadn2 outn2 0 5p
rload2 outp2 outn2 100k
cloadp3 outp3 0 5p
cloadn3 outn3 0 5p
rload3 outp3 outn3 100k
cloadp4 outp4 0 5p
cloadn4 outn4 0 5p
rload4 outp4 outn4 100k

.control
save v(outp1) v(outn1) v(outp4) v(outn4) v(vdd_board) i(vsupply)
tran 2n 8u

* quiescent power of the four channels
let supply_power = -v(vdd_board) * i(vsupply)
meas tran power_w avg supply_power from=1.2u to=1.9u
let power_mw = power_w * 1e3
print power_mw

* channel 1's step
let vdiff1 = v(outp1) - v(outn1)
meas tran vdiff1_base avg vdiff1 from=1.5u to=1.95u
meas tran vdiff1_max max vdiff1 from=2u to=4.95u
let vdiff_peak = vdiff1_max - vdiff1_base
print vdiff_peak

* channel 4 against its own rest level, one neighbour and then three
let vdiff4 = v(outp4) - v(outn4)
meas tran rest_one avg vdiff4 from=1.5u to=1.95u
meas tran high_one max vdiff4 from=1.95u to=4.95u
meas tran low_one min vdiff4 from=1.95u to=4.95u
meas tran rest_three avg vdiff4 from=4.5u to=4.95u
meas tran high_three max vdiff4 from=4.95u to=8u
meas tran low_three min vdiff4 from=4.95u to=8u
let up_one = high_one - rest_one
let down_one = rest_one - low_one
let up_three = high_three - rest_three
let down_three = rest_three - low_three
let crosstalk_one_pct = 100 / 1.4 * (up_one + down_one + abs(up_one - down_one)) / 2
let crosstalk_three_pct = 100 / 1.4 * (up_three + down_three + abs(up_three - down_three)) / 2
print crosstalk_one_pct crosstalk_three_pct
write quad_pulse.raw v(outp1) v(outn1) v(outp4) v(outn4)
.endc
