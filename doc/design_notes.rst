Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix that was
kept. Every figure comes from a schematic simulation at the corner named, unless the note says that
it comes from the extracted sampler. Where a note names a
bench of ``signoff/phenda.toml``, the figure comes from that bench. The other figures come from
block testbenches that were run while each block was designed, which are not kept in the
repository.

Buffer clips at fast process, 85 C and 1.08 V
---------------------------------------------

With 2.1 mA a side at an input common mode of 0.95 V, the input device was 0.136 V into triode at
the positive input peak and HD3 of the buffer was -34 dBc (ff, rppd wcs, 1.08 V, 85 C). The drop
across R_L left the drain below the source plus the saturation voltage. A current of 1.5 mA still
left -0.029 V and -47 dBc, because the tails run 15 to 18 % above the mirror ratio at ff and 85 C,
and the PSP saturation voltage of the input device is 0.14 to 0.17 V rather than the square-law
figure. The buffer now runs 1.25 mA a side with 240 um wide input devices, R_deg of 320 ohm and an
input common mode of 0.90 V. HD3 is -56.6 dBc at that crossing, with 0.022 V of margin.

Tail saturation voltage above 0.07 V
------------------------------------

The tails follow the reference diode at 2 uA per um and l = 0.5 um, which gives a PSP saturation
voltage of 0.105 to 0.156 V, not 0.07 V. The tails still keep at least 0.14 V of margin at the
negative peak at slow_cold, so the density was kept.

Input-short switch too weak at the lower common mode
----------------------------------------------------

Moving the input common mode to 0.90 V reduced the gate drive of the PMOS short switch, and a
720 um device reached 5.6 ohm at slow_cold. It was widened to 880 um (4.6 ohm). The calibrate
bench then showed that each clock edge also kicks about 0.05 mV between the gates through the input
pair, and with the faster logic outputs the largest gate-to-gate voltage reached 0.513 mV at
slow_hot, above the 0.5 mV bound of the ``input_short`` row. The switch is now 1040 um wide, which
gives 2.8 to 4.1 ohm over the corners (from the settled gate-to-gate voltage in the calibrate
bench) and 0.32 to 0.44 mV on the row.

Comparator hysteresis from the SR latch load
--------------------------------------------

With the NAND latch driven directly from the StrongARM outputs, a +-0.5 mV input gave the same
decision every cycle. The NAND input capacitance depends on the stored state and loaded one latch
node more than the other. Two balanced inverters per side now isolate the latch nodes. An earlier
skewed inverter made the slow_cold delay worse (1.30 ns), because both latch nodes dip to about
0.55 V before they resolve.

DAC bits with unequal current density
-------------------------------------

The first DAC had a DNL of 0.23 to 0.36 LSB. Each bit's tail voltage followed the current density
of its steering switches, and the l = 0.5 um sources change current by about 50 % between 0.3 and
0.9 V of drain voltage. Giving every bit the same current per square on fingers of at most 1 um
brought all tail voltages within 12 mV and the DNL to 0.054 LSB at typical.

Operating point fails at slow_cold
----------------------------------

The whole-circuit operating point failed at slow_cold (gmin and source stepping both failed, and
every node came out as nan), first in the ``.noise`` analysis of the track bench. A 1 Tohm shunt
on every node (``rshunt=1e12``) lets it converge and changes no figure measurably. Every bench
carries it, and the bias current is a DC source so that the operating point starts with the
mirrors on.

Noise analysis after a saved transient
--------------------------------------

The track bench first ran ``.noise`` after a ``save`` list meant for the transient, and ngspice
then saved nothing for the noise analysis. The noise analysis now runs first, and its spectrum is
read from the ``noise1`` plot.

Buffer dip at the hold edge
---------------------------

Grounding the bottom plate of the bootstrap capacitor directly from track_b pulled bufp down by
120 mV through the input device of the bootstrap circuit while the switch was still closing. The
bottom plate is now grounded by an inverter driven from the mid node of the gate pull-down, so it
is released only once the switch gate is low.

Pedestal that depended on the clock edge order
----------------------------------------------

With track_b rising before track fell, the gate pull-down and the top-plate switch conducted
together and the linear pedestal term moved by about 0.35 % with small timing changes. track_b is
now the NAND of the inverted clock and the track predriver, so it rises only after track has fallen
and falls before track rises.

MOS dummy over-cancels the pedestal
-----------------------------------

A half-width NMOS dummy from each boosted gate to the opposite hold node over-cancelled (12.7 mV
spread at typical, against 7.3 mV with no dummy), because its channel charge doubles the
correction, and its gate sees vdd plus the differential input. A 7.6 fF MIM dummy gives 0.065 mV
on the sampler bench, because it cancels the body-effect term as well as the overlap.

Cascode overstress in the gate pull-down
----------------------------------------

At fast_hot the drain-source voltage of the pull-down cascode spiked to 1.59 V at the hold edge,
because the mid node ran ahead of the boosted gate. The cascode was made twice the width of the
bottom device, and the spike on the sampler block testbench fell to 1.47 V for about 5 ps. A
NOR-based release of the bottom plate was also dropped, because its stack node sat at 1.48 V for
the whole track phase.

With a 1.3 x over-range input at slow process, -40 C and 1.32 V, the spike still reached 1.73 V
(``step`` bench on the schematic). At the hold edge the top-plate PMOS stays on while topp is
at 2.2 V, so the cascode must discharge the boosted gate, topp and C_B together, and the mid node
fell from 1.43 to 0.43 V in about 18 ps while boostp was still at 2.22 V. Two sizes were
tried at that crossing. A cascode of 24/0.13 um with four fingers, four times the bottom device,
gave 1.58 V and 0.87 ns of settling. Halving the bottom device as well gave 1.68 V and 0.76 ns.
The 24 um cascode with the 6 um bottom device was kept. The ``sampler_stress`` rows bound the largest voltage across any sampler device
at 1.65 V.

Bootstrap fault escapes the pedestal bench
------------------------------------------

A bottom plate of the positive bootstrap capacitor tied to vss was expected to fail the pedestal
row. It does not. The positive switch gate then stays near vdd, so the switch is nearly off, but
the pedestal bench holds each DC level for four cycles, the held output still settles, and the
spread stays at 0.08 to 0.40 mV. The track bandwidth row catches the same patch (74 MHz at
slow_cold). Both planted entries are kept, and the pedestal entry is listed as a miss.

DAC unit current below 4 uA
---------------------------

The DAC units mirror the reference diode at the same current per um of width, but a 2 um finger
conducts less per um than the 5 um fingers of the diode, and the unit drains sit near 0.48 V
against 0.32 V on the diode. The unit current is 3.5 uA at typical, 2.5 uA at slow_cold and
4.4 uA at fast_hot, so the trim range is +-37.5 mV at typical and +-29.4 mV at slow_cold (DAC
bench with 170 ohm loads). That still covers the 15 mV injected offset at every corner, and the
final codes lie between 18 and 23. The yield run will show whether it covers the mismatch.

Logic outputs one nanosecond late
---------------------------------

The first calibrate and system runs reported 21 cycles where the sequence takes 20, because the
done flag rose 1.08 ns after the clock edge. The bridges had their 50 ps delays, but the
``d_cosim`` model itself adds a default output delay of 1 ns, so the DAC code also arrived 1 ns
into the 2.5 ns track phase. The co-simulation model now sets ``delay=50p`` as well.

Noise estimate read in the flicker region
-----------------------------------------

The first track-noise estimate took the output noise density of the buffer at 1 MHz and
integrated it over the whole track bandwidth. At 1 MHz the density still holds flicker noise of
the buffer, which falls away long before the track pole, so the estimate counted flicker noise
over a gigahertz. In the ``track`` bench of CI's ``signoff run`` of 2026-12-24 at typical
(schematic) the density is 5.8 nV/rtHz at 1 MHz, 4.4 nV/rtHz at 100 MHz and 4.3 nV/rtHz at 1 GHz.
The density is now read at 100 MHz, above the flicker corner. The row still misses its stretch
limit (221 to 281 uVrms).

Comparator kickback through the cross switch
--------------------------------------------

In a mismatch run of the calibrate bench at slow_cold, one sample in eight calibrated to
-2.30 mV. Both searches ended at code 17, because the comparator decided against its input in
both chop states. When the StrongARM fired, cinp and cinn fell by about 210 mV, and before the
latch resolved their difference moved by 1 to 7 mV in the straight state and by 7 to 10 mV in
the crossed state. The kickback charge of the large input pair flowed through whichever pair of
the 3.3 kohm PMOS cross switch was on, and the two pairs do not match, so the differential part of
the kickback changed with the chop state and the chopped search could not cancel it.

A preamplifier now sits between the cross switch and the StrongARM. It is a resistor-loaded NMOS
pair with a 40 uA tail mirrored from ibias, switched by cmp_en so that it draws no current after
calibration, with a gain of 3.5 to 6 over the corners. The StrongARM input pair shrank to
4/0.13 um, because its offset is now divided by the preamplifier gain. cinp and cinn now fall by
about 9 mV when the StrongARM fires, and near the trip point their difference moves by less than
1 mV. Both stages sit behind the cross switch, so both offsets still cancel. Over the eight
samples the calibrated offset then lay between -0.68 and +0.52 mV with the sampler schematic, and
between -0.74 and +0.03 mV in CI's ``calibrated_offset_mismatch`` row with the sampler extracted.

A first preamplifier took its tail current from vdd minus a gate-source voltage. It met the row,
but a DC check found its pair in triode at fast_hot with a gain of 0.67, so the tail is now
mirrored from ibias.

Trim search under the old comparator
------------------------------------

The first ``trim_yield`` runs stopped at once with "unknown subckt sg13g2_buf_1", because a
command bench's netlist holds only the cells that it lists and phenda_top passes every logic input
through the kit buffer. The script now includes the kit's standard-cell netlist itself. With the
comparator that had no preamplifier, 2 of 25 mismatch samples at slow_cold lay outside 2 mV
(2.73 and 2.50 mV). In one of them the straight and crossed trip points of the clocked chain were
+2.17 and +1.98 mV, so the kickback error did not change sign with the cross switch and the
chopped mean kept it. With the preamplifier the two trip points are equal and opposite within
0.3 mV, and all 40 residuals lay between -0.45 and +1.54 mV (``trim_yield`` at slow_cold with the
sampler schematic). The largest comes from a 2.4 mV step of the DAC at the major carry.

The bench trims the mismatch alone and leaves the 15 mV offset of the calibrate bench out. With
that offset every search ends between codes 16 and 25, where the planted fault with the DAC MSB
on bufn changes nothing, so the fault would never be seen. The fault fails the samples whose
straight or crossed search needs a code above 31, 20 of 40 in the run that caught it.

Buried layer beside the topp well tie
-------------------------------------

The first drawn sampler failed NBL.a next to the tie of the topp well. The rule deck derives a
buried n-layer from any wide n-well (shrunk by 1.5 um, then grown by 0.5 um), and next to the
tie's own buried layer that left a sliver 0.55 um wide. The topp well now runs 1 um past its tie,
so the derived layer covers that of the tie.

Open dummy top plates
---------------------

LVS found both dummy top plates open. Each hold-node trunk stopped at the edge of the capacitor
array and never reached the dummy on the far side. Each trunk now runs from its own exit across
the array to the far dummy.

Boost load from wiring
----------------------

The first extraction put 24 fF of wiring on boostp, against the 5 fF estimate. The bandwidth of
the sampler alone at slow_cold fell from 1140 MHz (schematic with no wire loads) to 884 MHz, and
the step settling of the whole circuit at slow_cold rose to 1.91 ns against 2.0 ns. Deleting only
the boost couplings from the extracted netlist brought the settling back to 1.54 ns. boostp ran
through three long Metal2 channels beside gatepp and track_b, which fall while boostp rises. It
now crosses between channels at the cascode end, and the tracks are ordered so that boostp lies
beside nets that rise with it and gatepp beside nets that fall with it. boostp now carries
15.5 fF, the sampler alone reaches 954 MHz at slow_cold, and the settling at slow_cold is 1.72 ns
(extracted).

Dummy retuned on the extracted pedestal
---------------------------------------

With the 2.2 um dummy, the extracted pedestal grew linearly with the input, to a spread of
1.16 mV at slow_cold and 0.44 mV at typical. The slope follows the dummy area by about 1 mV per
um2, but with the opposite sign at fast_hot. A 2.12 um dummy (about 7.1 fF) balances slow_cold
(0.60 mV) against fast_hot (0.62 mV) on the extracted sampler.

Small pedestal spreads voided
-----------------------------

signoff voided the pedestal run at typical on the extracted sampler as not measured, because a
spread of 0.045 to 0.059 mV looked to it like a figure that lacks its unit prefix. The pedestal
bench now lists ``spread_mv`` under ``as_printed``, so the figure is taken as printed.

Comparator decision too late for the search logic
-------------------------------------------------

In the calibrate bench at slow_cold, cmp_out reached the logic up to 4.49 ns after the rising clock
edge (extracted sampler). The latest decisions are those on residues of about 0.2 mV, where the
latch resolves slowest. With the last decision of each search fed straight into the bit under
test, the routed logic had 0.62 ns from cmp_out to six code flops through an XNOR, an AND-OR tree
and a multiplexer, and the setup slack at the slow corner was -0.45 ns. cmp_out now feeds one
flop and nothing else, and the search reads that registered decision one edge later. Each trial
code is therefore held for two cycles, and the comparator judges it a second time before the
decision is used. That repeat sees the same residue, so the comparator enters each used
decision in the same state as in the `trim_yield` bench, which runs one cycle a trial. Calibration
takes 34 cycles instead of 20, and the setup slack at the slow corner became +0.05 ns, set by the
code outputs. A decision on a residue of 0.2 mV can still arrive too late for that flop, so the
input delay of cmp_out is the latest arrival on residues of 1 mV or more, 4.25 ns in the same run.

Logic outputs late against the DAC settling
-------------------------------------------

With the logic outputs 50 ps after the clock edge, the tracked output settled within 0.25 mV
1.55 ns after the largest code step at slow_cold (calibrate bench with 50 ps bridges, extracted
sampler, before the routed delay was carried). That leaves the code 0.95 ns after the rising edge
before the hold edge at 2.5 ns, which is the output budget in the constraints. The routed logic
reaches it in 0.90 ns at the slow corner. The co-simulation bridges now delay every logic output
by the full 0.95 ns, and the calibrate bench bounds the settling error at the judging hold edge.

Sine during the longer calibration
----------------------------------

The system bench started its sine at 150 ns, which would have fallen inside the 34-cycle
calibration (found by reading the bench, not in a run). With the input short closed, the 0.4 Vppd source still drives about 4 % of its swing between the gates
through the 2.8 to 4.1 ohm switch, which the search would trim as offset. The sine now starts at
200 ns, after done rises at 181 ns, and the held record starts at 251 ns.

Clock power of the calibration logic
------------------------------------

The routed logic drew 0.37 mW at typical after done (``flow`` bench), with every data input static, because its
27 flops kept toggling on the 200 MHz clock. The kit's flops take about 32 fJ of internal energy
on each clock cycle (Liberty at 1.2 V and 25 C), which is most of that figure. Taken through the
activity run of commit 7a5bcd4, the logic of commit 41ba293 draws 414 uW after done. The clock now
passes two of the kit's clock gates, which close when done rises, and the logic draws 6.43 uW after
done (``flow`` bench of commit 7a5bcd4), nearly all of it the internal energy of the gates' own
clock pins.

Clock gate ahead of the DAC outputs
-----------------------------------

With one clock gate ahead of a two-level clock tree, code and swap left the logic 1.06 ns after the
clock edge at the slow corner (setup slack -0.109 ns), against their budget of 0.95 ns, because the
gate added 0.15 ns ahead of the tree. A second gate for the DAC register and the analog enables
alone made it 1.28 ns, because the tree builder put two levels of buffers on the clk net to the two
gates and two more behind the DAC gate. With the tree built behind the state gate only, the DAC gate drove
its eight flops directly and the figure was 1.01 ns. Those flops followed their ports over two
edges of the block, so the gate drove 49 fF with a slew of 0.32 ns. Leaving out the output buffers
gave 0.956 ns. clk and the DAC outputs now share the top edge of the block, which gives 0.84 ns,
and 0.94 ns with the output buffers kept, so only the inputs are buffered. These were ``flow``
bench runs on working trees before commit 7a5bcd4.

Guessed activity behind a clock gate
------------------------------------

With the gate in place, the flow's guessed activities (``set_power_activity`` on the inputs) gave
6.8 uW during the search and 3.5 uW after done. OpenSTA propagated no activity through the gate to
its output, so the flops behind it showed no clock power at all. The power now comes from a
gate-level run of the routed netlist, whose dumps OpenSTA reads with ``read_vcd``.

Two activity dumps in one session
---------------------------------

A dump read with a wrong scope annotated no pin, while the annotation report still counted every
pin from the dump read before it in the same OpenSTA session (session on a working tree, not
kept). Reading the window after done into the session of the search window would have left every
pin that the second dump misses at its search activity. Each window now has a session of its own,
and the bench fails unless every pin of the session took its activity from that window's dump.

Latch model rejected by Verilator
---------------------------------

The simulation model of the clock gate first held the enable with a non-blocking assignment in an
``always_latch`` block, and Verilator 5.046 stopped the co-simulation build on the COMBDLY warning.
The model now uses a blocking assignment, which Icarus runs alike.

Layout builds that remove each other's files
--------------------------------------------

In a CI run, two planted faults rebuilt the sampler layout at the same time, and one build failed
because the kit's PCell library had removed a preprocessed module that the other had just written
(``ntap1_code_pre.py``). The library writes these modules under TMPDIR by fixed names. The
Makefile now gives KLayout a TMPDIR inside each tree's build folder, and two layout builds in two
copies of the tree then both finished.

Trim yield samples too long for CI
----------------------------------

A ``trim_yield`` sample clocked 47 cycles of the whole circuit (normal-mode weights, gain cycles
and two searches with 7-step fine searches), about 51,000 Newton iterations and 45 to 75 s under
CI load, and the ``dac_msb_to_bufn`` fault reran all 40 samples on two cores. The bit weights and
both gains now come from operating points of the buffer output, each fine search spans the step
below its search result with half an LSB either side in 4 steps, one warm cycle precedes each
search, and the bench runs at reltol 3e-4 and trtol 30. On slow_cold sample 3 a sample now takes
about 14,000 transient iterations for 25 cycles and 2,800 for nine operating points (ngspice
rusage, run by hand), against 51,000 before. The looser tolerances moved its held figures by
under 5 uV, and the clocked weights of the old bench agreed with the operating points within
0.3 %.

Trim DAC units that followed corner and drain voltage
-----------------------------------------------------

The first DAC mirrored its units from the buffer's reference diode on 2 um fingers near weak
inversion, at 0.48 V of drain voltage against 0.32 V on the diode. The unit current was 2.5 to
4.4 uA over the corners, and the carry DNL spread from -1.60 to +1.19 LSB over 40 mismatch samples
at slow_cold (DC bench of the DAC in the whole buffer, schematic, not kept). The units are now
1/4 um devices in strong inversion, mirrored from a local diode of the same unit geometry, which is
fed with a copy of ibias taken on the reference's own 5 um fingers and held at the reference's
drain voltage by a cascode. Without that cascode the copy ran 21 % high at typical and 38 % high at
fast_hot. The same bench gave a carry DNL of -0.20 to +0.27 LSB at slow_cold.

Trim DAC bias with a dead state
-------------------------------

The first cut of the new DAC biased the feed cascode from a mirror of the feed itself, which closed
a loop with a second state at zero current. In ``trim_yield`` at slow_cold the operating points of
two samples in four then needed source stepping, and with ``noopiter`` three in four failed
outright. The cascode bias now comes from its own copy of ibias, and the operating points of the
same four samples converge by gmin stepping alone.

Bias loop amplifier too weak
----------------------------

The tails are now set by a loop that holds the drop across a replica load (20 x R_L, fed by a
1/25 copy of one side at the real tails' V_DS) at a fixed share of vdd. With a 10/1 um PMOS pair
and a 4/1 um mirror in the error amplifier, the sense tap sat 4.6 mV off its target at ff, 85 C
and 1.08 V with wcs passives, which is 12 mV too much load drop. The mirror output sat about 60 mV
below its diode. A 20/2 um pair and mirror bring the error to 1.1 to 3.4 mV over the corners and
the loop gain to 24 to 28 dB (``bias_loop`` bench, schematic buffer alone).

Input pair in triode after each track edge
------------------------------------------

At the high edges of the bias windows (ibias 110 uA, input common mode 0.925 V, ff, 85 C, 1.08 V,
wcs passives) the least V_DS - V_DSAT of the input pair over the whole sine record is -24 mV. The
dip lasts about 0.5 ns after each rising clock edge, while the discharged hold capacitors pull the
buffer outputs down, and the pair has 45 mV of margin over the last 1.5 ns of every track phase,
which is where the sample is taken. SFDR there is 57.8 dBc (``sfdr`` bench of
``signoff/phenda_windows.toml``, then named ``phenda_headroom.toml``, extracted sampler). The ``sfdr`` bench prints both figures, and
the own row ``headroom_edge`` judges the settled one. A load drop about 10 % smaller would keep the
whole record out of triode, at a cost in gain and settling at the slow corners.

Comparator decision too late at slow_cold
-----------------------------------------

With cmp_out loaded by a kit flop and 20 fF of route, the old comparator took 1.25 to 1.35 ns from
cmp_clk to cmp_out on a 1 mV input at slow_cold, and the latest decision came 4.42 ns after the
rising edge (comparator testbench behind the cross switch, schematic, not kept). The local clock
buffer took 0.15 ns, the latch about 0.35 ns and the NAND latch and output inverter 0.66 ns. The
StrongARM is now clocked straight from cmp_clk, the preamplifier output common mode is 0.1 V higher
(15 kohm loads), the set and reset devices are 2 um, and cmp_out leaves through a kit inverter
(sg13g2_inv_2) in phenda_top. The decision flop now takes cmp_out at the falling edge of the next
cycle, half a period later than before, before the comparator judges the same code again.

Wide preamplifier pair slowed the DAC settling
----------------------------------------------

A 32/0.5 um preamplifier pair cut the comparator offset sigma from 4.88 to 2.55 mV (20 samples at
slow_cold, comparator testbench), but its input capacitance behind the 3.3 kohm cross switch
raised the DAC settling error of the ``calibrate`` bench at slow_cold to 0.36 mV, against the
0.2 mV of the own row ``dac_settling``. A cascode on each side of the pair keeps its Miller
capacitance off the comparator inputs. With a 32/0.5 um pair the error was then 0.1998 mV, and a
64/0.26 um pair gave 0.268 mV. The 24/0.5 um pair with cascodes gives an offset sigma of 2.74 mV
and errors of 0.13 to 0.19 mV over the 8 mismatch samples at slow_cold. With the pair's mismatch
switched off, the rest of the comparator gives 1.03 mV, so a sigma below 2 mV would need a larger
pair behind a lower-resistance cross switch.

Recovery time of the decision flop
----------------------------------

With a reset on the falling-edge decision flop, the flow found -0.020 ns of recovery slack at the
slow corner and -0.007 ns at the fast corner, because rst_n may be released as late as the falling
edge. The flop has no reset now. It is loaded at every falling edge and first read five cycles
after reset, and the reset test still counts no unknown output.

Late decisions on new mismatch draws
------------------------------------

The input delay of cmp_out was first set to 4.6 ns after the rising edge, from a latest arrival of
4.06 ns over the nominal and 8 mismatch samples of the ``calibrate`` bench at slow_cold, run before
the new trim DAC was merged. The DAC's nine new devices stand before the comparator in the netlist,
so the same seeds then drew other devices, and CI's run of commit da3ba64 found 4.39 ns in sample
3, past the 4.35 ns of the own row ``comparator_arrival_mismatch``. The comparator's own offset
moves the point that it resolves slowest away from a zero held residue, so a bound on the held
residue does not bound the overdrive. The decision flop takes cmp_out at the falling edge of the
next cycle, so the input delay is now the end of the comparator's cycle, 5.0 ns after the rising
edge, where the ``trim_yield`` bench reads each decision, and both arrival rows keep a tenth of the
half period before it (4.75 ns). In CI's run of commit bdf5cc6 the worst setup path at the slow
flow corner is still a code output (0.046 ns), and the worst hold path is the cmp_out input
(0.165 ns, ``flow`` bench).

No operating point at fs, -40 C and 1.32 V
------------------------------------------

With wcs passives at fs, -40 C and 1.32 V, the DC solver found no operating point for the
``track`` and ``step`` benches (gmin and source stepping failed and every node came out as nan),
although the ``startup`` bench brings the circuit up there. The solver converged once the sampler,
the clock generator or the cross switch was taken out, or with the clock high, or with a 100 Gohm
shunt on every node instead of 1 Tohm, so the held outputs and the comparator inputs, which have
no DC path while the clock is low, defeated it. Nodesets on those nodes did not help. Every
whole-circuit deck and the model bench now start with ``optran 0 0 0 1n 1u 0``, which takes the
starting state from a 1 us transient of the powered circuit with no Newton, gmin or source stepping
before it. A first step of 10 ns worked at that crossing with the old comparator, but once the new
preamplifier bias was in, that transient failed (timestep too small) at the same crossing, at ff,
85 C, 1.32 V with wcs passives and in a ``trim_yield`` sample at slow_cold, and a 1 ns step brought
all three up. A supply ramp in the transient start failed in all three. The figures at the four corners moved by less than their printed digits (``track``,
``calibrate``, ``pedestal`` and ``sfdr`` at typical, ``calibrate`` at slow_cold), except the
model's agreement at typical (0.08 to 0.11 dB). The transient start failed at that crossing
whenever another analysis had run before it in the same ngspice run, and so did the DC solver after
a DC sweep at ss, 27 C, 1.08 V with bcs passives, so ``trim_yield`` now runs each sample twice on
the same netlist and seed, which draw the same mismatch (the threshold shifts of three devices
compared equal in both runs). The first run weighs the DAC bits with the clock source held at a DC
value of vdd, so the track switches tie the hold nodes to the buffer and the solver converges at
every crossing tried. The second run clocks the chain from the transient start.

Trim yield operating points as one sweep
----------------------------------------

The nine operating points of a ``trim_yield`` sample took about 5 s, because each one started the
DC solver from zero. They now form one DC sweep of a point source, which steps each logic source
and the input source through a piecewise-linear controlled source in series with it, so every
point starts from the one before it. The sweep takes about 1 s and gives the same bit weights and
gains in every printed digit (slow_cold, two samples). The second ngspice run and its transient
start cost about as much again, so a sample still takes about 30 s on an idle machine.

Preamplifier bias started too slowly for the trim bench
-------------------------------------------------------

The new preamplifier bias starts from zero current when cmp_en rises and comes within 1 % of its
tail current about 35 ns later. ``trim_yield`` raised cmp_en one cycle before search A, while the
logic holds it high from reset, so every sample at slow_cold failed with a trip point beyond the
fine window. The chain run now starts with the comparator on, as after reset, and runs both
searches before the normal-mode cycles.

Input short at the high supply
------------------------------

At ss, -40 C and 1.32 V with bcs passives, ibias 90 uA and an input common mode of 0.875 V, the
input short left 0.523 mV between the buffer gates (``calibrate``), against the 0.5 mV of the own
row ``input_short``. With its well on vdd, the PMOS switch carried 0.445 V of body bias there and
reached 4.9 ohm, and each clock edge kicks about 0.06 mV more through the input pair. An NMOS of
400 um in parallel changed nothing, because it has only 0.445 V of gate drive at the slow corners
with its body on vss, and it cost 9 % of the buffer's bandwidth. Width alone (1300 um) gave
0.375 mV of settled DC for 5.6 % of the bandwidth (operating points of the buffer alone, not
kept). The well now sits on input_cm, the node between the two 10 kohm resistors that the replica
input device reads, so the switch's resistance no longer depends on the supply, and the switch is
1160 um wide. It gives 2.2 to 3.6 ohm at a common mode of 0.875 V and 0.370 mV on the row at that
crossing. The source and drain junctions are forward-biased by up to the half swing during track,
which adds 0.41 uA of input current at full scale at ff, 85 C and 1.08 V (0.94 uA at 1.3 x
over-range). The n-well to substrate junction is not in the device model, so its capacitance on
input_cm is not simulated, and the drawn buffer must give the switch an n-well of its own on
input_cm.

Trim DAC feed from the replica branch
-------------------------------------

The DAC is now fed from a copy of the buffer's replica tail, so that its LSB follows vdd / R_L. On
the old feed cascode the copy's drain sat 0.14 V below to 0.17 V above the replica tail's, and at
about 7 % per 100 mV of drain voltage the LSB varied by a factor of 1.62 over the windows and
supplies. A copy of the replica input device as the cascode, with its gate on input_cm, holds the
copy within 9 to 22 mV of the replica tail and brought the factor to 1.45. The short PMOS mirror
moved 3.5 % over process, and the units ran 4 % below the diode at ss and 3 % above at ff, because
their drain voltages differ from the diode's, so the mirror is now 2 um long and the diode sits
behind a replica of a steering switch, which gives a factor of 1.37 (DC sweep of the buffer and
DAC, schematic, not kept). Of that, vdd accounts for 1.22. The copy's tail and the replica tail
each draw about 1.1 mV of threshold mismatch in weak inversion, so the LSB spread over the 40
``trim_yield`` samples at slow_cold rose from 3.2 to 5.2 %. Ten fingers on the copy would cut its
share by about 13 % for 50 uA of supply current, and were not tried.

Preamplifier headroom at fast process and 85 C
----------------------------------------------

With the tail mirrored from ibias, the pair and cascode had 0.13 to 0.15 V of V_DS together at ff,
85 C and 110 uA, against about 0.28 V of PSP saturation voltage, and the saturation voltage stays
above about 0.135 V a device at 85 C even in weak inversion, so no cascode gate voltage could
help. The tail now follows a load-drop reference whose drop falls at fast process and high
temperature. The 8/0.13 um cascodes needed a gate at or above vdd at slow_hot because of their body
effect, so they are now 32/0.5 um. When the StrongARM fires it pulls both preamplifier outputs down
by 0.17 to 0.2 V for about 0.3 ns, which took the cascodes 160 to 200 mV below their DC margin, and
two 3 fF capacitors from cmp_clk put most of that charge back. They add a smaller dip on the
falling edge of cmp_clk, which limits their size. 10 fF from each output to vss made both searches
end two codes high at ff, 85 C, 1.32 V, wcs (offset -2.19 mV), because each wrong decision repeated
the one before it, and was removed. The least margin over the search is 4.9 to 38.3 mV at the
four corners (``calibrate`` at commit 9cd0c04), short of the 50 mV that was hoped for. The preamplifier gain is now
2.3 to 6.1 over the corners, against 3.5 to 6.5 before (DC testbench, not kept).

Preamplifier margin under mismatch at slow_hot
----------------------------------------------

The own row ``preamp_saturation`` judges the nominal circuit at the four corners, and slow_hot
keeps the least margin there (4.9 mV). Eight mismatch samples at slow_hot, run outside CI with
``signoff sim signoff/phenda.toml calibrate --corner typical,slow_cold,slow_hot --samples 8`` at
commit 9cd0c04 (the comparator and the bench are unchanged since), spread it from -9.2 to +11.5 mV, so in four of the eight samples
a cascode or pair device leaves saturation briefly during the search, at the falling edge of
cmp_clk. The calibrated offsets of those samples stay within -0.34 to +0.72 mV, and the arrival
rows hold (3.65 to 3.92 ns). The same run at typical gives 7.6 to 34.5 mV and at slow_cold 13.4
to 43.1 mV. The margin hoped for was 50 mV, and a larger one needs more headroom than the
preamplifier has at slow process and 85 C with its present gain.

Trim bench stopped instead of failing
-------------------------------------

In CI's run of commit 3095401 two ``trim_yield`` samples stopped with an error instead of giving a
figure. Under the planted DAC fault, a straight search ended at code 60 where the non-monotonic DAC
left the trip point outside the fine window, and the bench raised an error, which signoff does
not count as a catch. A trip point beyond the window now stands at the window end at any code, as
it did at the rails, and the trim search that follows shows what such a calibration leaves (the
fault now gives a yield of 0.55). One sample at ff, -40 C, 1.32 V, wcs stopped on a time step too
small just after cmp_en fell, with up to 10 or 50 Newton iterations a time point. The same sample
ran through with 200, and the bench now allows that many.
