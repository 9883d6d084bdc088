Crossings
=========

The four signed corners pair slow process with the low supply and wcs passives, and fast process
with the high supply and bcs passives. The specification's ranges also allow the crossings below,
and each block's shortest bench was run once at each of them. The crossings are corners of
``benches/crossings.toml``, which includes ``signoff/phenda.toml`` and lies outside ``signoff/``,
so CI does not run it. Every figure below comes from the commit that added this page, with the
sampler extracted from its drawn layout and the other blocks as schematics, in the runs

.. code-block:: text

   signoff sim benches/crossings.toml BENCH --corner slow_cold_high,fast_hot_low,slow_bcs,fast_wcs,sf,fs --samples 0

for BENCH in ``track``, ``step``, ``pedestal`` and ``calibrate``. The ``track`` and ``step``
benches cover the buffer and the sampler, ``pedestal`` the sampler, and ``calibrate`` the DAC,
clock generator, cross switch, comparator and logic. No mismatch was drawn.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives
   * - slow_cold_high
     - ss
     - 1.32
     - -40
     - bcs
   * - fast_hot_low
     - ff
     - 1.08
     - 85
     - wcs
   * - slow_bcs
     - ss
     - 1.08
     - -40
     - bcs
   * - fast_wcs
     - ff
     - 1.32
     - 85
     - wcs
   * - sf
     - sf
     - 1.2
     - 27
     - typical
   * - fs
     - fs
     - 1.2
     - 27
     - typical

Results
-------

.. list-table:: Figures at the crossings (extracted sampler)
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold_high
     - fast_hot_low
     - slow_bcs
     - fast_wcs
     - sf
     - fs
   * - Track bandwidth (MHz)
     - at least 700
     - 1266
     - 971
     - 927
     - 1057
     - 1100
     - 1124
   * - Track noise, estimate (uVrms)
     - at most 250 (stretch)
     - 221
     - 269
     - 202
     - 278
     - 247
     - 251
   * - Buffer input margin at the peaks (V)
     - above 0
     - 0.55
     - 0.022
     - 0.32
     - 0.24
     - 0.31
     - 0.25
   * - Settling of a 0.4 V step (ns)
     - at most 2.0
     - 1.01
     - 1.13
     - 1.70
     - 0.96
     - 1.09
     - 1.06
   * - Largest sampler device voltage (V)
     - at most 1.65
     - 1.56
     - 1.24
     - 1.32
     - 1.49
     - 1.40
     - 1.39
   * - Same, supply at 1.32 V (V)
     - at most 1.65
     - 1.56
     - 1.49
     - 1.56
     - 1.49
     - 1.52
     - 1.51
   * - Pedestal spread (mV)
     - at most 2
     - 0.18
     - 0.020
     - 0.11
     - 0.019
     - 0.064
     - 0.10
   * - Offset after calibration (mV)
     - within +-2
     - -0.31
     - 0.14
     - 0.10
     - -0.05
     - 0.77
     - -0.18
   * - Clock periods from reset release to done
     - at most 64
     - 35
     - 35
     - 35
     - 35
     - 35
     - 35
   * - Final trim code
     - 1 to 62
     - 19
     - 23
     - 16
     - 24
     - 20
     - 22
   * - Gate-to-gate voltage with the short on (mV)
     - at most 0.5
     - 0.46
     - 0.27
     - 0.42
     - 0.30
     - 0.32
     - 0.40
   * - Latest cmp_out arrival, residues of 1 mV or more (ns)
     - at most 4.3 (own)
     - 3.36
     - 3.63
     - 3.97
     - 3.20
     - 3.51
     - 3.49
   * - DAC settling error at the judging hold edge (mV)
     - at most 0.2 (own)
     - 0.003
     - 0.014
     - 0.041
     - 0.006
     - 0.007
     - 0.007

The ``calibrate`` rows were run again after the logic gained its decision flop and its outputs the
routed 0.95 ns delay, with the commit that records them here (run folder ``build/runs/xcal``, same
command with ``-j 6``). The offsets and codes are those of the earlier logic, because both searches
judge the same codes.

Every block works at every crossing, and every binding row is met there. The track noise
estimate misses its stretch limit at fast_hot_low, fast_wcs and fs, as it does at the signed
corners, and gates nothing.

Two crossings keep little margin. At fast_hot_low the input device of the buffer was 22 mV from
triode at the input peaks, before the tails were set by the replica loop described under
Buffer bias windows below. The input short leaves 0.46 mV between the gates at slow_cold_high,
against 0.5 mV.

Device stress
-------------

The ``step`` bench samples a 1.3 x over-range input after the step and prints the largest
``|V_DS|``, ``|V_GS|`` or ``|V_GD|`` of each sampler device over both halves. The bound of 1.65 V follows the
IHP SG13G2 Process Specification (sections 2.1 and 2.2), which states the thin-oxide devices at
V_GS up to 1.65 V. The same bound on V_DS keeps 0.35 V below the least drain breakdown of 2.0 V
given there for a 10 x 0.13 um NMOS.

At slow_cold_high the largest voltage is 1.56 V, across the PMOS of the bottom-plate release
(``stress_release_p_v``). The pull-down cascode, which spiked to 1.73 V there on the schematic
before it was widened (see the design notes), reaches 1.51 V. The rows ``sampler_stress`` (every corner) and
``sampler_stress_high_supply`` (slow_cold at 1.32 V, which differs from slow_cold_high only in
its passives) keep this bound in CI.

Buffer bias windows
-------------------

The buffer tails are set by a loop, not by a mirror of ibias. A replica half circuit at 1/25 of a
side (rppd load of the load's geometry at a fifth of its width, input device with its gate at the
input common mode, tail device on the tails' gate) carries the replica current, and an error
amplifier with a PMOS pair moves the tail gates until a tap at 3/8 of the replica node equals a
tap at 3/10 of vdd. Both taps are rppd ratios, so the drop across each load is held near 0.2 of
vdd whatever ibias, the rppd corner and the tail mirror do. ibias still feeds its reference diode,
which biases the trim DAC, the comparator and the error amplifier.

You can move ibias and the input common mode of the transistor benches with ``--at ibias=110u``
and ``--at cm=0.925``. The high edges are judged in CI by ``signoff/phenda_headroom.toml``, whose
one corner is ff, 85 C and 1.08 V with wcs passives. The other figures of the table come from
runs of commit bdf5cc6 outside CI:

.. code-block:: text

   signoff sim benches/crossings.toml track step --corner fast_hot_low --at ibias=110u --at cm=0.925 --samples 0
   signoff sim signoff/phenda.toml calibrate sfdr --corner slow_cold --at ibias=90u --at cm=0.875 --samples 0

The sfdr bench prints ``headroom_mv``, the least V_DS - V_DSAT of the two input devices over the
record, and ``headroom_settled_mv``, the same over the last 1.5 ns of every track phase. The first
includes the dip of about 0.5 ns after each track edge, while the hold capacitors load the outputs.

.. list-table:: Buffer at the edges of the bias windows (schematic buffer, extracted sampler)
   :header-rows: 1

   * - Figure
     - Limit
     - High edges
     - Low edges
   * - Corner
     -
     - ff, 85 C, 1.08 V, wcs
     - slow_cold
   * - ibias (uA), input common mode (V)
     -
     - 110, 0.925
     - 90, 0.875
   * - SFDR (dBc)
     - at least 48
     - 58.2 (CI)
     - 58.3
   * - Held-sample gain (dB)
     - -4 to 1
     - -3.03 (CI)
     - -1.81
   * - Input device headroom over the record (mV)
     - printed
     - -19.4 (CI)
     - 241
   * - Same, last 1.5 ns of each track phase (mV)
     - above 0
     - 50.0 (CI)
     - 295
   * - Track bandwidth (MHz)
     - at least 700
     - 964
     -
   * - Settling of a 0.4 V step to 1 mV (ns)
     - at most 2.0
     - 1.15
     -
   * - Gate-to-gate voltage with the short on (mV)
     - at most 0.5
     -
     - 0.443
   * - Offset after calibration (mV)
     - within +-2
     -
     - 0.29
   * - Final trim code
     - 1 to 62
     -
     - 17
   * - Latest cmp_out arrival, residues of 1 mV or more (ns)
     - at most 4.75 (own)
     -
     - 3.91

On these runs the buffer holds ibias within +-10 % of 100 uA and the input common mode within
+-25 mV of 0.90 V. The input short is the tightest figure at the low edges, at 0.443 of 0.5 mV.
At the high edges the pair is driven briefly into triode after each track edge (headroom over the
record of -19.4 mV), and it is 50 mV from triode while the sample settles. The pedestal bench was
not run at the window edges, and the track and step benches were not run at the low edges.
