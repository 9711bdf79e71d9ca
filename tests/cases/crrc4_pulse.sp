* CR-RC4 pulses of known height and sign
.param amp=0.35 base=1.2 t0=1u peaking=250n
.func crrc4(t) {t > 0 ? pow(4 * t / peaking, 4) * exp(4 - 4 * t / peaking) / 256 : 0}
bpos pos 0 v = base + amp * crrc4(time - t0)
bneg neg 0 v = base - amp * crrc4(time - t0)
rpos pos 0 1k
rneg neg 0 1k
.control
tran 1n 3u
write crrc4_pulse.raw v(pos) v(neg)
.endc
.end
