First cut of clqc on its schematic
==================================

This run measures the hand-sized cells/clqc.spice on its schematic against the rows that the dc
and slew benches feed: iq, offset and slew_1n, at every corner and condition of the locked
specification. It was made by run.sh in this folder, which writes devices.txt (the operating
point of every device at tt, 27 C, 3.3 V, from devices.sp), runs
``signoff run signoff/clqc.toml --only spec`` and writes iq_mismatch.txt from that run's logs.
table.md is signoff's table of that run, copied by run.sh. The run was made on the cells of
commit 37b9fd3; the amplifier has since changed, and runs/clqc_loop measures the present one.

The run holds 450 dc runs (90 at the corners and 360 mismatch samples at tt) and 90 slew runs,
and took about 40 s on eight cores.

Results
-------

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
     - best
   * - iq
     - at most 40 uA
     - 36.84 uA
     - ss, 125 C, 3.0 V, bias 15 % high
     - 26.43 uA
   * - offset
     - -8 to 8 mV
     - -6.82 mV
     - tt, 125 C, 3.6 V, mean less 3 sigma of 40 samples
     - 4.33 mV
   * - slew_1n
     - at least 0.15 V/us
     - 0.314 V/us
     - ss, 125 C, 3.0 V, bias 15 % low
     - 0.526 V/us

Offset by condition, from the mean and 3 sigma of the 40 samples (mV):

.. list-table::
   :header-rows: 1

   * - temperature
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - -40 C
     - -0.37 +- 4.71
     - -0.48 +- 4.70
     - -0.64 +- 4.69
   * - 27 C
     - -0.64 +- 4.90
     - -0.78 +- 4.89
     - -0.99 +- 4.88
   * - 125 C
     - -1.26 +- 5.07
     - -1.46 +- 5.07
     - -1.76 +- 5.06

The iq row draws no mismatch, but the dc bench prints iq_ua in every sample of the offset row,
and run.sh collects them in iq_mismatch.txt. At tt and nominal bias the mean is 31.6 to
32.2 uA and sigma 1.2 to 1.8 uA, largest at -40 C, with the highest sample at 36.15 uA
(-40 C, 3.0 V). The spread comes mostly from mn2 and mnl, whose ratio sets the output current.

Every row is met on the schematic, and signoff reports each as met on the schematic and open
after extraction, since the amplifier has no layout.

Not run
-------

The loop rows, psrr, noise and area have no bench or layout yet and were not measured.
Mismatch was run at tt only, as the specification asks.
