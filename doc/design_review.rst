Design review
=============

The plan was reviewed before any circuit was drawn, by reading the requirements, the plan and the
kit's model files and working concrete cases through them. A second reading of the plan added the
cases R12 to R14. A second round, R15 to R22, read the built first cut and the plan for mismatch,
layout, model and logic, together with a mismatch run of the calibrate bench at slow_cold and a
step run at slow process, -40 C and 1.32 V. R23 came from the first run of the flow, and changed
the calibration sequence. R24 and the 1 mV bound of R12 came from a review of that change, which
read the logic, the benches and the constraints and traced a recorded ``calibrate`` run. A third
round, R25 to R38, read every subcircuit, bench, script and document of the project with every
row met and the sampler drawn, together with the 40 ``trim_yield`` samples of a CI run and the
crossing records. A fourth round, R39 to R45, read the robust front end and ran it at the crossings
that the specification's ranges allow and at the edges of the ibias and common-mode windows
(``trim_yield`` with 40 samples, ``calibrate``, ``sfdr``, and the V_DS - V_DSAT of the
preamplifier during the search). Each finding below is kept with the run or test that exercises
it, and a finding is closed only where that run meets its limit. A figure in the table names the
bench and the commit of the run that made it. A figure of a failing case comes from the circuit as
it stood then, and where its run was a block testbench that is not kept, or its commit was not
recorded, the figure was left out. Rows and cases that still miss are
listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An AC or noise analysis cannot hold a bootstrapped switch on, because the boosted gate has
       no DC path. A bandwidth from ``.ac`` measures feedthrough only.
     - serious
     - Bandwidth from the FFT of a transient step response in track. Noise is an estimate from
       ``.noise`` at an operating point in track with the bootstrap capacitors held (see R31).
     - ``track`` bench at every corner, ``test_bandwidth_*`` in ``tests/test_measure.py``
   * - R2
     - The hold capacitor charges through R_L and the switch in series, so the time constants add.
       With the first sizes the bandwidth fell below 700 MHz at slow_cold.
     - serious
     - R_L 170 ohm, C_H 300 fF, C_B 300 fF, switch 15/0.13 um, cross switch open after calibration.
       A slow_hot corner is simulated, since the switch is weakest hot.
     - ``track`` and ``step`` benches at all four corners
   * - R3
     - At slow_cold the negative input peak drives the tail mirror out of saturation and HD3 rises
       far above the SFDR limit.
     - serious
     - Input common mode 0.95 V in the plan (0.90 V since R13) and tails with low saturation
       voltage. The headroom is printed at both input peaks.
     - ``track`` bench prints the buffer outputs at the peaks, ``sfdr`` at slow_cold
   * - R4
     - At slow_cold the held common mode leaves an NMOS cross switch off and a plain PMOS
       at its threshold, so the comparator inputs float.
     - serious
     - PMOS cross switches with their n-wells on the comparator side, pulled to vdd when open.
     - ``calibrate`` bench at slow_cold
   * - R5
     - The trim range scales with R_L, and at rppd bcs it no longer covers the offset.
     - serious
     - I_unit of 4 uA in the plan. As built since R27, the units are mirrored from a local
       strong-inversion reference and the held LSB is 0.75 to 0.95 mV over the 40 ``trim_yield``
       samples at slow_cold (CI run of commit 1ccc3a5, extracted sampler). The chopped search leaves a residual between -0.5 and +1 LSB.
     - ``calibrate`` bench at fast_hot, ``trim_range_margin`` row (R36)
   * - R6
     - The offset before trim was underestimated (comparator pair too small, narrow loads, tails
       left out).
     - serious
     - Comparator pair 16/0.5 um, loads at least 4 um wide, tails of more than 100 um2. The
       comparator now has a preamplifier in front (R15), whose offset cancels in the chopped
       search like that of the StrongARM, and whose 24/0.5 um pair is sized for the trim range
       (R28).
     - ``trim_yield`` (40 samples at slow_cold), which prints each sample's offset at code 32,
       bit weights and trip points
   * - R7
     - The gate-drain overlap of the switch carries a signal-dependent charge onto C_H after
       turn-off, so the pedestal varies by more than 2 mV over the input range.
     - serious
     - A cross-coupled dummy from each boosted gate to the opposite hold node.
     - ``pedestal`` bench at every corner. The planted bootstrap fault is not caught by this
       bench and is listed as a miss (see the design notes)
   * - R8
     - A half-weight DAC MSB as a planted fault often escapes the yield run.
     - serious
     - Plant the MSB steered to bufn for both code values instead, and take the bit weights from the
       transistors of the same sample.
     - the ``dac_msb_to_bufn`` fault on ``trim_yield``. It fails the samples whose search needs a
       code above 31, so the bench trims the mismatch alone, without the 15 mV offset of the
       calibrate bench that would keep every code below 32
   * - R9
     - At fast_hot the cascode in the pull-down of the boosted gate sees more than vdd.
     - minor
     - A PMOS holds the mid node of the pull-down at vdd during track.
     - ``step`` bench, over-range phase, the ``sampler_stress`` rows (see R20)
   * - R10
     - Track noise comes to about 250 uVrms, above the stretch goal, because the split tails add
       noise.
     - minor
     - None. The hold capacitor was traded for bandwidth, and the row is a stretch goal. The
       track-mode estimate of R31 gives 176 to 237 uVrms over the corners.
     - ``track`` bench, stretch row
   * - R11
     - Truncating searches bias the residual by +0.25 LSB on average.
     - minor
     - Bound stated as -0.5 to +1 LSB.
     - ``calibrate`` bench
   * - R12
     - Nothing constrains the path from the comparator to the routed logic. cmp_out arrives late
       in the cycle, and the co-simulation runs the RTL behind 50 ps bridges, so a slow routed
       path would still pass.
     - serious
     - The flow constrains cmp_out with its latest arrival on residues of 1 mV or more in the
       ``calibrate`` bench at slow_cold, and since R29 with its real driving cell and an input
       delay at the end of its cycle. Smaller residues resolve later and reach only the decision
       flop of R23. Code and swap get an output delay
       of 4.05 ns, which leaves the DAC 1.55 ns to settle before the hold edge. The co-simulation
       bridges delay every logic output by that 0.95 ns budget, which bounds the routed logic
       (0.90 ns, ``flow``, CI run of commit 1ccc3a5).
     - ``flow`` bench (slack and route rows), own rows ``comparator_arrival``, ``dac_settling``
       and ``logic_clock_to_output``
   * - R13
     - At fast process, 85 C and 1.08 V the input device of the buffer reaches triode at the
       positive peak, and clips with rppd wcs. All four corners can pass while SFDR fails there.
     - serious
     - 1.5 mA a side still clipped in simulation, so the buffer ran 1.25 mA a side with wider
       input devices, R_deg of 320 ohm and an input common mode of 0.90 V. Since R26 a loop sets
       the tail current.
     - ``signoff/phenda_windows.toml`` (first named ``phenda_headroom.toml``) (R26, R35), which replaced the ``sfdr_fast_low_supply`` row
       at bcs passives, and the input-device margin printed by the ``track`` bench
   * - R14
     - Every row passes with an input-short switch that never closes, because the injected offset
       sits inside the buffer and the source is quiet.
     - serious
     - The short switch has at most 5 ohm at every corner. The calibrate bench applies 10 mV of
       differential source DC until done and bounds the voltage between the gates while
       short_en is high.
     - ``input_short`` row on the ``calibrate`` bench
   * - R15
     - The calibration does not hold under mismatch. In a mismatch run at slow_cold one sample in
       eight calibrated outside 2 mV, because the comparator decided against its input in both chop
       states. Its kickback behind the cross switch has a differential part that depends on which
       switch pair is on, so the chopping cannot cancel it.
     - serious
     - A resistor-loaded preamplifier between the cross switch and the StrongARM, powered only
       while cmp_en is high. Over the 8 samples the calibrated offset lies within -0.61 to
       +0.49 mV (CI run of commit 1ccc3a5, extracted sampler).
     - ``calibrated_offset_mismatch`` row (8 fixed-seed samples at slow_cold) on the
       ``calibrate`` bench, and the trip points printed by ``trim_yield``
   * - R16
     - The last decision of each search reaches all six code flops through the adder in the same
       cycle. A cmp_out inside the setup window can leave parts of 31 and 32 in the flops.
     - serious
     - cmp_out feeds one flop, and the search reads that registered decision one edge later (R23).
       Since R29 the flop takes cmp_out at the falling edge of the next cycle.
     - ``logic`` bench with late decisions at the capturing edge, ``flow`` slack rows
   * - R17
     - A model with seeded noise against a noiseless transistor record passes or fails the
       agreement row on the seed, and a DC pedestal misses the slope-dependent hold-edge error.
     - serious
     - Agreement with the model's noise off, and a pedestal with an odd cubic term in the level.
       The held sample is taken about 0.3 ns after the tracked one, so since R25 the model holds
       the tracked output delayed by t_a, and the sampler alone gives the pedestal from DC levels
       and ramps of known slope.
     - ``model`` bench (``model_agreement``, ``sfdr_model``), ``tests/test_model.py``
   * - R18
     - One n-well for every PMOS of a side would short topp to vdd or forward-bias the topp
       diffusions.
     - serious
     - Two n-wells a side, a small one on topp for the charge and top-plate PMOS and one on vdd,
       2.93 um apart.
     - DRC and LVS of ``signoff/phenda_sampler.toml``, ``sampler_bandwidth``
   * - R19
     - Offsets and bit weights from separate decks come from other transistors, because mismatch
       draws follow the instance order of each netlist.
     - serious
     - Every measurement of a sample in one ngspice run of the whole circuit.
     - ``trim_yield``
   * - R20
     - Device stress at the hold edge was judged nowhere. At slow process, -40 C and 1.32 V the
       pull-down cascode spiked past the kit's stress bound.
     - minor
     - The step bench prints the largest voltage across every sampler device with a 1.3 x
       over-range input, and a cascode four times the bottom device keeps the spike under the
       1.65 V bound taken from the kit's process specification (1.55 V, ``step`` at slow_cold and
       1.32 V, CI run of commit 1ccc3a5, extracted sampler).
     - ``sampler_stress`` and ``sampler_stress_high_supply`` rows on the ``step`` bench, and the
       crossing runs in ``doc/crossings.rst``
   * - R21
     - Same-side wiring coupling from a boosted gate to its hold node moves the pedestal spread
       by a large part of its 2 mV limit.
     - minor
     - Wiring that couples each boosted gate to both hold nodes nearly alike, mirrored on the n side,
       and the dummy retuned to 2.12 um on the extracted pedestal.
     - ``pedestal`` bench on the extracted sampler at every corner
   * - R22
     - 98.4375 MHz shares a factor of 32 with a 4096-point record, which then repeats every 128
       samples.
     - minor
     - 2017 cycles (98.49 MHz) for the 4096-point record.
     - ``model`` bench (``sfdr_model``)
   * - R23
     - With the last decision of a search fed into the bit under test, cmp_out reached six code
       flops through five gates late in the cycle, and the routed logic missed setup at the slow
       corner (``flow`` bench).
     - serious
     - A decision flop on cmp_out alone. Each trial code stays on the DAC for two cycles, and the
       search reads the decision of the first. Calibration takes 34 edges. The system bench starts
       its sine after done.
     - ``flow`` slack rows, ``logic`` bench, ``calibration_cycles`` row, ``system`` bench
   * - R24
     - The ``trim_yield`` bench applies each trial code at the rising edge, while the logic's
       outputs arrive about 1 ns later, so a trial there gets about 1 ns more DAC settling than in
       the logic.
     - minor
     - None. The trip points of ``trim_yield`` come from the fine search on a code held fixed, so
       the DAC timing does not move them, and the chain replay only chooses that code.
     - ``dac_settling`` row on the ``calibrate`` bench
   * - R25
     - The model's agreement row compares the model with the record that its pedestal terms were
       fitted to, and G, a3 and f_p come from a track run of the whole circuit, so the row reads
       0.09 to 0.42 dB whatever the circuit does.
     - serious
     - Every parameter now comes from block runs at the corner, on the netlist with the sampler
       extracted. The buffer and DAC drive the sampler held in track for G, a3, f_p and the track
       noise. A DC and AC run of the buffer and DAC gives the offset, the bit weights and the
       output as a resistance and capacitance a side. The sampler alone behind that output gives
       p0, p1, p3 and t_a from seven DC levels and eight ramps, and an AC run of it in hold gives
       C_H. The model then predicts the held record of the whole circuit, which no parameter comes
       from. The held sample became v(t_k + t_a), because the slope term t_a dv/dt missed by
       0.94 dB with the block pedestal. The model lies within 0.07 dB of the transistors at
       typical and 0.19 dB at slow_cold (bench runs of commit 4300595).
     - ``model_agreement`` row on the ``model`` bench. ``tests/test_model.py`` checks that an
       extra HD3 spur gives its agreement, that ``sfdr_dbc`` follows a known a3 within 0.5 dB,
       that a doubled a3 or a pedestal of the other sign in the whole circuit misses by more than
       3 dB, and that a missing or garbled block record, a sampler that does not follow its
       source, a track noise below kT/C or a run without SIGNOFF_TEMP fails.
   * - R26
     - The input pair came close to triode at ff, 85 C, 1.08 V with wcs passives, because the
       load drop was a fixed 100 uA times a tail mirror that runs high there, times rppd at
       +-10 %. No ibias or input common-mode window was stated, and the own row took bcs passives.
     - serious
     - A loop sets the tail gates so that the drop across a replica load (20 x R_L, carrying a
       1/25 copy of one side at the tails' own V_DS) is a fixed share of vdd, about 0.2. The
       datasheet states ibias within +-10 % and the input common mode within +-25 mV. At the high
       edges of both, at ff, 85 C, 1.08 V with wcs passives, SFDR is 58.3 dBc and the input pair
       keeps 54.0 mV from triode over the settled part of each track phase (``sfdr`` of the window
       configuration, CI run of commit 1ccc3a5, extracted sampler).
     - ``sfdr_headroom_edge`` and ``headroom_edge`` rows of ``signoff/phenda_windows.toml`` (first named ``phenda_headroom.toml``),
       ``doc/crossings.rst``
   * - R27
     - The DAC units sat near weak inversion at another drain voltage than their reference, so the
       carry DNL passed 0.5 LSB under mismatch at slow_cold, and the chopped mean cancels the comparator's offset only where the DAC is
       linear between the two codes.
     - serious
     - Units of 1/4 um in strong inversion, mirrored from a local diode of the same geometry,
       which is fed with a copy of ibias taken on the reference's own fingers and held at its
       drain voltage by a cascode. Binary weighting was enough. The carry DNL is -0.24 to
       +0.30 LSB over the 40 samples at slow_cold (CI run of commit 1ccc3a5, extracted sampler).
     - ``dac_carry_dnl`` row on the ``trim_yield`` bench
   * - R28
     - The comparator's offset with an 8/0.26 um preamplifier pair was not budgeted against the trim range. With the 15 mV case and the buffer's own offset,
       one search reached a rail near 3 sigma, and the logic bench drew the comparator offset
       within 3 LSB.
     - serious
     - A 24/0.5 um preamplifier pair with a cascode on each side. The ``trim_yield`` bench prints
       each sample's comparator offset, the offsets that searches A and B trim, and the range
       margin. Over its 40 samples at slow_cold the comparator offset has a sigma of 1.89 mV and
       the offset that search A trims one of 2.99 mV (CI run of commit 1ccc3a5, extracted
       sampler). The logic bench draws the comparator offset within 12.9 LSB, more than 4 sigma
       of that comparator offset.
     - ``trim_range_margin`` row on the ``trim_yield`` bench, ``logic`` bench
   * - R29
     - cmp_out drove only a bridge in the calibrate bench, its latest arrival came within a few
       tens of picoseconds of its input delay, mismatch samples passed it, and the constraints
       drove cmp_out from a kit buffer stronger than the comparator's own inverter.
     - serious
     - Every bench loads cmp_out with a kit flop and 20 fF of route. The StrongARM is clocked
       straight from cmp_clk and cmp_out leaves through a kit sg13g2_inv_2, which the constraints
       name. The decision flop takes cmp_out at the falling edge of the next cycle, and the input
       delay is the end of the comparator's cycle, 5.0 ns after the rising edge. The latest
       arrival over the nominal and 8 mismatch samples at slow_cold is 4.05 ns (CI run of commit
       1ccc3a5, extracted sampler).
     - ``comparator_arrival``, ``comparator_arrival_mismatch`` and ``comparator_earliest`` rows,
       ``flow`` slack rows
   * - R30
     - ``alter`` set the threshold shift of the injected input device and so deleted that device's
       own mismatch draw.
     - minor
     - The calibrate bench reads the sample's own shift, adds 15 mV and prints both.
     - ``calibrated_offset_mismatch`` row
   * - R31
     - The noise estimate runs ``.noise`` with the sampler in hold, reads one density and counts
       the load resistors twice.
     - minor
     - The ``track`` bench holds each bootstrap capacitor with a noiseless source at its voltage in
       track, lifts the clock to vdd and runs ``.noise`` on outp - outn with both switches on. The
       figure is the integral of that spectrum from 10 kHz to 100 GHz, which holds the kT/C of the
       loads and switches once. Beside it the bench prints 2kT/C of the hold nodes, with C from an
       ac probe in hold, and the excess. It fails when the switch V_GS there is 10 mV away from
       the transient, when a load resistor gives no noise, or when the record does not cover the
       noise, and it prints no noise figure when the switches are off in the transient itself.
       176 to 237 uVrms over the corners (commit fe50780).
     - ``track`` bench at every corner, ``tests/test_track_bench.py``
   * - R32
     - Some measurements pass where they cannot measure (a settling time of 0 on a dead output, a
       pedestal past the end of a record, zero rule violations on an empty layout).
     - serious
     - The settling time fails on an output that does not move at the step. Every measurement
       reads a record through a checked interpolation that fails outside the record, and a record
       that ends before its settling window, over-range input, sine record or search fails.
       ``layout/rules.py`` fails on a layout without shapes on a layer that it measures.
       ``benches/measure.py`` fails without SIGNOFF_DIR, the track command without SIGNOFF_TEMP,
       and the system command on a supply that delivers no power. The ``trim_yield`` and
       ``bias_loop`` commands fail on a missing or garbled record, and the ``startup`` bench prints
       no figure when the tail current ends below 0.5 mA. ``make signoff`` fails without a
       configuration, and ``benches/logic.py`` prints its figures and judges none.
     - known-answer, missing and garbled record tests of every command of ``benches/measure.py``
       in ``tests/test_measure.py``, ``tests/test_track_bench.py`` and
       ``tests/test_sampler_bench.py``, layer tests in ``tests/test_rules.py``,
       ``tests/test_makefile.py``
   * - R33
     - The logic keeps clocking after done, and the power row leaves the logic out.
     - minor
     - Two of the kit's latch-based clock gates (sg13g2_lgcp_1) close when done rises, and reset
       opens them again by clearing done. One drives the DAC register and the analog enables
       without a clock tree, so that code and swap keep their 0.95 ns budget (0.84 ns at the slow
       corner), and the other drives the rest, the decision flop included. The logic's power now
       comes from a gate-level run of the routed netlist: 6.43 uW after done and 0.57 mW during
       the search at typical (``flow`` bench of commit 7a5bcd4), against 414 uW after done without
       the gates. The ``calibrate`` bench at typical gives the same figures with and without the
       gates (commits 7a5bcd4 and 41ba293). The power row still counts the analog blocks alone,
       and the datasheet states the logic's power beside it.
     - own row ``logic_power_after_done`` on the ``flow`` bench, ``logic`` bench, ``reset`` bench
       with a reset after done
   * - R34
     - Holding 50 mV of headroom with ibias +10 % and the common mode +25 mV needs about 74 mV off
       a 212 mV load drop, a replica bias built from ibias still scales with ibias, and the low
       common-mode edge, where the input short is tightest, was never checked.
     - serious
     - The loop's target is a ratio of vdd, so ibias moves only the error amplifier. At the low edges
       (ibias 90 uA, common mode 0.875 V) and ss, -40 C, 1.32 V with bcs passives the
       ``input_short`` row reads 0.365 mV. The loop has a phase margin of 74.5 degrees or more and
       starts within 282 ns (CI run of commit 1ccc3a5, extracted sampler).
     - ``bias_loop_phase_margin`` and ``bias_loop_startup`` rows, ``doc/crossings.rst``
   * - R35
     - A row's ``at`` cannot move the passive corners, and a fifth corner in
       ``signoff/phenda.toml`` would run every row there.
     - serious
     - ``signoff/phenda_windows.toml`` (first named ``phenda_headroom.toml``) has the one corner ff, 85 C, 1.08 V with wcs passives and
       only the ``sfdr`` bench.
     - that configuration in CI
   * - R36
     - The range budget added the offsets linearly, the sigmas existed only at slow_cold, and the
       residual at the largest LSB was unchecked.
     - serious
     - The offset that one search trims is the buffer's and the comparator's together, printed
       per sample. The range margin, with 15 mV of input offset of either sign added, is judged at the
       smallest LSB inside the windows (mean less 3 sigma 5.80 mV, sigma 1.91 mV) and the residual
       at the largest (-0.73 to +1.02 mV), both over 40 samples (window configuration, CI run of
       commit 1ccc3a5, extracted sampler).
     - ``trim_range_margin`` row, rows of ``signoff/phenda_windows.toml`` (R39)
   * - R37
     - A DNL row without mismatch sees only the systematic DNL, and larger units would load bufp
       and bufn.
     - serious
     - The carry DNL is judged on the 40 mismatch samples. The steering switches stand between
       the units and the buffer outputs as cascodes, so the units' drain capacitance stays off
       bufp and bufn.
     - ``dac_carry_dnl`` row, ``track_bandwidth``
   * - R38
     - Each coming piece adds simulation, and the clean CI run already took well over 30 minutes,
       mostly the DAC fault rerunning 40 long ``trim_yield`` samples on two cores.
     - serious
     - A ``trim_yield`` sample takes a third of its former Newton iterations, the long benches
       step at 20 ps, and the configurations run at once. ``.ci/run`` prints the time of each
       phase.
     - ``.ci/run``
   * - R39
     - The trim range follows ibias times R_L, because the unit current was a MOS ratio of ibias.
       At ss, -40 C, 1.08 V, bcs with 90 uA the range margin's mean less 4 sigma over 40 samples
       was negative, and at ff, 85 C, 1.32 V, wcs with 110 uA the residual came close to its
       2 mV limit.
     - serious
     - The DAC is fed from a copy of the buffer's replica branch (tail and input device at the
       replica's geometry and drain voltage), whose current is 0.2 vdd over 20 R_L less the sense
       divider, so the LSB follows vdd and not ibias or the rppd corner. The smallest LSB inside the windows lies at ss,
       -40 C, 1.08 V, bcs, the largest at ff, -40 C, 1.32 V, wcs.
     - ``trim_range_margin_edge``, ``trim_range_margin_spread`` and ``trim_residual_edge`` rows
       of ``signoff/phenda_windows.toml``
   * - R40
     - ``trim_yield`` and the model bench wrote 100 uA and 0.90 V into their decks, so an ``at``
       on them ran the nominal case under the edge's label.
     - serious
     - Every command bench takes ibias and cm from signoff's environment through
       ``benches/runs.py`` and fails on any other parameter.
     - ``tests/test_deck_parameters.py``
   * - R41
     - At ss, -40 C, 1.32 V, bcs, 90 uA and 0.875 V the input short left more than its 0.5 mV
       bound between the gates, because its well on vdd gave it a large body bias.
     - serious
     - The switch's well sits on input_cm, and the switch is 1160 um wide. The row reads 0.365 mV
       there (CI run of commit 1ccc3a5, extracted sampler).
     - ``input_short_edge`` row of ``signoff/phenda_windows.toml``
   * - R42
     - The crossing record predated the replica loop, the new DAC and the cascoded preamplifier.
     - serious
     - The crossing benches were run again on the blocks of this change at 14 crossings and the
       window edges, and ``doc/crossings.rst`` names the commit. The cmp_out arrival misses its
       own bound at ss, -40 C, 1.08 V, bcs (4.81 ns, crossing runs of commit 9322f37), which is listed in ``signoff/pending``.
     - ``doc/crossings.rst``
   * - R43
     - With their gates on vdd, the preamplifier cascodes ran into triode during the search at ff,
       85 C, 1.32 V, wcs, 110 uA, and the pair sat at the edge of triode at typical.
     - serious
     - The preamplifier tail follows a load-drop reference (a weak-inversion V_GS across an rppd,
       mirrored 4:1), so the drop falls at fast process and high temperature and ignores ibias and
       the rppd corner. The cascode gates sit a replica V_GS and a resistor drop above the pair's
       source, and two 3 fF capacitors from cmp_clk cancel most of the dip that the firing latch
       puts on the preamplifier outputs. The bias runs only while cmp_en is high. The margin is
       4.9 to 38.3 mV at the four corners and 19.7 mV at that crossing (CI run of commit 1ccc3a5),
       but -9.6 and -10.9 mV at ff and fs, 85 C, 1.08 V, wcs (crossing runs of commit 9322f37),
       and -9.2 to +11.5 mV over 8 mismatch samples at slow_hot (run of commit 9cd0c04 outside
       CI), so the finding stays open there (``signoff/pending``). All of these are with the
       sampler extracted.
     - ``preamp_saturation`` row at the four corners, ``preamp_saturation_edge`` row of
       ``signoff/phenda_windows.toml``, ``doc/crossings.rst``
   * - R44
     - A clean clone ran ``.ci/run`` in more than 30 minutes, and the window rows add to it.
     - minor
     - A ``trim_yield`` sample weighs the DAC in one DC sweep, and the pedestal and step benches
       step at 5 ps. The second ngspice run of a sample, its transient start and the five warm
       cycles of the logic bring a sample to about 30 s, against the 20 s planned, and CI runs 160
       of them. ``signoff/phenda.toml`` runs twice as many jobs as cores, so that the DAC fault
       gets four, and the window configuration runs on four cores beside it. A clean clone of
       commit 1ccc3a5 ran ``.ci/run`` in 27 min 30 s, and one of commit 3095401, with the window
       configuration on three cores and crossing runs beside it, in 39 min 17 s. On 2026-12-26
       clean clones of commits 9641707, 20c113f and b3a40f0 took 37 min 22 s, 36 min 20 s and
       38 min 18 s, and one of
       commit 1ccc3a5 again took 37 min 58 s on the same machine, so the finding stays open until
       a clean run keeps within 30 minutes.
     - ``.ci/run``
   * - R45
     - At fs, -40 C, 1.32 V with wcs passives the DC solver found no operating point for the
       ``track`` and ``step`` benches.
     - serious
     - Every whole-circuit deck and the model bench start from ``optran``, a 1 us transient of the
       powered circuit with no Newton, gmin or source stepping before it. ``trim_yield`` weighs the
       DAC in a run of its own with the clock held high, which gives the hold nodes a DC path, and
       starts its clocked run from the same transient.
       The crossings include fs and sf at both temperature ends and both supplies.
     - ``track_bandwidth_fs_cold`` row of ``signoff/phenda_windows.toml``, ``doc/crossings.rst``
