# ansdft4

ansdft4 is an analog hard macro for SKY130: one radix-4 stage of a sampled-analog FFT. It takes a
100 MS/s differential sample stream and, once every four samples, presents half of the four-point
transform of the last frame on five differential outputs, so that the ADC behind each bin runs at
25 MS/s. The outputs are Re X(0), Re X(1), Im X(1), Re X(2) and W, which is Re X(1) scaled by a
coefficient chosen by a 3-bit word. X(3) is the conjugate of X(1) and is not brought out. Its main
figure is bin isolation, the leakage of a tone into the wrong bins.

Every gain in the signal path is a ratio of res_high_po resistors taken under a constant-gm bias.
The bias cell's beta multiplier uses the same nfet_01v8_lvt and res_high_po as the adders, so gm·R of
every degenerated pair holds over process and temperature, and with it each lane gain
2·R_L/(R_deg + 2/gm). The weighting unit is degenerated hard enough that its coefficients are ratios of
unit counts. The read lines and the bank just read are equalised at each frame start, so no sample
leaks into the next frame and every hold reloads from zero.

## Block diagram

```
 inp/inn ──► delay line ──► read lines r0..r3 ──► matrix (4 adders) ──► 5 followers ──► x0 x1r x1i x2 w
 500 ohm     2 banks x 4      equalised each        X0  = r0+r1+r2+r3                     200 fF each
             MIM holds        frame                 X1r = r0-r2   X1i = r3-r1
                                                    X2  = r0-r1+r2-r3
                                                          │ X1r
                                                          └──► weight unit (24 units, 9/8/5/2) ──► w
 clk, pd, coef[2:0] ──► sequencer (kit cells) ──► 11 phase drivers ──► switches ; valid
 bias (beta multiplier, start-up, ready, vcm) ──► 10 uA to each adder and follower, 40 uA to the weight unit
```

## Results

Every figure below comes from the schematic (no block is drawn yet), simulated by the testbench named
in the row through the `signoff run` of `make check`, on the committed configuration. Offsets are the
sigma of 20 fixed-seed mismatch samples at tt.

The stage testbench runs the whole stage, its sequencer as kit cells, at each corner. At ss_cold its
post script gives no figure: the last constant frames of the wake-up pattern differ by 0.068%, against
the 0.05% to which they must agree. Frames of one constant pattern scatter by about 0.045% (sigma) at
ss_cold and 0.035% at tt, in steps of one read line's gain. The scatter is the transient's own: a
1.3 us run at ss_cold with reltol 1e-5 cut it to 0.006%, at 2.5 times the time points.

| Row | Specification | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| isolation_tt, isolation (stage) | at least 40 dB at tt, 34 dB | 75.5 dB | no figure | 77.4 dB | met at tt; pending at ss_cold |
| function_tt, function (stage) | at most 1% at tt, 2% | 0.461% | no figure | 1.041% | met at tt; pending at ss_cold |
| wake (stage) | at most 1000 ns | 455 ns | no figure | 435 ns | pending at ss_cold |
| power (stage) | at most 9 mW at tt | 3.88 mW | | 6.33 mW | met |
| powerdown_current (sleep) | at most 5 uA at ff_hot | 0.39 uA | 0.29 uA | 24.4 uA | unmet, pending |
| offset_x0 (offset) | sigma at most 4 mV | 4.80 mV | | | unmet, pending |
| offset_x1r, x1i, x2, w (offset) | sigma at most 4 mV | 3.54, 3.15, 3.74, 3.73 mV | | | met |
| weight_error (weight) | within +-0.015 | -0.0060 | -0.0392 | +0.0313 | met at tt, pending |
| weight_error_mismatch (weight, 10 samples) | within +-0.015 | -0.0078 to +0.0110 | to -0.0457 | to +0.0351 | met at tt, pending |
| droop (hold) | at most 1 mV at ff_hot | 0.0003 mV | 0.0003 mV | 0.001 mV | met |
| bias_startup (bias) | at most 300 ns | 155 ns | 174 ns | 112 ns | met |
| noise_x0 (noise), stretch | at most 600 uV | 433 uV | 360 uV | 509 uV | met; an estimate from .noise plus kT/C |
| model_agreement, isolation_model | | | | | not built yet |
| sequencer_bench, _reset, _setup, _hold, _route | | | | | not built yet |

The project's own rows hold cases from the design review:

| Row | Bound | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| dr1_tracking_symmetry (track) | within +-0.2% at ss_cold | | 0.056% | | met |
| dr2_reload_memory (stage) | within +-0.1% | -0.027% | no figure | +0.001% | pending at ss_cold |
| dr4_weight_compression (weight) | within +-0.3% | -0.15% | -0.29% | -0.10% | met |
| dr7_ready_late (bias) | at least 0 ns | 284 ns | 468 ns | 185 ns | met |
| dr7_ramp_1us, dr7_ramp_1ms (bias_ramp) | at least 0 ns | 286 ns, 105 us | 615 ns, 89 us | 218 ns, 129 us | met |
| break_before_make, _late (phase) | 0.3 to 1 ns | 0.56 to 0.68 ns | 0.71 to 0.83 ns | 0.47 to 0.58 ns | met |

Power is specified at tt only, and the ss_cold cell is empty for the reason above. Every figure of a
`make check` run is also in `build/signoff/ansdft4/report.json`.

## Ports

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | sample stream, 0.9 V common mode, ±100 mV differential full range, changing on the falling clock edge |
| clk | in | 100 MHz clock; a frame is four slots starting on a rising edge |
| pd | in | power-down, active high, asynchronous; the clock is gated off inside |
| coef0..coef2 | in | coefficient code of W, registered at each frame start: 0 to 4 give 0, 0.375, 0.708, 0.917 and 1; 5 to 7 give 1 |
| x0p, x0n | out | Re X(0)/2 |
| x1rp, x1rn | out | Re X(1)/2 |
| x1ip, x1in | out | Im X(1)/2 |
| x2p, x2n | out | Re X(2)/2 |
| wp, wn | out | W = c·Re X(1)/2 |
| valid | out | high while the frame being read is good; low from power-down until the outputs have settled |
| vdd, vss | supply | 1.7 to 1.9 V |

The gain from one input sample to an output is 0.47 at tt, 0.38 at ss_cold and 0.53 at ff_hot
against the 0.5 of the half transform (offset testbench, schematic, no mismatch). Outputs are taken
at the falling clock edge in slot 3 of each frame, one frame and 3.5 slots after
the frame's first sample. Each output is specified into 200 fF.

## Building and testing

```
make          # xschem netlists of the leaf cells, the sequencer synthesised to sky130_fd_sc_hd cells
make check    # the project's own tests, then signoff run signoff/ansdft4.toml
make demo     # the stage at tt, its five outputs printed frame by frame with valid
```

`make check` is the test command, and `.ci/run` runs it. It needs the tools of this machine:
ngspice, xschem, Yosys with read_slang, Python 3 with NumPy and pytest, the sky130A PDK under
`$PDK_ROOT`, and `signoff`.

`signoff` is the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed
off. Until then every limit not yet met, and every part not yet built, stands in `signoff/pending`
with its reason, and `signoff run` ends SIGNOFF OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: bias, sample_cell, phase_driver, adder, weight_unit, follower |
| spice/ | delay_line, matrix and the top cell ansdft4, hand-written SPICE |
| rtl/ | the sequencer in SystemVerilog and its synthesis script |
| benches/ | ngspice testbenches, one per figure group |
| ansdft4/ | measurement code that the testbenches' post scripts call, and the stage stimulus |
| tools/ | netlist conversion for the synthesised sequencer, testbench run times |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
