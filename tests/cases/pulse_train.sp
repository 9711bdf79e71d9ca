* Pulse train with a known INL
* Eight pulses of 0 to 0.7 V, 2.5 us apart. The differential output is twice
* the input, except that the 0.3 V pulse is 7 mV high, which gives an INL of
* 7 mV * (1 - 1/8 - 0.05^2/0.42) / 1.4 V = 0.434524 % against a least-squares line.
.param base=1.2 t0=2u spacing=2.5u peaking=250n
.func crrc4(t) {t > 0 ? pow(4 * t / peaking, 4) * exp(4 - 4 * t / peaking) / 256 : 0}
.func train(t) {0.1 * crrc4(t - spacing) + 0.2 * crrc4(t - 2 * spacing) + 0.3 * crrc4(t - 3 * spacing)
+ + 0.4 * crrc4(t - 4 * spacing) + 0.5 * crrc4(t - 5 * spacing) + 0.6 * crrc4(t - 6 * spacing)
+ + 0.7 * crrc4(t - 7 * spacing)}
bfe fe 0 v = base + train(time - t0)
bout outp outn v = -0.7 + 2 * train(time - t0) + 0.007 * crrc4(time - t0 - 3 * spacing)
rout outp 0 1k
vbl outn 0 1.55
rfe fe 0 1k
.control
tran 2n 22u
write pulse_train.raw v(fe) v(outp) v(outn)
.endc
.end
