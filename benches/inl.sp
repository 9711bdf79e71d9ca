ALBIS linearity, eight pulses from 0 to 0.7 V
.include ../spice/albis.spice
.include fixture.spice
.option method=gear reltol=1e-4

* pulse k has k * 0.1 V and starts at tstart + k * spacing; the post script reads the same times
.param tstart=2u spacing=2.5u
.func train(t) {0.1 * crrc4(t - spacing) + 0.2 * crrc4(t - 2 * spacing) + 0.3 * crrc4(t - 3 * spacing)
+ + 0.4 * crrc4(t - 4 * spacing) + 0.5 * crrc4(t - 5 * spacing) + 0.6 * crrc4(t - 6 * spacing)
+ + 0.7 * crrc4(t - 7 * spacing)}

vsupply vdd 0 {vdd}
iref 0 iref 10u
bfe fe 0 v = {vfe} + train(time - {tstart})
xdut in inref vblp vbln iref outp outn vdd 0 albis

.control
save v(outp) v(outn) v(fe)
tran 2n 22u
write inl.raw v(fe) v(outp) v(outn)
.endc
