# Design failures

Each failure met while the first cut of the converter was built, with its cause and fix. Figures are from schematic simulations at the corner named.

## albis_fda

**Output common mode 34 mV off (tt).** The CMFB mirror diode sat at 0.8 V of VDS while the fold sinks it drives sat at 0.33 V, so the mirrored current was off by the sinks' output conductance. A cascode on the diode brought the error to 3.8 mV, and a fixed-sink diode fed through matched cascodes brought it to about 1 mV.

**Output common-mode sigma 3.7 mV (tt, mismatch).** Sink-current mismatch is divided by the CMFB transconductance, which the 20 MHz limit on the common-mode crossover holds to 0.36 mS. On the converter this gave a baseline mean plus 3 sigma of 48 mV against 30 mV. A slow common-mode servo (a 5 uA OTA integrating on 4 pF, driving 5 uA trim sinks, crossover near 400 kHz) brought the sigma to 0.6 to 0.75 mV.

**Servo windup.** After the outputs were released from VDD the common mode sat 36 mV low for 2.8 us, because the servo had integrated to its rail. The nominal trim current was first reduced to 5 uA, so the windup error was about 20 mV. That left both baselines about 45 mV low for about 4 us after a hold (settle_high 3.9 to 5.4 us at the four corners), and the trim could only fall by 5 uA, about 4 sigma of what the samples needed.

**Servo frozen during a hold (fix of the windup).** A clamp on the servo node can't help, since the node's working level is the value that must be kept. A window pair (MW1, MW2) now compares VCMS with VCMREF, and a series pair (MW6, MW7) passes the lesser of its two branch currents, which MW8 and MS5 mirror into the servo's tail. MW9 takes 6 uA of that tail, so the tail is gone once VCMS and VCMREF differ by about 60 to 85 mV (half at about 40 to 55 mV) and the servo node keeps its trim. The fixed sinks gave 5 uA to the trim sinks, so the trim sits near 10 uA and moves both ways. Over 30 samples at tt it spans 8.2 to 12.7 uA with a sigma of 1.14 uA, so it can fall by 8.8 sigma. With the outputs held at VDD for 0.5 us after the converter has settled, both outputs are back within 30 mV 0.13 to 0.21 us after the release at the four corners and 0.13 to 0.24 us at the crossings (startup testbench, schematics). runs/hold.md records the error 1 us after holds of 0.5 and 5 us over 30 samples.

**Input offset 1.95 mV at L = 0.5 um (tt, mismatch).** The kit's fixed 3 nm length mismatch alone gives about 0.95 mV a device at that length. The pair was lengthened to 0.7 um at the same W/L, which gives 0.8 mV.

**1/f corner near 300 kHz.** The CMFB-controlled sinks at L = 1 um dominated the flicker noise. At L = 3 um the corner is about 38 kHz, still above the 10 kHz aim. The input pair alone gives about 14 kHz. Integrated from 10 kHz to 10 MHz the excess is small.

**Common-mode phase margin 45 to 50 deg.** VCMS carried 1.3 pF of CMFB and servo gates against 0.5 pF of bypass across RS. A smaller CMFB pair and 0.75 pF of bypass give 61 to 66 deg.

**Common-mode servo frozen after one pin moved alone (ss_cold).** Changing from the positive to the negative mode with VBLP moved 10 us before VBLN holds both pins at 1.55 V in between, so the FDA's common-mode reference steps 350 mV up and the servo's trim runs to its end. When VBLN then falls to 0.85 V, the CMFB alone leaves the common mode 124 mV high, outside the servo's 50 mV window, so the servo stays frozen and both outputs stay about 124 mV off their pins at the end of the 60 us run. The reverse change with VBLN first does the same, and no other corner or change does through the testbench's bare 10 Ohm pins (runs/modes.md), while ss_hot does through a stiffer source with 1 uF. The same changes settle within 0.1 us when both pins move together. The circuit is not changed, since the window is what stops the servo from trimming against a held output. The datasheet asks for the pins to move at the same instant.

**Common-mode servo frozen after the supply paused below 3.0 V.** Near 2.5 to 2.6 V of VDD the servo's working point sits higher than at 3.3 V, so when VDD pauses there on its way up, or sags there and steps back faster than the servo follows, the FDA's common mode leaves the servo's window and the servo holds the old trim, with both outputs well above their pins until the next power-up. Transient runs on the extraction of every leaf, not recorded in runs/, left them 267 to 386 mV off over the four corners, 1 ms after a 100 us pause at 2.5 V. Ramps from 0 V without a pause settle, and taking VDD and every input to 0 V clears the state. The circuit is not changed, for the same reason as above and because the supply lies outside 3.0 to 3.6 V; the datasheet asks for VDD to come up from 0 V without a pause.

## albis_fda layout

**Miller capacitors above the generator's size.** The kit's cap_cmim generator clamps w and l at 30 um, while the schematic has 44 x 44 um Miller capacitors and a 51.6 um servo capacitor. Parallel pieces can't match one capacitor's area and perimeter within LVS's 1%, so the generator is called with wmax and lmax raised to the capacitor's size, which the deck's MIM area rule allows.

**rppd without EXTBlock passed DRC unchecked.** Magic writes rppd without the EXTBlock layer, and the kit's deck then skips the resistor's own rules instead of flagging it. layout/rppd_extblock.py adds EXTBlock over every rppd body in the GDS, and the rules Rppd.a to e and EXTB.a to c now run and pass.

**Odd finger counts in common-centroid rows.** Each input device is 35 two-finger units, and the CMFB mirrors, cascodes and MB15 have odd finger counts, so no row of whole units is exactly common-centroid. Single fingers with their drains at the row ends make the input pair exact, and the fold stage uses separate diffusion islands, which leaves MM3 and MM4 half a finger pitch off the axis.

**Phase margins read high on signoff's extraction.** On signoff's extraction of albis_fda the differential margin at ff_hot rose from 61.4 deg (schematic) to 65.3 deg, and the crossover rose from 19.8 to 21.3 MHz, which added wiring alone cannot do. signoff's extraction sets pre_layout=0 on every MOS, which shortens the capacitive channel length and cuts the gate overlap in the kit's models on the expectation that a full extractor returns the gate-to-contact coupling, and Magic's capacitance-only extraction does not (an input device's Cgg fell from 2.40 to 1.78 pF). The planted fault lead_caps_out then read 50.7 to 56.1 deg and was listed as a miss that the layout had hidden. The project now simulates its own extraction, signoff's netlist with pre_layout=1 (make extracted), which reads 57.6 deg at ff_hot, and lead_caps_out is caught again at every corner.

## albis_ni

**Cascode bias in triode.** The first self-cascode bias stacks had bottom devices that were too narrow, which left M10 at 35 mV of VDS and the fold nodes at 0.66 V. M26 was widened from 2 to 8 um and M23 set to 2.2 um.

**Fold-sink headroom.** After the pair and sinks were enlarged the sinks had only 30 to 50 mV above saturation at ss_cold and ff_hot. Narrowing M23 raised the fold nodes to 0.41 V, which leaves 0.1 V or more at every corner.

**Phase margin 62 to 64 deg at tt.** The 600 Ohm nulling resistors left the zero too high. At 860 Ohm the margin is 67 to 69 deg at tt and 62 deg or more at every corner.

**Offset and noise above the aims (open).** The input offset sigma is about 1.5 mV against an aim of 1 mV, dominated by the input pair at L = 0.5 um. The input noise is 6.2 nV/rtHz against 5, and the 1/f corner is 200 to 300 kHz against 10 kHz. The converter rows that depend on them (baseline and noise) are met with margin.

## Testbenches

**Start-up off the corner's supply.** The series supply diode followed the testbench temperature, so its drop at 2.5 mA was 0.42 V at -40 C and 0.03 V at 85 C, and the settled VDD was 2.71 to 2.78 V at ss_cold and 3.67 to 3.77 V at ff_hot. The diode is now held at 27 C, the source is lifted by the drop found from two operating points, and the testbench prints the settled VDD of each case and no settle time when it is more than 20 mV from the corner's supply. Every corner and crossing now settles at its own supply.

**Held case started without a trim.** The start-up case with the outputs at VDD held them from the operating point on, so the servo had never trimmed and the case could not show a freeze. The hold now starts at 1 us, after the converter has settled, and lasts 0.5 us.

**ngspice stalled on the hold's edges.** A hold whose conductance had straight-line edges stopped with 'timestep too small' in the supply diode at sf_hot, a few ns before the edge, and a 0.1 Ohm hold did the same at two of 30 mismatch samples at ss_cold. The edges are now smooth (a cubic step over 100 ns) and the hold is 1 Ohm. With the extracted core the start-up testbench still stalled in the diode at sf_cold and fs_hot as the hold began, so VDD now has 100 nF of board decoupling.

**Forced outputs stopped the transient.** The first startup testbench held the outputs at VDD with ideal switches and fed the supply through a diode with an emission coefficient of 0.5. At the switches' release ngspice stopped with 'timestep too small' in the diode, and a 100 Ohm hold only pulled the outputs to 1.58 V against the output stages. The hold is now a 10 S conductance released linearly over 100 ns, and the series diode has ordinary parameters (is = 1 uA, n = 1).

**Supply-ramp operating point at ss_cold.** With every source at 0 V most nodes float, and at -40 C gmin and source stepping both failed. The startup deck sets rshunt = 1 TOhm, which draws at most 4 pA a node.

**Pin noise with a resistor held at 27 C.** A resistor instance with temp = 27 gave 15.66 nV/rtHz at 85 C where 15.0 was meant. The noise deck now measures the temperature with a 1 kOhm resistor of 1 %/K and sets the gain of the noise VCVS to sqrt(300.15 K / T), which gives 15.00 nV/rtHz at -40 and 85 C.

**Block testbench of albis_fda out of time with the extracted core.** benches/blocks/fda.sp holds four copies of the amplifier and a 25 us transient. With the extracted albis_fda it did not finish within its 3 minute time-out at ss_cold_bcs while seven other runs shared the machine. Its time-out in benches/blocks.toml is now 12 minutes, since the block testbenches run outside CI.


**Four-channel samples 260 to 485 mV off (tt, mismatch).** Two of 30 samples of quad_baseline failed their operating point, and ngspice's fallback to a transient operating point left the 1 uF capacitors at the baseline pins uncharged (VCMREF at 0.76 V). Through 10 Ohm they charge with a 10 us time constant, so after 2 us every channel read OUTP 262 mV and OUTN 485 mV low. More Newton iterations and gmin and source steps did not help. 1 TOhm from every node to ground lets every sample converge, and the testbench now prints no figure when the pins move during the run.

**Testbenches out of time with albis_ni extracted.** signoff's extraction gives every finger its own instance, 236 in each albis_ni against 30 devices in its schematic. With both stages drawn, the first sign-off run timed out in the start-up and four-channel testbenches at every corner and in loop_fda at ss_cold, and its spec check took 21 minutes. The project's extraction now merges each device's fingers into one instance with ng, as the schematic gives it, and the whole sign-off run takes 3.5 minutes on 8 cores.

**Block testbench of albis_fda stalled at ff_cold_wcs with the networks drawn.** Its release copy held the outputs at VDD through ideal switches with 10 ns edges, and with albis_fda_rnet drawn the transient stopped with 'timestep too small' 6 ns after the hold began. The hold is now a 0.1 S conductance with smooth 100 ns edges, as in the converter's hold, and the copy settles 0.20 us after release at ff_cold_wcs and 0.19 us at tt.

**Start-up operating point failed at tt with every leaf drawn.** The supply-ramp case began with an operating point at which every source but the pins is at 0 V, so the pins back-power VDD to about 0.73 V through the networks and the output devices. With every leaf drawn that point no longer converged at tt: gmin stepping, source stepping and the transient operating point all failed, with NaN on every node, and neither more iterations, other gmin and pivot settings, KLU nor node sets helped. It converged again with the earlier schematic of albis_bias_ref alone, whose mirror had two fingers a device instead of four, so the point sits on the edge of what Newton's method finds here rather than in one cell. The ramp case now starts from rest with every node at 0 V (uic) and the pins driven from the first step, which still carries the back-powered supply through the ramp. It settles in 12.5 us at tt and 13.9 us at ss_cold.

**Testbenches seven times slower with the networks drawn.** Magic extracts the body of every rppd unit as a net of its own, joined to the rest only through capacitance, and signoff's netlist holds each such net to ground through 1e15 Ohm. The drawn albis_fda_rnet brought 109 of them into the converter. At that conductance, far below gmin, the matrix is so ill-conditioned that the ac testbench at tt took 14.6 s instead of 1.9 s, and the first sign-off run with every leaf drawn spent 22 minutes in its spec check and timed out in inl and noise at ss_cold. The project's extraction now holds the floating nets at 1e12 Ohm, gmin's level, which gave the same gain and bandwidth to six digits. The body capacitance itself is kept, so signoff still accepts the file against Magic's wiring.

**INL of negative pulses read as 0 %.** The INL measurement read every peak with the positive sign, so each pulse of a negative train read about 0 V and the train's INL read 0.0000 % against a true 0.4898 % (design review, finding 18). Each pulse is now measured with the sign of its source's largest excursion, and the measurement fails when the inputs do not reach both ends of the range that the testbench writes with its waves.

**Pin currents missing from the mode record.** The pulse testbench gave the pin currents only by meas, whose lines end in from= or at=, and the record reads only plain 'name = number' lines, so the first `make modes` stopped with no pin current at tt. The testbench now prints them.

**Negative settling time after a mode change.** The mode-change testbench took the last time the error fell through 30 mV as the settling. Where the outputs never came back, that crossing lay before the pins arrived and gave -8.2 us. It now prints settled_by_end = 0 and no settling time when the error is still above 30 mV at the end, and 0 when it never left 30 mV. A 100 us run also timed out at ss_cold with the machine loaded, so the run is 60 us with a 10 ns step.

**Overload that did not overload.** The first overload testbench raised the overloaded front ends by 1.4 V, twice full scale, and the outputs stayed 127 mV or more from the rails, so the record showed channels that were still linear. The front ends now rise by 1.8 V, to the 3.0 V rail of the lowest supply, which puts OUTN of each overloaded channel within 9 mV of ground.

## Behavioural model

**Peaks 3.7 % high with two real poles (tt).** The first fit gave the model two real poles, fitted to the complex response from the front-end source. The converter's response is flat to within 0.03 % up to 1 MHz and carries about 16 ns of excess phase from its three stages, so the fit put both poles at 16.9 MHz and raised the gain to 2.085 to follow the phase. The model's pulses came out 3.7 % above the transistors'. The poles are now a pair with a natural frequency and a quality factor, fitted to the magnitude alone down to 6 dB below the low-frequency gain, since a delay moves a pulse in time and not in height. The error fell to 0.15 to 0.20 % at the four corners.
