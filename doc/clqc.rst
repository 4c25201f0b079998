CLQC amplifier
==============

CLQC is a three-stage buffer for capacitive loads of 10 pF to 1 nF, built from the thick-oxide
devices sg13_hv_nmos and sg13_hv_pmos and the MIM capacitor cap_cmim for supplies of 3.0 to
3.6 V and -40 to 125 C. It follows the cascode Miller compensation with local Q-factor control
of "A Three-Stage Amplifier for Powering Big Capacitive Loads Using Buffered Asymmetric Dual
Path with Cascode Miller Compensation" (section III). The schematic cells/clqc.spice is the
first cut, sized by hand, and has no layout yet.

Topology
--------

The first stage is the PMOS pair clqc_pair, fed by the tail mt and folded into the NMOS
cascodes mc1 and mc2 above the sinks ms1 and ms2. The pair sits in its own n-well with source
and bulk tied, so the input common mode reaches ground. The PMOS mirror mp1a, mp1b turns the
folded currents into the single-ended output v2. The inp device drains into the output-side
fold node f2, so v2 falls when inp rises.

The second stage is non-inverting. The NMOS mn2, gated by v2, feeds the PMOS mirror mp2a, mp2b,
whose output v3 is loaded by the sink mn3. The output stage is a push-pull pair. The PMOS mpl
is gated by v3 and the NMOS mnl shares its gate with mn2 at v2, so both paths from v2 to the
output invert and the output stage works in class AB. mnl is twenty fingers of the mn2
finger, so its quiescent current is twenty times the current that mn3 sets.

Cm1 (the cell clqc_cm, 10 pF) runs from the output to f2, the low-impedance source of mc2,
which acts as the current buffer Gma1. Cm2 (a 15 um by 15 um cap_cmim, about 0.34 pF) runs from
v3 to the source of the common-gate device mg2, which is biased by the damping current of the
sink md. The drain current of mg2 is mirrored into v2 by mpg and mpg2 with the cascodes mpgc
and mpoc, so a rising v3 pulls v2 down and the local loop is negative (-Gma2). The sink mr,
matched to md, takes the damping current out of v2 again, so no DC current from the damping
branch reaches the first stage.

The damping mirror is kept separate from the first-stage mirror, small and cascoded. Routed
through mp1a and mp1b, whose gate area is chosen for offset, the damping signal met the pole
of that mirror, and the 10 pF loop did not settle in a closed-loop step during hand sizing.
The cascodes hold mpg and mpg2 at the same drain voltage, which keeps the systematic current
of the small mirror out of v2.

Bias
----

The NMOS diode mb0 takes the 1 uA reference at ibias. Every NMOS sink is a mirror of mb0 built
from the unit 2 um by 8 um (0.5 uA), and the PMOS sources are mirrors of mb2 built from the
unit 4 um by 4 um (0.5 uA). The cascode gate voltage vcn comes from the long diode mb4, fed by
mb3.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - vdd
     - supply
     - 3.0 to 3.6 V
   * - vss
     - supply
     - ground and substrate
   * - inp
     - input
     - non-inverting input
   * - inn
     - input
     - inverting input
   * - out
     - output
     - buffer output
   * - ibias
     - input
     - 1 uA reference current, sourced into the pin and taken by an NMOS diode to vss

Devices
-------

Drain currents are the operating point of the unity-gain buffer with the input at VDD/2 at tt,
27 C, 3.3 V and nominal bias, from the run of runs/clqc_first_cut (devices.txt). W is the total
width over all fingers.

.. list-table::
   :header-rows: 1

   * - device
     - type
     - W (um)
     - L (um)
     - fingers
     - ID (uA)
     - function
   * - mb0
     - nmos
     - 4
     - 8
     - 2
     - 1.00
     - bias diode at ibias
   * - mb1
     - nmos
     - 4
     - 8
     - 2
     - 1.02
     - sink of the PMOS bias branch
   * - mb2
     - pmos
     - 8
     - 4
     - 2
     - 1.02
     - PMOS bias diode (vbp)
   * - mb3
     - pmos
     - 8
     - 4
     - 2
     - 1.02
     - source of the cascode bias
   * - mb4
     - nmos
     - 1
     - 10
     - 1
     - 1.02
     - cascode bias diode (vcn)
   * - mt
     - pmos
     - 32
     - 4
     - 8
     - 4.08
     - tail of the input pair
   * - clqc_pair A, B
     - pmos
     - 2 x 30
     - 2
     - 2 x 6
     - 2.03, 2.04
     - input devices, two units each
   * - ms1, ms2
     - nmos
     - 18
     - 8
     - 9
     - 4.46, 4.46
     - folded sinks
   * - mc1, mc2
     - nmos
     - 40
     - 1
     - 4
     - 2.41, 2.43
     - folded cascodes, mc2 is Gma1
   * - mp1a, mp1b
     - pmos
     - 18
     - 3
     - 2
     - 2.41, 2.43
     - first-stage mirror
   * - md
     - nmos
     - 8
     - 8
     - 4
     - 1.98
     - damping current
   * - mg2
     - nmos
     - 16
     - 1
     - 2
     - 1.98
     - common gate of -Gma2
   * - mpg, mpg2
     - pmos
     - 8
     - 1
     - 1
     - 1.98, 1.99
     - damping mirror
   * - mpgc, mpoc
     - pmos
     - 8
     - 0.5
     - 1
     - 1.98, 1.99
     - cascodes of the damping mirror
   * - mr
     - nmos
     - 8
     - 8
     - 4
     - 1.99
     - matched return of the damping current
   * - mn2
     - nmos
     - 2
     - 1
     - 1
     - 0.79
     - second-stage input
   * - mp2a, mp2b
     - pmos
     - 4
     - 2
     - 1
     - 0.79, 0.79
     - second-stage mirror
   * - mn3
     - nmos
     - 3
     - 8
     - 1
     - 0.79
     - sink at v3
   * - mpl
     - pmos
     - 120
     - 0.5
     - 12
     - 14.15
     - output, GmL
   * - mnl
     - nmos
     - 40
     - 1
     - 20
     - 14.15
     - output, Gmf

Cm1 is nine 27.2 um by 27.2 um cap_cmim units (clqc_cm), and Cm2 is one 15 um by 15 um unit.

Current budget
--------------

The plan's budget was moved where the damping loop and the Gma1 ratio needed it. The damping
branch carries 2 uA in each of its two paths instead of 1 uA in all, and the second stage runs
at about 0.8 uA a branch with the output ratio raised from 10 to 20, which also weakens the
path through v3 that drove the 10 pF inner loop.

.. list-table::
   :header-rows: 1

   * - branch
     - devices
     - current (uA)
   * - ibias input diode
     - mb0
     - 1.00
   * - bias distribution and cascode bias
     - mb2, mb3
     - 2.04
   * - input pair tail
     - mt
     - 4.08
   * - folded cascodes, beyond the tail
     - mp1a, mp1b
     - 4.84
   * - damping branch with its matched return
     - mpg, mpg2
     - 3.97
   * - second stage, both branches
     - mp2a, mp2b
     - 1.57
   * - output stage, quiescent
     - mpl
     - 14.15
   * - total, the current fed to ibias included
     -
     - 31.65

At this point gm1 of one input device is 36.2 uS and the source transconductance of mc2
(Gma1) is 77.0 uS, a ratio of 2.13. The pair was lengthened to 2 um (two units of 30 um each,
120 um2 of gate per device) and the cascodes widened to reach it.

Measured rows
-------------

The rows below were measured on the schematic by ``signoff run signoff/clqc.toml --only spec``
from runs/clqc_first_cut/run.sh, whose table is kept in runs/clqc_first_cut/table.md. Every
row is met on the schematic. None is met after extraction, because the amplifier has no layout
yet.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
   * - iq
     - at most 40 uA
     - 36.84 uA
     - ss, 125 C, 3.0 V, bias 15 % high
   * - offset
     - -8 to 8 mV, mean and 3 sigma
     - -6.82 mV (mean -1.76, 3 sigma 5.06)
     - tt, 125 C, 3.6 V, 40 samples
   * - slew_1n
     - at least 0.15 V/us
     - 0.314 V/us
     - ss, 125 C, 3.0 V, bias 15 % low

The offset row has the least margin. Its mean grows with temperature and supply, from -0.37 mV
at -40 C and 3.0 V to -1.76 mV at 125 C and 3.6 V, while 3 sigma stays between 4.7 and 5.1 mV.

Benches
-------

Both benches are plain ngspice decks that include the cells and the kit's tt sections, so they
run by hand from benches/ with the kit's .spiceinit beside them. signoff replaces the models and
cells and appends vdd, cload and ibias_tol after the deck. The bias pin is fed from an ideal
source of 1 uA times (1 + ibias_tol). Both decks set a 1 Tohm shunt on every node, because
Newton otherwise fails on some mismatch samples at -40 C and ngspice falls back to an operating
point from a transient that has not settled.

.. list-table::
   :header-rows: 1

   * - bench
     - deck
     - figures
   * - dc
     - benches/dc.sp
     - iq_ua, the vdd current plus the current fed to ibias, and vos_mv, the output less the
       input, with the input at VDD/2
   * - slew
     - benches/slew.sp
     - rise_v_per_us, fall_v_per_us and avg_v_per_us, each over 10 % to 90 % of the output step
       for a 1 V input step centred on VDD/2, with the levels taken just before each edge

The slew deck prints no figure when the output moved less than half the step.

Open items
----------

The quiescent current has no mismatch in the iq row, yet it spreads with the mismatch of mn2
and mnl. In the offset row's samples of the same run (runs/clqc_first_cut, iq_mismatch.txt)
sigma reaches 1.8 uA at tt, -40 C and nominal bias. Scaled by the 15 % bias step, three sigma
above the worst corner would pass 40 uA, so the sizing step must weigh the area of mn2 and
mnl against the capacitance at v2.

The loop rows (dc_gain, gbw_1n, pm_10p and pm_1n) have no bench yet. The closed-loop step used
during hand sizing, which is not kept as a bench, rang longest at 1 nF, ff, 125 C with the bias
high, so the 1 nF phase margin at the fast, hot corner is the first thing the loop bench must
look at.
