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

Core stayed dead on a 1 us ramp once wire loads were in
   The detector node powered up low, so the kick never fired. A capacitor from that node to vdd fixes
   it, at about 20 ns of start-up time.

vcm from vdd/2 has no margin
   vdd/2 spans 0.85 to 0.95 V over the supply. vcm now mixes vdd, with a weight near 0.2, with an
   nfet_01v8 diode near its zero temperature coefficient, so the diode's process shift cancels the
   supply shift.

Matrix, weight unit and followers
---------------------------------

Read-line ratio r above 0.35
   A pair of W·L = 60 um2 shows about 210 fF at its gate, because its source follows the gate by only
   about half (gm·R_L near 1.6). A body tied to the source saves 6%, and the cascodes now on every
   pair leave r where it was. With three gates per line and a 1.17 pF hold, r is 0.53 at tt. Smaller
   pairs would raise the offset, so the area is kept, and r stays open against its budget.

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
   Noise sampled into 200 fF gave 569 uV at tt. 0.6 pF of MIM per side and a low-gm sink give 433 uV.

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
   trtol = 20 (a quarter fewer time points). The numerical floor of the isolation figure under these
   settings has not been checked by a rerun at tighter tolerances yet.

ngspice reads eq as an operator
   A vector named eq in the control block turned ``wrdata ... valid eq supply`` into a comparison, so
   two columns were lost. The frame-start vector is named frame.

Power-down current at ff_hot
   The sleep testbench gives 24.9 uA at ff_hot against the specification's 5 uA. A run with a
   separate supply for each block put 23.6 uA in the delay line: the eleven phase drivers keep their
   L = 0.15 um output stages powered in power-down, and their off devices leak about 2 uA each at
   85 C on the fast corner. Not mended yet.

Offset of the X(0) lane
   Over 20 samples at tt the X(0) lane has a sigma of 4.68 mV at the input, against 4 mV, and one
   sample reaches 15.1 mV. The other lanes give 2.86 to 3.25 mV. r of 0.53 against the budgeted 0.35
   multiplies every read-line offset by 1.53. Not mended yet.

Weight error at the corners with the real bias cell
   The bias cell's current moves from 6.1 uA at ss_cold to 15.9 uA at ff_hot, as a constant-gm
   reference does, while the weight units sit in weak inversion where 2/gm follows temperature
   rather than R. The code-4 gain is 0.957 at ss_cold and 1.03 at ff_hot, so weight_error is -0.039
   and +0.030 there. Not mended yet.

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

Frames from banks A and B differed by 0.33%
   The tracking residue, near 0.7% at tt, is a gain common to every cell only while every load
   window has the same length. Synthesis built bank A's load pulses from nor4bb gates, bank B's from
   and4b gates and one of them from a nand3 and a nor2, so the windows differed from bank to bank
   and from cell to cell. The sequencer now runs an eight-bit one-hot ring over both banks, and every
   load pulse is the same and2 gate on one ring bit and one shared window net.

Constant frames scatter at ss_cold
   The frames of the wake-up pattern, which repeat exactly, scatter by about 0.045% (sigma) at
   ss_cold and 0.035% at tt, so at ss_cold the last four miss the 0.05% to which they must agree and
   the stage testbench gives no figure there. Solved for the four read lines, the scatter sits in
   whole lines and takes a few discrete values, proportional to each line's sample. A load switch
   opens while its hold still tracks at about 0.4 mV/ns, so a shift of the opening instant by 0.1 ns
   in the transient's time grid is enough. Runs of 1.3 us at ss_cold put the scatter in the
   simulator: 0.040% at the testbench's settings, 0.025% with trtol = 7 (1.5 times the time points)
   and 0.006% with reltol = 1e-5 (2.5 times the time points). Moving the circuit's ground to
   mid-supply, so that the signal nodes sit near 0 V, changed nothing. A stage run at reltol 1e-5
   would take about 100 minutes a corner, so the testbench's accuracy is not mended yet.

