Crossings
=========

The four signed corners pair slow process with the low supply and wcs passives, and fast process
with the high supply and bcs passives. The specification's ranges also allow the crossings below,
and the crossing benches were run at each of them on the blocks of commit 9322f37 (the DAC fed from
the buffer's replica branch, the input short with its well on the input common mode, and the
preamplifier with its load-drop reference). The crossings are corners of
``benches/crossings.toml``, which includes ``signoff/phenda.toml`` and lies outside ``signoff/``,
so CI does not run it. The cases that a row must hold at a crossing or a window edge are corners
of ``signoff/phenda_windows.toml``, which CI runs. Every figure below comes from these runs, with
the sampler extracted from its drawn layout and the other blocks as schematics, and no mismatch:

.. code-block:: text

   signoff sim benches/crossings.toml track step pedestal calibrate sfdr --samples 0 \
       --corner slow_cold_high,fast_hot_low,slow_bcs,fast_wcs,sf,fs,fs_cold_low,fs_cold_high,\
   fs_hot_low,fs_hot_high,sf_cold_low,sf_cold_high,sf_hot_low,sf_hot_high

The ``track`` runs at fs_cold_high, fs_hot_low, fs_hot_high, sf_cold_low and sf_cold_high ran
out of time in that run, because it shared the machine with a CI run at a lower priority, and
were run again alone with the same command and ``track`` only. The ``track`` and ``step``
benches cover the buffer and the sampler, ``pedestal`` and ``sfdr`` the sampler, and
``calibrate`` the DAC, clock generator, cross switch, comparator and logic.

.. csv-table:: Crossings
   :header: Crossing, Process, Supply (V), Temperature (C), Passives

   slow_cold_high, ss, 1.32, -40, bcs
   fast_hot_low, ff, 1.08, 85, wcs
   slow_bcs, ss, 1.08, -40, bcs
   fast_wcs, ff, 1.32, 85, wcs
   sf, sf, 1.2, 27, typical
   fs, fs, 1.2, 27, typical
   fs_cold_low, fs, 1.08, -40, wcs
   fs_cold_high, fs, 1.32, -40, wcs
   fs_hot_low, fs, 1.08, 85, wcs
   fs_hot_high, fs, 1.32, 85, wcs
   sf_cold_low, sf, 1.08, -40, bcs
   sf_cold_high, sf, 1.32, -40, bcs
   sf_hot_low, sf, 1.08, 85, bcs
   sf_hot_high, sf, 1.32, 85, bcs

fs is paired with wcs passives and sf with bcs, because the DC solver failed at fs, -40 C and
1.32 V with wcs passives before every transient started from ``optran``.

Signal path
-----------

.. csv-table:: Buffer and sampler at the crossings (extracted sampler)
   :header: Crossing, Track bandwidth (MHz), Track noise estimate (uVrms), Settling (ns), Largest device voltage (V), Same at 1.32 V (V), Pedestal spread (mV), SFDR (dBc), Held gain (dB), Settled headroom (mV)

   Limit, at least 700, at most 250 (stretch), at most 2.0, at most 1.65, at most 1.65, at most 2, at least 48, -4 to 1, above 0
   slow_cold_high, 1258, 202, 0.98, 1.55, 1.55, 0.338, 61.2, -1.47, 463
   fast_hot_low, 952, 211, 1.16, 1.24, 1.48, 0.015, 59.2, -2.98, 76
   slow_bcs, 946, 179, 1.64, 1.32, 1.55, 0.015, 57.1, -2.03, 281
   fast_wcs, 1040, 227, 0.96, 1.48, 1.48, 0.068, 64.9, -2.32, 254
   sf, 1087, 209, 1.08, 1.40, 1.51, 0.117, 62.9, -2.14, 296
   fs, 1106, 211, 1.06, 1.39, 1.51, 0.135, 63.5, -2.30, 242
   fs_cold_low, 911, 180, 1.40, 1.29, 1.53, 0.338, 59.7, -2.15, 195
   fs_cold_high, 1044, 198, 1.03, 1.53, 1.53, 0.184, 64.8, -1.58, 375
   fs_hot_low, 923, 209, 1.33, 1.25, 1.49, 0.160, 60.2, -2.93, 103
   fs_hot_high, 1028, 226, 1.05, 1.49, 1.49, 0.053, 64.7, -2.27, 281
   sf_cold_low, 1031, 183, 1.32, 1.29, 1.53, 0.130, 57.7, -2.15, 255
   sf_cold_high, 1290, 203, 0.86, 1.53, 1.53, 0.451, 62.0, -1.59, 437
   sf_hot_low, 1078, 216, 1.21, 1.26, 1.50, 0.342, 59.9, -2.93, 169
   sf_hot_high, 1279, 234, 0.87, 1.50, 1.50, 0.600, 65.1, -2.31, 350

The settling is timed from the input step, which comes 0.2 ns after the clk rising edge that
starts track.

Calibration
-----------

.. csv-table:: Calibration at the crossings (extracted sampler, logic in the co-simulation)
   :header: Crossing, Offset after calibration (mV), Final code, Gate-to-gate voltage with the short on (mV), Latest cmp_out arrival (ns), DAC settling error (mV), Preamplifier margin (mV)

   Limit, within +-2, 1 to 62, at most 0.5 (own), at most 4.75 (own), at most 0.2 (own), at least 0 (own)
   slow_cold_high, 0.78, 19, 0.340, 3.40, 0.012, 53.9
   fast_hot_low, 0.53, 19, 0.221, 3.34, 0.036, -9.6
   slow_bcs, 0.42, 17, 0.343, 4.81, 0.076, 60.9
   fast_wcs, 0.44, 21, 0.226, 3.10, 0.039, 22.7
   sf, 0.48, 19, 0.250, 3.46, 0.026, 33.8
   fs, 0.80, 19, 0.313, 3.30, 0.025, 22.3
   fs_cold_low, 0.12, 18, 0.294, 3.55, 0.048, 12.6
   fs_cold_high, 0.41, 20, 0.303, 3.26, 0.019, 17.4
   fs_hot_low, 0.22, 19, 0.311, 3.56, 0.041, -10.9
   fs_hot_high, 0.14, 21, 0.319, 3.22, 0.042, 19.0
   sf_cold_low, 0.74, 17, 0.244, 3.94, 0.032, 56.3
   sf_cold_high, 1.13, 19, 0.247, 3.22, 0.012, 42.2
   sf_hot_low, -0.05, 19, 0.254, 3.49, 0.023, 12.7
   sf_hot_high, 0.92, 20, 0.259, 3.19, 0.023, 31.0

Every block works at every crossing, and every binding row of the specification is met there.
Three own rows miss:

- ``comparator_arrival`` at slow_bcs, 4.81 ns against 4.75 ns. With bcs passives the
  preamplifier's loads and its load-drop reference are both low, and at -40 C and 1.08 V the
  decision comes 0.87 ns later than at slow_cold (3.94 ns in CI's run of commit 1ccc3a5).
- ``preamp_saturation`` at fast_hot_low (-9.6 mV) and fs_hot_low (-10.9 mV). At 85 C and 1.08 V
  with wcs passives a cascode or pair device leaves saturation briefly during the search.

These cases are not mended in this commit and are not yet rows of
``signoff/phenda_windows.toml``. They are listed in ``signoff/pending``. The calibrated offsets
stay within -0.05 to +1.13 mV at every crossing.

The ``calibrate`` runs were made again at the 14 crossings with the clock-gated logic of commit
2c3a524, with the same command and ``calibrate`` only, and gave every figure of the calibration
table in every printed digit.

The track noise column comes from the track-mode estimate of the datasheet (section Track
noise), run again with the same ``track`` command at the 14 crossings on commit b6013ce, whose
blocks are those of commit 9322f37. Every other column of that table comes from the runs of
commit 9322f37, and the bandwidths of the new run equal them in every printed digit. The
estimate lies within 179 to 234 uVrms at the crossings, inside its stretch limit.

Device stress
-------------

The ``step`` bench samples a 1.3 x over-range input after the step and prints the largest
``|V_DS|``, ``|V_GS|`` or ``|V_GD|`` of each sampler device over both halves. The bound of 1.65 V
follows the IHP SG13G2 Process Specification (sections 2.1 and 2.2), which states the thin-oxide
devices at V_GS up to 1.65 V. The same bound on V_DS keeps 0.35 V below the least drain breakdown
of 2.0 V given there for a 10 x 0.13 um NMOS. The largest voltage at the crossings is 1.55 V, at
slow_cold_high. The rows ``sampler_stress`` (every corner) and ``sampler_stress_high_supply``
(slow_cold at 1.32 V) keep this bound in CI.

Window edges
------------

The buffer tails are set by a loop that holds the load drop near 0.2 of vdd, and the DAC follows
the loop's replica current, so ibias moves only the error amplifier and the comparator's
reference copies. You can move ibias and the input common mode of every bench with
``--at ibias=110u`` and ``--at cm=0.925``, and a command bench fails on any other parameter.

The low edges (ibias 90 uA, common mode 0.875 V) squeeze the input short and the tails, and were
run with ``calibrate`` at the cold crossings. The high edges (110 uA, 0.925 V) squeeze the input
pair, and were run with ``sfdr`` at the hot crossings, on the blocks of commit 9322f37:

.. code-block:: text

   signoff sim benches/crossings.toml calibrate --samples 0 --at ibias=9e-5 --at cm=0.875 \
       --corner slow_cold_high,slow_bcs,fs_cold_low,fs_cold_high,sf_cold_low,sf_cold_high
   signoff sim benches/crossings.toml sfdr --samples 0 --at ibias=1.1e-4 --at cm=0.925 \
       --corner fast_hot_low,fast_wcs,fs_hot_low,fs_hot_high,sf_hot_low,sf_hot_high

The first four runs of each command ran out of time beside a CI run at a lower priority, and
were run again alone with the same commands on those four crossings.

.. csv-table:: Low edges, ibias 90 uA and common mode 0.875 V (extracted sampler, logic in the co-simulation)
   :header: Crossing, Offset after calibration (mV), Final code, Gate-to-gate voltage with the short on (mV), Latest cmp_out arrival (ns), Preamplifier margin (mV)

   Limit, within +-2, 1 to 62, at most 0.5 (own), at most 4.75 (own), at least 0 (own)
   slow_cold_high, 0.71, 19, 0.365, 3.40, 56.1
   slow_bcs, 0.35, 17, 0.368, 4.81, 60.0
   fs_cold_low, 0.05, 18, 0.314, 3.56, 14.9
   fs_cold_high, 0.33, 20, 0.323, 3.26, 20.5
   sf_cold_low, 0.68, 17, 0.257, 3.93, 56.5
   sf_cold_high, 1.06, 19, 0.261, 3.22, 44.5

.. csv-table:: High edges, ibias 110 uA and common mode 0.925 V (extracted sampler)
   :header: Crossing, SFDR (dBc), Held gain (dB), Input pair headroom over the record (mV), Same over the settled part of each track phase (mV)

   Limit, at least 48, -4 to 1, printed, above 0 (own)
   fast_hot_low, 58.3, -3.02, -16.8, 54.0
   fast_wcs, 65.5, -2.36, 121, 231
   fs_hot_low, 59.8, -2.97, 15.8, 81.0
   fs_hot_high, 65.4, -2.31, 152, 259
   sf_hot_low, 59.9, -2.96, 95.5, 146
   sf_hot_high, 65.6, -2.35, 239, 327

The input short stays within 0.368 mV at every low edge, and the input pair keeps 54 mV or more
while the sample settles at every high edge. At fast_hot_low it dips into triode for about 0.5 ns
after each track edge, as described in the design notes. The cmp_out arrival at slow_bcs misses
its own bound at the low edges as it does at the nominal bias. The pedestal, track and step
benches were not run at the window edges.

The tightest cases are judged in CI by ``signoff/phenda_windows.toml``, whose figures are in the
README.
