# Phenda

Phenda is a differential track-and-hold for the sampling IF path of a 2.4 GHz receiver on IHP
SG13G2. It samples at 200 MS/s from one supply of 1.08 to 1.32 V, on sg13_lv devices, from -40 to
85 C. A degenerated common-source buffer drives two bootstrapped NMOS switches onto MIM hold
capacitors. After reset, a SAR search trims the offset of the buffer with a 6-bit current DAC while
a comparator (a switched preamplifier and a StrongARM latch) reads the held output. The search runs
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
inn --50R--+  [ R_deg, mirrors ]   ^      [ C_B, dummies    ]
                                   |      [ drawn, extracted]
                          [ phenda_trimdac ] <-- code[5:0]
clk --> [ phenda_clockgen ] --> track, track_b to the sampler, cmp_clk = delayed hold AND cmp_en
[ phenda_cal (SystemVerilog) ]  clk, rst_n, cmp_out  -->  code[5:0], swap, short_en, cmp_en, done
```

Each analog block is one hand-written SPICE subcircuit in `ip/`. `ip/phenda_top.spice` wires them
and passes every logic input through a kit standard cell (sg13g2_buf_1). The calibration logic is
`rtl/phenda_cal.sv`.

## Results

The figures below come from the spec phase of CI's `signoff run` of commit 4d325e0 on
2026-12-25, from a clean clone, where all 27 rows passed. The fault phase of that run stopped when
two layout builds removed each other's temporary files (see the design notes). The fault figures
below, and the `sampler` and `rules` rows, come from CI's run of commit 1ef41c6, which mended it,
ended with exit 0 in 43 min 52 s, and gave the same spec figures (values.csv compared).

In every whole-circuit bench the sampler is the netlist extracted from its drawn layout
(capacitance only) and the other blocks are schematics with estimated wire loads. The column
Source says "extracted sampler" for those figures, "model" for figures of the Python model, and
"flow" for the routed calibration logic. The `sampler` and `rules` rows come from
`signoff/phenda_sampler.toml`. Limits are those of the specification, except
the rows marked own, which are the project's. A row that is not met is listed in `signoff/pending`.

| Row | Limit | typical | slow_cold | slow_hot | fast_hot | Source | Bench |
|---|---|---|---|---|---|---|---|
| SFDR, 0.4 Vppd, 98.44 MHz, 128 held samples | at least 48 dBc | 61.8 | 57.7 | 61.6 | 61.4 | extracted sampler | sfdr |
| SFDR at fast process, 85 C, 1.08 V (own) | at least 48 dBc | | | | 58.6 | extracted sampler | sfdr |
| Held-sample gain at 98.44 MHz | -4 to 1 dB | -2.35 | -1.83 | -2.39 | -2.73 | extracted sampler | sfdr |
| Track bandwidth | at least 700 MHz | 1110 | 834 | 870 | 1339 | extracted sampler | track |
| Settling of a 0.4 V step to 1 mV | at most 2.0 ns | 1.07 | 1.72 | 1.59 | 0.77 | extracted sampler | step |
| Largest sampler device voltage, 1.3 x over-range (own) | at most 1.65 V | 1.40 | 1.32 | 1.28 | 1.49 | extracted sampler | step |
| Same at 1.32 V (own) | at most 1.65 V | | 1.55 | | | extracted sampler | step |
| Pedestal spread over +-0.2 V | at most 2 mV | 0.059 | 0.60 | 0.35 | 0.62 | extracted sampler | pedestal |
| Offset after calibration, 15 mV injected | within +-2 mV | 0.38 | -0.10 | 0.13 | -0.05 | extracted sampler and logic | calibrate |
| Same, 8 mismatch samples (own) | within +-2 mV | | -0.74 to 0.03 | | | extracted sampler and logic | calibrate |
| Clock periods from reset release to done | at most 64 | 35 | 35 | 35 | 35 | extracted sampler and logic | calibrate |
| Final trim code, 15 mV injected | 1 to 62 | 21 | 18 | 21 | 23 | extracted sampler and logic | calibrate |
| Gate-to-gate voltage with the short on, 10 mV source DC (own) | at most 0.5 mV | 0.35 | 0.41 | 0.42 | 0.30 | extracted sampler and logic | calibrate |
| Latest cmp_out arrival, residues of 1 mV or more (own) | at most 4.3 ns | 3.48 | 4.25 | 4.19 | 3.20 | extracted sampler and logic | calibrate |
| DAC settling error at the judging hold edge (own) | at most 0.2 mV | 0.007 | 0.071 | 0.049 | 0.002 | extracted sampler and logic | calibrate |
| Gain after reset and calibration (whole system) | -4 to 1 dB | -2.35 | | | | extracted sampler and logic | system |
| Power after calibration | at most 8 mW | 3.86 | | | | extracted sampler | system |
| Residual within 2 mV after trim, share of 40 mismatch samples | at least 0.95 | | 1.00 | | | extracted sampler, trim search | trim_yield |
| Model against transistors, SFDR on the 128 samples | at most 3 dB | 0.13 | | | | model, extracted sampler | model |
| SFDR of the model, 4096 points, 98.49 MHz (stretch) | at least 55 dBc | 61.9 | 57.4 | 61.3 | 61.6 | model | model |
| Failed checks of the logic testbench | 0 | 0 | | | | RTL in Icarus | logic |
| Unknown outputs after reset | 0 | 0 | | | | RTL in Icarus | reset |
| Setup and hold slack, slow corner, 5 % derate | at least 0 ns | 0.052, 0.44 | | | | flow | flow |
| Setup and hold slack, fast corner, 5 % derate | at least 0 ns | 0.58, 0.19 | | | | flow | flow |
| Detailed route violations | 0 | 0 | | | | flow | flow |
| Latest code and swap after the clock edge, slow corner (own) | at most 0.95 ns | 0.90 | | | | flow | flow |
| Track bandwidth of the sampler alone | at least 700 MHz | 1307 | 954 | 1002 | 1558 | extracted sampler | sampler |
| LU.b and wide-line spacing violations (own) | 0 | 0 | | | | layout | rules |
| Track noise, estimate (stretch) | at most 250 uVrms | 248 | 213 | 257 | 273 | extracted sampler | track |

The drawn sampler passes the kit's DRC and matches its schematic in LVS. Of the planted faults,
the DAC MSB on bufn brings the trim yield down to 0.55, the bootstrap bottom plate on vss brings
the track bandwidth down to 74 MHz at slow_cold, the via dropped from a bootstrap top plate fails
LVS, and search B keeping a bit on a high decision gives 2950 failed checks in the logic
testbench. The same bootstrap fault is listed as a miss of the pedestal bench. The logic draws
0.37 mW after done and 0.64 mW during the search (flow, typical Liberty), on top of the 3.86 mW
of the analog blocks. `doc/crossings.rst` gives the figures of the shortest benches at the
crossings of process, supply, temperature and passives that the corners leave out.

The track noise is an estimate, because ngspice has no periodic noise analysis. It takes the
output noise density of the buffer from `.noise` at 100 MHz, above its flicker corner, integrates
it over the noise bandwidth of the measured track pole, and adds that to the kT/C noise of two
300 fF hold capacitors. The power is the average supply power of the analog blocks and the kit
buffers while a full-scale sine is sampled after calibration. The calibration logic runs in the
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
`--schematic` to simulate the sampler's schematic instead. `make plot` redraws the layout picture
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

The held gain is about 0.76 (-2.35 dB in the `sfdr` run of CI at typical, extracted sampler), so full scale at
the output is about 0.31 Vppd. Raising the code lowers outp - outn by one LSB a step: twice the
unit current of 3.5 uA across the 170 ohm loads, about 1.2 mV at typical (DAC block testbench,
schematic, run while the DAC was designed and not kept).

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
Metal5 and TopMetal2 (M1.e, M1.f, Mn.e, Mn.f, TM2.bR).

## Calibration

The logic updates on the rising clock edge, which starts the track phase. The DAC settles during
track, the sampler holds on the falling edge, and the comparator fires in the hold phase. Its SR
latch holds cmp_out until the next evaluation. cmp_out goes into one flop at the next rising edge,
and the search uses that registered decision one edge later, so each trial code stays on the DAC
for two cycles and the comparator judges it twice. The second judgement repeats the first on the
same residue and is not used.

| Rising edge after reset release | Action |
|---|---|
| 1 to 5 | short_en and cmp_en high, code 32, swap low |
| 6, 8, 10, 12, 14, 16 | search A, one bit at a time from the MSB, a bit is kept when cmp_out was high |
| 17 | code_a is taken from the registered code, code 32, swap high |
| 23, 25, 27, 29, 31, 33 | search B, a bit is kept when cmp_out was low |
| 34 | code = (A + B + 1) >> 1, short_en and cmp_en low, cross switch open, done high |

done rises on the 34th rising edge after reset release, 170 ns at 200 MHz. The `calibrate` bench
counts 35 clock periods from the release to done, because the logic outputs follow the edge by
0.95 ns there. The last decision of a search tests a residue within one LSB of the trip point,
where the comparator is slowest (up to 4.49 ns after the rising edge on a 0.2 mV residue in the
`calibrate` bench at slow_cold). A late decision can therefore reach only the decision flop, and a
wrong decision on an input that small moves a search result by one LSB at most. The constraints of
the logic take the latest arrival on residues of 1 mV or more (4.25 ns, input delay 4.3 ns).

The input must be quiet during calibration. A differential DC from the driver leaks through the
on-resistance of the input-short switch (2.8 to 4.1 ohm over the corners, from the settled
gate-to-gate voltage in the `calibrate` runs, schematic) into the trimmed offset.

The comparator has a resistor-loaded preamplifier in front of the StrongARM latch. It draws its
40 uA tail from ibias only while cmp_en is high, so it costs no power after calibration. It keeps
the latch's kickback off the cross switch, whose two switch pairs do not match, so the chopped
search cancels the offset of both stages.

## Logic benches

The `logic` and `reset` benches run `rtl/phenda_cal.sv` in Icarus Verilog without the analog
circuit. `benches/logic.py` compiles a testbench with the RTL, runs it and reads its figures, and
exits non-zero when the compile or the run fails or a figure line is missing or garbled.

`benches/phenda_cal_tb.sv` is self-checking. Its model of the loop holds a differential offset at
code 32 and moves it with six negative bit weights of about 2^k x 1.2 mV, each drawn within
+-3 % divided by the square root of 2^k. The comparator has its own offset of up to 3 LSB, so it
flips at +offset straight and at -offset crossed, plus a common part of up to 0.2 LSB. The bench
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
or after the capturing edge to a seeded random value, so the decision flop takes either that value
or the one before it. Every seventh case first resets the logic in the middle of a calibration.
The RTL hands every flop the same cmp_out, so only a timed gate-level run could show a torn code.

`benches/phenda_cal_reset_tb.sv` holds reset for three cycles with cmp_out unknown, releases it in
the hold phase, resets again in the middle of the calibration and runs to done. It counts every
output bit that is X or Z after each clock edge and prints `unknown_outputs`. `make logic-gates`
runs both testbenches on a Yosys netlist of the kit's cells, without delays, outside the sign-off.

## Logic flow

`flow/run.sh` takes `phenda_cal` through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in
`$FLOW_HOME`, platform ihp-sg13g2) with the slow and fast Liberty of sg13g2_stdcell and then times
the routed design at each corner in its own OpenROAD session, with the routed parasitics and a 5 %
derate. `flow/constraints.sdc` takes its budgets from the circuit. cmp_out gets an input delay of
4.3 ns, the latest arrival after the rising edge on residues of 1 mV or more in the `calibrate`
bench at slow_cold. The code outputs and swap must arrive 0.95 ns after the rising edge, because
the DAC took 1.55 ns to settle within 0.25 mV before the hold edge at 2.5 ns. The `calibrate` and
`system` benches delay every logic output by those 0.95 ns, and the own row `logic_clock_to_output`
bounds the routed delay by the same figure. The script prints the slack at both corners, the
detailed router's violations, the clock-to-output delays and the logic's power at 200 MHz.

## Model

`model/phenda.py` is the model of the track-and-hold, and `model/spectrum.py` holds the spectrum
function that the benches and the model share. For an input u(t) the tracked output is
v(t) = G (u + a3 u^3) through one pole at f_p. The held sample is v(t_k) + p(v) + V_res + n_k,
with the pedestal p(v) = p0 + p1 v + p3 v^3 + t_a dv/dt, the offset V_res and the noise n_k, which
is the kT/C noise of both hold capacitors plus the buffer noise from `.noise`. The `model` bench
(`benches/model_bench.py`) runs two simulations of the whole circuit at each corner: a track-mode
sine with the clock held high, which gives G, a3 and f_p at the signal frequency, and the 128-sample
held record of the `sfdr` bench, whose held minus tracked samples give the pedestal. It prints each
parameter, the held and track-mode HD3, `agreement_db` (the model against the transistors on the
same 128 instants, with the model's noise off) and `sfdr_dbc` on a 4096-point record of 2017 cycles
with the noise on. The model needs numpy only. The specification names scipy too, but no part of
the model needs it, so it is not installed.

## Trim yield

The `trim_yield` bench (`benches/trim_yield.py`) runs one ngspice simulation of the whole circuit
for each of 40 fixed-seed mismatch samples at slow_cold. The script drives the logic inputs
itself. In one run it measures the held offset at code 32 in normal mode, the weight of every DAC
bit, and the trip point of the clocked chain as it runs during calibration, straight and crossed.
The trim search of `model/trim.py` then finds the two search codes, their rounded mean and the
offset left at that code. The bench trims the mismatch alone, without the 15 mV offset that the
`calibrate` bench injects.

## Repository

| Folder | Contents |
|---|---|
| `ip/` | one subcircuit a file |
| `rtl/` | calibration logic and its co-simulation wrapper |
| `benches/` | ngspice testbenches, `measure.py`, the `trim_yield` and `model` commands, the logic testbenches with `logic.py`, and the crossing corners |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest suite, test cases and planted faults |
| `layout/` | sampler layout script, layout picture script and own rule checks |
| `model/` | the model of the track-and-hold, the shared spectrum function and the trim search |
| `flow/` | OpenROAD flow script, its settings and constraints |
| `doc/` | datasheet and its plot script, design review, design notes, crossings and the plots |
