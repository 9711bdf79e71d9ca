* Bipolar mode train for the model's mode comparison
* Pulses of +0.175, +0.35, -0.175 and -0.35 V, 2.5 us apart from 2 us, with both
* pins at 1.2 V. OUTP - OUTN is twice the input, except that the third pulse's
* peak is 1 mV larger in magnitude. The second run moves VBLP to 0.85 V.
.param base=1.2 t0=2u spacing=2.5u peaking=250n pinp=1.2
.func crrc4(t) {t > 0 ? pow(4 * t / peaking, 4) * exp(4 - 4 * t / peaking) / 256 : 0}
.func shape(k, t) {crrc4(t - k * spacing)}
.func train(t) {0.175 * shape(0, t) + 0.35 * shape(1, t) - 0.175 * shape(2, t) - 0.35 * shape(3, t)}
vblp vblp 0 {pinp}
vbln vbln 0 1.2
bfe fe 0 v = base + train(time - t0)
bout outp outn v = 2 * train(time - t0) - 0.001 * shape(2, time - t0)
vout outn vbln 0
rout outp 0 1k
rfe fe 0 1k
.control
tran 2n 12u
write mode_train.raw v(fe) v(outp) v(outn) v(vblp) v(vbln)
alterparam pinp=0.85
reset
tran 2n 12u
write mode_wrong_pins.raw v(fe) v(outp) v(outn) v(vblp) v(vbln)
.endc
.end
