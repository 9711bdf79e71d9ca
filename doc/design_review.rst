Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the
specification and the plan. Each finding below came with a failing case worked by
hand from the kit's model files. The table gives the fix taken and the testbench or
run that covers it. The rows named in the last column are the specification's rows
in ``signoff/albis.limits.toml`` unless the table says otherwise. Findings 9 and 10
come from a later review of the first cut's common-mode servo, and findings 11 to 14
from the review of the four-channel plan. The rows whose names begin with quad are
the project's own and stand in ``signoff/albis.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With 2 kOhm input resistors the fixed 1 kOhm front-end source is half the
       input resistor, so rppd at wcs and bcs moves the gain to 2.08 and 1.93
       (limit 1.94 to 2.06) and the function row to 0.675 V at ff_hot.
     - high
     - The FDA resistors are 5 kOhm, with 4 kOhm of rppd on IN, so the fixed
       1 kOhm is a fifth of the input resistor and the spread is about 1.5%.
       The ac testbench refers gain to the front end's source voltage, not to the IN pin.
     - Rows gain and function at the four corners (benches ``ac`` and ``pulse``),
       and the crossing run with passives against transistors.
   * - 2
     - At 3.0 V, ss, -40 C, with both FDA outputs near 2.7 V, the summing nodes sit
       near 1.95 V and the input pair is off. The fold sinks pull the first-stage
       nodes low and the class-AB stage can hold the outputs high. A supply ramp
       passes through this state, and with a cascoded tail a pulse of twice full
       scale reaches it.
     - high
     - Plain tails. The CMFB controls most of the fold-sink current, so it alone
       can pull the outputs down from the rail.
     - Row startup (bench ``startup``): supply and IREF ramp through a series
       diode, outputs and FDA outputs started at VDD, and a pulse of twice full
       scale, at every corner. A case that never settles prints no value and
       fails the row.
   * - 3
     - VBLN sources and VBLP sinks about 105 uA at rest, and INREF carries up to
       35 uA. With 100 Ohm behind each pin the gain loses about 2.5% and each
       baseline moves about 10 mV, while a testbench that measures against the pin
       node reads 0 mV.
     - medium
     - Every testbench drives INREF, VBLP and VBLN through 10 Ohm and measures the
       baselines against the sources' set values. The datasheet states each pin's
       current and largest source impedance.
     - Rows baseline_p, baseline_n, gain and function (shared fixture
       ``benches/fixture.spice``).
   * - 4
     - The differential output contains VBLN - VBLP at a gain of 1 and INREF at a
       gain of 2, so 100 nV/rtHz on each pin adds about 450 uV, which ideal pin
       sources never show.
     - medium
     - The datasheet asks for 15 nV/rtHz or less on each pin. The noise row holds
       the converter's own noise with its 1 kOhm source.
     - Bench ``noise`` prints vn_pins_uv with 15 nV/rtHz on each pin, beside vn_uv.
   * - 5
     - Read as hundreds, the input pairs' W/L puts IC near 10 and the chain's
       -3 dB point near 6.4 MHz. Sized right (W/L near 2000), each gate is 1.5 to
       3 pF, and on 2 to 2.5 kOhm that pole costs 25 to 31 deg that the plan
       had not counted.
     - medium
     - FDA pair at IC near 1 from gm/ID tables, NI pair at IC 3 to 5, lead
       capacitors across the feedback resistors, CMFB crossover at 20 MHz or
       below, and a phase-margin budget that counts the summing node, output and
       folding poles.
     - Rows pm_fda, pm_cm, pm_nip, pm_nin and bandwidth at the four corners
       (benches ``loop_fda``, ``loop_ni`` and ``ac``, Tian probes at the amplifier
       output pins), and the crossing run at ff, -40 C.
   * - 6
     - The FDA offset reaches each output at a gain of 2, not 1. Corrected, mean
       plus 3 sigma is 26 mV, and a 3 sigma estimate from 30 samples scatters by
       13%.
     - medium
     - 1 mV of input offset sigma for each amplifier (mirrors and fold sinks at L
       of 1 um or more and WL of 100 um2 or more, CMFB pair at 50 um2 or more), and
       a design target of 22 mV.
     - Rows baseline_p and baseline_n, 30 fixed-seed samples at each corner
       (bench ``baseline``).
   * - 7
     - 120 whole-converter baseline samples, each from a supply ramp, take 150 to
       180 CPU minutes, past the CI limit on two cores.
     - medium
     - The baseline testbench starts from an operating point and runs 2 us with
       four saved nodes. Faults aim at short testbenches.
     - ``.ci/run`` prints its own run time.
   * - 8
     - With VDD near 0 and the pins at their levels, about 0.5 mA flows through the
       networks into the output PMOS drain diodes and VDD, so a regulator that
       can't sink current lets VDD float near 1 V.
     - low
     - The datasheet states the sequencing rule (inputs below VDD + 0.3 V while
       unpowered).
     - Row startup: the supply ramps through a series diode with the pins driven
       from the start.
   * - 9
     - The start-up testbench fed VDD through a diode that followed the testbench
       temperature, so VDD settled at 2.71 to 2.78 V at ss_cold and 3.67 to 3.77 V
       at ff_hot, and the start-up row was never shown at 3.0 V hot or at 3.6 V.
     - medium
     - The diode is held at 27 C and the source is lifted by its drop at the
       converter's current. The testbench prints the settled VDD of each case and
       no settle time when it is more than 20 mV from the corner's supply.
     - Row startup at the four corners (bench ``startup``, figure
       vdd_settled_v in its log), and the crossings in ``runs/crossings.md``.
   * - 10
     - With the outputs held at VDD the servo node fell to ground, and after the
       release each baseline stayed about 45 mV low for about 4 us. The trim
       could only fall by 5 uA, about 4 sigma of what the samples needed.
     - medium
     - A window pair takes the servo's tail current away while VCMS and VCMREF
       differ by more than about 50 mV, so the servo node keeps its trim through
       a hold. The trim sits near 10 uA and moves both ways, 8.8 sigma down.
     - Row release (project's own, 1.5 us, bench ``startup``, outputs held at
       VDD for 0.5 us after settling) and row startup at the four corners, rows
       baseline_p and baseline_n with 30 samples, and ``make hold``
       (``runs/hold.md``: holds of 0.5 and 5 us, 30 samples at ss_cold and
       ff_hot).
   * - 11
     - A full-scale pulse in one channel changes the currents of VBLN and VBLP by
       about 88 uA each and of a shared INREF by 35 uA. Through a bare 10 Ohm a
       quiet channel's OUTP - OUTN moves by about 2.5 mV (0.175% of 1.4 V), and
       three neighbours give 0.53%, against a crosstalk row of 0.1% that the plan
       had sized on VBLN alone.
     - high
     - Each channel has its own INREF pin (finding 13). VBLP and VBLN are
       reference pins, decoupled at the pin on the board (10 Ohm or less at DC and
       1 uF or more), and routed on chip as a star from the pad with one branch a
       channel. The bias gate lines PBIAS and PCASC carry 2 pF to VDD.
     - Rows quad_crosstalk_one and quad_crosstalk_three (0.1%, bench
       ``quad_pulse`` with the board, bond-wire and on-chip wire model) at the four
       corners, and ``make crosstalk`` (``runs/crosstalk.md``), whose run without
       decoupling checks the arithmetic.
   * - 12
     - A clamp on the servo node still lets it reach the bottom of a 6 sigma
       trim range, so after a hold a nominal sample restarts about 45 mV off.
     - medium
     - No clamp. The servo is frozen instead (finding 10).
     - As finding 10.
   * - 13
     - With one INREF for four front ends, each output baseline carries its own
       front end's offset from that INREF at a gain of 1, so a front end 12 mV off
       uses up what the 30 mV limit leaves after mismatch. A testbench that drives
       every front end at 1.2 V can't show it.
     - medium
     - One INREF pin a channel, tied on the board to its own front end's baseline.
     - Rows quad_baseline_p and quad_baseline_n (15 mV without mismatch, bench
       ``quad_baseline``) at the four corners, with the front ends at 1.188,
       1.196, 1.204 and 1.212 V and each INREF at its own front end's level.
   * - 14
     - A four-channel mismatch sample takes about four times as long as one
       channel's, so 30 samples at four corners would add about 48 CPU minutes to
       CI.
     - medium
     - CI runs ``quad_baseline`` without mismatch at each corner, with 15 mV that
       leaves the rest of the 30 mV limit to each channel's own mismatch, and
       ``quad_pulse`` runs two short cases on one quiet channel. The 30-sample
       run is a make target.
     - ``make quad-mismatch`` (``runs/quad_mismatch.md``, 30 samples at tt and
       ss_cold), and the run time that ``.ci/run`` prints.

Changes since the review
------------------------

The design departs from the reviewed plan in four places, each for a reason
found in simulation:

* The FDA input pair is 0.7 um long, not 0.5 um, at the same W/L. At 0.5 um the
  kit's 3 nm length mismatch alone gives about 0.95 mV of offset a device, twice
  the floor that finding 6 assumed.
* The FDA common-mode loop has a slow servo beside the CMFB amplifier (an OTA
  integrating on 4 pF, crossover near 400 kHz) that trims about 10 uA of the
  fold-sink current. Without it the output common-mode sigma was 3.7 mV and the
  baselines missed their row. The servo has since had its own review (findings
  9, 10 and 12), and the faults it found are mended as the table says.
* The capacitors across the FDA feedback resistors are 0.75 pF, about 40% of
  the summing node's 2 pF, below the planned half to all. The differential loop
  keeps 61 deg or more at every corner with it, and the bandwidth stays higher.
* The behavioural model's two poles are a pair with a natural frequency and a
  quality factor, fitted to the magnitude of the chain's response, rather than
  two real poles. The chain is flat to 0.03% at 1 MHz and carries about 16 ns of
  excess phase, so two real poles fitted to the complex response put the
  model's pulses 3.7% high, against 0.15 to 0.20% with the pair.
