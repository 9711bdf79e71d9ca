ALBIS linearity, eight pulses over the mode's input range
.include ../spice/albis.spice
.include fixture.spice
.option method=gear reltol=1e-4

* Pulse k has afirst + k * (alast - afirst) / 7 and starts at tstart + k * spacing;
* the post script reads the same times. The default is the positive mode.
.param tstart=2u spacing=2.5u afirst=0 alast=0.7
.func height(k) {afirst + k * (alast - afirst) / 7}
.func train(t) {height(0) * crrc4(t) + height(1) * crrc4(t - spacing) + height(2) * crrc4(t - 2 * spacing)
+ + height(3) * crrc4(t - 3 * spacing) + height(4) * crrc4(t - 4 * spacing) + height(5) * crrc4(t - 5 * spacing)
+ + height(6) * crrc4(t - 6 * spacing) + height(7) * crrc4(t - 7 * spacing)}

vsupply vdd 0 {vdd}
iref 0 iref 10u
bfe fe 0 v = {vfe} + train(time - {tstart})
xdut in inref vblp vbln iref outp outn vdd 0 albis

* programmed range, written with the waves for the post script
vafirst afirst 0 {afirst}
valast alast 0 {alast}

.control
save v(outp) v(outn) v(fe) v(afirst) v(alast)
tran 2n 22u
write inl.raw v(fe) v(outp) v(outn) v(afirst) v(alast)
.endc
