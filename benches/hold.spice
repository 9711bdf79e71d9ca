* Outputs held at VDD

* Each output and FDA output is pulled to VDD through 1 Ohm from ton for thold.
* The edges are smooth and 100 ns long, since ngspice stalls on a kink in the
* pull, and on a stronger pull at some mismatch samples. The deck sets force and
* names its nodes outp, outn, outp_f and outn_f.
.param ton=1u thold=0.5u
.func edge(x) {x < 0 ? 0 : (x > 1 ? 1 : x * x * (3 - 2 * x))}
.func hold(t) {edge((t - ton) / 0.1u) * edge((ton + 0.2u + thold - t) / 0.1u)}
bforcep vdd outp i = {force} * hold(time) * (v(vdd) - v(outp))
bforcen vdd outn i = {force} * hold(time) * (v(vdd) - v(outn))
bforcefp vdd outp_f i = {force} * hold(time) * (v(vdd) - v(outp_f))
bforcefn vdd outn_f i = {force} * hold(time) * (v(vdd) - v(outn_f))

* hold marker for the measures
bholding holding 0 v = {force} * hold(time)
