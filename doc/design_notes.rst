Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix that was kept.
A figure names the bench and the commit of the run that made it, and says whether the sampler was
extracted. The other blocks are schematics with estimated wire loads in every run named here. Some
failures were first seen in block testbenches that are not kept in the repository. Their figures
were left out, so those entries give the cause and the fix alone.

Buffer clips at fast process, 85 C and 1.08 V
---------------------------------------------

With 2.1 mA a side at an input common mode of 0.95 V, the input devices went into triode at the
positive input peak at ff, 85 C and 1.08 V with wcs passives, and the buffer's third harmonic rose
far above its budget. The drop across R_L left the drain below the source plus the saturation
voltage. A smaller current alone did not restore the margin, because the tail mirror runs above
its ratio at ff and 85 C, and the PSP saturation voltage of the input device lies well above the
square-law figure. The buffer now runs 1.25 mA a side with 240 um wide input devices, R_deg of
320 ohm and an input common mode of 0.90 V, and a loop sets the tails (see "Bias loop amplifier
too weak").

Tail saturation voltage above 0.07 V
------------------------------------

The tails follow the reference diode at 2 uA per um and l = 0.5 um, which gives a PSP saturation
voltage well above the 0.07 V that was planned. The tails still keep their margin at the negative
peak at slow_cold, so the density was kept.

Input-short switch too weak at the lower common mode
----------------------------------------------------

Moving the input common mode to 0.90 V reduced the gate drive of the PMOS short switch, and the
720 um device was too weak at slow_cold. The calibrate bench then showed that each clock edge also
kicks charge between the gates through the input pair, and with the faster logic outputs the
largest gate-to-gate voltage passed the 0.5 mV bound of the ``input_short`` row at slow_hot. The
switch was widened in steps, and its present form is described in "Input short at the high
supply".

Comparator hysteresis from the SR latch load
--------------------------------------------

With the NAND latch driven directly from the StrongARM outputs, a small input of either sign gave
the same decision every cycle. The NAND input capacitance depends on the stored state and loaded
one latch node more than the other. Two balanced inverters per side now isolate the latch nodes.
An earlier skewed inverter made the slow_cold delay worse, because both latch nodes dip about
halfway before they resolve.

DAC bits with unequal current density
-------------------------------------

Each bit's tail voltage followed the current density of its steering switches, and the l = 0.5 um
sources change their current strongly with drain voltage, so the first DAC had a visible DNL.
Giving every bit the same current per square on fingers of at most 1 um brought the tail voltages
together. The DAC was later rebuilt (see "Trim DAC units that followed corner and drain voltage").

Operating point fails at slow_cold
----------------------------------

The whole-circuit operating point failed at slow_cold (gmin and source stepping both failed, and
every node came out as nan), first in the ``.noise`` analysis of the track bench. A 1 Tohm shunt
on every node (``rshunt=1e12``) lets it converge. Every bench carries it, and the bias current is
a DC source so that the operating point starts with the mirrors on.

Noise analysis after a saved transient
--------------------------------------

The track bench first ran ``.noise`` after a ``save`` list meant for the transient, and ngspice
then saved nothing for the noise analysis. A ``save all`` now comes before the noise analysis.

Buffer dip at the hold edge
---------------------------

Grounding the bottom plate of the bootstrap capacitor directly from track_b pulled bufp down
through the input device of the bootstrap circuit while the switch was still closing. The bottom
plate is now grounded by an inverter driven from the mid node of the gate pull-down, so it is
released only once the switch gate is low.

Pedestal that depended on the clock edge order
----------------------------------------------

With track_b rising before track fell, the gate pull-down and the top-plate switch conducted
together, and the linear pedestal term moved with small timing changes. track_b is now the NAND of
the inverted clock and the track predriver, so it rises only after track has fallen and falls
before track rises.

MOS dummy over-cancels the pedestal
-----------------------------------

A half-width NMOS dummy from each boosted gate to the opposite hold node over-cancelled the
pedestal, because its channel charge doubles the correction, and its gate sees vdd plus the
differential input. A MIM dummy cancels the body-effect term as well as the overlap, and replaced
it. Its size was set later on the extracted pedestal (see "Dummy retuned on the extracted
pedestal").

Cascode overstress in the gate pull-down
----------------------------------------

At the hold edge the drain-source voltage of the pull-down cascode spiked, because the mid node
ran ahead of the boosted gate. The top-plate PMOS stays on while topp is high, so the cascode must
discharge the boosted gate, topp and C_B together. A NOR-based release of the bottom plate was
dropped, because its stack node sat near vdd for the whole track phase. The cascode is now
24/0.13 um with four fingers, four times the 6 um bottom device, so the mid node cannot run ahead
of boostp. The ``sampler_stress`` rows bound the largest voltage across any sampler device at
1.65 V, and with a 1.3 x over-range input at slow_cold and 1.32 V it is 1.55 V (``step``, CI run
of commit 1ccc3a5, extracted sampler).

Bootstrap fault escapes the pedestal bench
------------------------------------------

A bottom plate of the positive bootstrap capacitor tied to vss was expected to fail the pedestal
row. It does not. The positive switch gate then stays near vdd, so the switch is nearly off, but
the pedestal bench holds each DC level for four cycles, the held output still settles, and the
spread stays at 0.09 to 0.37 mV over the corners (fault run of CI's run of commit 1ccc3a5,
extracted sampler). The track bandwidth row catches the same patch (71 to 73 MHz in the same run).
Both planted entries are kept, and the pedestal entry is listed as a miss.

Logic outputs one nanosecond late
---------------------------------

The first calibrate and system runs counted one cycle more than the sequence takes, because done
rose about 1 ns after the clock edge. The bridges had their 50 ps delays, but the ``d_cosim``
model itself adds a default output delay of 1 ns, so the DAC code also arrived 1 ns into the
2.5 ns track phase. The co-simulation model now sets ``delay=50p`` as well.

Noise estimate read in the flicker region
-----------------------------------------

The first track-noise estimate took the output noise density of the buffer at 1 MHz and
integrated it over the whole track bandwidth. At 1 MHz the density still holds the buffer's
flicker noise, which falls away long before the track pole, so the estimate counted flicker noise
over a gigahertz. The estimate was later rebuilt in track (see "Noise estimate with the sampler in hold").

Comparator kickback through the cross switch
--------------------------------------------

In a mismatch run of the calibrate bench at slow_cold, one sample in eight calibrated outside
2 mV. Both searches ended at the same code, because the comparator decided against its input in
both chop states. When the StrongARM fired, its inputs fell by about 200 mV, and before the latch
resolved their difference moved by several millivolts, more in the crossed state than in the
straight one. The kickback charge of the large input pair flowed through whichever pair of the
PMOS cross switch was on, and the two pairs do not match, so the differential part of the
kickback changed with the chop state and the chopped search could not cancel it.

A preamplifier now sits between the cross switch and the StrongARM. It is a resistor-loaded NMOS
pair whose tail is switched by cmp_en, so that it draws no current after calibration. The
StrongARM input pair shrank to 4/0.13 um, because its offset is now divided by the preamplifier
gain. Both stages sit behind the cross switch, so both offsets still cancel. Over the eight
samples of ``calibrated_offset_mismatch`` the calibrated offset lies between -0.61 and +0.49 mV
(CI run of commit 1ccc3a5, extracted sampler).

A first preamplifier took its tail current from vdd minus a gate-source voltage. Its pair was in
triode at fast_hot, so the tail was mirrored from ibias, and later taken from a load-drop
reference (see "Preamplifier headroom at fast process and 85 C").

Trim search under the old comparator
------------------------------------

The first ``trim_yield`` runs stopped at once with "unknown subckt sg13g2_buf_1", because a
command bench's netlist holds only the cells that it lists and phenda_top passes every logic input
through the kit buffer. The script now includes the kit's standard-cell netlist itself. With the
comparator that had no preamplifier, some mismatch samples at slow_cold ended outside 2 mV,
because the straight and crossed trip points of the clocked chain moved the same way, so the
kickback error did not change sign with the cross switch and the chopped mean kept it. With the
preamplifier the two trip points are equal and opposite apart from the comparator's own offset.

The bench trims the mismatch alone and leaves the 15 mV offset of the calibrate bench out. With
that offset every search ends far below code 32, where the planted fault with the DAC MSB on bufn
changes nothing, so the fault would never be seen.

Buried layer beside the topp well tie
-------------------------------------

The first drawn sampler failed NBL.a next to the tie of the topp well. The rule deck derives a
buried n-layer from any wide n-well (shrunk by 1.5 um, then grown by 0.5 um), and next to the
tie's own buried layer that left a narrow sliver. The topp well now runs 1 um past its tie, so the
derived layer covers that of the tie.

Open dummy top plates
---------------------

LVS found both dummy top plates open. Each hold-node trunk stopped at the edge of the capacitor
array and never reached the dummy on the far side. Each trunk now runs from its own exit across
the array to the far dummy.

Boost load from wiring
----------------------

The first extraction put several times the estimated wiring capacitance on boostp, and the step
settling of the whole circuit at slow_cold came close to its 2.0 ns limit. boostp ran through
three long Metal2 channels beside gatepp and track_b, which fall while boostp rises. It now
crosses between channels at the cascode end, and the tracks are ordered so that boostp lies beside
nets that rise with it and gatepp beside nets that fall with it. In CI's run of commit 1ccc3a5 the
settling at slow_cold is 1.72 ns, timed from an input step 0.2 ns after the clk rising edge that
starts track (``step``, extracted sampler), and the sampler alone tracks at 954 MHz there
(``sampler`` bench of ``signoff/phenda_sampler.toml``).

Dummy retuned on the extracted pedestal
---------------------------------------

With a 2.2 um dummy, the extracted pedestal grew linearly with the input at slow_cold. The slope
follows the dummy area, but with the opposite sign at fast_hot. A 2.12 um dummy (about 7.1 fF)
balances slow_cold against fast_hot, with spreads of 0.57 and 0.69 mV (``pedestal``, CI run of
commit 1ccc3a5, extracted sampler).

Small pedestal spreads voided
-----------------------------

signoff voided the pedestal run at typical on the extracted sampler as not measured, because a
spread of a few hundredths of a millivolt looked to it like a figure that lacks its unit prefix.
The pedestal bench now lists ``spread_mv`` under ``as_printed``, so the figure is taken as
printed.

Comparator decision too late for the search logic
-------------------------------------------------

With the last decision of each search fed straight into the bit under test, cmp_out passed
through an XNOR, an AND-OR tree and a multiplexer to six code flops, and the routed logic missed
setup at the slow corner. cmp_out now feeds one flop and nothing else, and the search reads that
registered decision one edge later. Each trial code is therefore held for two cycles, and the
comparator judges it a second time before the decision is used. That repeat sees the same
residue, so the comparator enters each used decision in the same state as in the ``trim_yield``
bench, which runs one cycle a trial. Calibration takes 34 cycles instead of 20. A decision on a
very small residue can still arrive too late for that flop, so the input delay of cmp_out is
taken from the latest arrival on residues of 1 mV or more (see "Late decisions on new mismatch
draws").

Logic outputs late against the DAC settling
-------------------------------------------

The tracked output needs most of the track phase to settle after the largest code step at
slow_cold, which leaves the code 0.95 ns after the rising edge before the hold edge at 2.5 ns.
That is the output budget of the constraints. The routed logic reaches it in 0.90 ns at the slow
corner (``flow``, CI run of commit 1ccc3a5). The co-simulation bridges delay every logic output by
the full 0.95 ns, and the calibrate bench bounds the settling error at the judging hold edge, 0.104
mV at slow_cold in the same run.

Sine during the longer calibration
----------------------------------

The system bench started its sine at 150 ns, which would have fallen inside the 34-cycle
calibration (found by reading the bench, not in a run). With the input short closed, the source
still drives part of its swing between the gates through the switch, which the search would trim
as offset. The sine now starts at 200 ns, after done rises, and the held record starts at 251 ns.

Clock power of the calibration logic
------------------------------------

The routed logic drew 0.37 mW at typical after done (``flow``, CI run of commit 1ccc3a5), with every
data input static, because its 27 flops kept toggling on the 200 MHz clock. The kit's flops take about 32 fJ of internal energy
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
6.8 uW during the search and 3.5 uW after done (``flow`` bench on a working tree before commit
7a5bcd4, not kept). OpenSTA propagated no activity through the gate to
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
Makefile now gives KLayout a TMPDIR inside each tree's build folder.

Trim yield samples too long for CI
----------------------------------

A ``trim_yield`` sample clocked 47 cycles of the whole circuit (normal-mode weights, gain cycles
and two searches with 7-step fine searches), and the ``dac_msb_to_bufn`` fault reran all 40
samples on two cores, which did not fit the CI budget. The bit weights and both gains now come
from operating points of the buffer output, each fine search spans the step below its search
result with half an LSB either side in 4 steps, one warm cycle precedes each search, and the bench
runs at reltol 3e-4 and trtol 30.

Trim DAC units that followed corner and drain voltage
-----------------------------------------------------

The first DAC mirrored its units from the buffer's reference diode on 2 um fingers near weak
inversion, at a higher drain voltage than the diode. The unit current moved strongly over the
corners, and the carry DNL passed 0.5 LSB under mismatch at slow_cold. The units are now
1/4 um devices in strong inversion, mirrored from a local diode of the same unit geometry, whose
feed is held at the reference's drain voltage by a cascode. The carry DNL is -0.24 to +0.30 LSB
over the 40 samples at slow_cold (``trim_yield``, CI run of commit 1ccc3a5, extracted sampler).

Trim DAC bias with a dead state
-------------------------------

The first cut of the new DAC biased the feed cascode from a mirror of the feed itself, which closed
a loop with a second state at zero current. In ``trim_yield`` at slow_cold the operating points of
some samples then needed source stepping, and with ``noopiter`` some failed outright. The cascode
bias now comes from its own copy of ibias.

Bias loop amplifier too weak
----------------------------

The tails are set by a loop that holds the drop across a replica load (20 x R_L, fed by a 1/25
copy of one side at the real tails' V_DS) at a fixed share of vdd. With a 10/1 um PMOS pair and a
4/1 um mirror in the error amplifier, the sense tap sat several millivolts off its target at ff,
85 C and 1.08 V with wcs passives, which is several times that in load drop, because the mirror
output sat well below its diode. A 20/2 um pair and mirror give a loop gain of 23.6 to 27.8 dB and
a phase margin of 74.5 to 81.8 degrees over the corners (``bias_loop``, CI run of commit 1ccc3a5,
schematic buffer alone).

Input pair in triode after each track edge
------------------------------------------

At the high edges of the bias windows (ibias 110 uA, input common mode 0.925 V, ff, 85 C, 1.08 V,
wcs passives) the least V_DS - V_DSAT of the input pair over the whole sine record is -16.8 mV.
The dip lasts about 0.5 ns after each rising clock edge, while the discharged hold capacitors pull
the buffer outputs down, and the pair keeps 54.0 mV of margin over the last 1.5 ns of every track
phase, which is where the sample is taken. SFDR there is 58.3 dBc. All three figures come from the
``sfdr`` bench of ``signoff/phenda_windows.toml`` in CI's run of commit 1ccc3a5 (extracted
sampler). The own row ``headroom_edge`` judges the settled figure. A smaller load drop would keep
the whole record out of triode, at a cost in gain and settling at the slow corners.

Comparator decision too late at slow_cold
-----------------------------------------

With cmp_out loaded by a kit flop and 20 fF of route, the old comparator's latest decision came
too close to the input delay of cmp_out at slow_cold. The local clock buffer, the latch, and the
NAND latch with its output inverter each took a share. The StrongARM is now clocked straight from
cmp_clk, the preamplifier output common mode is higher (15 kohm loads), the set and reset devices
are 2 um, and cmp_out leaves through a kit inverter (sg13g2_inv_2) in phenda_top. The decision
flop now takes cmp_out at the falling edge of the next cycle, before the comparator judges the
same code again.

Wide preamplifier pair slowed the DAC settling
----------------------------------------------

A wider preamplifier pair cut the comparator offset, but its input capacitance behind the cross
switch raised the DAC settling error of the ``calibrate`` bench at slow_cold above the 0.2 mV of
the own row ``dac_settling``. A cascode on each side of the pair keeps its Miller capacitance off
the comparator inputs, and the pair is 24/0.5 um. The comparator's own offset has a sigma of
1.89 mV at the held output over the 40 samples at slow_cold, and the settling error is 0.104 mV
there (``trim_yield`` and ``calibrate``, CI run of commit 1ccc3a5, extracted sampler).

Recovery time of the decision flop
----------------------------------

With a reset on the falling-edge decision flop, the flow found negative recovery slack at both
corners, because rst_n may be released as late as the falling edge. The flop has no reset now. It
is loaded at every falling edge and first read five cycles after reset, and the reset test still
counts no unknown output.

Late decisions on new mismatch draws
------------------------------------

The input delay of cmp_out was first set to 4.6 ns after the rising edge, from the latest arrival
of the ``calibrate`` bench at slow_cold over the nominal circuit and 8 mismatch samples, run before
the new trim DAC was merged. The DAC's nine new devices stand before the comparator in the
netlist, so the same seeds then drew other devices, and CI's run of commit da3ba64 found 4.39 ns
in sample 3, past the 4.35 ns that the own row ``comparator_arrival_mismatch`` then allowed. The
comparator's own offset moves the point that it resolves slowest away from a zero held residue,
so a bound on the held residue does not bound the overdrive. The decision flop takes cmp_out at the
falling edge of the next cycle, so the input delay is now the end of the comparator's cycle,
5.0 ns after the rising edge, where the ``trim_yield`` bench reads each decision, and both arrival
rows keep a tenth of the half period before it (4.75 ns). In CI's run of commit bdf5cc6 the worst
setup path at the slow flow corner is still a code output (0.046 ns), and the worst hold path is
the cmp_out input (0.165 ns, ``flow`` bench).

No operating point at fs, -40 C and 1.32 V
------------------------------------------

With wcs passives at fs, -40 C and 1.32 V, the DC solver found no operating point for the
``track`` and ``step`` benches (gmin and source stepping failed and every node came out as nan),
although the ``startup`` bench brings the circuit up there. The solver converged once the sampler,
the clock generator or the cross switch was taken out, or with the clock high, or with a smaller
shunt on every node, so the held outputs and the comparator inputs, which have no DC path while
the clock is low, defeated it. Nodesets on those nodes did not help. Every whole-circuit deck and
the model bench now start with ``optran 0 0 0 1n 1u 0``, which takes the starting state from a
1 us transient of the powered circuit with no Newton, gmin or source stepping before it. A first
step of 10 ns worked at that crossing with the old comparator, but once the new preamplifier bias
was in, that transient failed (timestep too small) at the same crossing, at ff, 85 C, 1.32 V with
wcs passives and in a ``trim_yield`` sample at slow_cold, and a 1 ns step brought all three up. A
supply ramp in the transient start failed in all three. The transient start failed at that
crossing whenever another analysis had run before it in the same ngspice run, and so did the DC
solver after a DC sweep at ss, 27 C, 1.08 V with bcs passives, so ``trim_yield`` now runs each
sample twice on the same netlist and seed, which draw the same mismatch (the threshold shifts of
three devices compared equal in both runs). The first run weighs the DAC bits with the clock
source held at a DC value of vdd, so the track switches tie the hold nodes to the buffer and the
solver converges at every crossing tried. The second run clocks the chain from the transient
start.

Trim yield operating points as one sweep
----------------------------------------

Each of the nine operating points of a ``trim_yield`` sample started the DC solver from zero. They
now form one DC sweep of a point source, which steps each logic source and the input source
through a piecewise-linear controlled source in series with it, so every point starts from the one
before it. The sweep gave the same bit weights and gains in every printed digit on two samples at
slow_cold.

Preamplifier bias started too slowly for the trim bench
-------------------------------------------------------

The new preamplifier bias starts from zero current when cmp_en rises and needs several clock
periods to reach its tail current. ``trim_yield`` raised cmp_en one cycle before search A, while
the logic holds it high from reset, so every sample at slow_cold failed with a trip point beyond
the fine window. The chain run now starts with the comparator on, as after reset, and runs both
searches before the normal-mode cycles.

Input short at the high supply
------------------------------

At ss, -40 C and 1.32 V with bcs passives, ibias 90 uA and an input common mode of 0.875 V, the
input short left more than the 0.5 mV of the own row ``input_short`` between the buffer gates
(``calibrate``). With its well on vdd, the PMOS switch carried a large body bias there, and each
clock edge kicks a little more charge through the input pair. An NMOS in parallel did not help,
because it has little gate drive at the slow corners with its body on vss, and it cost bandwidth.
The well now sits on input_cm, the node between the two 10 kohm resistors that the replica input
device reads, so the switch's resistance no longer depends on the supply, and the switch is
1160 um wide. The row reads 0.365 mV at that crossing and 0.23 to 0.35 mV at the four corners
(``calibrate`` of ``signoff/phenda_windows.toml`` and of ``signoff/phenda.toml``, CI run of commit
1ccc3a5, extracted sampler). The source and drain junctions are forward-biased by up to the half
swing during track, which adds a small input current at full scale. The n-well to substrate
junction is not in the device model, so its capacitance on input_cm is not simulated, and the
drawn buffer must give the switch an n-well of its own on input_cm.

Trim DAC feed from the replica branch
-------------------------------------

The DAC is now fed from a copy of the buffer's replica tail, so that its LSB follows vdd / R_L. On
the old feed cascode the copy's drain sat up to about 0.15 V from the replica tail's, which moved
the LSB over the windows and supplies. A copy of the replica input device as the cascode, with its
gate on input_cm, holds the copy close to the replica tail. The short PMOS mirror moved over
process, and the units drifted from the diode, because their drain voltages differ from the
diode's, so the mirror is now 2 um long and the diode sits behind a replica of a steering switch.
The copy's tail and the replica tail each draw their own threshold mismatch in weak inversion, so
the LSB spread over the 40 ``trim_yield`` samples at slow_cold is 5.2 % (CI run of commit
1ccc3a5, extracted sampler), more than before the change. Ten fingers on the copy would cut its
share, and were not tried.

Preamplifier headroom at fast process and 85 C
----------------------------------------------

With the tail mirrored from ibias, the pair and cascode had too little V_DS together at ff, 85 C
and 110 uA against the PSP saturation voltage, which stays high at 85 C even in weak inversion, so
no cascode gate voltage could help. The tail now follows a load-drop reference whose drop falls at
fast process and high temperature. The 8/0.13 um cascodes needed a gate at or above vdd at
slow_hot because of their body effect, so they are now 32/0.5 um. When the StrongARM fires it
pulls both preamplifier outputs down for about 0.3 ns, which took the cascodes far below their DC
margin, and two 3 fF capacitors from cmp_clk put most of that charge back. They add a smaller dip
on the falling edge of cmp_clk, which limits their size. A 10 fF capacitor from each output to vss
made both searches end two codes high at ff, 85 C, 1.32 V, wcs, because each wrong decision
repeated the one before it, and was removed. The least margin over the search is 4.9 to 38.3 mV
at the four corners (``calibrate``, CI run of commit 1ccc3a5, extracted sampler), short of the
50 mV that was hoped for.

Preamplifier margin under mismatch at slow_hot
----------------------------------------------

The own row ``preamp_saturation`` judges the nominal circuit at the four corners, and slow_hot
keeps the least margin there (4.9 mV). Eight mismatch samples at slow_hot, run outside CI with
``signoff sim signoff/phenda.toml calibrate --corner typical,slow_cold,slow_hot --samples 8`` at
commit 9cd0c04 (the comparator and the bench are unchanged since), spread it from -9.2 to
+11.5 mV, so in four of the eight samples a cascode or pair device leaves saturation briefly during
the search, at the falling edge of cmp_clk. The calibrated offsets of those samples stay within
-0.34 to +0.72 mV, and the arrival rows hold (3.65 to 3.92 ns). The same run at typical gives 7.6
to 34.5 mV and at slow_cold 13.4 to 43.1 mV. A larger margin needs more headroom than the
preamplifier has at slow process and 85 C with its present gain.

Trim bench stopped instead of failing
-------------------------------------

In CI's run of commit 3095401 two ``trim_yield`` samples stopped with an error instead of giving a
figure. Under the planted DAC fault, a straight search ended at code 60 where the non-monotonic DAC
left the trip point outside the fine window, and the bench raised an error, which signoff does
not count as a catch. A trip point beyond the window now stands at the window end at any code, as
it did at the rails, and the trim search that follows shows what such a calibration leaves (the
fault gives a yield of 0.55 in the fault run of CI's run of commit 1ccc3a5). One sample at ff,
-40 C, 1.32 V, wcs stopped on a time step too small just after cmp_en fell, with up to 10 or 50
Newton iterations a time point. The same sample ran through with 200, and the bench now allows
that many.

Noise estimate with the sampler in hold
---------------------------------------

The first track-noise estimate ran ``.noise`` at the operating point of the clock low, with the
switches off and the hold nodes floating, read the density on bufp - bufn at 100 MHz, integrated it
over the noise bandwidth of the track pole and added 2kT/C for 300 fF. The density already held
the thermal noise of the load resistors, whose kT/C the added term counted a second time, and the
sum left out the next stage and the corner's capacitance. It gave 247 uVrms at typical, 251 at
slow_hot and 273 at fast_hot (``track`` bench at commit 41ba293, extracted sampler). The bench now holds each
bootstrap capacitor at its voltage in track, lifts the clock to vdd and integrates the spectrum of
outp - outn, which gives 209, 206 and 237 uVrms at the same corners (``track`` bench at commit
fe50780, extracted sampler).

Noise integral that grows with its upper limit
----------------------------------------------

Integrated to 1 THz, the track noise at typical came to 211.2 uVrms, against 209.3 uVrms to
100 GHz (``track`` bench, extracted sampler, on the deck of commit fe50780 with the upper limit
raised). Above about 300 GHz the output density flattens at about 20 pV/rtHz instead of falling
further. The kit's cap_cmim model puts a 55 mohm resistor in series with each MIM capacitor, and
its thermal noise reaches the hold nodes unfiltered once the capacitors are a short, so the integral
would grow without bound with its upper limit. The bench now stops at 100 GHz, which leaves out the
single-pole tail of the switches and hold capacitors beyond it (0.7 to 1.6 % of the power over the
corners), and fails when that tail would exceed 5 %.

Switch record without the supply
--------------------------------

The first run of the new track measurement failed, because the deck printed the transient switch
V_GS to its record without the supply voltage that the check compares against. The deck now prints
the supply with it. The measurement failed on the missing value rather than skipping the check.

Planted bootstrap fault stopped the track run
---------------------------------------------

With the bottom plate of the positive bootstrap capacitor on vss (the planted fault
``bootstrap_bottom_plate_bandwidth``), the track measurement printed 73.4 MHz and then stopped,
because the switch V_GS at the noise operating point (0.441 V) differed from the transient
(0.453 V) by more than 10 mV (``track`` bench at slow_cold, extracted from the patched layout).
signoff counts a fault as caught only by a run that ends normally. When the switches are not on in
the track transient itself (a V_GS below half the supply), the measurement now prints the
bandwidth alone and ends normally, so the bandwidth row fails on its figure and the noise row
has no value.

Settling check on an ideal step
-------------------------------

The first check for an output that never moves compared the final value with the record at the
step instant. A test record with an ideal step already held its final value at that instant, so
the check rejected a step that had moved. It now compares the last sample before the step.

Model pedestal from the sampler alone
-------------------------------------

The ``model`` bench now takes its pedestal from the sampler alone rather than from the held record
that it is compared with. Four forms were run at typical on the extracted sampler (``model`` bench of commit e22a257 with
the source and the held-sample form changed by hand), each compared
with the 128 held samples of the whole circuit (63.50 dBc, gain -2.254 dB), with G, a3 and f_p
from the block run of the buffer into the sampler in track, before the ramps had the lead cycle
described below:

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Sampler source and held sample
     - p1
     - p3 (1/V^2)
     - model SFDR (dBc)
     - model gain (dB)
     - agreement (dB)
   * - bare resistance, v(t_k) + p(v) + t_a dv/dt
     - 0.0023
     - -0.0044
     - 62.27
     - -2.076
     - 1.24
   * - bare resistance, v(t_k + t_a) + p(v)
     - 0.0023
     - -0.0044
     - 63.19
     - -2.218
     - 0.32
   * - resistance and capacitance, v(t_k) + p(v) + t_a dv/dt
     - -0.00012
     - 0.00052
     - 62.56
     - -2.098
     - 0.94
   * - resistance and capacitance, v(t_k + t_a) + p(v)
     - -0.00012
     - 0.00046
     - 63.56
     - -2.239
     - 0.05

The slope term is the first step of a Taylor series of a delay of about 0.29 ns. At 98.44 MHz the
delay is 0.18 rad of the fundamental and 0.55 rad of its third harmonic, so the slope term keeps
1.7 % too much of the fundamental and about 1.1 dB too much of the third harmonic. The old bench
fitted its pedestal to the held record and hid this in p1 = -0.019. The held sample is now the
tracked output delayed by t_a. Behind a bare resistance the sampler's charge at the hold edge moved
bufp, which the buffer's output capacitance holds in the circuit, and the DC pedestal spread over
+-0.18 V was 0.77 mV against 0.038 mV with the capacitance. The buffer's output is now a
resistance and a capacitance a side from a DC and AC run of the buffer and DAC (160.4 ohm and
218.5 fF at typical).

At slow_cold the bench of commit e22a257 gave 0.69 dB, with a fit residual of 17.1 uV against 0.71 uV at
typical. Those residuals did not change with reltol 1e-5. They follow the step from the previous
held level, of which a held sample keeps about -2.3e-4 at slow_cold and under 1e-5 at typical,
and the ramps, which came right after other levels, put that into p1 and p3. Each ramp now follows
a cycle at its own level, which brought the residual to 0.65 uV and the agreement to 0.19 dB
(0.07 dB at typical, ``model`` bench of commit 4300595). The term is linear in the step, so it moves the gain of the whole circuit by under 0.01 dB and is not
in the model.

Block decks without a supply
----------------------------

The first sampler and hold decks of the ``model`` bench had no Vdd or Vss (a draft before commit
e22a257, typical), and ngspice ran them
without an error. The hold node stayed within 1 mV of zero at a level of -0.18 V, and the hold
capacitance read 410.3 fF against 408.5 fF. Both decks now carry the supply, and the bench checks
that the sampler tracks every level within 2 mV and every ramp's slope within 5 % before it fits
the pedestal.

Hold node off its common mode in the capacitance run
----------------------------------------------------

The hold-node capacitance comes from an AC current into the hold nodes with the sampler in hold. A
1e11 ohm resistor from each hold node to the buffer's common mode left the nodes at 1.19 V in the
operating point, because the open cross switch leaks from the comparator inputs parked at vdd. A
1 Mohm resistor holds them at 0.944 V (``model`` bench at typical, drafts before commit e22a257). It adds only conductance, and the capacitance comes from the
susceptance, which moved from 408.56 to 408.50 fF.
