Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix that was
kept. Every figure comes from a schematic simulation at the corner named. Where a note names a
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
because the mid node ran ahead of the boosted gate. The cascode is now twice the width of the
bottom device, and the spike on the sampler block testbench is 1.47 V for about 5 ps. In the
``step`` bench of the whole circuit, with a 1.3 x over-range input, it is still 1.38 to 1.54 V
over the corners (``stress_cascode_v``), so the spike is on the pending list. A NOR-based release of the bottom plate was
also dropped, because its stack node sat at 1.48 V for the whole track phase.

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
