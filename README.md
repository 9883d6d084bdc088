# Phenda

Phenda is a differential track-and-hold for the sampling IF path of a 2.4 GHz receiver on IHP
SG13G2. It samples at 200 MS/s from one supply of 1.08 to 1.32 V, on sg13_lv devices, from -40 to
85 C. A degenerated common-source buffer drives two bootstrapped NMOS switches onto MIM hold
capacitors. A loop sets the buffer's tail current so that the drop across its loads is a fixed
share of vdd, whatever ibias, the resistor corner and the tail mirror do. After reset, a SAR search
trims the offset of the buffer with a 6-bit current DAC while a comparator (a switched
preamplifier and a StrongARM latch) reads the held output. The DAC is fed from a copy of the
loop's replica branch, so its range follows vdd and the load, not ibias. The search runs
twice, the second time with the comparator inputs crossed and its decisions inverted, and the
rounded mean of the two codes is kept, so the offset of the comparator cancels. The sampler is
drawn, and every whole-circuit bench simulates its extracted layout.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), describes how you use the IP and gives its
characteristics over the corners.

## Block diagram

```
              ibias                 short_en            track, track_b
                |                      |                      |
inp --50R--+--[ phenda_buffer ]--bufp--+--[ phenda_sampler ]--+-- outp --+--[ phenda_cross ]--[ phenda_comparator ]-- cmp_out
           |  [ CS pair, rppd  ]       |  [ 2 bootstrapped ]  |  C_H     |  straight/crossed/open  [ preamp, StrongARM ]
        [short][ split tails,   ]--bufn-+--[ switches, C_H, ]--+-- outn --+                          cmp_clk, cmp_en
inn --50R--+  [ R_deg, bias loop]  ^      [ C_B, dummies    ]
               |                   |      [ drawn, extracted]
               +--- dac_feed --->[ phenda_trimdac ] <-- code[5:0]
clk --> [ phenda_clockgen ] --> track, track_b to the sampler, cmp_clk = delayed hold AND cmp_en
[ phenda_cal (SystemVerilog) ]  clk, rst_n, cmp_out  -->  code[5:0], swap, short_en, cmp_en, done
```

Each analog block is one hand-written SPICE subcircuit in `ip/`. `ip/phenda_top.spice` wires them,
passes every logic input through a kit standard cell (sg13g2_buf_1) and drives cmp_out from a kit
inverter (sg13g2_inv_2). The calibration logic is `rtl/phenda_cal.sv`.

## Results

The figures below come from CI's run of commit 9641707 on 2026-12-26, from a clean clone with an
empty HOME and nothing beside it, which ended with exit 0 in 37 min 22 s on 8 cores
(`signoff/phenda.toml` 2143 s, `signoff/phenda_windows.toml` 2170 s, run at once). Every row of
`signoff/phenda.toml` and `signoff/phenda_windows.toml` passed, `signoff/phenda_windows.toml` and
`signoff/phenda_sampler.toml` ended SIGNOFF PASS, and `signoff/phenda.toml` ended SIGNOFF OPEN on
its one listed miss, the bootstrap fault on the pedestal bench. Every figure of the transistor
benches equals that of CI's run of commit 1ccc3a5 (values.csv compared), which took 27 min 30 s.
CI's run of commit 20c113f, which runs the clock-to-output row once and starts the window
configuration's preamplifier run earlier, gave the same figures in 36 min 20 s, and so did the run of commit b3a40f0 in 38 min 18 s. Only the model,
the track noise estimate and the clock-gated logic are new. The same clean CI of commit 1ccc3a5,
run again on 2026-12-26 on the same machine, took 37 min 58 s, so the changes since that commit add no CI time, and
the machine ran slower that day. The time is above the 30 minutes that CI aims at.

In every whole-circuit bench the sampler is the netlist extracted from its drawn layout
(capacitance only) and the other blocks are schematics with estimated wire loads. The column
Source says "extracted sampler" for those figures, "model" for figures of the Python model, and
"flow" for the routed calibration logic. Limits are those of the specification, except the rows
marked own, which are the project's. A row that is not met is listed in `signoff/pending`.

| Row | Limit | typical | slow_cold | slow_hot | fast_hot | Source | Bench |
|---|---|---|---|---|---|---|---|
| SFDR, 0.4 Vppd, 98.44 MHz, 128 held samples | at least 48 dBc | 63.5 | 58.3 | 60.2 | 65.4 | extracted sampler | sfdr |
| Held-sample gain at 98.44 MHz | -4 to 1 dB | -2.25 | -1.85 | -2.63 | -2.50 | extracted sampler | sfdr |
| Track bandwidth | at least 700 MHz | 1094 | 827 | 853 | 1309 | extracted sampler | track |
| Settling of a 0.4 V step to 1 mV, input step 0.2 ns after the clk rising edge that starts track, timed from the step | at most 2.0 ns | 1.07 | 1.72 | 1.62 | 0.77 | extracted sampler | step |
| Largest sampler device voltage, 1.3 x over-range (own) | at most 1.65 V | 1.40 | 1.32 | 1.28 | 1.48 | extracted sampler | step |
| Same at 1.32 V (own) | at most 1.65 V | | 1.55 | | | extracted sampler | step |
| Pedestal spread over +-0.2 V | at most 2 mV | 0.098 | 0.57 | 0.34 | 0.69 | extracted sampler | pedestal |
| Offset after calibration, 15 mV injected | within +-2 mV | 0.67 | 0.35 | 0.45 | 0.39 | extracted sampler and logic | calibrate |
| Same, 8 mismatch samples (own) | within +-2 mV | | -0.61 to 0.49 | | | extracted sampler and logic | calibrate |
| Clock periods from reset release to done | at most 64 | 35 | 35 | 35 | 35 | extracted sampler and logic | calibrate |
| Final trim code, 15 mV injected | 1 to 62 | 19 | 17 | 18 | 21 | extracted sampler and logic | calibrate |
| Gate-to-gate voltage with the short on, 10 mV source DC (own) | at most 0.5 mV | 0.28 | 0.33 | 0.35 | 0.23 | extracted sampler and logic | calibrate |
| Latest cmp_out arrival, residues of 1 mV or more (own) | at most 4.75 ns | 3.29 | 3.94 | 3.79 | 3.09 | extracted sampler and logic | calibrate |
| Same, 8 mismatch samples (own) | at most 4.75 ns | | 3.77 to 4.06 | | | extracted sampler and logic | calibrate |
| Earliest cmp_out transition (own) | at least 2.9 ns | 3.21 | 3.60 | 3.60 | 3.04 | extracted sampler and logic | calibrate |
| Least V_DS - V_DSAT of the preamplifier pair and cascodes in the search (own) | at least 0 mV | 26.8 | 38.3 | 4.9 | 10.9 | extracted sampler and logic | calibrate |
| DAC settling error at the judging hold edge (own) | at most 0.2 mV | 0.026 | 0.104 | 0.075 | 0.021 | extracted sampler and logic | calibrate |
| Gain after reset and calibration (whole system) | -4 to 1 dB | -2.25 | | | | extracted sampler and logic | system |
| Power after calibration | at most 8 mW | 4.29 | | | | extracted sampler | system |
| Phase margin of the buffer bias loop (own) | at least 45 degrees | 78.0 | 74.5 | 81.8 | 81.0 | schematic buffer | bias_loop |
| Start-up of the buffer tail current (own) | at most 500 ns | 214 | 221 | 282 | 217 | extracted sampler | startup |
| Residual within 2 mV after trim, share of 40 mismatch samples | at least 0.95 | | 1.00 | | | extracted sampler, trim search | trim_yield |
| Carry DNL of the trim DAC, 40 mismatch samples (own) | within +-0.5 LSB | | -0.24 to 0.30 | | | extracted sampler | trim_yield |
| Trim range margin with 15 mV either way, mean less 3 sigma of 40 samples (own) | at least 0 mV | | 5.6 | | | extracted sampler, trim search | trim_yield |
| Model against transistors, SFDR on the 128 samples | at most 3 dB | 0.07 | | | | model from block runs, extracted sampler | model |
| SFDR of the model, 4096 points, 98.49 MHz (stretch) | at least 55 dBc | 63.8 | 58.5 | 60.3 | 66.0 | model from block runs | model |
| Failed checks of the logic testbench | 0 | 0 | | | | RTL in Icarus | logic |
| Unknown outputs after reset | 0 | 0 | | | | RTL in Icarus | reset |
| Setup and hold slack, slow corner, 5 % derate | at least 0 ns | 0.112, 0.360 | | | | flow | flow |
| Setup and hold slack, fast corner, 5 % derate | at least 0 ns | 0.60, 0.14 | | | | flow | flow |
| Detailed route violations | 0 | 0 | | | | flow | flow |
| Latest code and swap after the clock edge, slow corner (own) | at most 0.95 ns | 0.84 | | | | flow | flow |
| Logic power after done, typical (own) | at most 10 uW | 6.43 | | | | flow | flow |
| Track bandwidth of the sampler alone | at least 700 MHz | 1307 | 954 | 1002 | 1558 | extracted sampler | sampler |
| LU.b and wide-line spacing violations (own) | 0 | 0 | | | | layout | rules |
| Track noise, estimate (stretch) | at most 250 uVrms | 209 | 176 | 206 | 237 | extracted sampler | track |

The window configuration gives these figures, each at its own corner and window edge:

| Row (windows, own) | Limit | Figure | Corner, ibias, common mode | Source | Bench |
|---|---|---|---|---|---|
| SFDR at the high edges | at least 48 dBc | 58.3 | ff, 1.08 V, 85 C, wcs, 110 uA, 0.925 V | extracted sampler | sfdr |
| Input pair headroom there, settled part of each track phase | above 0 mV | 54.0 | same | extracted sampler | sfdr |
| Gate-to-gate voltage with the short on | at most 0.5 mV | 0.365 | ss, 1.32 V, -40 C, bcs, 90 uA, 0.875 V | extracted sampler and logic | calibrate |
| Least V_DS - V_DSAT of the preamplifier | at least 0 mV | 19.7 | ff, 1.32 V, 85 C, wcs, 110 uA, 0.925 V | extracted sampler and logic | calibrate |
| Track bandwidth | at least 700 MHz | 1044 | fs, 1.32 V, -40 C, wcs | extracted sampler | track |
| Trim range margin with 15 mV either way, mean less 3 sigma of 40 samples | at least 3.5 mV | 5.80 | ss, 1.08 V, -40 C, bcs, 90 uA, 0.925 V | extracted sampler, trim search | trim_yield |
| Same, sigma of the 40 samples | at most 3.5 mV | 1.91 | same | extracted sampler, trim search | trim_yield |
| Residual after trim, each of 40 samples | within +-2 mV | -0.73 to 1.02 | ff, 1.32 V, -40 C, wcs, 110 uA, 0.875 V | extracted sampler, trim search | trim_yield |

The rows marked (windows) sit in `signoff/phenda_windows.toml`, whose corners are the crossings
where a row is tightest at an edge of the ibias window (90 to 110 uA) or the input common-mode
window (0.875 to 0.925 V) that the datasheet states. Each row names its corner and its edge:

| Corner | Process, supply, temperature, passives | Rows | ibias, common mode |
|---|---|---|---|
| fast_hot_low_wcs | ff, 1.08 V, 85 C, wcs | SFDR and input pair headroom | 110 uA, 0.925 V |
| slow_cold_high_bcs | ss, 1.32 V, -40 C, bcs | input short | 90 uA, 0.875 V |
| trim_lsb_smallest | ss, 1.08 V, -40 C, bcs | trim range margin, 40 samples | 90 uA, 0.925 V |
| trim_lsb_largest | ff, 1.32 V, -40 C, wcs | residual after trim, 40 samples | 110 uA, 0.875 V |
| fast_hot_high_wcs | ff, 1.32 V, 85 C, wcs | preamplifier saturation | 110 uA, 0.925 V |
| fs_cold_high_wcs | fs, 1.32 V, -40 C, wcs | track bandwidth | 100 uA, 0.90 V |

The `sampler` and `rules` rows come from `signoff/phenda_sampler.toml`. The drawn sampler passes
the kit's DRC and matches its schematic in LVS. Of the planted faults, the DAC MSB on bufn brings
the trim yield down to 0.55, the bootstrap
bottom plate on vss brings the track bandwidth down to 71 to 73 MHz, the via dropped from a
bootstrap top plate fails LVS, and search B keeping a bit on a high decision gives 2950 failed
checks in the logic testbench. The same bootstrap fault is listed as a miss of the pedestal bench.
The logic's clock stops when done rises. The logic then draws 6.43 uW, against 0.57 mW during the
search (`flow` bench, gate-level activity), so the IP draws 4.29 mW after calibration, the analog
blocks of the `system` bench and the logic together. The clk net between the port and the clock
gates (about 21 fF) is charged by the driver of clk and is not in either figure.
`doc/crossings.rst` gives the figures of the crossing benches
at the crossings of process, supply, temperature and passives that the corners leave out, and at
the edges of the bias windows. Three own rows miss there (listed in `signoff/pending`).

The track noise is an estimate, because ngspice has no periodic noise analysis. After its track
step the `track` bench holds each bootstrap capacitor at its voltage in track, lifts the clock to
vdd and runs `.noise` on outp - outn at that operating point, with both switches on. The density
is integrated from 10 kHz to 100 GHz, and the integral already holds the kT/C noise of the loads
and switches in series with the hold capacitors. The datasheet gives the parts of the figure at each corner. The power is the average supply power of the analog blocks and the kit
cells while a full-scale sine is sampled after calibration. The calibration logic runs in the
XSPICE co-simulation and is not counted in that figure.

## Getting started

You need the tools of the build machine: `signoff` (the project's sign-off, which judges every
figure against the specification, and whose last line decides), ngspice 45 with XSPICE `d_cosim`,
Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout,
Magic, Netgen, GNU make and Python 3. The IHP SG13G2 PDK must be installed under `$PDK_ROOT`.

Build everything and run the whole sign-off:

```
make signoff
```

`make signoff` runs `signoff run` on every configuration in `signoff/` at once:
`signoff/phenda.toml` with twice as many jobs as cores, because signoff gives each of its four
faults a quarter of them, and `signoff/phenda_windows.toml` and `signoff/phenda_sampler.toml` on
four and two cores. The logs are printed whole, each with its run time, once every run ends. `.ci/run`
installs what the project uses, builds, runs the tests and the sign-off, prints the pending list
and the time of each phase, and aims at 30 minutes on 8 cores.

Run the tests of the measurement scripts, the model, the logic benches and the flow scripts:

```
make test
```

Both commands first install the pinned Python packages of `requirements.txt` (numpy, matplotlib,
pytest and the klayout module) with pip, once for each build folder.

Only a last line of `SIGNOFF PASS` from `signoff run` means the design is signed off. `SIGNOFF
OPEN` means that every failure is on the pending list, so the design is not finished.

To run one bench at one corner while you design:

```
make all
signoff sim signoff/phenda.toml calibrate --corner typical
```

`make all` builds the co-simulation library and draws the sampler into
`build/gds/phenda_sampler.gds`, which every bench of `signoff/phenda.toml` extracts. Add
`--schematic` to simulate the sampler's schematic instead. `--at ibias=9e-5 --at cm=0.875` moves
the bias current and the input common mode of every bench, and a command bench fails on any other
parameter. Every transient starts from `optran`, a 1 us transient of the powered circuit, rather
than from the DC solver, which found no operating point at fs, -40 C and 1.32 V with wcs passives. `make plot` redraws the layout picture
in `doc/`.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | analog input | 0.4 Vppd full scale, common mode 0.90 V set by the driving stage |
| outp, outn | analog output | held differential output on the hold capacitors |
| clk | digital input | 200 MHz, 50 % duty, high is track |
| ibias | analog input | 100 uA pushed into the IP |
| code0 to code5, swap, short_en, cmp_en | digital input | from the calibration logic |
| cmp_out | digital output | comparator decision, held until the next evaluation |

The held gain is about 0.77 (-2.25 dB in the `sfdr` run at typical, extracted sampler), so
full scale at the output is about 0.31 Vppd. ibias may lie within +-10 % of 100 uA and the input
common mode within +-25 mV of 0.90 V, the windows over which the buffer was run at both squeezes
(see `doc/crossings.rst`). rst_n must stay low for 1 us after the supply starts to rise, so that the
buffer's bias loop has settled (282 ns at most, `startup` bench) before the search starts. Raising
the code lowers outp - outn by one LSB a step, 0.75 to 0.95 mV over the 40 mismatch samples at
slow_cold (`trim_yield`), and 0.75 to 1.26 mV over the window corners (see Trim yield).

## Sampler layout

![Sampler layout](doc/phenda_sampler_layout.png)

`layout/phenda_sampler.py` places the kit's PCells at typed coordinates and draws straight wires
between them. The cell is 4240 um2 (area from the LVS check in CI). The two switch drives are mirror
images about a vertical axis, with the positive half on the left. The eight 7 x 7 um hold capacitor
units form a 2 x 4 array in the centre, in rows P N N P and N P P N, so both hold nodes share one
centroid. The array and its two exit trunks are symmetric under a half turn, which swaps P and N. The switches sit beside the array,
and the bootstrap capacitors and their drive outside them. Each half has two n-wells, a small one
on topp for the charge and top-plate PMOS and one on vdd for the other PMOS devices. The wiring
couples each boosted gate to both hold nodes nearly alike (0.272 fF to its own and 0.214 fF to the
other, in the extraction that `signoff extract signoff/phenda.toml phenda_sampler` writes), and
the 2.12 x 2.12 um MIM dummies were tuned on the extracted pedestal.

`signoff/phenda_sampler.toml` checks the drawn sampler on its own: the kit's DRC, LVS, the track
bandwidth of the sampler alone from 2 x 170 ohm into a 50 fF next stage (`sampler` bench), and the
own rule checks of `layout/rules.py`. That script counts the N+ areas outside a well that lie more
than 20 um from a contacted substrate tie (LU.b), and the spaces beside wide lines on Metal1 to
Metal5 and TopMetal2 (M1.e, M1.f, Mn.e, Mn.f, TM2.bR). It fails on a layout that holds no shape on
one of the layers that it measures (Activ, Cont, Metal1 to Metal5 and TopMetal2), so an empty
layout cannot pass.

## Calibration

The logic updates on the rising clock edge, which starts the track phase. The DAC settles during
track, the sampler holds on the falling edge, and the comparator fires in the hold phase. Its SR
latch holds cmp_out until the next evaluation. cmp_out goes into one flop at the falling edge of
the next cycle, before the comparator judges the same code again, and the search uses that
registered decision at the following rising edge, so each trial code stays on the DAC for two
cycles and the comparator judges it twice. The second judgement repeats the first on the same
residue and is not used.

| Rising edge after reset release | Action |
|---|---|
| 1 to 5 | short_en and cmp_en high, code 32, swap low |
| 6, 8, 10, 12, 14, 16 | search A, one bit at a time from the MSB, a bit is kept when cmp_out was high |
| 17 | code_a is taken from the registered code, code 32, swap high |
| 23, 25, 27, 29, 31, 33 | search B, a bit is kept when cmp_out was low |
| 34 | code = (A + B + 1) >> 1, short_en and cmp_en low, cross switch open, done high |

done rises on the 34th rising edge after reset release, 170 ns at 200 MHz, and closes the clock
gates of the logic until the next reset. The `calibrate` bench counts 35 clock periods from the
release to done, because the logic outputs follow the edge by 0.95 ns there. The last decision of a
search tests a residue within one LSB of the trip point, where the comparator is slowest. A late
decision can reach only the decision flop, and a wrong decision on an input that small moves a
search result by one LSB at most. On residues of 1 mV or more cmp_out settles at most 4.06 ns after
the rising edge of its cycle (`calibrate` bench at slow_cold, nominal and 8 mismatch samples, CI's run
of commit 9641707), and the constraints of the logic give it the whole cycle, 5.0 ns.

The input must be quiet during calibration. A differential DC from the driver leaks through the
on-resistance of the input-short switch into the trimmed offset (the `input_short` row bounds the
gate-to-gate voltage with 10 mV of source DC).
The switch's n-well sits on the input common mode, so its resistance does not rise with vdd.

The comparator has a resistor-loaded preamplifier in front of the StrongARM latch, a 24/0.5 um
pair under a 32/0.5 um cascode on each side. Its tail follows a load-drop reference, the V_GS of a
weak-inversion device across an rppd, so the drop across its loads falls at fast process and high
temperature, where the pair and cascodes need the headroom, and ignores ibias and the rppd corner.
The cascode gates sit a replica V_GS and a resistor drop above the pair's source. The bias draws
current only while cmp_en is high, so it costs no power after calibration, and it comes within 1 %
of its tail current about 35 ns after cmp_en rises, which the logic raises at reset. It keeps the latch's kickback off the cross switch, whose two
switch pairs do not match, so the chopped search cancels the offset of both stages. The pair is
sized so that the 15 mV case plus 4 sigma of the buffer's and comparator's offsets stays inside
the trim range (see Trim yield).

## Logic benches

The `logic` and `reset` benches run `rtl/phenda_cal.sv` in Icarus Verilog without the analog
circuit. `benches/logic.py` compiles a testbench with the RTL, runs it and reads its figures, and
exits non-zero when the compile or the run fails or a figure line is missing or garbled.

`benches/phenda_cal_tb.sv` is self-checking. Its model of the loop holds a differential offset at
code 32 and moves it with six negative bit weights of about 2^k x 1.2 mV, each drawn within
+-3 % divided by the square root of 2^k. The comparator has its own offset of up to 12.9 LSB (4
sigma of 2.74 mV in a comparator testbench at slow_cold, against an LSB of 0.85 mV), so it flips
at +offset straight and at -offset crossed, plus a common part of up to 0.2 LSB. The bench
computes the two searches and the rounded mean from that model, as `model/trim.py` does (a pytest
compares the two case by case), and checks 1005 seeded cases.

| Cases | Count | Offset at code 32 |
|---|---|---|
| chosen | 45 | ideal weights, comparator at 0 and +-2.5 LSB, offsets from 0 to 60 LSB on both sides |
| inside | 400 | inside the trim range by more than the trip point and 1 LSB |
| beyond | 100 | beyond the trim range on both sides |
| edge | 60 | near the ends of the trim range, where one search can reach a rail |
| late | 400 | inside the trim range, with late decisions |

| Check | Bound |
|---|---|
| search A, search B and the final code | equal to the model, or within one code in a late case |
| residual held offset, inside the trim range | -0.5 to +1 LSB, widened by the largest step error of the DAC and the common part of the trip points |
| final code, beyond the trim range | 0 or 63 |
| rising edges from reset release to done | 34 |
| outputs | code 32 until search A, swap high only between the searches, short_en and cmp_en high until done, done last, nothing changes for 8 cycles after done |

In a late case, a decision whose overdrive is below the smallest DAC step settles 1 to 4 ps before
or after the capturing falling edge to a seeded random value, so the decision flop takes either that value
or the one before it. Every seventh case first resets the logic in the middle of a calibration.
The RTL hands every flop the same cmp_out, so only a timed gate-level run could show a torn code.

`benches/phenda_cal_reset_tb.sv` holds reset for three cycles with cmp_out unknown, releases it in
the hold phase, resets again in the middle of the calibration and runs to done, and then resets once
more while the clock gates are closed and runs to done again. It counts every output bit that is X
or Z after each clock edge and prints `unknown_outputs`. `make logic-gates` runs both testbenches on
a Yosys netlist of the kit's cells, without delays, outside the sign-off,
and prints their figures without judging them.

## Logic flow

`flow/run.sh` takes `phenda_cal` through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in
`$FLOW_HOME`, platform ihp-sg13g2) with the slow and fast Liberty of sg13g2_stdcell and then times
the routed design at each corner in its own OpenROAD session, with the routed parasitics and a 5 %
derate. `flow/constraints.sdc` takes its budgets from the circuit. cmp_out is driven by the kit
inverter sg13g2_inv_2 and timed against the falling edge at which the decision flop takes it, with
an input delay at the end of the comparator's cycle (5.0 ns after the rising edge). Its latest
arrival on residues of 1 mV or more in the `calibrate` bench at slow_cold is 4.06 ns, and the own
rows `comparator_arrival` and `comparator_arrival_mismatch` keep a tenth of the half period before
the input delay. The earliest arrival, 3.04 ns at fast_hot, bounds the hold check. The code
outputs and swap must arrive 0.95 ns after the rising edge, which leaves the DAC 1.55 ns to settle before the hold edge at 2.5 ns. The `calibrate` and
`system` benches delay every logic output by those 0.95 ns, and the own row `logic_clock_to_output`
bounds the routed delay by the same figure. The script prints the slack at both corners, the
detailed router's violations, the clock-to-output delays and the logic's power at 200 MHz.

The clock of the logic passes two of the kit's clock gates (sg13g2_lgcp_1), which close while done
is high. Each gate holds its enable in a latch that is open while clk is low, so it never cuts a
clock pulse. Reset clears done asynchronously and so opens the gates before the next rising edge.
One gate drives the eight flops of the DAC register and the analog enables directly, and the other
drives the rest of the logic, the decision flop included, through a clock tree. The DAC flops have
a gate of their own because the delay of a gate ahead of a clock tree put code and swap 1.06 ns
after the clock edge at the slow corner. To keep those outputs within their budget, the clock tree
is built behind the state gate only, clk and the DAC outputs share the top edge of the block
(`flow/pins.tcl`), and only the inputs get port buffers. OpenSTA times the enable of each gate
against clk as a clock-gating check, and `flow/figures.tcl` stops the flow unless clk drives
exactly the two gates. Synthesis places the kit cell, while the RTL benches and the co-simulation
run a model of it (a latch and an AND) inside `rtl/phenda_cal.sv`, because they compile that file
alone. `make logic-gates` and the flow's activity run use the kit's own model of the cell.

The power figures come from the switching of the routed netlist. The script simulates
`6_final.v` on the kit's cell models in Icarus, without delays, through
`flow/phenda_cal_activity_tb.sv`, which resets the logic, answers each comparison with a seeded
cmp_out and runs on past done. One run dumps the 33 clock periods from the first rising edge after
reset release, and another the 33 periods from the third rising edge after done. The RTL runs the
same testbench, and the two must give the same outputs at every edge. OpenSTA reads each dump in a
session of its own at the typical Liberty with the extracted parasitics, and `flow/collect.py`
fails the bench unless every pin took its activity from the dump. The figures leave out the
switching power of the clk net itself (21 fF from the port to both gates, about 6 uW at 200 MHz),
which its driver outside the logic supplies.

| Figure | Without gates, commit 41ba293 | With gates, commit 7a5bcd4 |
|---|---|---|
| Setup and hold slack, slow corner | 0.046, 0.165 ns | 0.112, 0.360 ns |
| Setup and hold slack, fast corner | 0.576, 0.180 ns | 0.602, 0.144 ns |
| Detailed route violations | 0 | 0 |
| Latest code and swap after the clock edge, slow corner | 0.904 ns | 0.838 ns |
| Slack of the clock-gating checks, slow corner, setup and hold | | 3.73, 1.01 ns |
| Standard cells, core area | 198, 7720 um2 | 206, 8535 um2 |
| Power during the search, typical | 542 uW | 567 uW |
| Power after done, typical | 414 uW | 6.43 uW |

Both columns come from the `flow` bench (`signoff sim` at typical), and CI's run of commit
9641707 gives the second column in every printed digit. The first takes the RTL and flow
settings of commit 41ba293 through the activity run of commit 7a5bcd4, without the check of the
gates. After done, nearly all of the 6.43 uW is the internal energy of the two gates' clock pins,
16 fJ a cycle each.

## Model

`model/phenda.py` is the model of the track-and-hold, and `model/spectrum.py` holds the spectrum
function that the benches and the model share. For an input u(t) the tracked output is
v(t) = G (u + a3 u^3) through one pole at f_p. The held sample is v(t_k + t_a) + p(v) + V_res + n_k,
where t_k lies 60 ps before the falling clock edge, t_a is the delay to the instant that the switch
holds, p(v) = p0 + p1 v + p3 v^3 is the pedestal, V_res the offset left by the trim and n_k the
noise. The power of n_k is 2kT/C_H plus the buffer's track noise in excess of it.

The `model` bench (`benches/model_bench.py`) takes every parameter from block runs at the corner,
each on signoff's header and netlist (the sampler extracted), and then predicts the 128 held samples
of the whole circuit in the `sfdr` bench's record, which no parameter comes from. It runs its five
decks as ngspice processes, at most three at once, and the whole-circuit run takes most of the
time (about 4 minutes a corner on an idle machine).

| Run | Circuit | Parameters |
|---|---|---|
| output | buffer and DAC at code 32, a DC sweep over the codes and an injected differential current, and an AC run | buffer offset and bit weights, output common mode, resistance and capacitance a side |
| buffer | buffer and DAC into the sampler held in track after six clock cycles, 0.4 Vppd at 98.44 MHz from 2 x 50 ohm, then `.noise` of v(outp,outn) with the bootstrap capacitors held | G, a3 and f_p from the fundamental and the third harmonic, track noise from 10 kHz to 100 GHz |
| sampler | sampler alone behind the buffer output (ideal sources at its common mode through its resistance and capacitance), clock edges from phenda_clockgen, seven DC levels and eight ramps | p0, p1, p3 and t_a |
| hold | the same circuit in hold, a differential AC current into the hold nodes | C_H |
| held | whole circuit, the `sfdr` bench's deck | the transistor record |

The buffer, sampler and hold runs load the hold nodes as `phenda_top` does: the open cross switch,
the wire loads and the next stage of 5.72 x 5.72 um MIM capacitors. They leave out the kit cells on
the logic inputs, which ideal sources replace, and the comparator and decision flop behind the open
cross switch. Each ramp passes its level at the clock edge after a cycle held at that level, because
at slow_cold a held sample keeps about -2.3e-4 of the step from the previous held level. V_res is
the buffer's offset at the code that the trim search of `model/trim.py` finds on the held offset at
code 32 (buffer offset plus p0), with the comparator tripping at zero, since the chopped search
cancels its offset. The track noise already holds the kT/C noise of every resistance in series with
the hold capacitors, so the buffer's excess is its square less 2kT/C_H, and the bench fails if that
comes out negative.

The bench prints every parameter and block figure, the track-mode, held and model HD3,
`agreement_db` (the model against the transistors on the same 128 instants, with the model's noise
off) and `sfdr_dbc` on a 4096-point record of 2017 cycles with the noise on. The model needs numpy
only. The specification names scipy too, but no part of the model needs it, so it is not installed.

| Figure, CI's run of commit 9641707 | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| G | 0.7793 | 0.8192 | 0.7480 | 0.7574 |
| a3 (1/V^2) | -0.0697 | -0.1288 | -0.1044 | -0.0549 |
| f_p (MHz) | 884.9 | 687.2 | 701.7 | 1037.2 |
| p0 (uV) | -2.4 | 0.2 | -2.1 | -6.5 |
| p1 | -0.00013 | 0.00174 | 0.00127 | -0.00169 |
| p3 (1/V^2) | 0.00065 | 0.00060 | -0.00002 | 0.00047 |
| t_a (ps) | 293.6 | 413.3 | 421.1 | 231.5 |
| V_res (mV) | 0.50 | 0.44 | 0.44 | 0.56 |
| C_H (fF) | 408.5 | 444.6 | 444.9 | 372.4 |
| track noise, kT/C, buffer excess (uVrms) | 209.1, 142.4, 153.1 | 175.6, 120.3, 127.9 | 205.3, 149.1, 141.1 | 236.4, 163.0, 171.3 |
| held HD3, transistors and model (dBc) | -63.50, -63.57 | -58.25, -58.44 | -60.17, -60.22 | -65.43, -65.54 |
| SFDR of the 128 samples, transistors and model (dBc) | 63.50, 63.57 | 58.25, 58.44 | 60.17, 60.22 | 65.43, 65.54 |
| held gain, transistors and model (dB) | -2.254, -2.239 | -1.850, -1.839 | -2.634, -2.622 | -2.504, -2.481 |
| `agreement_db` | 0.07 | 0.19 | 0.06 | 0.11 |
| `sfdr_dbc` | 63.82 | 58.52 | 60.34 | 65.96 |

The model lies within 0.2 dB of the transistors at every corner. Its pedestal terms are small (p1
moves the gain by under 0.02 dB, and p3 the held record by a few microvolts), so the prediction
rests mostly on G, a3, f_p and t_a of the block runs. The attempts
that led to the delayed form v(t_k + t_a) are in the design notes.

## Trim yield

The `trim_yield` bench (`benches/trim_yield.py`) runs each of 40 fixed-seed mismatch samples as two
ngspice runs of one netlist with one seed, which draw the same mismatch, so that every figure of a
sample comes from the same transistors. The script drives the logic inputs itself through kit
inverters and loads cmp_out with the decision flop and its route. The first run is one DC sweep of
the buffer output at code 32, at each code that flips one bit of it, and with a differential source
step with the input short open and closed, which give the bit weights, the LSB, the DNL of the
major carry and both gains. The second run starts from a transient of the powered circuit with the
comparator on, as after reset, and clocks 29 cycles: five cycles at code 32 and the straight
search, one cycle and the crossed search, each search followed by a 4-step fine search that
brackets the chain's trip point with a source step in the shorted input, and then the held offset
at code 32 in normal mode. The trim search of `model/trim.py` finds the two search codes, their
rounded mean and the offset left at that code. The bench trims the mismatch alone, and reports the
range margin with the 15 mV offset of the `calibrate` bench added at either sign.

The DAC's unit current is a copy of the replica branch of the buffer's bias loop, whose current is
0.2 vdd over 20 R_L less the sense divider, so the LSB follows vdd rather than ibias or the rppd corner. CI runs the
40 samples at three corners: slow_cold, the corner of the specification's row; ss, -40 C, 1.08 V,
bcs with 90 uA and 0.925 V, where the LSB is smallest; and ff, -40 C, 1.32 V, wcs with 110 uA and
0.875 V, where it is largest.

| Figure | Meaning | slow_cold | ss, -40 C, 1.08 V, bcs, 90 uA, 0.925 V | ff, -40 C, 1.32 V, wcs, 110 uA, 0.875 V |
|---|---|---|---|---|
| `offset_mv` | held offset at code 32, buffer and sampler, sigma | 2.22 mV | 2.12 mV | 2.34 mV |
| `comparator_offset_mv` | half the difference of the trip points straight and crossed, sigma | 1.89 mV | 1.97 mV | 2.32 mV |
| `offset_a_mv` | held offset less the straight trip point, which search A trims, sigma | 2.99 mV | 2.97 mV | 3.45 mV |
| `lsb_mv` | mean step over the code range | 0.75 to 0.95 mV | 0.75 to 0.94 mV | 1.02 to 1.26 mV |
| `half_range_mv` | 31.5 steps | 23.7 to 30.0 mV | 23.5 to 29.5 mV | 32.1 to 39.5 mV |
| `carry_dnl_lsb` | DNL of the step from code 31 to 32 | -0.24 to 0.30 LSB | -0.22 to 0.28 LSB | -0.24 to 0.26 LSB |
| `range_margin_mv` | least distance from a trip point to an end of the range, with 15 mV at the buffer gain added either way | 7.0 to 14.5 mV, mean less 4 sigma 3.8 mV | 7.1 to 14.5 mV, mean less 4 sigma 4.0 mV | 13.1 to 24.5 mV |
| `residual_mv`, `within` | offset left after trim, and whether it lies within 2 mV | -0.48 to 1.07 mV, 40 of 40 | -0.39 to 0.97 mV, 40 of 40 | -0.73 to 1.02 mV, 40 of 40 |

The figures come from the 40 samples of each corner in CI's run of commit 9641707, with sigmas
over the samples. The LSB spreads more than the old DAC's (sigma 5.1 % at slow_cold), because the copy of the replica tail and the replica tail each draw their own threshold
mismatch. At the smallest LSB the range margin keeps a mean less 4 sigma of 4.0 mV, which the two
rows of `signoff/phenda_windows.toml` bound through a mean less 3 sigma of at least 3.5 mV and a
sigma of at most 3.5 mV. The residual at the largest LSB stays within 1.02 mV. A sample takes
about 30 s (two ngspice runs).

## Repository## Repository

| Folder | Contents |
|---|---|
| `ip/` | one subcircuit a file |
| `rtl/` | calibration logic and its co-simulation wrapper |
| `benches/` | ngspice testbenches, `measure.py`, the `trim_yield`, `model` and `bias_loop` commands with their shared `runs.py`, the logic testbenches with `logic.py`, and the crossing corners |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest suite, test cases and planted faults |
| `layout/` | sampler layout script, layout picture script and own rule checks |
| `model/` | the model of the track-and-hold, the shared spectrum function and the trim search |
| `flow/` | OpenROAD flow script, its settings, constraints and pin placement, and the activity testbench |
| `doc/` | datasheet and its plot script, design review, design notes, crossings and the plots |
