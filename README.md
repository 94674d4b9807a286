# aub_predictive_sar

A 10-bit, 1 MS/s fully differential SAR ADC macro on IHP SG13G2 (sg13_lv devices, cap_cmim,
rppd, sg13g2_stdcell) for the current- and sensor-sense channels of an automotive motor-control
chip. Full scale is 1.0 V peak-to-peak differential (LSB 0.977 mV); it runs from the chip's
logic supply, 1.08 to 1.32 V, from -40 to 125 C, sharing supply and ground with the logic. Its
front end is a predictive correlated-double-sampling track-and-hold (*MOSFET-Only Predictive
Track and Hold Circuit*, Sections 3.2.2 to 3.2.4): while it tracks, the OTA's error is sampled
in a configuration that predicts the held value, so the OTA's offset and most of its finite-gain
error cancel, and a modest folded cascode holds ten bits at 1.08 V.

Every analog block is transistors and the controller runs in ngspice's d_cosim. The
track-and-hold core `th_core` (OTA, CMFB and network) is drawn by a layout script, checked
(DRC, LVS) and extracted; every row of the macro runs on that extraction, and the undrawn
blocks carry estimated wire loads. The controller goes through the kit's stock OpenROAD flow.

![th_core layout](doc/th_core_layout.png)

## Block diagram

```
 ibias 10uA -> bias -> ib_ota, ib_pre; vcmi, vcmt (~0.3 V); vbcm
            +-------------------- track-and-hold (th) ---------------------+
 vinp ----->| th_net: Ch, Ce, C3, Cf (cap_cmim), bootstrapped NMOS switches |
 vinn ----->|          delayed cut-off  --> ota (folded cascode) <-> cmfb   |--> thp, thn
            +---------------------------------------------------------------+
  vrefp, vrefn ---> cdac (split 5+5, bottom-plate sampling, bootstrapped) <-+
                                      | dacp, dacn (top plates, at vcmt while sampling)
                                      v
                           preamp (PMOS pair, rppd loads) --> latch (StrongARM + SR) --> comp, rdy
  clk 14 MHz, rst_n ----> sar_ctrl (SystemVerilog, d_cosim) <------------------------------+
                              | frame enables, code_p/code_n, data, valid, err
                              | (through sg13g2_buf_2 on vddd/vssd)
                              v
                           phasegen (transistor level) --> every switch phase
```

One conversion frame is 14 clock cycles: track in cycles 0-9 (while the DAC and comparator
convert the previous sample, one bit a cycle), settle in 10, hold in 11-13. A sample's code is
registered 14 cycles after its sampling edge (phi1e falling at the end of cycle 9).

| file | what |
|---|---|
| `spice/{bias,ota,cmfb,th_net,cdac,preamp,latch,phasegen}.spice` | the leaf blocks, one a file |
| `spice/th.spice`, `spice/aub_sar.spice` | the parents: track-and-hold, whole macro |
| `spice/th_core.spice`, `layout/` | the drawn core: ota, cmfb and th_net with the stability loop-break ports; its gdstk layout script (`make layout`) and `doc/th_core_layout.png` |
| `flow/` | the controller through the kit's stock OpenROAD flow, slow and fast corners, 5 % derate (`make flow`) |
| `rtl/sar_ctrl.sv`, `rtl/sar_ctrl_cosim.sv` | the controller and its d_cosim wrapper |
| `benches/` | ngspice decks (and the `offset` command) for every row |
| `python/aub_sar/` | ngspice reader, codes, FFT SNDR, transition search, worst corner, bench post-processing |
| `tools/tables.py` | `make tables`: gm/ID, ID/W, gm/gds, fT, switch Ron, inverter delay at every corner |
| `tools/synth_ctrl.sh`, `tools/gates_to_spice.py` | the controller on sg13g2_stdcell, as SPICE, for the power bench |
| `signoff/` | the sign-off configurations (the macro's, of kind models; th_core's, of kind analog), the locked limits, and `pending` |
| `tests/rtl/` | the controller's Icarus self-check and its reset test (`logic_reset`) |
| `doc/design_review.rst`, `doc/failures.md` | the design review table (every finding, its test or run and result) and the design failures met |

## Results

From the CI run of 2026-12-23 23:07 on a clean clone of commit 5f2bb0d (`.ci/run`,
58.6 min; signoff's spec/table.md). **SIGNOFF OPEN is not a sign-off**: the whole-macro rows
gave no value in that run (the controller's bridge fault in docs/failures.md), and each unmet
row stands in `signoff/pending`. The power figure comes from that same run, in which the
controller misbehaved, so it is not yet the power of a converting macro.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SNDR, -1 dBFS near 0.45 fs, 4096 samples, real-number model with extracted-core and corner parameters | at least 56 |  | dB |  |  |  | not measured |
| stretch: SNDR on the real-number model | at least 59 |  | dB |  |  |  | not measured (stretch) |
| whole macro converts 8 samples of a coherent -1 dBFS sine at 3/8 fs; worst code against the ideal code of the sampled input | at most 3 |  | LSB |  |  |  | not measured |
| eight DC levels across +-0.45 V, worst error against ideal after removing the mid-scale offset of the same run | at most 2 |  | LSB |  |  |  | not measured |
| input-referred offset of track-and-hold and comparator, mean plus and minus 3 sigma, untrimmed | at least -10, at most 10 | -3.7513 | LSB | typ, 3sigma of 30 samples | -3.7513 | 3.6731 | met on the schematic |
| 30 mVpp 125 kHz supply ripple: peak move of a held mid-scale code over eight conversions | at most 1 |  | LSB |  |  |  | not measured |
| stretch: the same ripple at 4.7 MHz | at most 1 |  | LSB |  |  |  | not measured (stretch) |
| whole macro, analog, reference and controller, converting at 1 MS/s | at most 1.3 | 0.31718 | mW | typ | 0.31718 | 0.31718 | met on the schematic |
| rms difference of model and transistor codes on the same 8-sample sine | at most 1.5 |  | LSB |  |  |  | not measured |
| OTA differential loop phase margin, track configuration | at least 60 |  | deg |  |  |  | not measured |
| OTA differential loop phase margin, hold configuration | at least 60 |  | deg |  |  |  | not measured |
| common-mode loop phase margin, hold configuration | at least 50 |  | deg |  |  |  | not measured |
| common-mode loop phase margin, track configuration (each feedback loop is shown) | at least 50 |  | deg |  |  |  | not measured |
| from the supply ramp, track-and-hold output common mode within 10 mV of its target and the first code within 2 LSB | at most 5 |  | us |  |  |  | not measured |
| controller failures in its self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| controller routed by the kit's stock OpenROAD flow: violations | at most 0 |  |  |  |  |  | not measured |
| worst setup slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| the sine row at the typical corner alone | at most 3 |  | LSB |  |  |  | not measured |
| DR-1: the OTA's bias branch, mirrored from the bench's 10 uA | at least 9, at most 11 | 10.226 | uA | fast_hot | 10.027 | 10.226 | met on the schematic |
| DR-1: the preamplifier's bias branch, mirrored from the bench's 10 uA | at least 9, at most 11 | 10.226 | uA | fast_hot | 10.027 | 10.226 | met on the schematic |
| DR-1: the OTA input common mode vcmi (~0.30 V) | at least 0.25, at most 0.35 | 0.33588 | V | slow_hot | 0.28336 | 0.33588 | met on the schematic |
| DR-1: the DAC top-plate and preamplifier input common mode vcmt (~0.30 V) | at least 0.25, at most 0.35 | 0.33588 | V | slow_hot | 0.28336 | 0.33588 | met on the schematic |
| delayed cut-off: the input switches open at least 0.5 ns after phi1e | at least 0.5 | 0.91548 | ns | fast_hot | 0.91548 | 1.9169 | met on the schematic |
| non-overlap, track to settle | at least 1 | 1.8479 | ns | fast_hot | 1.8479 | 3.9725 | met on the schematic |
| Ce's switch opens before settle ends | at least 0 | 0.94412 | ns | fast_hot | 0.94412 | 1.9806 | met on the schematic |
| non-overlap, settle to hold | at least 1 | 1.8674 | ns | fast_hot | 1.8674 | 4.0087 | met on the schematic |
| non-overlap, hold to track | at least 1 | 1.8928 | ns | fast_hot | 1.8928 | 4.0814 | met on the schematic |
| non-overlap of the CMFB refresh clocks | at least 1 | 1.8508 | ns | fast_hot | 1.8508 | 3.9776 | met on the schematic |
| non-overlap of DAC sampling and reference switches | at least 1 | 1.8352 | ns | fast_hot | 1.8352 | 3.9369 | met on the schematic |
| DR-7: the top plates open half a cycle before samp, phi2 and phi1 move | at least 30 | 35.76 | ns | fast_hot | 35.76 | 35.804 | met on the schematic |
| DR-5: a 0.25 LSB decision resolves within the half cycle | at most 35.7 | 2.5247 | ns | slow_cold | 0.71736 | 2.5247 | met on the schematic |

## Commands

- `make typ`: converts 8 samples of a -1 dBFS 3/8 fs sine at the typical corner and prints the codes.
- `make test`: pytest, the controller's Icarus self-check, then `signoff run` whole on each
  configuration in `signoff/`. This is the project's test command; `.ci/run` calls it.

Other targets: `make tables`, `make corners` (the sine at every corner), `make mismatch` (the
offset set, 30 fixed-seed samples at typ), `make layout` (the core's layout script, then its DRC,
LVS, extraction and row: `signoff run signoff/th_core.toml`), `make flow`, `make cosim`,
`make synth`, `make pending`.

## Sign-off

The project needs the machine's sign-off command, `signoff` (with ngspice, Icarus Verilog, Yosys,
OpenROAD and the stock flow under `$FLOW_HOME`, KLayout's Python module in `$PYTHON_EXE`, and the
IHP SG13G2 kit under `$PDK_ROOT`). Only a run whose last line is **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list,
`signoff/pending`, which CI prints, with each unmet figure and each part not built yet.

## Simulation time (DR-9)

T_f, one thread's time per simulated frame (1 us) of the whole macro at reltol 1e-4, is about
2.4 min at typ: the sine bench (11.2 us) took 27.3 min on a machine running other simulations
beside it (scratch run of `sine` at typ while designing; its codes were within 1 LSB of ideal).
CI's total time and the time per bench are in the CI log (`.ci/run` prints the total last):
the CI run of 2026-12-23 23:07 took 3514 s in all (signoff's spec check 3511 s) on 8 cores.

