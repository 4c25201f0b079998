Bias solve against ngspice
==========================

run.sh runs ``python -m hulq bias designs/clqc.json`` into bias.txt, then solves the operating
point of the first cut from the gm/ID tables at each of the 135 conditions of the binding rows
(five corners, -40, 27 and 125 C, 3.0, 3.3 and 3.6 V, bias nominal or 15 % low or high) and
compares it with ngspice's operating point of cells/clqc.spice (the deck
tests/cases/clqc_op.sp) at the same condition. compare.txt holds every condition and worst.txt
the largest difference of each figure.

.. list-table::
   :header-rows: 1

   * - figure
     - largest difference, solved less ngspice
     - where
   * - VGS of an input device
     - +0.27 mV
     - ss, 125 C, 3.0 V, bias 15 % low
   * - VGS of mc2
     - -0.84 mV
     - sf, 125 C, 3.6 V, bias 15 % low
   * - VGS of mnl
     - -0.26 mV
     - ss, -40 C, 3.0 V, bias 15 % high
   * - ID of mnl
     - +0.61 %
     - ff, -40 C, 3.6 V, nominal bias
   * - quiescent current
     - -0.30 %
     - sf, 125 C, 3.3 V, bias 15 % low

The least headroom of each device over the same conditions is listed at the end of bias.txt.
The damping mirror devices mpg and mpg2 sit in the triode region at every condition, as the
first cut was drawn, and md, ms1 and ms2 come within 50 mV of the edge at ff, 125 C, 3.0 V with
the bias low.
