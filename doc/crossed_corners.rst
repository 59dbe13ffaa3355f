Crossed corners
===============

Each block's shortest testbench was run at the corners that the specification's ranges allow
beyond the three locked ones, by ``make crossed`` (bias track phase hold weight offset sleep noise), without
mismatch. The blocks are simulated from their schematics and the matrix from its layout. A row is
judged against its limit as ``signoff sim`` prints it. These corners are not part of the sign-off,
and a row missed here is listed in signoff/pending and in the design notes. This file is written by
tools/crossed_table.py.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
   * - ss_cold_rc_low
     - ss, 1.7 V, -40 C, res and cap low
   * - ff_hot_low_supply
     - ff, 1.7 V, 85 C, res and cap low
   * - ss_hot
     - ss, 1.7 V, 85 C, res and cap high
   * - ff_cold
     - ff, 1.9 V, -40 C, res and cap low

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_rc_low
     - ff_hot_low_supply
     - ss_hot
     - ff_cold
   * - supply current in power-down, clock running, transistors
     - at most 5 uA
     - 0.0084192 (met)
     - 0.76763 (met)
     - 0.029512 (met)
     - 0.0058424 (met)
   * - W gain against Re X(1) less cos(3pi/8), cos(pi/4), cos(pi/8), 0 and 1; the code with the largest error
     - at least -0.015, at most 0.015 
     - -0.00701 (met)
     - 0.01527 (missed)
     - -0.01186 (met)
     - 0.0143 (met)
   * - change of a held differential sample over 40 ns with both its switches open
     - at most 1 mV
     - 0.00027 (met)
     - 0.0004 (met)
     - 0.00018 (met)
     - 0.0002 (met)
   * - from power-down release with the bias at its zero-current state, until its current is within 5% of final
     - at most 300 ns
     - 136.68 (met)
     - 45.989 (met)
     - 162.87 (met)
     - 133.26 (met)
   * - stretch: input-referred noise of Re X(0), an estimate from .noise plus kT/C
     - at most 600 uV
     - 577.15 (met (stretch))
     - 681.72 (missed (stretch))
     - 625.64 (missed (stretch))
     - 575.71 (met (stretch))
   * - opposite full-range steps at both ends of the input range leave equal tracking residues
     - at least -0.2, at most 0.2 %
     - 0.060802 (met)
     - 0.046585 (met)
     - 0.21984 (missed)
     - 0.0031396 (met)
   * - each code's W gain at full swing less its gain at 10 mV, the code furthest apart
     - at least -0.3, at most 0.3 %
     - -0.1236 (met)
     - -0.043 (met)
     - 0.1076 (met)
     - -0.1327 (met)
   * - ready rises after the bias current is within 10% of final, from power-down release
     - at least 0 ns
     - 208.47 (met)
     - 296.75 (met)
     - 296.17 (met)
     - 56.608 (met)
   * - after a 5 ns pd pulse from settled operation, ready rises after the bias current is back within 10%
     - at least 0 ns
     - 146.83 (met)
     - 307.4 (met)
     - 223.91 (met)
     - -26.604 (missed)
   * - after a 20 ns pd pulse from settled operation, ready rises after the bias current is back within 10%
     - at least 0 ns
     - 133.08 (met)
     - 297.03 (met)
     - 220.27 (met)
     - -30.75 (missed)
   * - after a 100 ns pd pulse from settled operation, ready rises after the bias current is back within 10%
     - at least 0 ns
     - 132.96 (met)
     - 296.95 (met)
     - 220.37 (met)
     - -30.712 (missed)
   * - shortest turn-on of one phase driver behind the turn-off of another on one edge
     - at least 0.3 ns
     - 0.73274 (met)
     - 0.61686 (met)
     - 0.797 (met)
     - 0.40188 (met)
   * - longest turn-on of one phase driver behind the turn-off of another on one edge
     - at most 1 ns
     - 0.86733 (met)
     - 0.76155 (met)
     - 0.95585 (met)
     - 0.50201 (met)
   * - supply current in power-down, clock running, at every corner
     - at most 5 uA
     - 0.0084192 (met (stretch))
     - 0.76763 (met (stretch))
     - 0.029512 (met (stretch))
     - 0.0058424 (met (stretch))
   * - droop of a held sample over 40 ns at every corner
     - at most 1 mV
     - 0.00027 (met (stretch))
     - 0.0004 (met (stretch))
     - 0.00018 (met (stretch))
     - 0.0002 (met (stretch))
   * - offset of the X(0) lane with no mismatch, at every corner, with the gains and r of that run
     - at least -4, at most 4 mV
     - 0.018115 (met (stretch))
     - 0.49846 (met (stretch))
     - 0.5016 (met (stretch))
     - -0.079078 (met (stretch))
   * - from power-down release until the weight unit's own bias loop is within 5% of its final current
     - at most 500 ns
     - not run
     - not run
     - 344.31 (met)
     - 189.35 (met)
