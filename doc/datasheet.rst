Phenda track-and-hold
=====================

Phenda is a differential track-and-hold for the sampling IF path of a 2.4 GHz receiver on IHP
SG13G2. It samples at 200 MS/s from one supply of 1.08 to 1.32 V, on sg13_lv devices, from -40 to
85 C, and holds at least 48 dBc SFDR near Nyquist with its sampler extracted from the layout. A
degenerated common-source buffer, whose tail current a loop sets so that the drop across its loads
is a fixed share of vdd, drives two bootstrapped NMOS switches onto MIM hold capacitors. After
reset, a successive-approximation search trims the offset of the buffer with a 6-bit current DAC
while a comparator reads the held output. The search runs twice, the second time with the
comparator inputs crossed, and the rounded mean of the two codes is kept, so the offset of the
comparator cancels.

Every figure in this datasheet comes from one CI run, the whole ``signoff run`` of commit 9641707
on 2026-12-26 from a clean clone, unless its text names another run. The plots are drawn from the
same run by ``doc/plots.py`` (``make plots RUN=FOLDER``), and the layout picture by
``layout/plot.py``. A figure marked *extracted* comes from the whole circuit with the sampler
extracted from its drawn layout (capacitance only) and the other blocks as schematics with
estimated wire loads. A figure marked *model* comes from the Python model. *Flow* figures come
from the routed calibration logic.

Block diagram
-------------

.. code-block:: text

                 ibias                 short_en            track, track_b
                   |                      |                      |
   inp --50R--+--[ phenda_buffer ]--bufp--+--[ phenda_sampler ]--+-- outp --+--[ phenda_cross ]--[ phenda_comparator ]-- cmp_out
              |  [ CS pair, rppd  ]       |  [ 2 bootstrapped ]  |  C_H     |  straight/crossed/open  [ preamp, StrongARM ]
           [short][ split tails,   ]--bufn-+--[ switches, C_H, ]--+-- outn --+                          cmp_clk, cmp_en
   inn --50R--+  [ R_deg, bias loop]  ^      [ C_B, dummies    ]
                                      |
                             [ phenda_trimdac ] <-- code[5:0]
   clk --> [ phenda_clockgen ] --> track, track_b, cmp_clk
   [ phenda_cal ]  clk, rst_n, cmp_out  -->  code[5:0], swap, short_en, cmp_en, done

The analog blocks are SPICE subcircuits in ``ip/``, wired by ``phenda_top``. The calibration
logic ``phenda_cal`` is SystemVerilog in ``rtl/``, its outputs enter ``phenda_top`` through kit
buffers (sg13g2_buf_1), and cmp_out leaves through a kit inverter (sg13g2_inv_2).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - inp, inn
     - analog input
     - 0.4 Vppd full scale, common mode 0.90 V, from a 2 x 50 ohm source
   * - outp, outn
     - analog output
     - held differential output on the hold capacitors
   * - clk
     - digital input
     - 200 MHz, 50 % duty, high is track
   * - ibias
     - analog input
     - 100 uA pushed into the IP
   * - code0 to code5, swap, short_en, cmp_en
     - digital input
     - from phenda_cal
   * - cmp_out
     - digital output
     - comparator decision, held until the next evaluation
   * - rst_n
     - digital input
     - phenda_cal only, low resets the logic and starts a calibration when released
   * - done
     - digital output
     - phenda_cal only, high once the trim code is final

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply vdd (V)
     - 1.08
     - 1.20
     - 1.32
   * - Temperature (C)
     - -40
     - 27
     - 85
   * - Clock (MHz)
     -
     - 200
     -
   * - Input common mode (V)
     - 0.875
     - 0.90
     - 0.925
   * - Input, differential (Vppd)
     -
     -
     - 0.4
   * - Bias current into ibias (uA)
     - 90
     - 100
     - 110
   * - rst_n low after the supply starts to rise (us)
     - 1
     -
     -
   * - Load on outp and outn, each (fF)
     -
     - 50
     -

The load is the next stage as the benches model it, a MIM capacitor of about 50 fF on each
output (the kit's cap_cmim, 5.72 x 5.72 um). Every row holds over the windows of ibias and of the input common mode. CI judges each
window edge at the crossing where it is tightest (``signoff/phenda_windows.toml``): the high edges
at ff, 85 C and 1.08 V with wcs passives, where the input pair is closest to triode, the low edges
at ss, -40 C and 1.32 V with bcs passives, where the input short is weakest, the trim range at the
smallest LSB and the residual at the largest, and the preamplifier at ff, 85 C and 1.32 V with wcs
passives. The figures are in the table below, and ``doc/crossings.rst`` gives the other
crossings. The buffer's bias loop settles within
282 ns of the start of a 100 ns supply ramp (``startup`` bench), so rst_n must stay low for 1 us
after the supply starts to rise. The figures hold at the four corners of the table below. typical is tt at 1.2 V and 27 C,
slow_cold is ss at 1.08 V and -40 C, slow_hot is ss at 1.08 V and 85 C, and fast_hot is ff at
1.32 V and 85 C, with the passives at their worst (wcs) in both slow corners and at their best
(bcs) in fast_hot.

Electrical characteristics
--------------------------

Minimum and maximum are taken over the four corners, and typical is the typical corner. Limits
marked own are the project's. The ``sfdr``, ``track``, ``step``, ``pedestal``, ``calibrate`` and
``system`` benches simulate the whole circuit, with the calibration logic in the co-simulation
where it acts.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 8 17 14

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - SFDR, 0.4 Vppd, 98.44 MHz, 128 held samples
     - 58.3
     - 63.5
     - 65.4
     - dBc
     - at least 48
     - extracted
   * - SFDR at the high edges of the bias windows, ff, 85 C, 1.08 V, wcs (own)
     - 58.3
     -
     - 58.3
     - dBc
     - at least 48
     - extracted
   * - Held-sample gain at 98.44 MHz
     - -2.63
     - -2.25
     - -1.85
     - dB
     - -4 to 1
     - extracted
   * - Track bandwidth, buffer and switch
     - 827
     - 1094
     - 1309
     - MHz
     - at least 700
     - extracted
   * - Settling of a 0.4 V step to 1 mV, input step 0.2 ns after the clk rising edge that starts
       track, timed from the step
     - 0.77
     - 1.07
     - 1.72
     - ns
     - at most 2.0
     - extracted
   * - Pedestal spread over -0.2 to +0.2 V
     - 0.098
     - 0.098
     - 0.69
     - mV
     - at most 2
     - extracted
   * - Largest sampler device voltage, 1.3 x over-range input (own)
     - 1.28
     - 1.40
     - 1.48
     - V
     - at most 1.65
     - extracted
   * - Same, slow_cold at 1.32 V (own)
     -
     -
     - 1.55
     - V
     - at most 1.65
     - extracted
   * - Offset after calibration, 15 mV injected
     - 0.35
     - 0.67
     - 0.67
     - mV
     - -2 to 2
     - extracted
   * - Same, 8 mismatch samples at slow_cold (own)
     - -0.61
     -
     - 0.49
     - mV
     - -2 to 2
     - extracted
   * - Final trim code, 15 mV injected
     - 17
     - 19
     - 21
     - code
     - 1 to 62
     - extracted
   * - Clock periods from reset release to done
     - 35
     - 35
     - 35
     - cycles
     - at most 64
     - extracted
   * - Gate-to-gate voltage with the short on, 10 mV source DC (own)
     - 0.23
     - 0.28
     - 0.35
     - mV
     - at most 0.5
     - extracted
   * - Least V_DS - V_DSAT of the preamplifier pair and cascodes in the search (own)
     - 4.9
     - 26.8
     - 38.3
     - mV
     - at least 0
     - extracted
   * - Gain after reset, calibration and a sine record
     -
     - -2.25
     -
     - dB
     - -4 to 1
     - extracted
   * - Phase margin of the buffer bias loop (own)
     - 74.5
     - 78.0
     - 81.8
     - degrees
     - at least 45
     - schematic
   * - Start-up of the buffer tail current (own)
     - 214
     - 214
     - 282
     - ns
     - at most 500
     - extracted
   * - Track noise, integrated, estimate (stretch)
     - 176
     - 209
     - 237
     - uVrms
     - at most 250
     - extracted
   * - SFDR of the model, 4096 points, 98.49 MHz (stretch)
     - 58.5
     - 63.8
     - 66.0
     - dBc
     - at least 55
     - model
   * - Model against transistors, SFDR on the 128 samples
     - 0.06
     - 0.07
     - 0.19
     - dB
     - at most 3 (typical)
     - model from block runs, extracted
   * - Residual offset after trim, 40 mismatch samples at slow_cold
     - -0.48
     -
     - 1.07
     - mV
     - 38 of 40 within 2 mV
     - model from extracted
   * - Carry DNL of the trim DAC, 40 mismatch samples at slow_cold (own)
     - -0.24
     -
     - 0.30
     - LSB
     - within 0.5
     - extracted

.. image:: phenda_spectrum_128.png

.. image:: phenda_step.png

.. image:: phenda_pedestal.png

Track noise
-----------

The track noise is an estimate, because ngspice has no periodic noise analysis. After its track
step, the ``track`` bench holds each bootstrap capacitor with a noiseless source at the voltage
that it has in track, lifts the clock to vdd, and runs ``.noise`` on outp - outn at that operating
point, where both switches are on. The integral of the output density already holds the kT/C noise
of every resistance in series with the hold capacitors (loads and switches), so nothing is added
to it. Beside it the bench prints the kT/C share of the hold nodes, 2kT/C with C from an ac probe
of outp and outn with the sampler in hold (hold capacitors, next stage, wiring and switches), and
the excess over that share, which the buffer's devices make.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - slow_cold
     - typical
     - slow_hot
     - fast_hot
     - Unit
   * - Integrated output noise, 10 kHz to 100 GHz
     - 175.8
     - 209.3
     - 205.5
     - 236.7
     - uVrms
   * - Hold node capacitance, C
     - 445.1
     - 408.9
     - 445.4
     - 372.7
     - fF
   * - kT/C share, 2kT/C
     - 120.3
     - 142.4
     - 149.0
     - 162.9
     - uVrms
   * - Excess over the kT/C share
     - 128.3
     - 153.5
     - 141.6
     - 171.8
     - uVrms
   * - Share of the noise power from the two load resistors
     - 0.165
     - 0.182
     - 0.188
     - 0.189
     -
   * - Switch V_GS at the noise operating point
     - 0.823
     - 0.886
     - 0.820
     - 0.944
     - V

These figures come from the ``track`` bench in the CI run (extracted sampler). The bench fails when the switch V_GS at the noise operating point differs from the track
transient by more than 10 mV, or when a load resistor gives no noise. When the switches are not on
in the track transient itself (a V_GS below half the supply), it prints the bandwidth and no noise
figure, so the noise row has no value.

The density is integrated from 10 kHz to 100 GHz. Noise below 10 kHz is slower than the longest
record that the benches take (the model's 4096 samples, 20.5 us), so it reads as a drift of the
offset, and the lowest decade holds 0.06 to 0.12 % of the power. Above 100 GHz the single-pole tail of the switches and hold capacitors would
add 0.7 to 1.6 % of the power over the corners (the density at 100 GHz squared, times 100 GHz),
which the figure leaves out. Above about 300 GHz the 55 mohm series resistor of the kit's MIM
model leaves a white floor near 20 pV/rtHz, which would grow without bound in the integral. The
bench fails when the lowest decade or that tail holds more than 5 % of the power.

Power
-----

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Part
     - Typical (mW)
     - Source
   * - Analog blocks and kit cells, 200 MS/s after calibration
     - 4.29
     - extracted, ``system`` bench
   * - Calibration logic after done, clock gated
     - 0.0064
     - flow, typical Liberty, simulated activity
   * - Calibration logic during the search
     - 0.57
     - flow, typical Liberty, simulated activity
   * - Total after calibration
     - 4.29
     - the power row (at most 8) judges the analog blocks

The analog power is the average supply power while a full-scale sine is sampled after calibration.
The comparator's
preamplifier draws its tail only while cmp_en is high, so it costs nothing after calibration. The
clock of the logic passes two clock gates, which close when done rises, so after calibration the
logic draws the internal energy of the gates' own clock pins (16 fJ a cycle each) and leakage. The
logic figures come from OpenSTA's power report of the routed logic at 1.2 V and 25 C, with the
switching of a gate-level simulation of the routed netlist during the search and after done, in
the ``flow`` bench. They leave out the clk net between the port and the gates
(21 fF, about 6 uW at 200 MHz), which the driver of clk supplies.

Calibration
-----------

You start a calibration by releasing rst_n. The input must be quiet until done rises, because a
differential DC from the driver leaks through the input-short switch into the trimmed offset. The trim code stays fixed after done until the next reset.

The logic updates on the rising clock edge, which starts the track phase. The DAC settles during
track, the sampler holds on the falling edge, and the comparator fires in the hold phase. cmp_out
is captured in one flop at the falling edge of the next cycle, and the search uses it at the
following rising edge, so each trial code stays on the DAC for two cycles.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Rising edge after reset release
     - Action
   * - 1 to 5
     - short_en and cmp_en high, code 32, swap low
   * - 6, 8, 10, 12, 14, 16
     - search A, one bit at a time from the MSB, a bit is kept when cmp_out was high
   * - 17
     - code A is kept, code 32, swap high
   * - 23, 25, 27, 29, 31, 33
     - search B, a bit is kept when cmp_out was low
   * - 34
     - code = (A + B + 1) >> 1, short_en and cmp_en low, cross switch open, done high

Calibration ends at most 170 ns after reset release at 200 MHz. Raising the code lowers outp - outn
by one LSB a step, 0.75 to 0.95 mV over the 40 mismatch samples at slow_cold. The DAC is fed from a
copy of the buffer's replica branch, so the LSB follows vdd and not ibias or the rppd corner, and
it is 0.75 to 1.26 mV over every combination inside the windows. The search leaves a residual of
-0.5 to +1 LSB, inside the limit of +-2 mV.

With 15 mV of input offset injected, the calibrated offset lies within +0.35 to +0.67 mV at the
four corners, at codes 17 to 21. In 8 fixed-seed mismatch samples at slow_cold it lies within
-0.61 to +0.49 mV. With the input short on and 10 mV of differential DC from the source, the
largest voltage between the buffer gates is 0.35 mV, and 0.365 mV at ss, -40 C, 1.32 V with bcs
passives at the low window edges.

The comparator's decision reaches the logic at most 4.06 ns after the rising edge of its cycle
when the residue is 1 mV or more (``calibrate`` bench at slow_cold, nominal and 8 mismatch
samples), and the constraints of the logic give it the whole cycle, 5.0 ns. A late decision on a
smaller residue reaches only the decision flop and moves a search by one LSB at most. At the hold
edge that judges each trial code, the held residue lies within 0.104 mV of its settled value with
the logic outputs 0.95 ns after the clock edge.

Trim yield
----------

Offsets before trim come from 40 fixed-seed mismatch samples at slow_cold, two simulations of the
whole circuit each on one netlist and seed (``trim_yield`` bench), and spread from -5.8 to +3.6 mV
(sigma 2.22 mV). In each sample the bench measures the weight of every DAC bit, the trip points of
the clocked comparator chain, straight and crossed, and the held offset at code 32, and the trim
search of ``model/trim.py`` finds the code and the offset left there. All 40 samples end within
2 mV, from -0.48 to +1.07 mV. The bench trims the mismatch alone, without the 15 mV injected in the
``calibrate`` bench.

The comparator's own offset, half the difference of its trip points, has a sigma of 1.89 mV at
the held output, and the offset that search A trims, the buffer's and the comparator's together,
a sigma of 2.99 mV. With 15 mV added either way, every trip point stays at least 7.0 mV from an
end of the range. The DNL of the major carry lies within -0.24 to +0.30 LSB.

The range is judged where the LSB is smallest, at ss, -40 C, 1.08 V with bcs passives, 90 uA and
0.925 V: there the margin has a mean less 4 sigma of 4.0 mV over 40 samples. The residual is
judged where the LSB is largest, at ff, -40 C, 1.32 V with wcs passives, 110 uA and 0.875 V: there
all 40 samples end within -0.73 to +1.02 mV.

.. image:: phenda_trim.png

Model
-----

``model/phenda.py`` holds the model of the track-and-hold. For an input u(t) the tracked output is
v(t) = G (u + a3 u^3) through one pole at f_p. The held sample is v(t_k + t_a) + p(v) + V_res + n_k,
where t_k lies 60 ps before the falling clock edge, t_a is the delay to the instant that the switch
holds, p(v) = p0 + p1 v + p3 v^3 is the pedestal, V_res the offset left by the trim and n_k the
noise, whose power is 2kT/C_H plus the buffer's track noise in excess of it. The ``model`` bench
takes every parameter from block runs at the corner: the buffer and DAC into the sampler in track
for G, a3, f_p and the track noise, a DC and AC run of the buffer and DAC for the offset, the bit
weights and the output impedance, the sampler alone behind that impedance for the pedestal, and an
AC run of the sampler in hold for C_H. It then predicts the 128 held samples of the whole circuit,
which no parameter comes from.

The table gives the ``model`` bench at the four corners, with the sampler extracted.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Parameter
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - G
     - 0.779
     - 0.819
     - 0.748
     - 0.757
   * - a3 (1/V^2)
     - -0.070
     - -0.129
     - -0.104
     - -0.055
   * - f_p (MHz)
     - 885
     - 687
     - 702
     - 1037
   * - t_a (ps)
     - 294
     - 413
     - 421
     - 232
   * - C_H (fF)
     - 409
     - 445
     - 445
     - 372
   * - noise (uVrms)
     - 209
     - 176
     - 205
     - 236
   * - SFDR, 128 samples, transistors and model (dBc)
     - 63.50, 63.57
     - 58.25, 58.44
     - 60.17, 60.22
     - 65.43, 65.54
   * - SFDR, 4096 points with noise (dBc)
     - 63.8
     - 58.5
     - 60.3
     - 66.0

The pole comes from the lag of the fundamental in the track-mode run, so it also carries delay
beyond one pole and lies below the -3 dB bandwidth of the ``track`` bench. The held sample is taken
about 0.3 ns after t_k, which is the delay of the hold edge through the clock generator and the
boosted gate. On the 128 instants of the ``sfdr`` record, with its noise off, the model lies within
0.07 dB of the transistors at typical and within 0.19 dB at every corner.

.. image:: phenda_spectrum_4096.png

Layout
------

Only the sampler is drawn. ``layout/phenda_sampler.py`` places the kit's PCells and draws the
wiring, and the cell is 4240 um2. The eight 7 x 7 um hold capacitor units form a 2 x 4
common-centroid array in the centre, in rows P N N P and N P P N, with the switches beside it and
the bootstrap capacitors and their drive outside. The drawn sampler passes the kit's DRC and
matches its schematic in LVS, and every whole-circuit bench simulates its extracted netlist. The
sampler alone tracks at 954 to 1558 MHz over the corners (extracted, driven from 2 x 170 ohm into
50 fF, ``sampler`` bench of ``signoff/phenda_sampler.toml``).

.. image:: phenda_sampler_layout.png

Calibration logic
-----------------

``phenda_cal`` goes through the stock OpenROAD flow of the kit with the sg13g2_stdcell library.
Its clock passes two of the kit's clock gates, which close while done is high and open again at
reset.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Value
     - Limit
   * - Setup slack, slow corner, 5 % derate (ns)
     - 0.112
     - at least 0
   * - Hold slack, slow corner (ns)
     - 0.360
     - at least 0
   * - Setup slack, fast corner (ns)
     - 0.602
     - at least 0
   * - Hold slack, fast corner (ns)
     - 0.144
     - at least 0
   * - Detailed route violations
     - 0
     - 0
   * - Latest code and swap after the clock edge, slow corner (ns)
     - 0.84
     - at most 0.95 (own)
   * - Power after done, typical (uW)
     - 6.43
     - at most 10 (own)
   * - Standard cells
     - 206
     -
   * - Core area (um2)
     - 8535
     -

The decision flop takes cmp_out at the falling clock edge, driven by the kit inverter
sg13g2_inv_2, with an input delay at the end of the comparator's cycle (5.0 ns after the rising
edge) and a minimum input delay from its earliest transition (3.04 ns at fast_hot). The worst
setup path at the slow corner is a code output. The self-checking testbench passes 1005 of 1005
cases, and the Icarus reset test finds no output that is X or Z after reset.

Limits not met
--------------

Every binding limit of the specification is met at the corners and at the crossings. Three own
bounds miss at crossings outside the corners (``doc/crossings.rst``, calibrate runs of commits
9322f37 and 2c3a524): the latest cmp_out arrival
at ss, -40 C, 1.08 V with bcs passives (4.81 ns against 4.75 ns), and the preamplifier margin at
85 C and 1.08 V with wcs passives at ff (-9.6 mV) and fs (-10.9 mV) against 0 mV. Under mismatch at slow_hot the preamplifier margin spreads from -9.2 to +11.5 mV
(8 samples, a run of commit 9cd0c04 outside CI). The calibrated offset stays within 2 mV in all of these cases.
