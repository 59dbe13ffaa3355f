ansdft4 datasheet
=================

ansdft4 is one radix-4 stage of a sampled-analog FFT for SKY130, built from 1.8 V devices only. It
takes a 100 MS/s differential sample stream and, once every four samples, presents half of the
four-point transform of the last frame on five differential outputs, so that the ADC behind each
bin runs at 25 MS/s. The outputs are Re X(0), Re X(1), Im X(1), Re X(2) and W, which is Re X(1)
scaled by a coefficient chosen by a 3-bit code. X(3) is the conjugate of X(1) and is not brought
out. The main figure is bin isolation, the level of a tone's leakage into the wrong bins.

Every gain in the signal path is a ratio of res_high_po resistors taken under a constant-gm bias,
and the weighting unit's coefficients are ratios of unit counts. The read lines and the bank just
read are equalised at each frame start, so no sample leaks into the next frame.

Block diagram
-------------

::

   inp/inn ──► delay line ──► read lines r0..r3 ──► matrix (4 adders) ──► 5 followers ──► x0 x1r x1i x2 w
               2 banks x 4      equalised each        X0  = r0+r1+r2+r3
               MIM holds        frame                 X1r = r0-r2   X1i = r3-r1
                                                      X2  = r0-r1+r2-r3
                                                            │ X1r
                                                            └──► weight unit (9/8/5/2 units) ──► w
   clk, pd, coef[2:0] ──► sequencer (kit cells) ──► phase drivers ──► switches ; valid
   bias (beta multiplier, start-up, ready, vcm) ──► a current to each adder, follower and the weight unit

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - input
     - Sample stream, 0.9 V common mode, ±100 mV differential full range, changing at the falling
       clock edge
   * - clk
     - input
     - 100 MHz clock. A frame is four slots and starts at a rising edge.
   * - pd
     - input
     - Power-down, active high, asynchronous. The clock is gated off inside.
   * - coef0 to coef2
     - input
     - Coefficient code of W, taken at each frame start
   * - x0p, x0n
     - output
     - Re X(0)/2
   * - x1rp, x1rn
     - output
     - Re X(1)/2
   * - x1ip, x1in
     - output
     - Im X(1)/2
   * - x2p, x2n
     - output
     - Re X(2)/2
   * - wp, wn
     - output
     - c·Re X(1)/2
   * - valid
     - output
     - High while the frame being read is good. Low from power-down until the outputs have settled.
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.7 to 1.9 V
   * - Temperature
     - -40 to 85 C
   * - Input source
     - 500 ohm a side, 200 ps edges
   * - Clock
     - 100 MHz
   * - Output load
     - 200 fF a side

The coefficient code sets W as follows.

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 1
     - 2
     - 3
     - 4 to 7
   * - W / Re X(1)
     - 0
     - cos(3π/8)
     - cos(π/4)
     - cos(π/8)
     - 1

Timing
------

A frame is loaded into one bank while the other bank is read. Each load window runs from the falling
clock edge in its slot to the rising edge that ends the slot, both of its edges a flip-flop's delay
behind the clock, and its end is the sampling instant. The bank just read and the read lines are equalised from the rising edge that starts a
frame to the falling edge of slot 0, and the other bank is then read until the next frame. The
outputs are taken at the falling edge in slot 3, one frame and 3.5 slots after the frame's first
sample. valid and the coefficient select change at the rising edge that starts a frame.

pd switches the bias off at once, clamps every bias line and opens every switch. After pd falls,
the bias starts, raises ready once its current is within 10%, and the sequencer starts at slot 0 of
bank A two clock edges later. valid rises nine frames after that start, which leaves at least two
frames after the outputs settle. A supply ramp with pd low is handled in the same way.

Characteristics
---------------

Every row of the specification and of the project, at each corner. tt is 1.8 V and 27 C, ss_cold is
the ss process at 1.7 V and -40 C with resistors and capacitors high, and ff_hot is the ff process at
1.9 V and 85 C with resistors and capacitors low. A row with samples is taken over fixed-seed
mismatch samples at the corners it names. "extracted core" means the transistor stage with the drawn
matrix simulated from its capacitance extraction and every other block from its schematic, and with
the sequencer's kit-cell netlist co-simulated in Icarus with the cell delays of the corner's Liberty.
The co-simulated logic draws no supply current, so the stage's power leaves out the logic's share;
the sleep testbench runs the logic as kit-cell transistors, and the reruns with the kit cells are in
the design notes (Stage verification cost). "model"
means the Python model with its parameters from block runs at the corner. "logic" means the
sequencer's Icarus and OpenROAD runs. Rows under pending are not met yet, and signoff/pending gives
each one's reason.

The table below is written into datasheet_rows.rst by ``make datasheet`` from a whole sign-off run
(tools/datasheet.py), and names that run. A cell with a range gives the lowest and highest of the
samples; "--" marks a corner at which the row is not asked; "no figure" a corner that gave none.
Sign-off judges a row over several corners only where every corner gave a value, so a figure marked
"(printed)" is one that the testbench printed at that corner in the same run, in a row left unjudged
by another corner.

.. include:: datasheet_rows.rst

The offset rows above come from the extracted core. The specification judges offset on the
schematic: ``make offset-schematic`` runs the same testbench on the schematic netlists, 80 samples at
ss_cold and ff_hot (doc/offset_schematic.md). There Re X(0) reads 3.89 mV at ss_cold and 3.73 mV at
ff_hot, met, by less than the spread of a sigma of 80 samples (about 8%); its 20 locked seeds alone
read 4.21 and 3.96 mV.

Curves
------

``make datasheet`` also draws these curves from the same run.

.. figure:: isolation.png

   Bin isolation of the 25 MHz full-range tone at each corner, on the transistor stage with the
   extracted matrix and on the model with its block runs at the corner; the crosses are the model
   over mismatch samples of its block runs at tt. The dashed line is the 40 dB asked at tt, the
   dotted line the 34 dB asked at every corner.

.. figure:: weight_gain.png

   W against Re X(1) at full swing for every code, at each corner, from the weight testbench.

.. figure:: wake_up.png

   The five outputs and valid after pd is released at 100 ns, at tt, from the stage's function
   deck.

Drawn core
----------

.. figure:: matrix_layout.png

   The matrix, drawn by layout/matrix.tcl. Each adder's input pairs are common-centroid quads with
   dummies, the load and degeneration resistors are interleaved, and the read lines run as matched
   buses between shields inside a guard ring.

Model
-----

The Python model in model/ takes the held samples with kT/C noise and droop, the read lines'
charge-sharing gain, each adder lane's gain from each read line, its offset and its full-range
compression, and W's gain at each code, all from block runs at the same corner. It gives the
isolation of long multi-tone records, and over mismatch samples of its block runs the isolation
that a part shows. Its agreement with the transistor stage on the 25 MHz tone is a row of the
specification.
