Design review
=============

The plan was reviewed before design work by readers who had no part in it, and a second reading of
the plan added two cases (S1 and S2). Each finding below has its failing case, its severity, the fix
that the design carries, and the test or run that covers it. Where that run belongs to a part that is
not built yet, the entry says so, and the part stands in the pending list of the sign-off
configuration (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A fine ring built as the coarse cell with an extra starving current is cut off at the 0.55 V
       residue common mode, so path-2 gain stays at 0.5 to 0.7.
     - high
     - Long-L degenerated V-to-I with a replica at the ring's own input common mode subtracted, and
       the centre set by IBIAS. The fine ring sits mid-range at the residue node.
     - ``vco`` prints the fine rings at both residue extremes and the fine gain ``kf_mhz_per_v``
       beside the coarse gain. ``path2`` at tt. Slow and fast wait for the corner work.
   * - R2
     - XOR of SAFF and TSPC outputs leaves every bit at zero for about 0.17 T each clock, so the DAC
       reads zero for that share and path-2 gain drops while a static DAC bench reads one.
     - high
     - SAFF, then TSPC, then the XOR of the SAFF output and that TSPC's output, registered by a second
       TSPC (see S1). The coarse word is delayed five clocks in the encoder (two until the pairing case A2).
     - ``path2`` drives the DAC from the coarse quantizer's real toggling word. ``converter``
       staircase at tt.
   * - R3
     - Encoder logic at 1.28 GHz does not fit in the slow Liberty's 781 ps after clock-to-output and
       setup.
     - high
     - Registers only at 1.28 GHz (no enable, no half-period path), deserialiser by four, lanes at
       320 MHz counting ones in two stages.
     - ``encoder_tb`` checks the function. The OpenROAD flow and its slack rows are not built yet.
   * - R4
     - At the full-scale code the mirror master's noise appears as (units on RESP - units on RESN)
       times its current noise, 129 uV with a 1:1 master.
     - medium
     - 16-unit master (IREF = 16 Iu). The bench prints the larger of mid-scale and the full-scale code.
     - ``dac_noise`` at both codes, 85 C, every corner.
   * - R5
     - Fine VCO noise of -115 dBc/Hz at 10 MHz is already 118 uV input-referred for two rings.
     - medium
     - Fine ring near 0.5 mW, a degeneration of 3.3 kOhm, phase noise budget -118 dBc/Hz.
     - Waits for the model, whose noise input is an estimate from .noise of the fine ring.
   * - R6
     - Converter runs at 15 minutes each would fill CI before the flow and layout.
     - medium
     - Converter run held under 8 minutes at tt on one thread, circuit faults aimed at short benches.
     - The README records the time of the tt converter run.
   * - R7
     - An 8-clock mean code depends on each ring's start phase by up to 0.5 count, against a 2%
       agreement limit.
     - medium
     - The agreement bench starts the model from the rings' phases read from the transistor run.
     - Waits for the model and agreement bench.
   * - R8
     - The DAC current flows from INP and INN, so a VDD-only power figure leaves it out.
     - medium
     - Power is VDD x (I(VDD) + I(INP) + I(INN) + I(IREF)).
     - ``converter`` prints ``power_mw``, and a known-answer test moves IREF and checks the change.
   * - R9
     - The source impedance leaks -(Rs/R) D1 and adds to the trim error.
     - medium
     - ``path2`` drives its inputs through 25 Ohm, so the trim absorbs Rs/R.
     - ``path2`` with Rs = 25 Ohm. The trim search is not built yet.
   * - R10
     - With a PMOS diode load the coarse V-to-I's drain falls below its source at 1.05 V input at slow.
     - high
     - The V-to-I drain is held at VDD - 0.2 V by a flipped-voltage-follower current sensor.
     - ``vco`` prints ``vtoi_margin_mv`` at 1.05 V: 263 mV at tt and 178 mV at slow in the sign-off
       run.
   * - R11
     - A threshold shift of the V-to-I moves every frequency, so the coarse ring stalls at slow and
       wraps at fast.
     - high
     - Replica subtraction, centre from IREF, ring current capped below the fs/2 value.
     - ``vco`` prints every ring at both ends and ``overload_mhz`` at 20% overload. The sign-off run
       gave 642 MHz at tt and 697 MHz at fast, above 640 MHz, so the cap is still open (pending).
   * - R12
     - Bias start-up with a 1:1 master reaches only 75 to 87% of the DAC current by the first level.
     - medium
     - 16-unit master. The converter starts from a supply ramp and prints ``bias_settle_ns``.
     - ``converter`` fails its post-processing if the bias lines are not within 1% by the first level.
       ``startup`` also holds every ring to 1% of its final frequency after 2 ns and 1 us supply ramps.
   * - S1
     - A tap that toggles in two successive periods flips both XOR inputs (01 to 10). Unequal TSPC
       delays make the XOR dip, so its DAC unit steers the wrong way for about 20 ps. The error is in
       the DAC alone and does not cancel: about 0.04 LSB of odd error, HD3 near -50 dBc.
     - high
     - The XOR takes the SAFF output and the first TSPC's output, and the second TSPC registers the
       result. The DAC and the encoder see a register output with one transition a clock, at the same
       latency.
     - Built into the quantizer. ``converter`` and ``path2`` run the chain. The model's term for the
       DAC's charge error per transition waits for the model.
   * - S2
     - The 80 uV noise limit binds the extracted DAC too, and the drawn array must be DRC and LVS
       clean, but the only configuration is of kind models, which judges the schematic.
     - high
     - A second configuration of kind analog for dac_array, with DRC, LVS and the 80 uV dac_noise row
       on its extracted netlist. Every bench of the converter simulates the extracted array.
     - ``signoff run signoff/dac_array.toml`` in CI (DRC, LVS, dac_noise 73.6 uV at slow and 85 C).
   * - C1
     - Each unit's switch pair has a common node of 20 to 30 fF that is carried between the residue
       nodes when the unit changes side. About seven units change side a clock, in proportion to the
       square of the signal, so path-2 gain drops to about 0.76 and carries HD3 and HD5 near -29 dBc.
     - high
     - Output cascodes above the switches, gates on VCAS from a bias leg in the cell, so the
       residue nodes see only cascode drains. The gain change per unit changing side fell from
       about 3% to 0.61% (input) and 0.63% (word) at tt. The switch node still follows the residue through the cascodes'
       low gain (see the design failures), so the 0.05% aim is open.
     - ``dac_load`` prints the gains from the input and from the word for 0 to 14 units changing
       side, and ``load_change_pct_per_unit``.
   * - V2
     - The residue node's capacitance sets path 2's delay. Wide cascodes (32 um) would raise it to
       about 0.65 T and make it depend on the code.
     - high
     - Cascodes of 6 um by 0.13 um and a 30 fF wire estimate for a cascode row along the units.
     - ``dac_headroom`` prints the capacitance of a residue node with all fourteen cascodes on it
       on and off (317 and 116 fF at tt), so the aim is not met and stands in the pending list.
   * - V5
     - After turn-off the off cascode keeps drawing a sub-threshold tail (1.7 fC by clock 12 at
       slow), which depends on how long the unit stays off.
     - medium
     - A keep-alive sink of 4 um by 2 um on vbn at each cascode source (1.7 uA at tt). From the
       second clock after the launch clock the tail is 0.012 fC or less, but the clock right after
       the launch clock still holds 0.70 fC at slow (pending).
     - ``dac_step`` prints ``tail_late_fc``, the charge from the end of the first clock after turn-off
       to the twelfth, against a cascode that has been off from the start.
   * - V7
     - The converter's headroom probes copied the old cascode between its switch node and sink.
     - low
     - The probes copy the sink and both output cascodes of each unit from its labelled nets, and
       the post script judges the cascode that carries the larger current.
     - ``converter`` prints ``sat_margin_mv``. ``dac_headroom`` prints the margins at each corner's
       lowest residue (0.35 V slow, 0.38 V tt, 0.40 V fast) and at 0.39 V.

Pairing of the coarse and fine words
------------------------------------

Path 2 answers a DAC step with a centroid 3.3 clocks after the launch at tt and 3.6 at slow and
fast (``path2_step``), where the encoder pairs the coarse word with the fine period that starts at
the launch. We proposed to set the encoder's coarse delay to the integer nearest that centroid plus
two, and to speed up the fine V-to-I only if the corners spread by more than 0.35 clock. A reader
with no part in the design tried to break the proposal. The encoder testbench was run with coarse
delays of 2 to 14, the converter bench's timeline was rebuilt from the RTL and decoded with the
project's own post script, and the rejection and staircase were computed from a behavioural model
with assumed response shapes. Timing, the residue range and the documents were read only.
The pairing was then built at three clocks (coarse delay 5), the integer that gives the best worst
corner with the measured responses, together with P1, P2, P9 and P10. The step gain still differs
from path 2's gain under a toggling word (P3), and the row stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - With a coarse delay of 5 the last averaged sample is read when FRAME falls at 66.06 ns, and the
       converter deck ends at 64.1 ns, so its post script stops at every corner.
     - high
     - The deck runs to 66.5 ns or more with the longer delay, with a test that compares the last read
       time with the deck's tran line.
     - The staircase now starts at edge 21, which puts the last read at 66.06 ns with the
       latency of six clocks. ``tests/test_posts.py`` compares it with the deck's tran line.
   * - P2
     - Once the pairing is right the coarse word cancels and the code follows the input through the
       fine path, which does not move with the coarse delay. A window moved three clocks later takes
       the next level into three of its eight samples (0.40 LSB in the model).
     - high
     - The staircase window follows the fine path's delay (three pipeline clocks and path 2's
       centroid less the launch), not the coarse delay, and the staircase test gets a case in which
       the window must not move.
     - ``converter_post.py`` takes three pipeline clocks and three clocks of fine path (path2_step's
       centroid less the launch, 3.0 to 3.3 clocks). ``tests/test_posts.py`` moves the coarse delay
       to 2, 5 and 8 and the window must stay. ``converter`` at tt, slow and fast with the pairing
       (0.30, 0.31 and 0.16 LSB, sim).
   * - P3
     - No integer pairing reaches 30 dB with today's numbers (26.6 and 25.9 dB at slow and fast with
       p = 3), and the step gain (1.12 to 1.18) differs from path 2's gain under a toggling word
       (0.98 to 1.01), which alone limits the row to about 15 dB.
     - high
     - The DAC's load is made independent of the data first, then the V-to-I faster, then p chosen as
       the integer that maximises the worst corner's rejection at each corner's code.
     - ``path2_step`` and ``path2`` at tt, slow and fast. Met at tt and fast, open at slow (pending
       ``path2_rejection``).
   * - P4
     - A centroid 0.35 clock from p with a step gain of 0.985 reads 29.95 dB.
     - medium
     - The aim is abs(d - p) of 0.25 clock or less, with the step gain within -2% and +3%.
     - ``path2_step`` prints the gain and the centroid beside the rejection.
   * - P5
     - Eight clocks of response and four settled clocks read the rejection 0.6 to 1.9 dB high
       when the response has a 1.5-clock time constant, including a false pass.
     - medium
     - Fourteen clocks of response, and the post script checks that the word moved after the deck's
       step edge.
     - ``path2_step_post.py`` (AFTER = 14, STEP_EDGE = 24), with the post tests.
   * - P6
     - The residue carries the input's difference over about five clocks (the coarse V-to-I's delay
       and the launch), not two, which is 178 mV a side at full scale and 16 MHz against 131 mV.
     - medium
     - The faster V-to-I shortens it. The transistor sine record reads the residue range.
     - ``make sine`` saves RESP and RESN. Open.
   * - P7
     - The longer delay line adds only register-to-register paths, but the flow that would show its
       slack is not built.
     - low
     - The flow times the encoder as it leaves this work.
     - Open (pending ``encoder_flow``).
   * - P8
     - The reset pipe might not flush a longer delay line before the first frame with data.
     - low
     - None needed: the testbench passes with coarse delays up to 12, and the 14 of the third frame
       comes from the lanes' reset state.
     - ``encoder_tb`` with the delay changed in a copy of the RTL (run by the reader).
   * - P9
     - The README, the architecture notes and the RTL header say "two clocks" in several places.
     - low
     - They change with the pairing.
     - README and RTL header say five clocks. The architecture notes are not the project's to
       change and still say two.
   * - P10
     - "Pairing" means the coarse delay in the sine post script and the coarse delay less two in
       the path-2 step post script.
     - low
     - Both read the coarse delay from the RTL and name what they print.
     - ``sine_post.py`` and ``path2_step_post.py``.

Cases from the transistor runs of the first converter
-----------------------------------------------------

The landed converter was read at every corner, and two transistor sine runs at tt were made outside
the project. Each case below names the run that now covers it. Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - Path 2 bends with the signal. About seven DAC units change side a clock, a number that follows
       the square of the signal, and each change loads the residue, so the residue's gain from the
       input is 0.76 and it carries a third harmonic near -29 dBc.
     - high
     - Output cascodes whose gates come from split lines, 0.92 VCAS plus 0.08 of the opposite
       residue, so the switch node sits at the same voltage on either side; half-size sinks and
       local switch drivers. The gain change per unit changing side is -0.015% and +0.011% (input,
       word) at tt, +0.009% and +0.063% at slow and -0.014% and +0.006% at fast, against 0.05%.
     - ``make dac_load`` at tt, slow and fast. The word path at slow stays open
       (``dac_load_linearity``). The sine record with this DAC is not run yet.
   * - A2
     - Path 2 answers about three clocks after the encoder's pairing, so the coarse error leaks
       through z^-p - H2 at about -10 dB at 16 MHz.
     - high
     - ``path2_step`` steps one unit through its own flip-flop, runs once more without the step and
       prints the difference of the fine counts over 14 clocks, its centroid and the leakage. The
       encoder pairs the coarse word with the fine word five clocks later (three clocks after the
       launch), reviewed as P1 to P10.
     - ``path2_step`` in CI (f4e1cb1): centroid 3.16, 3.59 and 3.21 clocks, step gain 1.022, 0.980
       and 1.026, so 33.9, 25.6 and 32.2 dB at tt, slow and fast. The ring's PMOS bias line lost its
       slow tail (half-width sources fed at twice the current), and the path2 bench now reads its
       gain once path 2 has settled, so the trim sets the step's gain near one. Slow stays open
       (pending ``path2_rejection``): the sensor loop and bn leave it 3.6 clocks late.
   * - A3
     - The staircase window assumed a latency of 3.5 clocks where the step arrives 6.5 clocks after
       the input moves.
     - high
     - The window starts six clocks after the level's first clock: three pipeline clocks and three
       clocks of fine path (P2). A test shifts a synthetic staircase by one clock and must fail, and
       one moves the coarse delay and must not.
     - ``tests/test_posts.py``; ``converter`` in CI.
   * - A4
     - At slow the converter held one code through its first level, and the coarse replica's
       common-mode node reached 1.39 V, above the supply.
     - high
     - Start-up devices in each VCO: MUC holds CM low until the replica's sensor runs, MUI and MUR
       pull IBIAS and the ring's PMOS bias down while the sensor is off. With those the first level
       still read one code at slow, because the samplers' threshold REF (two 50k rhigh with
       0.75 pF) stayed below the SAFF's threshold for 20 ns. REF now comes from two 10k rhigh with
       0.5 pF, and the converter's bias settling watches both REF nodes.
     - ``startup`` (38.3 ns at slow, sim; 23.0 and 19.6 ns at tt and fast in CI). ``converter`` at
       slow: the first level reads 10.25 against 13.25 for the second (sim).
   * - A5
     - The coarse ring stopped near 345 MHz at slow, so no trim code could bring path-2 gain to one.
     - high
     - The current cap is removed, because at slow its stacked reference ran out of headroom. The
       sensor mirror has 39 fixed legs and 2 IBIAS sets the centre, and the path2 bench reads its
       gain once path 2 has settled. The searched codes are 8 and 23 at tt and slow; at fast the
       search ends at code 0 and code 1 is listed. Overload is not clipped, and the coarse ring passes
       640 MHz at the top of full scale at tt and fast.
     - ``trim`` and ``path2`` in CI at every corner (path2 1.001, 0.991 and 1.004). ``vco_range``,
       ``vco_overload`` and ``trim_headroom`` at fast stay open.
   * - A6
     - The DAC left saturation at tt too (sat_margin_mv -2.5 at tt, -50 at slow).
     - medium
     - The flip-flop's Q and QB cross high, and the local inverters turned that into a low crossing
       of the switch gates, so both switches were off for about 140 ps at each change and the sink
       pulled its drain to 27 mV. Each switch pair is now driven by two cross-coupled NANDs on the
       word lines, which keep one switch on through the overlap and through a late decision, the
       gate dividers moved to k = 0.09 and the VCAS leg's rhigh to 3.0 um.
     - ``converter`` in CI: 24.6 mV at slow, 16.5 mV at tt (-1.6 mV at fast, where the row does not
       apply). The 30 mV aim stays open (``dac_headroom_aim``).
   * - A7
     - Power had 1% margin (11.87 mW at tt).
     - medium
     - The tap chain's short (see the design failures) cost about 1 mW in the VCOs. With it mended,
       the converter took 10.48 mW at tt with the earlier VCO. The faster ring bias (2 IBIAS centre,
       39 fixed legs) and the 10k REF dividers brought it back to 11.58 mW, 3.5% under the limit.
     - ``converter`` at tt, each level apart (A9). VCO power stays open (``vco_power``).
   * - A8
     - The DAC's cascode gate was the IREF pin net and carried about 2% clock ripple.
     - low
     - VCAS comes from a leg inside dac_array with a 0.1 pF cap_cmim, and each split gate line has
       50 fF of cap_cmim.
     - ``dac_load`` prints the ripple on vbn, VCAS and the gate lines.
   * - T1
     - The quantizer's tap subcircuit named an inner node d beside its port D, which SPICE takes for
       the same node, so the first flip-flop's output drove the tap. About one edge in six was lost
       unshaped, and the sine record gave 28.9 dB for the coarse word.
     - high
     - Inner nodes renamed. A test reads every subcircuit for an inner node that matches a port but
       for case.
     - ``tests/test_netlists.py``. ``make sine`` (the record after the fix is in the README).
   * - A9
     - Converter power at tt reaches 12.25 mW with the input at 0 V, while the staircase average read
       11.76 mW.
     - low
     - One replica V-to-I per quantizer, shared by both rings.
     - ``converter`` prints each level's power; ``power_midscale`` holds 0 V.
   * - A10
     - With its corner's code held, path-2 gain misses 3% at other supplies and temperatures (0.913
       at tt, -20 C, 1.08 V).
     - medium
     - None yet; a start-up gain calibration would follow them.
     - ``path2`` with ``--at`` (Crossed corners); ``path2_gain_crossings``.
