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

The stage runs as two decks side by side at each corner, each from its own release: a function deck
(the wake-up lead, reloads at alternating sign, every code, two half-scale tones) and a tone deck (the
25 MHz tone at four phases), with the sequencer co-simulated and the matrix simulated from its layout
(capacitance extraction). Every figure below comes from the clean-clone CI run of af0f3a2, whose
whole sign-off table is in doc/datasheet_rows.rst. Model rows come from the Python model with its
block runs at the corner, logic rows from the sequencer's Icarus and OpenROAD runs. Offsets are the
sample sigma of 20 fixed-seed mismatch samples on the extracted core (the matrix from its
extraction), except offset_x0_schematic, which runs the same testbench on the schematic netlists
over 80 samples (make offset-schematic, doc/offset_schematic.md). Each is referred to one input
sample by the gain that the offset testbench measures with the co-simulated sequencer, and each
lane's offset is its output with zero input averaged over one frame of each bank. The tighter
reruns of the stage (make stage-tight) and its kit-cell form (make stage-cells), recorded in the
design notes, were made before the load windows were lengthened and have not been repeated since.

| Row | Specification | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| isolation_tt (stage, tone) | at least 40 dB at tt | 79.6 dB | | | met |
| isolation (stage, tone) | at least 34 dB | 79.6 dB | 71.4 dB | 87.2 dB | met |
| function_tt (stage) | at most 1% at tt | 0.187% | | | met |
| function (stage) | at most 2% | 0.187% | 0.293% | 0.268% | met |
| wake (stage, function) | at most 1000 ns | 465 ns | 605 ns | 385 ns | met |
| power (stage, tone) | at most 9 mW at tt | 4.79 mW | 2.97 mW | 7.61 mW | met; the logic's share (about 0.1 mW at tt) is not drawn by the co-simulated sequencer |
| powerdown_current (sleep) | at most 5 uA at ff_hot | 0.32 uA | 0.30 uA | 1.31 uA | met |
| offset_x0 (offset, extracted core) | sigma at most 4 mV | 3.15 mV | | | met |
| offset_x0_schematic (offset, schematic, 80 samples) | sigma at most 4 mV | | 3.89 mV | 3.73 mV | met; the 20 locked seeds alone read 4.21 and 3.96 mV |
| offset_x1r, x1i, x2, w (offset, extracted core) | sigma at most 4 mV | 3.01, 3.12, 4.04, 3.57 mV | | | met but x2, which is unmet and pending |
| weight_error (weight) | within +-0.015 | -0.0063 | -0.0072 | +0.0083 | met |
| weight_error_mismatch (weight, 10 samples) | within +-0.015 | -0.0073 to +0.0061 | -0.0085 to -0.0060 | +0.0065 to +0.0098 | met |
| droop (hold) | at most 1 mV at ff_hot | 0.0002 mV | 0.0002 mV | 0.0005 mV | met |
| bias_startup (bias) | at most 300 ns | 155 ns | 174 ns | 112 ns | met |
| noise_x0 (noise), stretch | at most 600 uV | 610 uV | 512 uV | 697 uV | stretch, unmet at tt and ff_hot |
| isolation_model (model) | at least 34 dB | 52.3 dB | 47.5 dB | 58.4 dB | met |
| model_agreement (agreement, 2 mismatch samples a corner) | within 3 dB | 0.17, 0.10 dB | 2.72, 2.91 dB | 1.20, 0.82 dB | met; at ss_cold the transistors read 49.7 and 52.1 dB |
| sequencer_bench (sequencer) | no failed check | 0 | | | met (logic) |
| sequencer_reset (reset) | no unknown output | 0 | | | met (logic) |
| sequencer_setup, _hold (flow) | at least 0 ns at slow and fast, 5% derate | 0.175 ns, 0.111 ns | | | met (logic, routed) |
| sequencer_route (flow) | no violation | 0 | | | met (logic) |

The project's own rows hold cases from the design review:

| Row | Bound | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| dr1_tracking_symmetry (track) | within +-0.2% at ss_cold | | 0.054% | | met |
| dr2_reload_memory (stage, function) | within +-0.1% | -0.0075% | -0.0474% | -0.0072% | met |
| memory_pct (stage, function), printed | | 0.0093% | 0.167% | 0.0075% | share of the previous frame in the next |
| dr4_weight_compression (weight) | within +-0.3% | -0.086% | -0.156% | -0.070% | met |
| offset_x0_corners (offset, extracted core) | sigma at most 4 mV | | 3.30 mV | 3.12 mV | met |
| dr7_ready_late (bias) | at least 0 ns | 127 ns | 275 ns | 86 ns | met |
| dr7_ramp_1us, dr7_ramp_1ms (bias_ramp) | at least 0 ns | 195 ns, 105 us | 365 ns, 89 us | 190 ns, 129 us | met |
| dr7_stage_ramp (stage) | at least 0 ns at ss_cold | | 160 ns | | met |
| dr17_pulse_5ns, _20ns, _100ns (bias) | at least 0 ns | 43, 37, 37 ns | 170, 163, 163 ns | 44, 37, 37 ns | met |
| weight_startup (bias) | at most 500 ns | 212 ns | 308 ns | 250 ns | met |
| valid_spare_frames (stage, function) | at least 80 ns | 120 ns | 120 ns | 160 ns | met |
| break_before_make, _late (phase) | 0.3 to 1 ns | 0.58 to 0.71 ns | 0.73 to 0.87 ns | 0.49 to 0.62 ns | met |
| isolation_model_mismatch (model, 3 samples at tt), stretch | at least 34 dB | 48.6 to 49.5 dB | | | stretch, met |
| offset_w_code1, _code2, _code3 (offset, extracted core), stretch | sigma at most 4 mV | 5.88, 4.31, 3.98 mV | | | stretch, unmet at codes 1 and 2 |

The offset testbench at ten times its tolerance (make offset-tight), run before the adder loads grew
to 800 um2 and not repeated since, moved offset_x0 at ss_cold by 0.001 mV. offset_x0_schematic meets
its limit at ss_cold by 2.7%, less than the spread of a sigma of 80 samples (about 8%). In mismatch
sample 18 at ss_cold the bias's ready never rises, so the stage would not start; the offset
testbench takes the sequencer's ready from a bench source, and the fault stands in signoff/pending
(ready_mismatch_ss_cold).

The drawn matrix is judged alone in signoff/matrix.toml: zero DRC errors in KLayout and Magic, an
LVS match, and its lane leakage on the extracted netlist (at least 55 dB, a share of the 40 dB that
leaves most of it to mismatch and tracking) above 140 dB at every corner. The outputs are 0.793 (tt),
0.683 (ss_cold) and 0.836 (ff_hot) of the half transform (one fitted gain, from the stage testbench
with the logic co-simulated). Power is specified at tt only. Every figure of a `make check` run is
also in `build/signoff/ansdft4/report.json`, and doc/crossed_corners.rst holds the block testbenches
at four crossed corners.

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

Outputs are taken at the falling clock edge in slot 3 of each frame, one frame and 3.5 slots after
the frame's first sample. Each output is specified into 200 fF.

## Building and testing

```
make          # xschem netlists, the sequencer as sky130_fd_sc_hd cells, the drawn matrix and its LVS netlist
make check    # the project's own tests, then signoff run on signoff/matrix.toml and signoff/ansdft4.toml
make demo     # the stage's tone deck at tt, its five outputs printed frame by frame with valid
make stage-tight stage-cells  # the stage's decks at tighter tolerances, and with the logic as kit cells
make offset-tight  # the offset testbench at ten times its tolerance, 20 samples at ss_cold
make offset-schematic  # the offset testbench on the schematic netlists, 80 samples at ss_cold and ff_hot, into doc/offset_schematic.md
make layout   # also doc/matrix_layout.png
make crossed  # block testbenches at four crossed corners, into doc/crossed_corners.rst
make sequencer-bench reset-test flow  # the sequencer against its cycle model, its reset test, its OpenROAD flow
make datasheet  # doc/datasheet_rows.rst and the datasheet's curves, from the last whole sign-off run
```

In the stage's decks the sequencer is co-simulated: its kit-cell netlist runs in Icarus inside
ngspice (d_cosim), with the cell delays that OpenSTA writes from the kit's Liberty nearest each corner
(tt_025C_1v80, ss_n40C_1v76, ff_100C_1v95), and its outputs reach the phase drivers through bridges with
the driving cells' edges. The kit-cell form of the same netlist runs in the sleep testbench, and in the
stage under `make stage-cells`. A co-simulated sequencer draws no supply current, so the stage's power
figure leaves out the logic's share, which `make stage-cells` gives.

`make check` is the test command, and `.ci/run` runs it. It needs the tools of this machine:
ngspice with its XSPICE code models and the Icarus shim, xschem, Magic, Yosys with read_slang, Icarus
Verilog (the version whose libvvp ngspice loads), OpenSTA, OpenROAD-flow-scripts under
`$FLOW_HOME`, Python 3 with NumPy and pytest (and Matplotlib for `make datasheet`), the sky130A PDK
under `$PDK_ROOT`, and `signoff`.

`signoff` is the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed
off. Until then every limit not yet met, and every part not yet built, stands in `signoff/pending`
with its reason, and `signoff run` ends SIGNOFF OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: bias, sample_cell, phase_driver, adder, weight_unit, follower |
| spice/ | delay_line, matrix and the top cell ansdft4, hand-written SPICE, and the co-simulated sequencer |
| layout/ | the Magic script that draws the matrix, and the script of its picture |
| rtl/ | the sequencer in SystemVerilog, its synthesis script, and the wrapper that co-simulates its netlist |
| tb/ | the sequencer's Icarus testbenches: against the model's vectors, and the reset test |
| flow/ | the sequencer's OpenROAD flow: configuration, constraints and report script |
| model/ | the Python model of the stage, its block runs, the model and agreement testbenches, and the sequencer's cycle model |
| benches/ | ngspice testbenches, one per figure group |
| ansdft4/ | measurement code that the testbenches call, the stage's parts and their stimulus |
| tools/ | netlist conversion and cell delays of the synthesised sequencer, testbench core-minutes, the crossed corners, the stage's reruns, the datasheet's tables and curves |
| signoff/ | the sign-off configurations (ansdft4, matrix), the locked limits and the pending list |
| tests/ | the project's own tests, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review and design notes |
