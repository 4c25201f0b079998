Second review, case 1: a single crossing with an unstable closed loop
=====================================================================

The case claims that, without the damping current at 10 pF, the loop gain of the CLQC amplifier
crosses 0 dB once with about 108 degrees of phase margin while the unity-gain buffer is unstable,
because the inner Cm1 loop has a right-half-plane pole pair that the probe leaves closed. The
amplifier is not built yet, so the case was run on a nodal model of the plan (model.inc in this
folder, hand-written) with the case's values: Cm1 = 10 pF, gm1 = 45 uS, Gma1 = 135 uS,
Gm2 = 33 uS, GmL = Gmf = 290 uS, 0.15 pF at v2 and v3, CL = 10 pF. The output resistances
(50 MOhm at v2, 10 MOhm at v3, 200 kOhm at the output) only set the DC gain.

loop.sp breaks the outer loop at inn and leaves the inner loops closed, as the loop-gain probe
does. step.sp closes the buffer and applies a 1 mV step, and the output between 2.5 us and 3 us
tells whether it settled. run.sh sweeps the damping transconductance Gma2 (with Cm2 = 0.5 pF)
and the v3 capacitance, and writes results.txt.

Results
-------

From results.txt, as written by run.sh with ngspice 45.

.. list-table::
   :header-rows: 1

   * - Gma2 (uS)
     - C at v3 (pF)
     - first crossing (kHz)
     - phase margin there (deg)
     - peak above 2 MHz (dB)
     - output at 2.5 to 3 us
   * - 0
     - 0.15
     - 760
     - 109
     - -6.0
     - diverges (1e73 V)
   * - 0
     - 1.1
     - 
     - 
     - 
     - grows to 1.1 V
   * - 0
     - 1.3
     - 
     - 
     - 
     - settles near 1 mV
   * - 15
     - 0.15
     - 758
     - 109
     - +6.2
     - diverges (1e23 V)
   * - 22
     - 0.15
     - 759
     - 109
     - +11.9
     - grows to 1.6 V
   * - 25
     - 0.15
     - 759
     - 109
     - +5.4
     - settles at 1.000 mV
   * - 30
     - 0.15
     - 759
     - 109
     - +0.3
     - settles at 1.000 mV

The case holds for the plan. With no damping the loop gain crosses once, with 109 degrees, and
the buffer diverges. The Routh bound of the case is reproduced, since the closed loop becomes
stable between 1.1 pF and 1.3 pF at v3. A phase margin read from the loop gain alone therefore
passes both the unstable amplifier and the planted gma2_damping fault.

Two further points follow from the sweep. The damping buffer needs Gma2 of about 24 uS or more in
this model, which the plan's 1 uA damping branch reaches only near weak inversion (gm/ID of
24 per volt), so the sizing must hold Gma2 above that bound at every corner. At 25 uS the loop gain rises to +5.4 dB
above the first crossing and crosses 0 dB again while the closed loop settles, so the worst margin
over every crossing is a conservative reading there and cannot stand alone in either sense.

Consequence
-----------

The loop bench will also run the closed-loop small step at the same load, corner and bias, and
print failing values of pm_deg and gain_margin_db unless the step settles. This is entered in the
project's design review table as case S1 and stands in the pending row of spec:pm_10p until the
loop bench exists.
