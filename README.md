# Phenda

Phenda is a differential track-and-hold for the sampling IF path of a 2.4 GHz receiver on IHP
SG13G2. It samples at 200 MS/s from one supply of 1.08 to 1.32 V, on sg13_lv devices, from -40 to
85 C. A degenerated common-source buffer drives two bootstrapped NMOS switches onto MIM hold
capacitors. After reset, a SAR search trims the offset of the buffer with a 6-bit current DAC while
a StrongARM comparator reads the held output. The search runs twice, the second time with the
comparator inputs crossed and its decisions inverted, and the rounded mean of the two codes is
kept, so the offset of the comparator cancels.

## Block diagram

```
              ibias                 short_en            track, track_b
                |                      |                      |
inp --50R--+--[ phenda_buffer ]--bufp--+--[ phenda_sampler ]--+-- outp --+--[ phenda_cross ]--[ phenda_comparator ]-- cmp_out
           |  [ CS pair, rppd  ]       |  [ 2 bootstrapped ]  |  C_H     |  straight/crossed/open   cmp_clk
        [short][ split tails,   ]--bufn-+--[ switches, C_H, ]--+-- outn --+
inn --50R--+  [ R_deg, mirrors ]   ^      [ C_B, dummies    ]
                                   |
                          [ phenda_trimdac ] <-- code[5:0]
clk --> [ phenda_clockgen ] --> track, track_b to the sampler, cmp_clk = delayed hold AND cmp_en
[ phenda_cal (SystemVerilog) ]  clk, rst_n, cmp_out  -->  code[5:0], swap, short_en, cmp_en, done
```

Each analog block is one hand-written SPICE subcircuit in `ip/`. `ip/phenda_top.spice` wires them
and passes every logic input through a kit standard cell (sg13g2_buf_1). The calibration logic is
`rtl/phenda_cal.sv`.

## Results

The figures below come from the schematics with estimated wire loads (no block is drawn yet), in
the runs `signoff sim signoff/phenda.toml BENCH` of 2026-12-24 made after the last circuit change
(BENCH is the bench named in the last column; `system` was run at typical only, as its rows name).
Limits are those of the specification. A row that is not met, or has no bench yet, is listed in
`signoff/pending`.

| Row | Limit | typical | slow_cold | slow_hot | fast_hot | Source | Bench |
|---|---|---|---|---|---|---|---|
| SFDR, 0.4 Vppd, 98.44 MHz, 128 held samples | at least 48 dBc | 61.8 | 57.7 | 61.7 | 61.3 | schematic | sfdr |
| SFDR at fast process, 85 C, 1.08 V | at least 48 dBc | | | | 58.6 | schematic | sfdr |
| Held-sample gain at 98.44 MHz | -4 to 1 dB | -2.33 | -1.80 | -2.36 | -2.71 | schematic | sfdr |
| Track bandwidth | at least 700 MHz | 1235 | 954 | 974 | 1480 | schematic | track |
| Settling of a 0.4 V step to 1 mV | at most 2.0 ns | 0.88 | 1.36 | 1.30 | 0.66 | schematic | step |
| Pedestal spread over +-0.2 V | at most 2 mV | 0.006 | 0.76 | 0.60 | 0.70 | schematic | pedestal |
| Offset after calibration, 15 mV injected | within +-2 mV | 0.39 | -0.10 | 0.13 | -0.04 | schematic and logic | calibrate |
| Calibration cycles after reset | at most 64 | 20 | 20 | 20 | 20 | schematic and logic | calibrate |
| Final trim code, 15 mV injected | 1 to 62 | 21 | 18 | 21 | 23 | schematic and logic | calibrate |
| Gate-to-gate voltage with the short on, 10 mV source DC | at most 0.5 mV | 0.37 | 0.42 | 0.44 | 0.32 | schematic and logic | calibrate |
| Gain after reset and calibration (whole system) | -4 to 1 dB | -2.33 | | | | schematic and logic | system |
| Power after calibration | at most 8 mW | 3.80 | | | | schematic | system |
| Track noise, estimate (stretch) | at most 250 uVrms | 256 | 221 | 265 | 281 | schematic | track |

The whole run `signoff run signoff/phenda.toml` in CI makes the same benches again and judges
them; its log is the record of a given commit. The rows for the trim yield, the model, the logic
bench, the reset test and the flow have no bench yet.

The track noise is an estimate, because ngspice has no periodic noise analysis. It takes the
output noise density of the buffer from `.noise` at 100 MHz, above its flicker corner, integrates
it over the noise bandwidth of the measured track pole, and adds that to the kT/C noise of two
300 fF hold capacitors. The power is the average supply power of the analog blocks and the kit
buffers while a full-scale sine is sampled after calibration. The calibration logic runs in the
XSPICE co-simulation and is not counted.

## Getting started

You need the tools of the build machine: `signoff` (the project's sign-off, which judges every
figure against the specification), ngspice 45 with XSPICE `d_cosim`, Verilator, GNU make, and
Python 3 with numpy, scipy, matplotlib and pytest. The IHP SG13G2 PDK must be installed under
`$PDK_ROOT`.

Build everything and run the whole sign-off:

```
make signoff
```

Run the tests of the measurement scripts:

```
make test
```

Only a last line of `SIGNOFF PASS` from `signoff run` means the design is signed off. `SIGNOFF
OPEN` means that every failure is on the pending list, so the design is not finished.

To run one bench at one corner while you design:

```
make cosim
signoff sim signoff/phenda.toml calibrate --corner typical
```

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

The held gain is about 0.77 (-2.33 dB in the `sfdr` run at typical, schematic), so full scale at
the output is about 0.31 Vppd. Raising the code lowers outp - outn by one LSB a step: twice the
unit current of 3.5 uA across the 170 ohm loads, about 1.2 mV at typical (DAC block testbench,
schematic, run while the DAC was designed and not kept).

## Calibration

The logic updates on the rising clock edge, which starts the track phase. The DAC settles during
track, the sampler holds on the falling edge, and the comparator fires in the hold phase.

| Cycles after reset | Action |
|---|---|
| 0 to 3 | short_en and cmp_en high, code 32, swap low |
| 4 to 9 | search A, one bit a cycle from the MSB, a bit is kept when cmp_out is high |
| 10 to 13 | swap high, code 32 |
| 14 to 19 | search B, a bit is kept when cmp_out is low |
| 20 | code = (A + B + 1) >> 1, short_en and cmp_en low, cross switch open, done high |

The input must be quiet during calibration. A differential DC from the driver leaks through the
on-resistance of the input-short switch (2.8 to 4.1 ohm over the corners, from the settled
gate-to-gate voltage in the `calibrate` runs, schematic) into the trimmed offset.

## Repository

| Folder | Contents |
|---|---|
| `ip/` | one subcircuit a file |
| `rtl/` | calibration logic and its co-simulation wrapper |
| `benches/` | ngspice testbenches and `measure.py` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest suite, test cases and planted faults |
| `doc/` | design review and design notes |
