* Mixed pulse train with a known INL
* Eight pulses of -0.35 to +0.35 V in steps of 0.1 V, 2.5 us apart, written
* twice: from -0.35 V up and from +0.35 V down. The differential output rests at
* 0 V and is twice the input, except that the -0.25 V pulse is 7 mV larger, which
* gives an INL of 7 mV * (1 - 1/8 - 0.25^2/0.42) / 1.4 V = 0.363095 % against a
* least-squares line.
.param base=1.2 t0=2u spacing=2.5u peaking=250n falling=0
.func crrc4(t) {t > 0 ? pow(4 * t / peaking, 4) * exp(4 - 4 * t / peaking) / 256 : 0}
.func height(k) {falling ? 0.35 - 0.1 * k : -0.35 + 0.1 * k}
.func shape(k, t) {crrc4(t - k * spacing)}
.func train(t) {height(0) * shape(0, t) + height(1) * shape(1, t) + height(2) * shape(2, t)
+ + height(3) * shape(3, t) + height(4) * shape(4, t) + height(5) * shape(5, t)
+ + height(6) * shape(6, t) + height(7) * shape(7, t)}
.func slip(t) {-0.007 * shape(falling ? 6 : 1, t)}
bfe fe 0 v = base + train(time - t0)
bout outp outn v = 2 * train(time - t0) + slip(time - t0)
rout outp 0 1k
vbl outn 0 1.2
rfe fe 0 1k
.control
tran 2n 22u
write mixed_rising.raw v(fe) v(outp) v(outn)
alterparam falling=1
reset
tran 2n 22u
write mixed_falling.raw v(fe) v(outp) v(outn)
.endc
.end
