clqc over the whole table with the loop bench
=============================================

This run measures the hand-sized cells/clqc.spice on its schematic against every binding row,
the project's own rows settled and cl_peak, and the stretch rows that the loop bench feeds, at
every corner and condition of the specification. run.sh in this folder wrote these files:

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - table.md
     - signoff's table of ``signoff run signoff/clqc.toml --only spec``
   * - nominal.txt
     - every bench at tt, 27 C, 3.3 V and nominal bias
   * - devices.txt
     - the operating point of every device at tt, 27 C, 3.3 V (devices.sp)
   * - iq_mismatch.txt
     - the quiescent current of the offset row's mismatch samples
   * - headroom.txt
     - v2, f2, the saturation margin (vds less vdss) of mc2, ms2, md and mpg and the least
       margin of the other devices, with the 1 nF phase margin, for every device corner against
       the bcs, typ and wcs resistor, at -40, 27 and 125 C, at 3.0 V with the bias 15 % low and
       3.6 V with the bias 15 % high
   * - first_cut.txt
     - the loop bench on the first cut's netlist at the two conditions where it missed, and its
       fold node f2, v2 and the margin of mc2 at every corner at -40 and 125 C
   * - step.txt
     - the largest deviation at the end of the closed-loop step, peak of its last quarter and
       growth over the loop runs of the sign-off run
   * - before.txt
     - cl_peak_db of the cell of commit 6e6ccab, before mn2 and mnl were shortened, at every
       100 pF condition of the cl_peak row where it exceeds 0 dB
   * - bode.txt
     - the loop gain from 1 kHz to 100 MHz, ten points a decade, and the closed-loop gain from
       five times the first crossing, twenty points a decade, at the worst condition of
       gbw_1n, pm_1n, pm_10p, pm_100p, gain_margin_10p, gain_margin_1n and cl_peak

The sign-off part holds 290 loop, 90 slew and 450 dc runs, and took 142 s on eight cores. Each
loop run now carries a closed-loop AC sweep and a transient step.

Results
-------

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
   * - dc_gain
     - at least 90 dB
     - 136.7 dB
     - ff, 125 C, 3.6 V, 10 pF, bias 15 % low
   * - gbw_1n
     - at least 0.4 MHz
     - 0.426 MHz
     - ss, 125 C, 3.0 V, bias 15 % low
   * - pm_10p
     - at least 40 deg
     - 101.0 deg
     - fs, 125 C, 3.0 V, bias 15 % high
   * - pm_1n
     - at least 40 deg
     - 57.8 deg
     - ff, -40 C, 3.6 V, bias 15 % low
   * - slew_1n
     - at least 0.15 V/us
     - 0.341 V/us
     - ss, -40 C, 3.6 V, bias 15 % low
   * - iq
     - at most 40 uA
     - 35.63 uA
     - ss, 125 C, 3.0 V, bias 15 % high
   * - offset
     - -8 to 8 mV, mean and 3 sigma
     - -6.49 mV
     - tt, 125 C, 3.6 V, 40 samples
   * - settled (own)
     - 1
     - 1 at all 270 conditions
     - 10 pF, 100 pF and 1 nF
   * - cl_peak (own)
     - at most 0 dB
     - -1.92 dB
     - ff, -40 C, 3.6 V, 100 pF, bias 15 % high
   * - pm_100p (stretch)
     - at least 40 deg
     - 98.6 deg
     - ff, 125 C, 3.6 V
   * - gain_margin_10p (stretch)
     - at least 6 dB
     - 10.3 dB
     - ss, -40 C, 3.0 V, bias 15 % high
   * - gain_margin_1n (stretch)
     - at least 6 dB
     - 9.3 dB
     - ff, -40 C, 3.6 V, bias 15 % high

Every binding row, both rows of the project's own and every stretch row of the loop bench is met
on the schematic. None is met after extraction, because the amplifier has no layout. Every
closed-loop step settled. The largest deviation at the end of the window is 0.0004 % of the step
and the largest peak of a last quarter 0.004 %, both far under the floor of 0.1 % (step.txt).

Changes for the closed-loop peak
--------------------------------

The cell of commit 6e6ccab met every row of the specification but missed cl_peak at 16 of its
270 conditions, all at 100 pF, by up to +1.8 dB at ff, -40 C, 3.6 V with the bias high
(before.txt). Its loop gain at that condition rose back to +0.1 dB near 3.7 MHz, the Cm1 loop
closing on the output pole, and the capacitance at v2, mostly the gate of mnl, left that pair
underdamped. mn2 went from 3 um by 1 um to 2 um by 0.7 um and mnl from 60 um by 1 um to 40 um
by 0.7 um in the same twenty fingers, which keeps W/L and so v2 and the fold window, and Cm2 went
from 13 um to 12.5 um a side to hold gbw_1n. The loop gain at 100 pF now crosses 0 dB once. The
change also raised the least 10 pF gain margin from 6.1 to 10.3 dB and the 1 nF phase margin
from 55.7 to 57.8 deg, and cost 3 dB of DC gain and 0.005 MHz of gbw_1n. A sizing scan of about
60 variants of one to three sizes each, all on the schematic, led to it. Its scripts were
scratch work and are not kept, so this report quotes only what run.sh measures.

Changes from the first cut
--------------------------

The first cut (runs/clqc_first_cut) missed pm_1n by far, with 8.1 deg at ff, 125 C, 3.6 V and
the bias high, and gbw_1n by a little, with 0.394 MHz at ss, 125 C, 3.0 V and the bias low.
first_cut.txt holds both, read with this bench on the first cut's netlist at commit 37b9fd3.
With the closed-loop step in the bench, the ff case no longer settles, so it now prints the
failing pm_deg of -180 deg where the probe read 8.1 deg.

The 1 nF margin was a bias fault. At 3.6 V with the bias high, the long diode mb4 set the fold
node f2 at 0.37 to 0.38 V at -40 C and 0.46 to 0.49 V at 125 C, while v2, the gate voltage of
mn2 and mnl, fell to 0.53 V at ff, 125 C. At 125 C mc2 was out of saturation at every corner,
by 6 to 77 mV (first_cut.txt), so Gma1 collapsed and the non-dominant pair near 0.7 MHz lost
its damping. mb4 is now a 10 um by 1 um device near the
current density of mc2 above the rppd resistor rb, so f2 sits at the drop across rb, which
holds over temperature. The NMOS unit of every sink went from 2 um to 4 um wide at 8 um length,
which lowers their saturation voltage and widens the window for f2, and rb is 500 um long.

With Gma1 restored, the 10 pF loop gain rose again near 17 MHz, a pair that the triode mc2
had damped. The second-stage mirror mp2a, mp2b was shortened from 2 um to 1 um, which moves its
pole above that pair, and mpl was narrowed from 120 um to 60 um. Cm2 went from 15 um to 13 um a
side, and Cm1 from nine 27.2 um units to nine 26 um units (10.0 pF to 9.2 pF), which raises the
1 nF crossing at the slow corner, where it sits close to gm1/Cm1. mn2 and mnl were widened from
2 um to 3 um a finger to hold down the spread of the output current under mismatch.

Headroom
--------

headroom.txt crosses every device corner with the bcs, typ and wcs resistor, because rb does
not track the devices while the specification pairs each device corner with one resistor
corner. Over the paired cases f2 lies between 0.21 and 0.36 V. The least margins are 60 mV for
mc2 (fs, 125 C, 3.6 V, bias high) and 9 mV for md (ff, 125 C, 3.0 V, bias low). Over all 90
cases they fall to 2 mV for mc2 (ff with the wcs resistor) and 4 mV for md (ss with the bcs
resistor), and the 1 nF phase margin stays at 58.2 deg or more. The damping mirror devices mpg
and mpg2 sit up to 57 mV inside the triode region at 125 C, because their drain voltage is the
difference between the gate-source voltages of mb2 and of the cascode mpgc. Both sit at the
same drain voltage, so their ratio holds.

Remarks
-------

The quiescent current spreads with mismatch, although the iq row draws none. In the offset
row's samples its sigma is 1.7 to 3.0 uA, largest at -40 C, with the highest sample at
39.9 uA (iq_mismatch.txt). Before mn2 was shortened, sigma was at most 2.0 uA.

Not run
-------

psrr, noise and area have no bench or layout and were not measured. Mismatch was run at tt
only, as the specification asks, and not on the loop bench.
