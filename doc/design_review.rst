Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the
specification and the plan. Each finding below came with a failing case worked by
hand from the kit's model files. The table gives the fix taken and the testbench or
run that covers it. The rows named in the last column are the specification's rows
in ``signoff/albis.limits.toml`` unless the table says otherwise. Findings 9 and 10
come from a later review of the first cut's common-mode servo, and findings 11 to 14
from the review of the four-channel plan. Findings 15 and 16 come from the review
of the drawn amplifier core, and 17 to 19 from the review of the plan to draw
every leaf and to set modes by the baseline pins. The rows whose names begin with
quad, and the modes' rows, are the project's own and stand in
``signoff/albis.toml``; row pm_ni is locked in ``signoff/albis_ni.limits.toml``.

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

   * - 15
     - signoff's extraction sets pre_layout=0 on every MOS, which takes the
       gate-to-contact coupling out of the kit's models for a full extractor to
       return, and Magic's capacitance-only extraction does not return it. An
       input device's Cgg falls from 2.40 to 1.78 pF, and albis_fda read 65.3 deg
       at ff_hot against 61.4 deg on its schematic, so the planted fault
       lead_caps_out went uncaught.
     - high
     - Every drawn cell is simulated from the project's extraction (``make
       extracted``, ``layout/own_extraction.py``): signoff's netlist with
       pre_layout=1, named as the cell's ``extracted``. A pending row whose
       reason starts with 'tool:' records it.
     - Every row of ``signoff/albis.toml``, fda_alone and ni_alone on the
       project's extraction; ``runs/margins.md`` gives each margin on the
       schematics, signoff's extraction and the project's (pm_fda at ff_hot 61.5,
       65.4 and 58.0 deg). lead_caps_out is caught by pm_fda at every corner
       (43.7 to 49.2 deg).
   * - 16
     - Each Miller capacitor of albis_fda had its Metal5 bottom plate on the node
       between it and RZ, which reaches the class-AB gates with about 20 fF to the
       substrate.
     - low
     - The bottom plates sit on OUTP and OUTN, joined across the gap between each
       side's two capacitors, and each top plate comes down a TopMetal1 tab to
       its nulling resistor. albis_ni is drawn the same way, with its bottom
       plates on OUT. MB1's note now gives its two 12.5 um fingers, and the IB
       row's devices carry their drawn finger counts. MS1 and MS2 stay 0.2 finger
       (0.88 um of a 44 um row) off a shared centroid, since two five-finger
       devices can't share one in a row.
     - The project's extraction of albis_fda: ZP1, ZP2, ZN1 and ZN2 carry 5.2 to
       5.7 fF to VSS, against 18.8 fF before. Rows pm_fda and pm_cm at every
       corner.
   * - 17
     - A planted circuit fault that patches a drawn leaf's schematic no longer
       reaches the simulation, which runs the leaf's extraction.
     - high
     - Each circuit fault is a slip drawn into its leaf, and one patch changes
       the schematic and the layout script together. ni_nulling_bypassed moves
       both capacitors' TopMetal1 tabs onto the lower resistor heads (GP and GN)
       of albis_ni. lead_caps_out leaves C3 and C4, the capacitors across the
       feedback resistors, out of albis_fda_rnet, and input_resistor_length
       draws R1 with five unit segments instead of four. Each build (``make
       build/extracted/CELL.kit.spice``) redraws and re-extracts its leaf with
       relative paths. DRC and LVS pass under every patch.
     - signoff's faults check at every corner, with every leaf drawn: pm_nip
       45.2 to 49.2 deg under ni_nulling_bypassed (60.5 deg or more without
       it), pm_fda 43.2 to 48.8 deg under lead_caps_out (57.4 deg or more), and
       gain 1.714 to 1.758 under input_resistor_length (1.967 to 2.026).
   * - 18
     - The INL measurement read every peak with the positive sign, so a
       negative pulse read about 0 and a negative train gave 0.0000 % against a
       true 0.4898 %. A bipolar train holds both signs, so one sign for the
       whole train could not mend it.
     - high
     - Each pulse is measured with the sign of its source's largest excursion
       (``albis/inl.py``). The INL testbench writes its programmed first and
       last amplitude with the waves, and the measurement fails when the
       measured inputs do not reach both ends within 2 % of the span, or when
       fewer than three are clear of zero. The INL is given against the mode's
       own full scale, twice the input span.
     - pytest cases with a negative train (0.4345 %) and a mixed train
       (0.3631 %) of known INL, each in rising and falling order, and the
       project's rows inl_negative, inl_bipolar and inl_wide in
       ``signoff/albis.toml`` at every corner.
   * - 19
     - signoff's extraction makes every finger an instance (497 in albis_fda, 236
       in each albis_ni), so drawing more leaves drives CI past 30 minutes. A
       first run with albis_ni drawn timed out in the start-up, loop and
       four-channel testbenches.
     - medium
     - The project's extraction merges each device's fingers into one instance
       with ng, as LVS counts them and as the schematic gives them (68 devices in
       albis_fda, 37 in albis_ni). The analog configurations run side by side
       with the converter's in ``make test``.
     - ``.ci/run`` prints its run time, recorded in ``runs/timing.md``.

Changes since the review
------------------------

The design departs from the reviewed plan in five places, each for a reason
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
  keeps 58 deg or more at every corner with it on the extracted core, and the
  bandwidth stays higher.
* The behavioural model's two poles are a pair with a natural frequency and a
  quality factor, fitted to the magnitude of the chain's response, rather than
  two real poles. The chain is flat to 0.03% at 1 MHz and carries about 16 ns of
  excess phase, so two real poles fitted to the complex response put the
  model's pulses 3.7% high, against 0.15 to 0.20% with the pair.
* The project's extraction merges each device's fingers into one instance
  with ng, rather than keeping signoff's finger-by-finger netlist with
  pre_layout=1. The kit's models scale some terms by ng (the NMOS fringe term is
  cfrw/ng), so the merged netlist gives each device the gate capacitance that
  the kit gives the schematic's device. It also runs six to eight times faster.
  At tt the merged netlist reads pm_fda 62.4 deg and pm_nin 63.9 deg, against
  61.9 and 63.6 deg finger by finger.
