Wiring at v2 against the closed-loop peak
=========================================

The least damped pair of the closed loop sits at 100 pF, and its damping falls as the
capacitance at v2 rises (doc/clqc.rst, section "Loop gain"). Most of that capacitance is the gate
of mnl, and the layout will add wiring to it. run.sh in this folder adds a square cap_cmim from
v2 to vss to a copy of cells/clqc.spice, 4 um or 6 um a side (about 25 fF and 55 fF at the
typical capacitor corner). It runs the loop bench at 100 pF at the seven conditions where
cl_peak_db is highest in the sign-off run of runs/clqc_loop (all at ff), at sf, -40 C, 3.6 V with
the bias high, and at 1 nF at the condition where gbw_1n is lowest. It wrote results.txt.

.. list-table::
   :header-rows: 1

   * - added at v2
     - worst cl_peak_db
     - where
     - gbw_1n at ss, 125 C, 3.0 V, bias 15 % low
   * - none
     - -1.92 dB
     - ff, -40 C, 3.6 V, bias 15 % high
     - 0.426 MHz
   * - about 25 fF
     - -1.22 dB
     - ff, -40 C, 3.6 V, bias 15 % high
     - 0.428 MHz
   * - about 55 fF
     - -0.23 dB
     - ff, -40 C, 3.6 V, bias 15 % low
     - 0.432 MHz

The row holds with 55 fF added, with little to spare, so the layout must keep the v2 net short
and away from wide metal. The other conditions of the table were not run with the added
capacitance.
