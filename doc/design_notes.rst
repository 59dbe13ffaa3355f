Design notes
============

Each entry is a design failure met while the stage was built, with its cause and the fix.

Delay line
----------

pfet_01v8_lvt at L = 0.15 um does not simulate
   The kit's pfet_01v8_lvt models have no bin below L = 0.35 um. Every pfet_01v8_lvt switch is
   drawn at L = 0.35 um.

Read-line ratio r of 0.37 to 0.40
   With a 1.2 to 1.33 pF hold, closing the output gate drew its own channel charge from the hold and
   the line, which added about 0.12 to r. A dummy transmission gate on each hold, driven by the
   opposite read phase, returns that charge. r is now 0.26 at tt with a 1.17 pF capacitor, and
   tracking is unchanged.

Break-before-make delay too long
   The first phase_driver delayed turn-on by 1.4 to 1.75 ns, and still 1.05 ns at ss_cold once the
   dummies doubled the rd load. Delay inverters at L = 0.75 um and equal output stages give 0.47 to
   0.83 ns over the corners.

Phase drivers leaked in power-down
   The drivers kept their L = 0.15 um output stages powered in power-down, and with every switch
   open the devices that would turn a switch on are the ones that are off. At ff_hot one driver drew
   2.16 uA and the eleven about 23.6 uA of the stage's 24.4 uA. The turn-on pull-ups now hang on a
   rail fed by a pfet header and the turn-on pull-downs on one fed by an nfet footer, both off in
   power-down and twice the width of what they feed, so every off device has a second off device in
   series. A driver alone draws 48 nA at ff_hot, and the sleep testbench gives 1.24 uA for the stage.
   Only turn-on edges pass the header or footer, so break-before-make grows a little, to 0.49 to
   0.87 ns over the corners.

Equaliser too weak
   A 20 um equaliser left 0.55% of the old sample on a read line at ss_cold. At 40 um of each type,
   split into mirrored halves so both lines of a pair see the same junction area, 0.05% is left.

Unequal tracking residues from the test itself
   The up and down steps of the tracking testbench started from holds at different common modes and
   differed by 0.10% at ss_cold. A priming load window before the first step brings the difference to
   0.056%.

Bias
----

Output mirrors slowed the core loop
   The ten output mirrors first hung on the core's pfet gate node. They now hang on a separate
   output bank fed by a one-unit copy of the core, so their capacitance stays off the loop.

False ready after release
   The ready comparator first used a pfet copy on vbp, which moves before vgn. It is now built from
   vgn-driven devices only.

Ready threshold drifted over the corners
   Finger widths and drain voltages differed from the core's. Every nfet of the core and comparator is
   now built from one 5/4 um unit, with drain voltages aligned.

Replica disturbed the core at start-up
   The large replica transistor sat in triode on the decision node, and its channel charge and gate
   coupling into vgn gave a false ready and a 10% current bump. Both comparator sides are now mirrored
   onto the decision node.

Start-up kick overshot or stalled
   A kick controlled by the ready comparator overshot to 2.6 times the final current, and a
   self-limiting kick from vdd into vgn stalled near 3 uA. A strong kick is now ended by an early
   detector.

Ready chattered when the kick ended
   Cutting the early detector at its pfet source pulled the replica mirror's gate and the core. The
   detector is now switched at its drain.

Ready threshold mismatch near 7%
   Too wide for a 0.9 to 1.0 window. The threshold is set near 0.75 of the final current, with a
   deliberate lag on the ready side and a headroom guard that reads a low supply as not ready.

False ready on a 1 us supply ramp at ff_hot
   The loaded replica-side mirror node lagged. That node is now light and fast, and the ready side is
   slowed instead.

Ready followed vdd at 0.3 to 0.5 V
   The ready logic is now skewed to stay low while the supply is low.

Ready rose early after a short power-down pulse
   Power-down cleared the core and held z high, but the 1 pF lag node behind the ready comparator
   drained only through its own diode. After a pulse of 5 or 20 ns that node still held its charge,
   so ready rose as soon as pd fell. The bias testbench's pulses from settled operation showed ready
   60 ns (5 ns pulse) and 54 ns (20 ns pulse) ahead of the core current at ff_hot. An nfet now
   empties the lag node in power-down, and two pfets return the replica and ready mirrors to their
   zero-current state. Ready now trails the current by 36 ns or more after every pulse at every
   corner.

Ready came 480 ns after the current at ss_cold
   The 1 pF lag made ready rise 615 ns after release at ss_cold against 132 ns for the current, which
   left the stage's wake-up near 925 ns of its 1000 ns. A lag of 0.29 pF gives ready at 160 ns (tt),
   306 ns (ss_cold) and 119 ns (ff_hot), still behind the current at every corner, on pd release,
   after short pulses and on supply ramps of 1 us and 1 ms.

Core stayed dead on a 1 us ramp once wire loads were in
   The detector node powered up low, so the kick never fired. A capacitor from that node to vdd fixes
   it, at about 20 ns of start-up time.

vcm from vdd/2 has no margin
   vdd/2 spans 0.85 to 0.95 V over the supply. vcm now mixes vdd, with a weight near 0.2, with an
   nfet_01v8 diode near its zero temperature coefficient, so the diode's process shift cancels the
   supply shift.

Ready never rose in one mismatch sample at ss_cold
   The offset testbench, first built on the stage's own release, found the sequencer never started
   in mismatch sample 18 at ss_cold. The bias testbench with the same seed, whose bias is the first
   block as in the stage and so draws the same values, shows the bias current settled (175 ns) and
   ready never rising. Over the other 19 locked samples ready rose 197 to 608 ns after release at ss_cold,
   and at tt and ff_hot every sample rose after the current, with margins of at least 101 and 73 ns.
   The comparator's trip point lies too close to the final current for the mismatch of its small
   devices at ss_cold. Not mended; it stands in signoff/pending, and the offset testbench takes the
   sequencer's ready from a bench source.

Matrix, weight unit and followers
---------------------------------

Read-line ratio r above 0.35
   A pair of W·L = 60 um2 shows about 210 fF at its gate, because its source follows the gate by only
   about half (gm·R_L near 1.6). A body tied to the source saves 6%, and the cascodes now on every
   pair leave r where it was. With three gates per line and a 1.17 pF hold, r was 0.53 at tt. Smaller
   pairs would raise the offset, so the area is kept. A hold of 1.48 pF and R_deg of 3.6 k, which
   lets the source follow the gate more closely, bring r to 0.40, still above its 0.35 budget.

Weight-unit 2/gm is a fifth of R_deg
   With every unit current in the shared load and the drop held to the adder's 0.3 V, a tenth would
   need gm/I near 40. A pfet bleed would add about 1 mV of offset, so none is used, and the unit gain
   still depends on gm. This shows at ss_cold with the real bias cell (code 4 gain 0.957).

Weight-unit input capacitance slowed Re X(1)
   Wide units and their drain Miller effect gave 1.3 pF a side and 22 MHz on the X1r adder output.
   Units of W·L = 10 um2 and a smaller adder output capacitor give 0.72 pF and about 41 MHz.

Slow settling at code 1 at ss_cold
   Standard-threshold vcm gates hardly turned on, so unused units' gates floated. The vcm side of each
   segment switch is now nfet_01v8_lvt.

Follower noise dominated
   Noise sampled into 200 fF gave 569 uV at tt. 0.6 pF of MIM per side and a low-gm sink gave 433 uV
   in the noise testbench of that time, which fed four followers from one 10 uA output (see below).

Followers starved in the noise testbench
   The noise testbench fed four followers from one 10 uA output of a stand-in bias, so the X(0)
   follower's sink ran at 12.6 uA instead of near 50 uA. Its slow output pole cut off the adder's
   noise, and the estimate read low. The testbench now runs the bias cell itself, every block on its
   own output, and the delay line with its read switches.

Adder lanes compressed at full range
   With 30 uA tails and R_deg of 2.2 k, 2/gm was near half the lane denominator, and the Re X(1)
   lane lost 2.6% (tt) to 4.9% (ss_cold) of its gain at +-74 mV on the read lines. R_deg of 3.6 k
   alone took the loss to 3.0% at ss_cold and made the lanes slow, because the load had to grow to
   keep the gain, and with the extracted matrix the X1r output was still 2% short 30 ns into a frame
   at ss_cold. The tails now carry 45 uA, 4.5 times the local diode, with a 2.0 k load. The extracted
   matrix loses 0.6% to 0.7% over the corners, and the weight testbench settles.

W followed the adder's output common mode
   W and Re X(1) leave through two like followers, whose gain moves with their input common mode by
   body effect. With a 0.43 V drop on the adder loads the code-4 gain of W read 1.019 at ff_hot
   against 1.003 at ss_cold. A 2.0 k load puts the adder's drop at 0.36 V, near the weight unit's,
   and the spread over the corners fell to 0.6%.

Weight error at ss_cold with W 10/L 1 units
   The units' gm did not follow the constant-gm bias, giving -0.0189 with a stand-in bias. W 20/L 0.5
   units, deeper in weak inversion, gave -0.0137 with that stand-in. With the real bias cell the
   error at ss_cold is larger again.

Stage
-----

Stage testbench too slow
   The first stage run took over 40 minutes at tt, and with the real bias cell a run at reltol 1e-4
   had not finished after 75 minutes. Three causes were found by timing 300 to 1000 ns windows. A
   transient step of 0.1 ns also capped the internal step at 0.1 ns, so the step is now 1 ns and the
   truncation error sets the internal step. reltol 1e-5 doubled the time points, so the stage runs at
   the configuration's 1e-4. Once the sequencer runs, the stage needs about 18 time points a
   nanosecond on about 1,500 transistors, so the stage testbench also uses KLU (a third less time) and
   trtol = 20 (a quarter fewer time points). The stage now runs as three decks side by side (wake,
   function and tone), each from its own release, so its wall time is that of one 1.6 us deck. With
   the extracted matrix a deck took 80 minutes on a machine loaded with about 17 simulations, about
   twice the time with the matrix from its schematic. A rerun of the tone part at reltol 1e-5, for the
   numerical floor of the isolation figure, was started and stopped unfinished for time.

Valid one frame after the outputs settled
   With ready now 36 to 170 ns behind the bias current, the outputs settle in the frames that follow
   the first read, and valid, seven frames after the start, rose only 40 ns later at tt and ss_cold
   against the two frames asked. The three-bit count could not wait longer. The count is now four
   bits wide and valid rises nine frames after the start, 120 ns after the outputs settle at tt.

Stage decks still too long for CI
   With the extracted matrix each 1.6 us deck takes about 30 minutes of one core, and the wake part's
   1.5 us of constant frames repeated the lead that the function and tone parts already carry. Wake-up,
   valid and settling are now taken from the function part's lead, and the tone holds four frames a
   phase (the last three are used), so each corner runs two decks. At ss_cold the outputs were still
   0.13% from their final value at the end of a 780 ns lead, which failed the 0.05% settling check and
   pulled the tone isolation down to 63.5 dB, so the lead is 900 ns.

Isolation and settling read the transient's Newton error
   The tone part rerun at reltol 1e-5, all else equal, gave 86.5 dB of isolation at tt against 63.1 dB
   at 1e-4, and 70.9 against 63.5 dB at ss_cold. At 1e-4, X(0) and X(2) showed 0.05 mV of equal
   response at the 90 and 270 degree phases, and the constant frames scattered by 0.05 to 0.09%
   (banks A and B apart by about 0.05%), because every held sample carries Newton error near reltol
   times its 0.9 V common mode. With the 900 ns lead, ss_cold's last four constant frames then
   differed by 0.053% and failed the settling check. Gear integration at 1e-4 gave 78.3 dB but the
   same scatter, and reltol 3e-5 left banks 0.03% apart (73.9 dB). At 1e-5 the frames agree within
   0.004% at tt, so the stage testbench runs at reltol 1e-5, at about 1.8 times the time points.

CI ran over two hours
   The whole sign-off run did not finish within CI's two hours. At reltol 1e-5 and trtol 20 each stage
   deck took about 100 minutes of one core; seven stage decks and three agreement decks ran, the command
   benches start two or three simulations each, so more simulations ran than there are cores, and the
   agreement and model benches, listed last, started an hour in. An 820 ns window of the tone part at
   tt, eight runs side by side, took 1402 s at reltol 1e-4 and trtol 7 (constant frames within
   0.027%), 2033 s at 1e-5 and trtol 20 (0.0075%), 1322 s at 1e-5 and trtol 100 (0.009%), and 978 s
   at 2e-5 and trtol 100 (0.035%); a 1 ns step bound in place of 0.1 ns gave 1143 to 1853 s but 0.015
   to 0.05%. An iteration of the stage takes 18 ms against 9.5 ms for the offset testbench, which has
   the same analog blocks without the sequencer's 1,185 kit-cell transistors, and device evaluation
   is three quarters of the time. ngspice's device bypass made the offset run a fifth faster but moved
   the nominal offsets by up to 0.08 mV, so it is not used. The stage testbench now runs at reltol 1e-5
   with trtol 100; the offset, weight and delay-line runs take the same tolerances and KLU (the offset
   run 40% faster, its nominal offsets within 0.05 uV). Sign-off starts the benches in the order of
   the specification's rows, so the agreement and model benches wait behind the 20 offset and 33
   weight runs; the stage's decks, which start first and run longest, now run at niceness 10, so the
   benches queued behind them get the cores first. The tone holds three frames a phase, which the
   read grid cuts into two whole frames, both used (against three before), and the two-tone record
   six frames, which takes 160 ns from each tone deck and 240 ns from each agreement deck. The
   clean-clone CI of 172e70f then took 6161 s (103 minutes), with two other simulations beside it at
   the lowest priority: the stage's decks ran 91 minutes of wall time, the agreement decks 53, and
   the planted faults, run after the rows, another 10. The 35 minutes aimed at stays out of reach with
   these decks (pending ci_time).

Constant frames at ss_cold at trtol 100
   The whole run of 172e70f gave every stage figure at tt and ff_hot, but at ss_cold the stage command
   stopped: the last four constant frames of the ramp part differed by 0.164%, and those of the
   function part by 0.066% (Re X(2)), against the 0.05% settling check, with no trend from frame to
   frame. The 820 ns window at tt that chose trtol 100 had shown 0.009%, and an earlier ss_cold tone
   part at trtol 20 had passed the check, so the looser truncation tolerance is the cause at ss_cold,
   where each hold still moves when its switch opens. trtol 20 at ss_cold alone would add about a
   hundred core-minutes and take the whole run past CI's two hours, so the stage rows at ss_cold stay
   pending without a figure until the sampling instants are resolved without a tighter tolerance over
   the whole run. The same run's agreement part at tt read 70.4 dB against 86.5 dB at trtol 20 (there
   with three tone frames a phase in place of two), so isolation at tt is not yet shown to be clear
   of the floor either. On the 1010 ns lead at ss_cold, eight runs side by side, the last four constant
   frames differed by 0.055% at trtol 100 with the 0.1 ns bound (1639 s of one core), 0.110% at
   trtol 50, 0.042% with damped trapezoidal steps (xmu 0.4), 0.058% and 0.039% with breakpoints every
   0.1 and 0.25 ns over the 2 ns after each rising clock edge, 0.035% at a 0.07 ns bound (1828 s) and
   0.0085% at 0.05 ns (2066 s). The load switch opens 0.74 ns after the clock edge at ss_cold, where
   the truncation error already keeps the steps near 5 ps, so the error is made during tracking, as in
   Constant frames scatter at ss_cold, and trtol 100 no longer bounds it. At tt the tone part at
   0.05 ns gave 90.5 dB of isolation against 70.4 dB at 0.1 ns, with its constant frames within
   0.0016% against 0.0065%, so the 0.1 ns bound had also set the isolation figure at tt. The stage
   testbench now bounds the step to 0.05 ns at every corner. To pay for the quarter more time, the
   tone runs in the function part after its random frames, so each corner runs one deck of 2165 ns
   in place of two, each with its own 1000 ns lead. The whole run of e21a890 then gave every stage figure at ss_cold: isolation
   67.8 dB, frame error 0.268%, wake 605 ns, valid 120 ns after it, and the ramp part's valid 160 ns
   after its outputs settled.

Isolation at reltol 1e-6
   The tone part (release, 900 ns lead, four phases of three frames) rerun at reltol 1e-6 with
   trtol 100 and the 0.05 ns bound gave 85.4 dB at tt against 90.5 dB at 1e-5, and 68.4 dB against
   67.3 dB at ss_cold, with the constant frames within 0.0017% and 0.0076%. Each 1e-6 run took about
   6400 s of one core. At tt the leakage left is the transient's own, near -85 to -90 dB, far below
   the 40 dB limit but not resolved to the 3 dB the agreement row asks, and at ss_cold the 1.1 dB
   move is just over the 1 dB aimed at. Not mended (pending dr14_floor_run).

Stage decks held back by their priority
   With the tone in the function part and the 0.05 ns bound, each stage deck takes about 81 minutes
   of one core, against 45 to 50 before. At niceness 10 the decks had about 7 minutes of processor
   time in their first 30 minutes of wall time, while the offset, weight and agreement runs held the
   cores, and the stage command of the clean-clone CI of e21a890 ended 123 minutes after the
   sign-off run began (the whole CI took 8092 s, and three floor runs at reltol 1e-6 ran beside it
   at the same niceness). The stage's decks, now the longest jobs of the run by far, run at normal priority from
   the start. A whole run has not been timed since.

Stage verification cost
   The landed stage deck cost about 2.2 s of one core per simulated nanosecond, so a whole sign-off run
   took 525 to 661 core-minutes. Each lever was timed alone on the 80 ns window from 300 to 380 ns of
   the function part at tt, extracted matrix, with ngspice's own analysis time (five to nine runs shared
   the eight cores):

   ======================================================  ========  ===========  ===========
   Deck                                                    s per ns  points/ns    ms per iter
   ======================================================  ========  ===========  ===========
   kit-cell logic, reltol 1e-5, 0.05 ns bound (landed)     2.49      33.1         19.3
   the same at reltol 1e-4                                 1.64      22.2         19.3
   the same without the bound                              1.89      22.7         18.8
   kit-cell logic, reltol 1e-4, no bound                   0.67      6.5          18.8
   matrix from its schematic, reltol 1e-5, bound           2.01      33.2         15.6
   co-simulated logic, reltol 1e-4, no bound               1.59      47.8         10.2
   co-simulated, reltol 1e-5, bound                        3.27      106.5        9.9
   co-simulated, reltol 1e-4, no bound, xtrtol 100         0.38      9.6          10.1
   co-simulated, reltol 1e-5, no bound, xtrtol 100         0.88      22.4         10.4
   ======================================================  ========  ===========  ===========

   The kit-cell logic lost its state without the bound (below), and co-simulation paid only once
   xtrtol was set. On whole tone decks at tt with the co-simulated logic: reltol 1e-4 and xtrtol 100
   throughout took 507 s and read 52.2 dB, the same with a 0.05 ns bound 1076 s and 43.6 dB (more
   steps gather more Newton error on the holds), and the same tightened to reltol 1e-5 from 880 ns
   took 718 s and read 61.7 dB, or 1130 s and 75.2 dB with xtrtol 10 as well. The function deck at
   ss_cold at reltol 1e-4 and xtrtol 100 throughout took 564 s and met the settling check, but its
   reload memory read -0.052% against -0.043% at the tight tolerances, more than a tenth of the
   row's margin. The tone deck now runs loose through the wake-up and tightens to reltol 1e-5 and
   xtrtol 10 at 880 ns, before the first frame it reads is loaded, and the function deck runs at
   reltol 1e-5, xtrtol 10 and the 0.05 ns bound throughout (see Wake-up read from loose frames).

Co-simulated logic against the kit cells
   make stage-cells and make stage-tight ran both decks with the logic as kit cells and co-simulated,
   both at reltol 1e-5, xtrtol 10 and a 0.05 ns bound (about 120 and 80 core-minutes a corner):

   ==============================  ====================  ========================
   Figure                          tt, cells / cosim     ss_cold, cells / cosim
   ==============================  ====================  ========================
   wake_ns                         465 / 465             605 / 605
   valid_ns                        585 / 585             725 / 725
   frame_error_pct                 0.199 / 0.198         0.269 / 0.258
   isolation_db                    84.1 / 81.0           79.3 / 74.6
   alternating_difference_pct      -0.0076 / -0.0084     -0.035 / -0.043
   memory_pct                      0.0071 / 0.0088       0.113 / 0.138
   power_mw                        4.884 / 4.786         3.049 / 2.968
   gain                            0.789 / 0.775         0.659 / 0.620
   ==============================  ====================  ========================

   Wake, valid and frame error agree within the 10 ns and 0.05% asked. Isolation does not agree within
   1 dB: both forms read near the tight decks' own floor, and the co-simulated load windows open and
   close later than the kit cells' (the Liberty delays and half of each bridge's ramp), which also
   shortens the tracking and moves the gain. The power difference is the logic's own supply current,
   about 0.1 mW at tt, which the co-simulated logic does not draw (pending stage_cells_isolation).

Wake-up read from loose frames
   A function deck loose until 800 ns and tight from there gave wake-up at 505 ns (tt), 765 ns
   (ss_cold) and 775 ns (ff_hot), and at ss_cold and ff_hot valid rose before it, so the stage
   command failed (clean-clone CI of 8eeb976). The frames before 800 ns carried up to 0.5% of Newton
   error, as large as the wake-up criterion, against settled values read at the tight tolerances. The
   same deck at the tight tolerances throughout gives 465 and 605 ns at tt and ss_cold, as the kit-cell
   logic does, and the function deck now runs tight throughout, at about 40 core-minutes a corner.
   The tone deck's valid frames before its tolerance switch read frame errors of 0.44% (ss_cold) and
   0.64% (ff_hot) against 0.12% and 0.28% after it, so frame error reads only the frames that a deck
   loads at its tight tolerances; the tone frames before the switch repeat tone0, which is read after it.

Verification budget missed
   The clean-clone CI of 8eeb976 printed these core-minutes (tools/bench_times.py) against the budget:

   ======================  ============  ======
   Testbenches             core-minutes  budget
   ======================  ============  ======
   stage                   108           120
   agreement               163           90
   model                   47            20
   offset and weight       140           45
   every other             28            25
   all                     485           300
   ======================  ============  ======

   The run took 75 minutes on 8 cores. Its function deck was loose before 800 ns, and the function deck
   now runs tight throughout, which adds about 75 core-minutes to the stage. The offset run stays at
   reltol 1e-5: at 1e-4 it took 2.2 times less time, but two samples' offsets moved by up to 0.17 mV.
   Each agreement sample takes about 20 core-minutes for its tone deck and 7 for its block runs. Not
   mended (pending ci_time).

Kit-cell sequencer lost its state at looser tolerances
   With the logic as the kit's cell netlist, the tone part at reltol 1e-4 without a step bound
   stopped reading frames: at tt eq last rose at 1170 ns and the outputs fell to zero while valid
   stayed high, and at ss_cold the same happened near 1500 ns after a frame error of 50%. The
   one-hot ring had lost its bit, which no event of the logic can do, so the flip-flops' transistors
   had been stepped over. The kit-cell form needs the 0.05 ns bound, and the stage now co-simulates
   the logic (see Stage verification cost).

Co-simulation stepped finely everywhere
   With the logic in d_cosim, an 80 ns window at tt took 48 time points a nanosecond at reltol 1e-4
   against 6.5 with the kit cells, and trtol made no difference. A deck with one adc_bridge and no
   other event-driven device showed the same. Once a deck holds an event-driven instance, ngspice
   takes its truncation tolerance from the xtrtol option (default 1) in place of trtol. The stage's
   decks set xtrtol = 100, which gives 9.6 points a nanosecond.

Co-simulated logic read its clock late
   The adc_bridge reads the clock only at the solver's time points, so a clock edge reached the logic
   late by up to one step, and the load windows moved from frame to frame. The tone part at
   reltol 1e-4 read 46.3 dB with frames of one phase 0.3 mV apart at tt. The testbench clock is now
   two 0.1 ns ramps in series, so each crossing of half the supply is a breakpoint, and the frames of
   one phase agree within 0.012 mV.

Time reversals of the co-simulation
   The Icarus shim prints a time reversal when ngspice abandons a step that the logic had already run
   past. The logic then waits for ngspice, so only an input edge inside that interval would reach it
   late. About 210 such intervals appear in a tone deck, 0.5 to 1.5 ns after clock edges and at most
   0.10 ns long. The stage's command reads every interval from the log and fails if a clock edge, the
   release or a code change lies within 0.1 ns of one, and prints the longest as logic_ahead_ns.

Model agreement judged against the floor
   At reltol 1e-4 the agreement row compared the model with the transient's own error: 19.7 dB at tt
   and 16.5 dB at ss_cold. Against the reltol 1e-5 tone at tt the model's 83.5 dB is 3.05 dB from
   the transistors' 86.5 dB, and its gain reads 1.9% high, because the model's delay-line run uses
   ideal 5 ns load windows where the stage's windows come from the sequencer's cells.
   After the load windows were lengthened the row still missed at ss_cold (5.56 and 3.23 dB). With
   the adder loads of 800 um2 its two samples there read 2.72 and 2.91 dB (transistors 49.7 and
   52.1 dB, clean-clone CI of af0f3a2). The larger loads change the samples' draws as well as the
   circuit, and the cause of the earlier miss was not found, so the margin holds for these two
   samples only.

Tracking residue of 7% at ss_cold
   The 1.48 pF hold that brings r to 0.42 slows tracking through the 500 ohm source, and the residue
   at the sampling instant is 7.1% at ss_cold, against the plan's 3%. It is a gain common to every
   cell while the load windows are equal, and the stage's frame error and isolation stay met, but a
   difference between cells' windows now weighs more than twice as much.

ngspice reads eq as an operator
   A vector named eq in the control block turned ``wrdata ... valid eq supply`` into a comparison, so
   two columns were lost. The frame-start vector is named frame.

Power-down current at ff_hot
   The sleep testbench gave 24.9 uA at ff_hot against the specification's 5 uA. A run with a
   separate supply for each block put 23.6 uA in the delay line, in the eleven phase drivers. Mended
   in the drivers (see the delay line).

Offset of the X(0) lane
   Over 20 samples at tt the X(0) lane had a sigma of 4.68 mV at the input, against 4 mV, and one
   sample (seed 8) reached 15.0 mV. Rerun alone with its node voltages, lane gains and r printed,
   that sample showed a normal operating point, lane gains within 0.5% and r near 0.55. Its four
   X(0) pairs had drawn their threshold mismatch in one direction, -7.3 mV together, a 3.6 sigma draw,
   with tails of the same sense. A rerun with those eight draws set to zero gave 3.6 mV. Each adder's
   pairs reach only their own lane, so no other lane showed it. The only mend is a smaller (1 + r), so
   the hold grew to 1.48 pF and r fell from 0.53 to 0.40.

Offset of the Re X(1), Im X(1), Re X(2) and W lanes
   Three designs were run on the 20 locked samples at tt. The first landing's 30 um2 pairs with a
   1.17 pF hold gave 3.15 to 3.74 mV on these lanes and 4.80 mV on X(0). Tails of 30 uA with a 3.0 k
   load gave 2.9 to 3.5 mV on every lane, but W's compression (dr4) and weight_error_mismatch then
   missed at ss_cold with the extracted matrix. Tails of 45 uA with a 2.0 k load, which settle
   Re X(1) within the frame at ss_cold, give 3.28 mV on X(0) and 4.04 to 4.26 mV on the others. Every
   lane sums four pairs (the two X(1) adders have two pairs with both gates on vcm), so every lane
   has the same expected sigma, near 3.8 mV, and a sigma taken from 20 samples spreads by about 16%.
   Taking the 15% off every lane needs larger pairs or tails, or the idle pairs' tails switched off,
   each a change to the drawn matrix, and is left open.
   The adder loads of 800 um2 (see Offset of the Re X(0) lane on the schematic) bring Re X(1),
   Im X(1) and W to 3.01, 3.12 and 3.57 mV on the extracted core at tt, and Re X(2) reads 4.04 mV
   (clean-clone CI of af0f3a2).

Offset referred by the testbench's own gain
   The offset testbench drove the load phases from ideal 4.8 ns pulses, whose windows at the
   switches last longer than those of the sequencer and its drivers, so its gain per sample read 3%
   (tt), 12% (ss_cold) and 9% (ff_hot) above the stage's, and every offset it referred to the input
   read low by as much. The locked offset rows name no corner, so they ran at tt alone. The
   testbench now instantiates the stage's blocks in the stage's order with the co-simulated
   sequencer, which takes its pd and ready from bench sources while the bias starts from its
   operating point, and fits each lane as gain times the ideal transform plus offset, so the offset
   is referred by the stage's own gain (0.3875 per sample at tt and 0.311 at ss_cold, as the stage
   testbench gives). The project row offset_x0_corners judges the Re X(0) lane at ss_cold and
   ff_hot. On the extracted matrix and the locked seeds, Re X(0) read 3.56 mV at ss_cold before the
   load windows below were lengthened, and Re X(1), Im X(1), Re X(2) and W 4.74 to 5.35 mV.

Zero frames moved for 400 ns after the operating point
   Under mismatch the zero frames of the offset testbench drifted by up to 0.2 mV at the output over
   the first 300 ns, with a time constant near 70 ns, while the floating holds and read lines left
   their operating-point levels. Initial conditions at the common mode on those nodes did not
   shorten it. The lead runs 480 ns, and the testbench fails unless each zero frame it reads agrees
   within 0.1 mV with the frame of the same bank 80 ns before. At the loose tolerance the frames of
   one bank scatter by up to 0.05 mV at ff_hot, so a bound of 0.01 mV failed half the samples there.

Offset testbench tolerance
   The testbench runs at reltol 1e-4 and xtrtol 100, about 2.3 core-minutes a sample. make
   offset-tight reran the 20 samples at ss_cold ten times tighter (10 to 11.7 core-minutes a sample):
   the Re X(0) sigma moved from 3.232 to 3.233 mV, every other lane's by at most 0.017 mV, and single
   samples by up to 0.14 mV.

Offset of the Re X(0) lane on the schematic
   The offset rows run on the extracted core, whose mismatch draws differ from the schematic's under
   the same seeds, and the specification names the schematic. make offset-schematic runs the offset
   testbench on the schematic netlists, 80 samples at ss_cold and ff_hot. After the load windows
   were lengthened (the first attempt) Re X(0) read 4.033 mV at ss_cold and 4.038 mV at ff_hot there:
   missed. A DC mismatch run of 100 adders with their followers put about four fifths of the lane
   offset at the read line in the pairs' thresholds and the rest in the tails and loads; the pairs'
   aspect at equal area moved it by under 1%, and larger pairs raise r. The second attempt, tails of
   123 um2 (L 4.2 um) with loads of 800 um2, gave 3.69 mV (ss_cold) and 3.59 mV (ff_hot) on the
   schematic, but it doubled the gate load on each adder's vbn, which the diode's 10 uA charges from
   power-down (an estimate from the gate area; vbn was not probed): on the stage at tt the outputs
   began to move 120 ns later, and the last constant frames still
   differed by 0.076% against 0.05%, so the stage gave no figure. Two tail fingers of 14.7 um had
   also failed LU.2. It was left out. The third attempt keeps the tails and doubles only the loads'
   area at the same 2.0 k. On the schematic Re X(0) reads 3.89 mV at ss_cold and 3.73 mV at ff_hot
   over 80 samples (make offset-schematic), met by 2.7% at ss_cold, inside the spread of about 8%
   that a sigma of 80 samples has; the 20 locked seeds alone read 4.21 and 3.96 mV. On the stage at tt
   (signoff sim, extracted matrix) it read wake 465 ns, valid spare 120 ns, frame error 0.187% and
   isolation 79.6 dB, and the weight testbench at ff, 1.7 V, 85 C read weight_error +0.0144 (extracted
   matrix, no mismatch). On the extracted core (clean-clone CI of af0f3a2) Re X(0) reads 3.15 mV at
   tt, 3.30 mV at ss_cold and 3.12 mV at ff_hot over the 20 locked seeds.

Weight error at the corners with the real bias cell
   The bias cell's current moves over the corners as a constant-gm reference does, while the weight
   units sat in moderate inversion at another current density and source voltage than the bias core,
   so the code-4 gain was 0.957 at ss_cold and 1.03 at ff_hot. The units now take their tails from a
   beta multiplier inside the weight unit, built from devices of the units' W/L and strips of their
   R_deg, so the loop holds gm·R_deg of the units and W/Re X(1) is a ratio of strips.

Weight loop off from the units over inversion level
   A loop at the units' own current density left gm·R_deg 4% low at ss_cold, and a drain voltage 0.4 V
   above that of its mirror moved it by -5.6% and +3.4% over the corners. The loop devices run at four
   times the unit density, where the gm error over inversion level cancels the units' own, and a
   cascode holds the drains equal. The loop starts from a kick that ends once vbn rises, and vbn and
   the loop nodes are clamped in power-down.

Crossed corners
---------------

The block testbenches at four crossed corners (doc/crossed_corners.rst) found three misses, none
mended yet. At ff, 1.9 V, -40 C ready rises 27 to 31 ns before the bias current is back after a
short pd pulse, because the 0.29 pF lag that brought ready closer to the current leaves no margin
there. At ff, 1.7 V, 85 C the code-4 error of W is +0.0153, just over its bound, which the low
supply adds to the fast corner's. At ss, 1.7 V, 85 C the tracking residues of opposite steps differ
by 0.22%, because the 1.48 pF hold tracks more slowly through the 500 ohm source. The noise
testbench was run again at the first two crossed corners, because their first run still read one of
the matrix's devices by its schematic name. Its stretch row misses at ff, 1.7 V, 85 C (682 uV) and
at ss, 1.7 V, 85 C (626 uV).

Drawn matrix
------------

Read lines loaded unequally by the gate trunks
   In the first drawing every read line ran in one bus above the columns and each lane's gate trunks
   ran up to it. r0 carried 117 fF and r3 181 fF, and the two sides of a pair coupled by 33 to 59 fF.
   Each lane slot now has its own band, slot k takes rk in every column, and every line runs between
   vss shields. The lines carry 105 to 107 fF a side, matched within 2 fF.

Via enclosure on two adjacent edges
   Magic's minimum via sizes passed Magic's own rules but failed KLayout's m2.5 and via2.5. Every via
   now has square pads on both metals, and the gate vias moved 0.03 um out to clear the contacts.

Bias diode too far from a tap
   Magic flagged the diode at the foot of each column as more than 15 um from a tap (LU.2). A tap ring
   around it mends it.

Sequencer
---------

eq glitched at the start of slot 1
   eq was first decoded as slot 0 and the clock high. At the rising edge that ends slot 0, the clock
   rises a clock-to-output delay before slot 0 falls, so eq pulsed for about 0.3 ns at every slot 1.
   The stage testbench's post script caught it as a second frame start. eq now takes its window from a
   flip-flop on the falling edges (set in slot 3, cleared in slot 0) and the clock level, so each of
   its inputs changes only while the other holds the gate closed. The post script now fails on any
   frame pulse between frames.

W settled slowly after power-up and after each code change
   In the first stage runs W came within 0.5% about 1 us after release, later than valid. Unused
   weight segments had their gates on vcm, 0.6 V below the common mode of the Re X(1) adder output,
   so every code change, the first one after reset included, moved the sources of the switched
   units, and the drains of their tails, by about 0.55 V. The tails' gate-drain capacitance kicked
   the shared vbn, which carried 27 pF of L = 8 um tail gates on a diode fed 10 uA. That node
   charged for about 1 us after power-down and recovered from each kick with a time constant near
   180 ns. Unused segments now sit on a replica of the adder's output common mode, so a code change
   moves no tail drain. The tails are W·L = 25 um2 at 0.38 V of overdrive, and the diode is eight
   tails fed 40 uA.

Each frame kept about 1% of the frame before
   The first frame after a change of pattern read about 1.2% short of the frames that repeated it.
   After rd connects a bank, the read lines float, and the adder outputs, which eq does not reset,
   move from about a third of the last frame's value to the new one. The drain swing reached the
   lines through the pairs' gate-drain capacitance, about 2% of a line's charge, so each frame
   carried a share of the one before. A cascode on every pair, nfet_01v8 with its gate on vdd,
   keeps the swing off the lines. The first frame after a sign change now matches the repeated
   frames within 0.03% at tt.

Load phases 2.6 ns behind the clock at the slow corner
   In the OpenROAD flow at ss, 1.60 V, 100 C with the 5% derate, a load window opens 2.6 ns after the
   falling clock edge (1.25 ns in the clock gate and tree, 0.8 ns in the flip-flop, 0.35 ns in the
   and3 and 0.24 ns in the port buffer). The first output budget of a quarter slot, 2.5 ns, missed by
   0.16 to 0.19 ns, and larger tree clusters, a flat clkbuf_16 tree or unbuffered ports gained at most
   0.03 ns. The budget is now 3 ns for every phase and flag, met with 0.26 ns to spare. The sampling
   instant follows the clock by the same path in every cell, so the stage sees the delay as a shift
   common to every cell, and the transistor stage runs the same cells.

Gated load and eq paths timed against the wrong edge
   The first constraints asked the ring bits behind the ld and eq gates to settle within the output
   budget of the rising edge, but the clock level holds those gates closed until the falling edge.
   The flow reported -1.04 ns and could not repair it. Those paths now settle by the falling edge.

Outputs unknown when pd is high from time zero
   The asynchronous reset is written on the rising edge of hold, so a testbench that sets pd high
   at time zero gives no edge, and pd also stops the clock, so every flip-flop stays unknown through
   that power-down. The kit's flip-flops clear on the level, so the hardware is not affected. The
   Icarus testbenches drive their inputs from unknown to their first values one step in.

Release with the clock high
   The clock is gated as clk and not pd, so pd falling while clk is high makes a rising clock edge
   at the moment the reset releases. The synchroniser absorbs it, but frame 0 can start one slot
   earlier or later. The Icarus testbenches release pd with the clock low. In the stage the bias
   has only begun to start when pd falls, so ready, which comes later, sets the release.

Frames from banks A and B differed by 0.33%
   The tracking residue, near 0.7% at tt, is a gain common to every cell only while every load
   window has the same length. Synthesis built bank A's load pulses from nor4bb gates, bank B's from
   and4b gates and one of them from a nand3 and a nor2, so the windows differed from bank to bank
   and from cell to cell. The sequencer now runs an eight-bit one-hot ring over both banks, and every
   load pulse is the same and2 gate on one ring bit and one shared window net.

Constant frames scatter at ss_cold
   The frames of the wake-up pattern, which repeat exactly, scattered by about 0.045% (sigma) at
   ss_cold and 0.035% at tt, so at ss_cold the last four missed the 0.05% to which they must agree.
   A hold tracks for 5 ns with a time constant near 1 ns and opens while it still moves, so the
   truncation error of each tracking window lands in the sample, and the time grid differed from frame
   to frame. Breakpoints every 0.15 ns after each clock edge, which fix the grid at the switch opening
   alone, left 0.03% at 1.75 times the time points, so the instant of opening was not the cause. A
   bound of 0.1 ns on the time step over the whole run makes the frames of one bank repeat within
   0.0001% at tt and 0.003% at ss_cold, at 1.27 times the time points, and the stage testbench
   runs with that bound.

Frames from banks A and B differed by 0.3% at ss_cold
   With the numerical scatter gone, banks A and B differed by 0.03% at tt and 0.3% at ss_cold, all of
   it on read line r0. The load window of slot 0 opens on the falling edge on which the read phases
   change banks, but it opened from a gate on the clock while the read phases come from flip-flops,
   so at ss_cold the cell of slot 0 began to track before the bank it belongs to had left the read
   line. Every load window now also opens from a flip-flop on that falling edge, so each opens a
   clock-to-output delay after the edge, at the same time as the read phases, and the phase drivers'
   own break before make separates them. With the extracted matrix the constant frames of the wake
   part then agree within 0.012% at ss_cold, and within 0.031% at tt, where the banks still differ by
   0.030%.


Load windows closed by the clock level, short at ss_cold
   A load pulse opened from its falling-edge flip-flop, 1.75 ns after the falling edge at ss_cold,
   but closed on the clock level 0.7 ns after the rising edge, so it lasted 3.7 ns at the gate and
   2.7 ns at the switch. Tracking through the 500 ohm source then took 83% of a sample at ss_cold
   against 100% at tt, and every lane's offset referred to the input rose by that share. Each pulse
   now closes from a rising-edge copy of the ring that drives its gate alone, on a clock gate of its
   own, so both edges come a clock-to-output delay after their clock edges. At ss_cold the window
   lasts 4.6 ns at the gate and 3.75 ns at the switch, and the offset testbench's gain per sample
   rose from 0.311 to 0.341 there, and by 1 to 2% at tt and ff_hot. The window still opens a phase
   driver's break-before-make after the read phases change. In the flow the closing edge meets the
   3 ns output budget, and setup and hold keep 0.175 and 0.111 ns. The stage at ss_cold keeps every
   row: wake 605 ns, valid 725 ns, frame error 0.293%, reload memory -0.046%, isolation 71.0 dB.

Copy of the ring merged into it, then unequal
   Synthesis merged the copy's flip-flops into the ring's, which share their inputs. A copy reset to
   values unlike the ring's kept them apart but made its last bit a set flip-flop, whose delay
   differed from the other seven. Cell B3's window then differed from the others, the ramp part's
   frames differed by 0.5% from bank to bank at ss_cold, and isolation fell to 63.7 dB. On a clock
   gate of its own the copy cannot merge with the ring, and it now resets to zero, so its eight
   flip-flops are alike.

Gated clock rose late once its inverter was gone
   Without the clock-level load gate, synthesis drove the flip-flops' clock from a nor2b_1 in place
   of a nand and an inverter, and its slow rise put eq 2.4 ns behind the clock edge at ss_cold,
   against 1.4 ns. The shorter equalisation left 0.59% of a frame in the next at ss_cold, against
   0.13%. eq now takes its rising edge from the clock pin, which is safe because frame_start is low
   in power-down, and rises 0.63 ns after the edge. The zero frame after a pattern frame now carries
   0.12% of it. The clock pin now also reaches the eq gate in power-down, and the sleep testbench's
   current rose by about 0.3 uA at every corner, to 1.31 uA at ff_hot against the 5 uA allowed.

Co-simulated sequencer would not load its delays
   Three faults stood between OpenSTA's SDF and Icarus. Under ngbehavior=hsa ngspice read the ``=``
   of a ``+sdf=path`` argument as an expression, so the argument is written ``+sdf<path>``. Icarus
   could not find the nets of OpenSTA's INTERCONNECT entries until compiled with -ginterconnect, and
   rejected the header's VOLTAGE and TEMPERATURE, which have no typical value, until compiled with
   -Tmax.

Co-simulated outputs unknown for the first 0.4 ns
   Icarus nets start unknown, and the reset held by pd reaches the and gates of eq and the eight load
   phases only after their path delays, 0.2 to 0.4 ns. The bridges drive an unknown at half the
   supply while the phase drivers are still powered down, so no switch moves. Not changed.

Co-simulated edges later than the kit cells'
   Against the kit-cell netlist, loaded by the delay line's drivers, the co-simulated phase edges come
   up to 0.64 ns (tt), 0.93 ns (ss_cold) and 0.40 ns (ff_hot) later, and valid up to 2.3 ns later.
   The Liberty path delays are about 1.5 times those of the kit's SPICE cells, and each bridge's ramp
   starts at the event, which adds half the ramp. The shift is common to every load window, so it
   moves the sampling instant of every cell alike. The stage's figures with both forms are compared
   in Stage verification cost.

Time reversals at a 1 ps co-simulation delay
   With d_cosim's delay at 1 ps the shim reported 57 time reversals at tt in the sequencer's own
   check and ran 25% slower. At 10 ps none remained there, and the stage's decks keep 10 ps.

Model
-----

Block runs took minutes
   ngspice takes the transient's print step as the largest internal step when it is below a
   fiftieth of the run, so a print step of 0.1 ns bounded every step, and the matrix run took 3.5
   minutes for 1.5 us. KLU, a 1 ns print step, a 20 ns lead (the operating point already holds the
   settled bias) and Hadamard rows on the read lines bring it to 20 s. The delay-line run keeps its
   0.1 ns bound, because at 0.5 ns the held samples moved by 0.1 to 0.2% and spread by 0.15% across
   cells.

Breakpoints near the load openings slowed the delay-line run
   A 0.1 ns grid of PWL corners around each load window gave 6676 time points against 4797 for a
   bound on the whole run, because each breakpoint cuts the step after it. The bound is kept.

Read-line fit aliased the other bank's samples
   A full line-to-hold matrix fitted on five frames a bank showed -59 dB of coupling at ff_hot, and a
   term for the sample loaded during the read left a 436 uV residual with a random pattern. The model
   keeps each line's own share and offset, and prints the residual of the fit.

Block runs drew another mismatch sample than the stage
   The matrix run placed 24 res_high_po and MIM devices of its line sources ahead of the matrix and
   had no delay line, the delay-line run had no weight unit, and the weight run had an order of its
   own, so under one seed each drew other values than the stage. Every block-run deck now includes
   benches/stage_blocks.spice first, which instantiates the bias, delay line, matrix, weight unit and
   followers in the stage's order, and its own sources after them. Each deck prints the threshold
   draw of a sample-cell switch, an X(0) pair finger, a weight-unit pair and the W follower, and the
   fit fails unless they agree. With seed 3 the four decks printed equal draws, and one extra device
   ahead of the bias changed every one.

Weight run lost its source
   With the matrix ahead of it, the X1r adder drives the weight unit's input, so the weight run drives
   read lines r0 and r2 apart and the adder gives Re X(1). The code gains are unchanged within 1e-4,
   but the run grew from 5 s to 39 s.

Delay-line run grew to 8 minutes
   The weight unit and its follower cost about a fifth more time a point, and the memory frames five
   more frames. Two leading zero frames were dropped and the step bound widened from 0.1 to 0.2 ns,
   which moved the hold gains by 0.015 to 0.023% together and 0.012% from cell to cell. The run takes
   about 425 s at tt, so the three block runs of one sample take about 8.3 core-minutes, over the
   5 aimed at. Half its time points are restarts at the corners of its PWL phase sources.

Model gain 3.8% high at tt and 12% high at ss_cold
   The delay-line run opened ideal 5 ns load windows from PWL sources, while the sequencer's windows,
   through the same phase drivers, open about 2.2 ns after the falling edge and close about 0.9 ns
   after the rising edge at tt, so they last about 3.7 ns (3.2 ns at ss_cold). The delay-line run is
   now driven by the co-simulated sequencer through the delay line's own drivers. The sequencer takes
   its own pd and ready from bench sources, so frame 0 starts on bank A at 30 ns while the bias starts
   from its operating point, and the run fails unless eq rises within 3 ns of every frame start. The
   hold gain at tt fell from 1.028 to 0.990, every cell alike within 0.055%. At ss_cold the cells'
   gains now spread by 0.31% against 0.17%, which the short windows cause.

Frame 0 of the block run was never cleared
   eq also rises at frame 0, when no bank is read, so bank A's holds were not cleared before they
   first loaded. Frame 0 loads zero and is not fitted, and the Hadamard frames start on bank B.

Held samples read too early at ss_cold
   The load windows close up to 1.5 ns after the rising edge at ss_cold, so the fit reads each held
   sample 4 ns after the edge in place of 2 ns.

Sequencer-driven block run slower than its PWL form
   The drivers' fast edges force short steps, so the run took 416 to 445 s against 365 s. xtrtol 300
   brings it to 332 to 340 s with hold gains within 0.019% of a reference at xtrtol 10, where
   reltol 1e-4 or xtrtol 1000 moved them by 0.8%.

