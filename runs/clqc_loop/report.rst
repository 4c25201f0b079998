clqc over the whole table with the loop bench
=============================================

This run measures the hand-sized cells/clqc.spice on its schematic against every binding row
and against the stretch rows that the loop bench feeds, at every corner and condition of the
locked specification. run.sh in this folder wrote these files:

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
   * - bode.txt
     - the loop gain from 1 kHz to 100 MHz, ten points a decade, at the worst condition of
       gbw_1n, pm_1n, pm_10p, pm_100p, gain_margin_10p and gain_margin_1n

The sign-off part holds 200 loop, 90 slew and 450 dc runs, and took about 75 s on eight cores.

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
     - 139.8 dB
     - ff, 125 C, 3.6 V, 10 pF, bias 15 % low
   * - gbw_1n
     - at least 0.4 MHz
     - 0.431 MHz
     - ss, 125 C, 3.0 V, bias 15 % low
   * - pm_10p
     - at least 40 deg
     - 101.0 deg
     - fs, 125 C, 3.0 V, bias 15 % high
   * - pm_1n
     - at least 40 deg
     - 55.7 deg
     - ff, -40 C, 3.6 V, bias 15 % high
   * - slew_1n
     - at least 0.15 V/us
     - 0.319 V/us
     - ss, -40 C, 3.0 V, bias 15 % low
   * - iq
     - at most 40 uA
     - 36.53 uA
     - ss, 125 C, 3.0 V, bias 15 % high
   * - offset
     - -8 to 8 mV, mean and 3 sigma
     - -6.50 mV
     - tt, 125 C, 3.6 V, 40 samples
   * - pm_100p (stretch)
     - at least 40 deg
     - 67.1 deg
     - ff, -40 C, 3.6 V
   * - gain_margin_10p (stretch)
     - at least 6 dB
     - 6.06 dB
     - ff, -40 C, 3.0 V, bias 15 % high
   * - gain_margin_1n (stretch)
     - at least 6 dB
     - 6.82 dB
     - ff, -40 C, 3.0 V, bias 15 % high

Every binding row and every stretch row of the loop bench is met on the schematic. None is met
after extraction, because the amplifier has no layout.

Changes from the first cut
--------------------------

The first cut (runs/clqc_first_cut) missed pm_1n by far, with 8.1 deg at ff, 125 C, 3.6 V and
the bias high, and gbw_1n by a little, with 0.394 MHz at ss, 125 C, 3.0 V and the bias low.
first_cut.txt holds both, read with this bench on the first cut's netlist at commit 37b9fd3.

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
corner. Over the paired cases f2 lies between 0.21 and 0.36 V. The least margins are 59 mV for
mc2 (fs, 125 C, 3.6 V, bias high) and 9 mV for md (ff, 125 C, 3.0 V, bias low). Over all 90
cases both fall to 4 mV, at ff with the wcs resistor and at ss with the bcs resistor, and the
1 nF phase margin stays at 54.4 deg or more. The damping mirror devices mpg and mpg2 sit up to
57 mV inside the triode region at 125 C, because their drain voltage is the difference between
the gate-source voltages of mb2 and of the cascode mpgc. Both sit at the same drain voltage, so
their ratio holds.

Remarks
-------

The quiescent current spreads with mismatch, although the iq row draws none. In the offset
row's samples its sigma is 1.3 to 2.0 uA, largest at -40 C, with the highest sample at
37.9 uA (iq_mismatch.txt).

At 100 pF the loop gain at ff, -40 C, 3.6 V rises to +0.1 dB near 3.7 MHz after the first
crossing, so it crosses 0 dB three times, with 67.1 deg at the worst (bode.txt).

Not run
-------

The closed-loop step and the closed-loop AC response are not part of the bench yet, so a
margin here is not a proof of stability. psrr, noise and area have no bench or layout and were
not measured. Mismatch was run at tt only, as the specification asks.
