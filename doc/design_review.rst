Design review
=============

The plan of the stage was reviewed before design work by readers who had no part in it, working
concrete cases through it and recomputing its budgets. A second reading added DR11. DR12 is a change
to the plan's weight unit that the first stage runs called for, entered here as the plan's faults
are. DR13 to DR20 come from a review of the first landed stage, read and run whole, and DR21 to DR27
from a review of the drawn core, the model and the corners, read with single runs beside it. DR28 and
DR29 are faults of the offset testbench and of the netlist it judged, found after that review. The
table keeps each failing case, its severity, the fix taken into the design, and the test or run that
covers it. The last column says whether that test has run, and where.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR1
     - At ss_cold an nfet_01v8_lvt switch of 10/0.15 um measures 7.4 kohm near 0.95 V, so tracking
       through 500 ohm leaves about 12% of a full-range step, and the residue depends on level.
     - fatal
     - Transmission gates of nfet_01v8_lvt and pfet_01v8_lvt, 40 um each, at most 400 ohm from
       0.85 to 0.95 V at ss_cold.
     - Testbench ``track``: opposite full-range steps at both ends of the range leave residues equal
       within 0.2% at ss_cold.
     - Run: residue difference 0.056% at ss_cold, met (row dr1_tracking_symmetry, schematic).
   * - DR2
     - The tracking residue is a memory of what the same cell held eight slots earlier, which a fitted
       gain cannot absorb.
     - serious
     - The bank read in the last frame stays on its read lines through eq, so its holds are zeroed
       before they reload and the residue becomes a gain common to every cell.
     - Testbench ``stage``: each frame whose cells reload with alternating sign against the settled
       repeating frame of that sign, within 0.1% of the X(0) full range. A share of any earlier
       frame, in the cells or in the readout, shows there.
     - Run (schematic): -0.027% at tt and +0.001% at ff_hot, met. No figure at ss_cold (pending).
       The same run found about 1% of the previous frame carried through the adders' gate-drain
       capacitance onto the read lines, mended by cascodes (see the design notes).
   * - DR3
     - Offset was budgeted at the read line, not at the input pin. The charge-sharing factor 1 + r
       and the W lane were missing, and 20 samples give sigma to about 16%.
     - serious
     - Every lane is budgeted at the input pin with 1 + r, W included. Pairs near 60 um2, load drop
       near 0.25 to 0.3 V, holds of 1 to 1.5 pF, r printed.
     - Testbench ``offset``: 20-sample rows, r of each read line printed.
     - Run at tt with 20 samples (extracted matrix): X(0) 3.28 mV, met. X1r 4.11, X1i 4.04, X2 4.09
       and W 4.26 mV, unmet (pending). r is 0.42, above its 0.35 budget. The 100-sample make target is
       not built yet.
   * - DR4
     - Plain weight-unit pairs compress by about 4% at the full Re X(1) swing.
     - serious
     - Split-tail degeneration on every unit, peak signal current at most a quarter of the tail.
     - Testbench ``weight``: each code's gain at small and full swing agree within 0.3%.
     - Run (schematic): -0.15% at tt, -0.29% at ss_cold and -0.10% at ff_hot, met (row dr4_weight_compression).
   * - DR5
     - W/Re X(1) is the weight unit's absolute gain, which the constant-gm bias does not hold by
       itself.
     - serious
     - Units degenerated so that the gain is a res_high_po ratio, the bias cell inside the weight
       testbench, budget 1.003 +- 0.006.
     - Rows weight_error and weight_error_mismatch.
     - Run: met at every corner and in every mismatch sample (see DR13). The 100-sample run is not
       built yet.
   * - DR6
     - About 14 pF of tail gates on one vbn delay the bias, and a start-up figure judged against its
       own end value passes a dead bias.
     - serious
     - Each block makes its own vbn from a mirrored current. The bias testbench carries the real
       load and fails unless the current passes half its design value within 1 us. The stage holds
       its constant pattern 1.5 us and fails unless its last four frames agree within 0.05%.
     - Testbench ``bias`` at every corner, and the planted fault bias_startup_cut, which cuts the
       start-up kick and must fail bias_startup.
     - Run (schematic): start-up 112 to 174 ns over the corners, met. The stage's last four constant
       frames agree at every corner in the latest run. The planted fault is built and caught by
       ``signoff run``.
   * - DR7
     - Power-up with pd low leaves the sequencer without reset, so valid can be high with no bias.
     - serious
     - A ready detector in the bias cell. The sequencer is held in reset by pd or by ready low and
       counts its wake-up frames from ready.
     - Testbench ``bias_ramp`` with 1 us and 1 ms supply ramps and pd low. The stage's ramp part at
       ss_cold (row dr7_stage_ramp). The Icarus reset test is not built yet.
     - Run (schematic): ready 185 to 468 ns after the current is within 10% on pd release, 218 to 615 ns after it on a 1 us ramp, and 89 to 129 us on a 1 ms ramp, all met. The stage ramp gives 160 ns at ss_cold. The reset test is not built yet.
   * - DR8
     - An isolation figure from one tone phase misses lane gradients at 90 degrees from it.
     - serious
     - The tone runs at 0, 180, 90 and 270 degrees. A bin's leakage is the root sum of squares of
       its responses at 0 and 90 degrees.
     - Unit test ``test_lane_gradient_direction_does_not_move_isolation``: gradients at 0, 30, 45
       and 90 degrees give isolation within 0.1 dB.
     - passes in CI
   * - DR9
     - The agreement row would compare a noisy model with a noiseless transient near its numerical
       floor.
     - serious
     - The agreement runs the model without noise on the frames of the transistor run.
     - Agreement testbench, with the model, printing the model with noise on and off.
     - Run (whole run of e21a890, extracted matrix, stage at reltol 1e-5, trtol 100 and a 0.05 ns
       step bound): 5.2 dB (tt), 24.5 dB (ss_cold) and 31.0 dB (ff_hot), unmet (pending).
       Transistors 90.5, 67.3 and 90.3 dB; the model 85.2, 91.8 and 59.3 dB without noise and 67.9,
       64.5 and 57.9 dB with it. At reltol 1e-4 the transistor figure was the floor (19.7 and 16.5 dB
       then), and at a 0.1 ns step bound it was 70.4 dB at tt. The model's delay-line run opens ideal
       5 ns load windows where the sequencer's are shorter, and its fit took the read-line share of r0
       partly from a start-up frame (pending).
   * - DR10
     - CI does not fit in its time with the offset testbench on the whole stage.
     - serious
     - The offset testbench runs at block level, and planted faults aim at short rows.
     - CI prints the run time of every testbench run.
     - CI prints every run time. The stage takes about 38 minutes a corner, well above the 8 minutes
       planned, and sets the length of CI, near 40 minutes. A tighter transient tolerance than the
       one used would lengthen it further. With the extracted matrix, the agreement testbench and
       the stage at reltol 1e-5 with trtol 20 a whole run took over two hours and CI stopped it. At
       trtol 100, with KLU in the block testbenches and the stage's decks at lower priority, the
       clean-clone CI of 172e70f took 103 minutes. With the 0.05 ns step bound that of e21a890 took
       135 minutes, with three other long runs beside it, and its stage decks were held back by
       their lower priority, which is now removed. Both are far above the 35 aimed at (pending).
   * - DR11
     - The order of sel[3:0] was undefined. If the sequencer and the weight unit read it in opposite
       orders, codes 1 to 3 give 0.083, 0.292 and 0.625, and no testbench sees it: the weight
       testbench has no sequencer and the stage testbench ran at one code.
     - serious
     - sel0, sel1, sel2 and sel3 switch 9, 8, 5 and 2 units, high selecting the input, in both the
       sequencer and the weight unit. The stage testbench steps the coef pins through codes 0 to 7
       over its pseudo-random frames, and its frame error counts W against the ideal coefficient.
     - Testbench ``stage``, row function_tt.
     - Sequencer and weight unit follow the stated order. Stage run at tt (schematic): codes 0 to 7
       over the pseudo-random frames, frame error 0.461%, met.
   * - DR12
     - The plan ties an unused weight segment's gates to vcm (0.9 V), 0.6 V below the common mode of
       the Re X(1) adder output that a used segment takes. Every code change then moves the sources
       of the switched units, and the drains of their tails, by about 0.55 V. The tails' gate-drain
       capacitance kicks the shared vbn, and W settles with a time constant near 180 ns, still 0.4%
       off 50 ns after the change.
     - serious
     - Unused segments take a replica of the adder's output common mode (one unit tail into
       res_high_po from vdd) instead of vcm, and the weight unit's vbn node is made fast (shorter
       tails on a diode of four tails fed 20 uA).
     - Testbench ``stage``: frames after each code change count in the frame error, and the last
       constant frames must agree within 0.05%. Testbench ``weight`` steps the code at every state.
     - Run (schematic): weight testbench met at tt. Stage at tt: wake-up 455 ns, frame error
       0.461% with the codes stepping, met.
   * - DR13
     - W/Re X(1) followed the weight units' gm: code 4 read 0.965 at ss_cold and 1.030 at ff_hot, so
       weight_error was -0.039 and +0.031 there.
     - serious
     - The units take their tails from a beta multiplier inside the weight unit, built from devices
       of the units' W/L and strips of their R_deg, so gm·R_deg of the units is held and the gain is
       a strip ratio. The adder's load drop is set near the weight unit's, so the two followers of
       W and Re X(1) sit at one common mode.
     - Rows weight_error and weight_error_mismatch at three corners, with the bias cell and the
       extracted matrix in the weight testbench.
     - Run (whole sign-off run, extracted matrix): -0.0063 (tt), -0.0072 (ss_cold), +0.0085 (ff_hot); 30 mismatch samples from -0.0085 to +0.0100, met.
   * - DR14
     - The stage's figures sat on its time grid: constant frames scattered by 0.035% (tt) and 0.045%
       (ss_cold), so ss_cold gave no figure.
     - serious
     - A bound of 0.05 ns on the time step over the whole stage run, and reltol 1e-5 with trtol 100.
       The stage runs one deck at each corner from its release (wake-up lead, reloads, every code and
       the tone), and at ss_cold the ramp part beside it. Every load window opens from a flip-flop,
       as the read phases do.
     - Testbench ``stage`` at three corners. A rerun of the tone part at a tenfold tighter tolerance.
     - Run (extracted matrix): at reltol 1e-4 the tone gave 63.1 dB at tt, and 86.5 dB at 1e-5, so
       1e-4 was the floor. At trtol 100 a 0.1 ns bound left the ss_cold constant frames 0.055% apart
       and isolation at tt at 70.4 dB; at 0.05 ns the frames agree within 0.0085% at ss_cold and
       0.0016% at tt, where the tone gives 90.5 dB. The whole run of e21a890 gives every stage figure
       at the three corners (isolation 91.6, 67.8 and 90.9 dB, every settling check met). The tone
       part rerun at reltol 1e-6 (same deck and step bound) moved isolation from 90.5 to 85.4 dB at tt and from 67.3 to
       68.4 dB at ss_cold, more than the 1 dB asked (pending): near 85 to 90 dB the tt figure is the
       transient's own floor, far above the 40 dB limit but not resolved to the 3 dB of the agreement
       row.
   * - DR15
     - X(0)'s offset miss was one sample (seed 8, 15.0 mV).
     - serious
     - Seed 8 was the X(0) adder's four pairs drawing their mismatch in one direction (-7.3 mV, 3.6
       sigma), shown by a rerun with those draws set to zero (3.6 mV). r was cut from 0.53 to 0.40 by a
       1.48 pF hold and R_deg of 3.6 k. r stays above its 0.35 budget.
     - Rows offset_x0 to offset_w, 20 samples at tt.
     - Run at tt: X(0) 3.28 mV, met. X1r, X1i, X2 and W 4.04 to 4.26 mV, unmet (pending): the faster adder that DR13 and DR18 called for costs offset. r is 0.42.
   * - DR16
     - The phase drivers leaked 23.6 of the stage's 24.4 uA at ff_hot in power-down.
     - serious
     - The turn-on devices of every driver sit on rails cut in power-down by a header and a footer,
       so every off device has a second off device in series. Every switch stays open.
     - Row powerdown_current at ff_hot, and its every-corner stretch row.
     - Run (sleep testbench): 0.92 uA at ff_hot, met, and under 5 uA at every corner.
   * - DR17
     - After a 5 or 20 ns pd pulse, ready rose before the core current was back.
     - serious
     - The lag node of the ready detector is emptied in power-down, and its mirrors are returned to
       zero current.
     - Testbench ``bias``: pulses of 5, 20 and 100 ns from settled operation at every corner (rows
       dr17_pulse_5ns, dr17_pulse_20ns, dr17_pulse_100ns). Testbench ``stage_ramp`` at ss_cold
       (row dr7_stage_ramp).
     - Run: ready 36 ns or more behind the current after every pulse at every corner, met (the previous bias cell gave -60 ns at ff_hot). Stage ramp at ss_cold: 160 ns on a run with the matrix from its schematic.
   * - DR18
     - Adder lanes compressed at full range (2.6% at tt, 4.9% at ss_cold), which the fs/4 tone cannot
       see.
     - serious
     - Tails of 45 uA with R_deg of 3.6 k and a 2.0 k load. The peak signal current stays above a
       quarter of the tail, because a larger R_deg raises the tails' share of the offset and a lower
       gain would have the cascodes, whose gates sit on vdd, leave saturation at ff_hot.
     - Testbench ``matrix`` (signoff/matrix.toml) prints each lane's full-range compression on the
       extracted matrix. The model carries each lane's compression into its two-tone record.
     - Run (matrix testbench, extracted): compression 0.6% to 0.7% over the corners. The quarter of
       the tail is not met (about 36% at ss_cold by estimate, pending). Model testbench: the two
       half-scale tones set isolation_model (52.1, 46.9 and 54.4 dB, met). Agreement on the two
       tones at reltol 1e-4: 0.043% (tt) and 0.065% (ss_cold) of X(0) full range after one fitted
       gain.
   * - DR19
     - W's offset was judged at code 4 alone, and grows as 1/c at lower codes.
     - moderate
     - The offset testbench refers W's offset at codes 1 to 3 to each code's own gain.
     - Stretch rows offset_w_code1, offset_w_code2 and offset_w_code3, 20 samples at tt.
     - Run at tt: 5.96, 4.59 and 4.32 mV at codes 1 to 3 (stretch rows, not met).
   * - DR20
     - The noise testbench had resistors for the read switches and a stand-in for the bias cell.
     - moderate
     - The noise testbench runs the bias cell, the delay line with its switches and drivers, the
       matrix and every follower. Each read line takes its DC level from the input common mode
       through a 1e9 H inductor, open across the band, because .noise computes its own operating
       point.
     - Stretch row noise_x0 at three corners.
     - Built. At the crossed corners, with the extracted matrix: 576 to 682 uV, missed above 600 uV
       at the two hot corners. At the locked corners (noise testbench of a clean-clone sign-off run,
       extracted matrix): 610 uV at tt, 512 uV at ss_cold and 696 uV at ff_hot, missed at tt and
       ff_hot.
   * - DR21
     - The drawn matrix's rails set its isolation, which the capacitance-only extraction hides: with
       resistance extracted, 45.9 dB on X(0) at tt at DC, the column's tails at 88.1 to 90.4 uA along
       one 0.4 um vss trunk.
     - serious
     - Each column its own wide, meshed vss with pins at both ends, each tail referenced to its own
       source, outputs tapped where the loads join; the matrix's row judged on a resistance
       extraction.
     - signoff/matrix.toml: matrix_isolation at least 55 dB on the rc extraction at three corners,
       the tail currents of one column printed.
     - Open, with the matrix redraw.
   * - DR22
     - Tone frames followed a frame that straddles two phases, and the reload memory (0.04 to 0.15%
       of the previous frame) set the ss_cold isolation near 68 dB, which the model, treating frames
       as independent, put at 92 dB.
     - serious
     - The tone runs in a deck of its own, four frames a phase, and isolation reads the last two
       whole frames of each phase after the first whole frame that follows a change is dropped. The
       function deck prints memory_pct, fitted from the frames around its sign-alternating blocks,
       and the model carries a one-frame memory term fitted from its delay-line run.
     - Testbench ``stage`` (isolation and memory_pct at three corners); testbench ``agreement``.
     - See the README's results for the run.
   * - DR23
     - The agreement was judged where neither side resolves isolation: the transistors' figure at
       nominal is the transient's own floor.
     - serious
     - model_agreement runs at two fixed-seed mismatch samples a corner. Every block-run deck
       instantiates the stage's blocks in the stage's order, so a seed draws the same sample in the
       transistor tone deck and the block runs, and each deck prints the threshold draw of four
       devices (a sample-cell switch, an X(0) pair finger, a weight-unit pair, the W follower),
       which must agree before the figure is printed.
     - Testbench ``agreement`` at two samples a corner; a run with seed 3 in which four decks drew
       equal values and one more device ahead of the bias changed every draw.
     - Run (clean-clone CI of 8eeb976, extracted matrix): 0.52 and 0.26 dB at tt, 1.16 and 0.98 dB
       at ff_hot, met; 5.39 and 3.57 dB at ss_cold, unmet (pending). Every deck drew the same values.
   * - DR24
     - CI did not fit: each stage deck took 81 to 86 core-minutes and a whole run 525 to 661.
     - serious
     - The logic co-simulated in Icarus with the Liberty delays of the corner; the stage as a
       function deck and a tone deck side by side; each deck at the tolerances its figures need,
       loose through the wake-up and tighter where frames are read; each bench's core-minutes
       printed by CI against the budget.
     - CI on a clean clone, each bench's core-minutes printed; the reruns of make stage-tight and
       make stage-cells.
     - See the design notes (Stage verification cost) for the measurements and the run.
   * - DR25
     - Four lanes miss the offset limit (4.04 to 4.26 mV at tt, 20 samples): each X(1) adder sums two
       idle pairs, and each pair's tail mismatch passes through R_deg.
     - serious
     - Larger tails and the idle pairs' offset kept out of the X(1) lanes; the matrix redrawn.
     - Offset rows, 20 samples.
     - Open for Re X(2), 4.04 mV at tt; the other lanes met with larger adder loads.
   * - DR26
     - Statements of the datasheet, this table, the notes and a layout comment disagree with the
       files and the last whole run.
     - moderate
     - Each statement brought in line.
     - Read at review.
     - Open.
   * - DR27
     - W's gain follows the resistor corner: at ff, 1.7 V, 85 C the worst code error is -0.0114 with
       res and cap high and +0.0153 with them low.
     - moderate
     - Find and remove the absolute-resistance term.
     - Weight testbench at ff, 1.7 V, 85 C with res high and low, as rows of the project.
     - Open.
   * - DR28
     - Offsets were referred by the testbench's ideal load windows, 12% above the stage's gain at
       ss_cold, and judged at tt alone.
     - serious
     - Testbench on the co-simulated sequencer; flip-flops close the load windows.
     - Row offset_x0_corners.
     - See the README's results.
   * - DR29
     - Offset rows ran on the extracted core; on the schematic Re X(0) read 4.03 mV (ss_cold, ff_hot).
     - moderate
     - Adder loads of 800 um2.
     - Row offset_x0_schematic, 80 samples.
     - Met, 3.89 mV.
