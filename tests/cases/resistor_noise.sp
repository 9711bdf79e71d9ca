* Thermal noise of a 5 kOhm resistor, bare and behind a 1 MHz pole
* Densities 9.1034 nV/rtHz at 27 C. From 10 kHz to 10 MHz the bare one
* integrates to 28.773 uV, the filtered one to 9.1034 nV * sqrt(1e6 Hz *
* (atan(10) - atan(0.01))) = 11.004 uV.
.temp 27
vsrc in 0 dc 0 ac 1
r1 in bare 5k
r2 in filtered 5k
c2 filtered 0 31.831p
.control
noise v(bare) vsrc dec 50 1k 100meg
setplot noise1
write bare_noise.raw onoise_spectrum
noise v(filtered) vsrc dec 50 1k 100meg
setplot noise3
write filtered_noise.raw onoise_spectrum
.endc
.end
