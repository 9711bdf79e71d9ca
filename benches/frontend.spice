* Front-end pulse

* baseline and peaking time of the shaped pulse
.param vfe=1.2 peaking=250n

* CR-RC4 shape of unit height, peaking `peaking` after it starts
.func crrc4(t) {t > 0 ? pow(4 * t / peaking, 4) * exp(4 - 4 * t / peaking) / 256 : 0}
