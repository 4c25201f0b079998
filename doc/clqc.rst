CLQC amplifier
==============

CLQC is a three-stage buffer for capacitive loads of 10 pF to 1 nF, built from the thick-oxide
devices sg13_hv_nmos and sg13_hv_pmos and the MIM capacitor cap_cmim for supplies of 3.0 to
3.6 V and -40 to 125 C. It follows the cascode Miller compensation with local Q-factor control
of "A Three-Stage Amplifier for Powering Big Capacitive Loads Using Buffered Asymmetric Dual
Path with Cascode Miller Compensation" (section III). The schematic cells/clqc.spice is
generated from the design file designs/clqc.json, which holds the design of the sizing run of
runs/clqc_size with its damping branch mended after extraction (section "Damping after
extraction"). The amplifier's top cell clqc is laid out from the same design file (section "Top
cell").

Topology
--------

The first stage is the PMOS pair clqc_pair, fed by the tail mt and folded into the NMOS
cascodes mc1 and mc2 above the sinks ms1 and ms2. The pair sits in its own n-well with source
and bulk tied, so the input common mode reaches ground. The output follows the input from ground
up to VDD/2 + 0.5 V, the top of the slew row's step. Short of vdd it stops following, and the
supply current then rises far above the iq row. The PMOS mirror mp1a, mp1b turns the
folded currents into the single-ended output v2. The inp device drains into the output-side
fold node f2, so v2 falls when inp rises.

The second stage is non-inverting. The NMOS mn2, gated by v2, feeds the PMOS mirror mp2a, mp2b,
whose output v3 is loaded by the sink mn3. The output stage is a push-pull pair. The PMOS mpl
is gated by v3 and the NMOS mnl shares its gate with mn2 at v2, so both paths from v2 to the
output invert and the output stage works in class AB. mnl is fourteen fingers of the mn2
finger, so its quiescent current is fourteen times the current that mn3 sets.

Cm1 (the cell clqc_cm, about 10.6 pF) runs from the output to f2, the low-impedance source of mc2,
which acts as the current buffer Gma1. Cm2 (a 13.5 um by 13.5 um cap_cmim, about 0.28 pF) runs
from v3 to the source of the common-gate device mg2, which is biased by the damping current of the
sink md. The drain current of mg2 is mirrored into v2 by mpg and mpg2 with the cascodes mpgc and
mpoc, so a rising v3 pulls v2 down and the local loop is negative (-Gma2). The sink mr, matched to
md, takes the damping current out of v2 again, so no DC current from the damping branch reaches
the first stage.

The damping mirror is kept separate from the first-stage mirror, small and cascoded. Routed
through mp1a and mp1b, whose gate area is chosen for offset, the damping signal met the pole
of that mirror, and the 10 pF loop did not settle in a closed-loop step while the first cut
was sized by hand.
The cascodes hold mpg and mpg2 at the same drain voltage, which keeps the systematic current
of the small mirror out of v2.

Bias
----

The NMOS diode mb0 takes the 1 uA reference at ibias. Every NMOS sink is a mirror of mb0 built
from the unit 4 um by 8 um (0.5 uA), except mn3, which is one 6 um finger (0.75 uA), and the PMOS
sources are mirrors of mb2 built from the unit 4 um by 4 um (0.5 uA). The NMOS unit is wide so
that the sinks saturate at a low drain voltage. mb3 feeds the cascode bias, the diode mb4 above
the rppd resistor rb (500 um by 0.5 um, about 250 kOhm). mb4 runs near the current density of the
cascodes, so their sources f1 and f2 sit at the drop across rb, which is 1 uA times rb and holds
over temperature. f2 must lie above the saturation voltage of the sinks (ms1, ms2, md, mr) and
below v2 less the saturation voltage of mc2. On the first cut it lay between 0.21 and 0.36 V over
the bias and resistor corners and inside that window at every device corner, with every resistor
corner and not only the one that the specification pairs with it (runs/clqc_loop, headroom.txt).
The sizing holds every device of the sized design at or above its saturation voltage in the bias
solve (section "Sizing"). v2 is the gate voltage of mn2 and mnl and falls to about 0.5 V at 125 C,
so a cascode bias from a plain diode, whose drop rises with temperature, put mc2 in the triode
region at 125 C and cost the 1 nF loop its margin.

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
     - non-inverting input, from ground to VDD/2 + 0.5 V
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

The table holds the design of designs/clqc.json. W is the total width over all fingers,
and I is the designed drain current of each device at 1 uA into ibias, from the branch currents
of the design file. The first cut, before the sizing, is kept as runs/clqc_size/first_cut.json,
with its operating point in runs/clqc_loop (devices.txt), and the sizing's changes are listed
under Sizing.

.. list-table::
   :header-rows: 1

   * - device
     - type
     - W (um)
     - L (um)
     - fingers
     - I (uA)
     - function
   * - mb0
     - nmos
     - 8
     - 8
     - 2
     - 1.0
     - bias diode at ibias
   * - mb1
     - nmos
     - 8
     - 8
     - 2
     - 1.0
     - sink of the PMOS bias branch
   * - mb2
     - pmos
     - 8
     - 4
     - 2
     - 1.0
     - PMOS bias diode (vbp)
   * - mb3
     - pmos
     - 8
     - 4
     - 2
     - 1.0
     - source of the cascode bias
   * - mb4
     - nmos
     - 10
     - 1
     - 1
     - 1.0
     - cascode bias diode (vcn), above rb
   * - mt
     - pmos
     - 44
     - 4
     - 11
     - 5.5
     - tail of the input pair
   * - clqc_pair A, B
     - pmos
     - 2 x 30
     - 2
     - 2 x 6
     - 2.75
     - input devices, two units each
   * - ms1, ms2
     - nmos
     - 44
     - 8
     - 11
     - 5.5
     - folded sinks
   * - mc1, mc2
     - nmos
     - 50
     - 1
     - 5
     - 2.75
     - folded cascodes, mc2 is Gma1
   * - mp1a, mp1b
     - pmos
     - 9
     - 3
     - 1
     - 2.75
     - first-stage mirror
   * - md
     - nmos
     - 16
     - 8
     - 4
     - 2.0
     - damping current
   * - mg2
     - nmos
     - 24
     - 1
     - 3
     - 2.0
     - common gate of -Gma2
   * - mpg, mpg2
     - pmos
     - 8
     - 0.5
     - 1
     - 2.0
     - damping mirror
   * - mpgc, mpoc
     - pmos
     - 24
     - 0.5
     - 3
     - 2.0
     - cascodes of the damping mirror
   * - mr
     - nmos
     - 16
     - 8
     - 4
     - 2.0
     - matched return of the damping current
   * - mn2
     - nmos
     - 2
     - 0.7
     - 1
     - 0.75
     - second-stage input
   * - mp2a, mp2b
     - pmos
     - 4
     - 1
     - 1
     - 0.75
     - second-stage mirror
   * - mn3
     - nmos
     - 6
     - 8
     - 1
     - 0.75
     - sink at v3
   * - mpl
     - pmos
     - 60
     - 0.5
     - 6
     - 10.5
     - output, GmL
   * - mnl
     - nmos
     - 28
     - 0.7
     - 14
     - 10.5
     - output, Gmf

Cm1 is nine 28 um by 28 um cap_cmim units in 3 by 3 (clqc_cm), and Cm2 is one 13.5 um by
13.5 um unit. rb is 500 um by 0.5 um of rppd with its body terminal on vss. The netlist and the
layout both split it into eight straight segments of 62.5 um in series (xrb1 to xrb8), so the
extracted netlist holds the same contacts as the schematic (section "Layout").

Current budget
--------------

The plan's budget of 30 uA was moved where the damping loop and the Gma1 ratio needed it, first
by hand in the first cut, then by the sizing and last by the mend after extraction. The design
carries 2.0 uA in each of the two damping paths instead of 1 uA in all, and runs the second stage
at 0.75 uA a branch with the output ratio raised from 10 to 14, which also weakens the path
through v3 that drove the 10 pF inner loop. The table gives the designed currents at 1 uA into
ibias.

.. list-table::
   :header-rows: 1

   * - branch
     - devices
     - current (uA)
   * - ibias input diode
     - mb0
     - 1.0
   * - bias distribution and cascode bias
     - mb2, mb3
     - 2.0
   * - input pair tail
     - mt
     - 5.5
   * - folded cascodes, beyond the tail
     - mp1a, mp1b
     - 5.5
   * - damping branch with its matched return
     - mpg, mpg2
     - 4.0
   * - second stage, both branches
     - mp2a, mp2b
     - 1.5
   * - output stage, quiescent
     - mpl
     - 10.5
   * - total, the current fed to ibias included
     -
     - 30.0

On the first cut gm1 of one input device was 36.3 uS and the source transconductance of mc2
(Gma1) 76.7 uS, a ratio of 2.11, reached by lengthening the pair to 2 um (two units of 30 um
each, 120 um2 of gate per device) and widening the cascodes. The sizing kept the pair and gave
the cascodes a fifth finger.

Design file
-----------

designs/clqc.json holds the sizes of the amplifier in um and its designed branch currents in uA.
``python -m hulq netlist designs/clqc.json`` renders cells/clqc.spice from it through the
template hulq/templates/clqc.spice.j2. The subcells clqc_pair and clqc_cm are not sized in the
design file, which names specs/cells.toml instead, from which ``hulq cells`` writes them. The
sizing writes the side of the Cm1 units into that file.

.. list-table::
   :header-rows: 1

   * - key
     - contents
   * - cell
     - clqc, which selects the template
   * - kit
     - ihp-sg13g2
   * - cells
     - the parameter file of the subcells
   * - ibias_ua
     - the reference current into ibias
   * - currents_ua
     - the designed currents at that reference: bias (mb1 and mb2), cascode_bias (mb3 and mb4),
       tail (mt), sink (each of ms1 and ms2), damping (each of md and mr), second (each
       second-stage branch) and output (the quiescent current of mpl and mnl)
   * - devices
     - model, w, l and ng of every MOS device, keyed by instance name without the x
   * - resistors
     - model, w and l of rb
   * - capacitors
     - model, w and l of Cm2 (cm2)
   * - sizing
     - the record of the sizing run that wrote the file: its command, seed, rounds, trials,
       ngspice runs, figure of merit and the model's worst figure of each row. A design made by
       hand has none.

The whole file is checked before anything is written, and an error names the file and the key.
Every key but sizing must be given and no other, every number must be positive and finite, and
every ng must be whole. The devices must be exactly those that the template instantiates, each of
them sg13_hv_nmos or sg13_hv_pmos, with rb of rppd and Cm2 of cap_cmim. L must be at least 0.45 um
for sg13_hv_nmos and 0.40 um for sg13_hv_pmos, and the finger width w/ng must lie between 0.3 and
10 um. Each branch current must also lie within 1 % of what the W/L ratios of its mirror give from
ibias_ua (mb1, mb3 and mt from mb2, the sinks and mn3 from mb0, mnl from mn2), so that a current
changed without its devices, or the reverse, is refused. The netlist prints the currents in its
comments.

gm/ID tables
------------

The sizing tool reads its device data from tables swept in ngspice, never from an operating
point of the netlist. ``python -m hulq gmid`` renders the template benches/gmid.sp.j2 into one
deck for each device type, MOS corner, temperature and length, runs the decks on the two
workers that specs/clqc.toml sets, each in its own folder with one thread, and stores the tables
under build/gmid/. ``make`` sweeps them again whenever a template, the specification file,
hulq/gmid.py or one of the kit's model files is newer than the manifest build/gmid/tables.json,
which is written last, so that a failed or interrupted build leaves no tables that look
complete. A deck that fails or writes a partial table stops the build with the deck's name.

.. list-table::
   :header-rows: 1

   * - axis
     - values
   * - device
     - sg13_hv_nmos, sg13_hv_pmos
   * - corner
     - the MOS sections of the limits file's corners (tt, ss, ff, sf, fs)
   * - temperature
     - -40, 27 and 125 C
   * - L
     - 0.45, 0.7, 1, 2, 4 and 8 um (nmos), 0.4, 0.5, 1, 2, 3, 4 and 8 um (pmos)
   * - finger width
     - 2, 4, 6, 8 and 10 um (nmos), 4, 5, 8, 9 and 10 um (pmos)
   * - VGS
     - 0 to 2.0 V in 10 mV steps
   * - VDS
     - 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1.0, 1.65, 2.4, 3.0 and 3.6 V
   * - VSB
     - 0, 0.25, 0.5, 0.75, 1.0 and 1.5 V

Voltages are magnitudes referred to the source, so a PMOS is swept in VSG, VSD and VBS. ID, gm,
gmb and gds are kept per metre of width (A/m equals uA/um), with the saturation voltage that the
model reports. Lengths and finger widths are looked up only as swept, because the kit's
narrow-width effect moves the current density of a 2 um finger by up to 40 % from that of a
10 um finger, and not monotonically below 3 um. Every finger width is swept both as one finger
and as two, because the kit does not scale every capacitance with the finger count. The gate
overlaps of sg13_hv_nmos carry a part per device besides the part per finger, the model reports
its gate-bulk overlap for one finger only, and the drain junction follows the kit's drain area
and perimeter, which differ between odd and even finger counts. The tables therefore hold Cgg,
Cgd and Cgs as a part per metre of width and a part per device, and Cdb as its intrinsic part
per metre of width with a junction capacitance per drain area and per drain perimeter, from
which the capacitances of a device of any finger count follow. Cgg, Cgd and Cdb of one device of
each type at 1, 3 and 20 fingers agree with an AC measurement in ngspice within 2 %
(test_capacitances_match_an_ac_measurement). The tables also hold the drain's transcapacitance
(ctrans, PSP's cdg less cgd) per metre of width, which agrees with the AC measurement within 10 %
at the same finger counts in the same test. Nine rppd decks, one for each resistor section
and temperature, give the resistance of strips of 0.5 and 1 um width at 20, 200 and 1000 um.
Nine cap_cmim decks (benches/cmim.sp.j2), one for each capacitor section and temperature, give
the capacitance of plates of 5, 12.5, 26 and 50 um in each direction, read from an AC current at
1 MHz. The kit's MIM model is an area part plus a perimeter part, which is bilinear in width and
length, so hulq.gmid interpolates between plates exactly and refuses a plate outside the swept
range. The tables agree with 1.5 fF/um2 and 40 aF/um within 0.2 % at cap_typ, with the area part
0.9 and 1.1 times that at cap_bcs and cap_wcs (test_capacitor_matches_the_plate).

The lookup hulq.gmid.Table answers at a given ID/W, VDS and VSB, or at a given VGS. Each swept
slice of VDS and VSB is first resampled onto a common grid of log(ID/W) with 30 points a decade,
so that VDS (in its logarithm) and VSB (through the three nearest points) are interpolated at a
fixed current density, where VGS follows the threshold and gm/ID hardly moves. A point outside
the swept range of any axis is refused with the range in the message, never extrapolated. In
saturation an off-grid point agrees with ngspice within 1 % in ID and gm at 27 and 125 C. Below
a VDS of 0.2 V the error of a lookup between grid points grows to several percent, which is
enough to judge the edge of saturation.

The 204 decks (195 MOS decks of 66 DC analyses each and nine rppd decks) took 343 s on two
workers pinned to two cores in the first run of runs/gmid_tables, inside the 10 minutes that
CI allows the tables, since it sweeps them from scratch. The nine cap_cmim decks were added
later and each runs one AC point. In the second run of runs/gmid_tables the 213 decks took
722 s, and the first run's sweep, run again beside it, 654 s, so on that day's machine the
tables miss their 10 minutes (timing.txt and the run's report, "Cost of the gm/ID tables").

Bias solve
----------

``python -m hulq bias designs/clqc.json`` solves the operating point of the unity-gain buffer
with the input at VDD/2 from the tables of a condition's corner and temperature. The reference
current sets mb0, and every mirror output carries the current that its table gives at the
mirror's gate voltage and its own drain and bulk voltages, so the ratio moves with the drain
voltage as it does in the circuit. mn3 sets the current of mp2b, and mp2a, mn2 and the output
stage follow from the shared gates. The input pair splits the tail so that the currents at v2
balance, which gives the systematic offset. Every gate voltage of a device whose current is set
comes from inverting its table, and the node voltages follow. The solve repeats until no node
moves by more than 1 nV and fails where it does not settle within 400 passes, where a device is
left with no current or where a point lies outside the tables. gm, gmb, gds and the device's
capacitances are then read at the solved point. The source junction (csb) takes the kit's source
area and perimeter with the junction density read at the least swept VDS, where the drain
junction sits at the source's own reverse bias. It agrees with ngspice's junction capacitance of
mc2, mg2 and mb4 within 2 % at tt, 27 C and ss, 125 C (test_source_junctions).

The report prints every device at tt, ss and ff (27 C, 3.3 V, nominal bias), then solves all 135
conditions of the binding rows (five corners, three temperatures, three supplies and the bias
nominal or 15 % low or high), prints the condition with the least headroom (VDS less the
saturation voltage) and lists the least headroom of each device over all of them. A device
whose headroom is under the saturation margin of specs/clqc.toml (50 mV) is named as near the
edge.

On the first cut, against ngspice's operating point of cells/clqc.spice over all 135 conditions,
the solved gate voltages of an input device, mc2 and mnl lie within 0.84 mV, the current of mnl
within 0.61 % and the quiescent current within 0.30 % (runs/clqc_bias, worst.txt). The first cut's
least headroom is that of the damping mirror mpg, 57 mV inside the triode region at ss, 125 C, 3.0
V with the bias high, then md with 9 mV at ff, 125 C, 3.0 V with the bias low, ms2 with 28 mV and
ms1 with 37 mV at the same condition, and mc2 with 61 mV at fs, 125 C, 3.6 V with the bias high
(runs/clqc_bias, bias.txt).

Small-signal model
------------------

hulq/model.py holds the loop gain of the unity-gain buffer as a nodal model in sympy. It starts
from the reference paper's model (section III, the equivalent small-signal model) with the nodes
v2, v3 and vout, the two current-buffer nodes (f2 below mc2 and b below mg2) and the elements
Gm1, Gm2, GmL, Gmf, Gma1, Gma2, Cm1, Cm2, the output resistance Ro and capacitance Cp of each
stage, the parasitic capacitance of each buffer node and CL. That model alone puts the phase
margin 13 to 17 deg above ngspice's at every point of the agreement table (runs/clqc_model,
parts.txt), because in the folded first stage the input current does not enter v2. The parts of
the cell below were therefore added, each with its own parameters, in the order of the table.
The effects are read from the same file.

.. list-table::
   :header-rows: 1

   * - part
     - model nodes
     - parameters
     - effect on the first cut
   * - the fold
     - f2, f1
     - Gmc, Rof, Cpf
     - Each input device carries half of Gm1. The inp half enters f2, where Cm1 also lands, and
       shares the Gma1 buffer's pole with the Miller current. The phase margin falls by 10 to
       16 deg.
   * - the first-stage mirror
     - m
     - Gmm, Km, Rom, Cpm
     - The inn half reaches v2 through mc1 and the mirror mp1a, mp1b, whose pole costs 1.4 to
       2.6 deg.
   * - the second-stage and damping mirrors
     - a, dgc
     - Gma, Ka, Roa, Cpa, Gmd, Ka2, Rod, Cpd
     - Their poles lower the damping of the closed-loop pair near 20 to 40 MHz. Without the
       two parts below, they raise the 10 pF closed-loop peak from about -11 dB to +0.6 to
       +3.6 dB.
   * - the cascode gate
     - vcn, rb
     - Roc, Cpc, Cg1, Cg2, Cg3, Cd2, Gg1, Gg2, Gg3, G4, Gb4, Rb, Cg4, Cpr
     - vcn is biased by mb4 over rb and is a node of several hundred kilohm. The gate-source
       capacitances of mc1, mc2 and mg2 and the gate-drain capacitance of mc2 couple the signal
       onto it, and it modulates all three devices. It makes the loop-gain bump near 4 to 7 MHz
       at 10 pF that sets peak_db.
   * - the drain transcapacitances
     - none
     - Ctf, Ctl, Ct2, Cta, Ctm, Ctc1, Ctc2, Ctg, Ctd, Ctp
     - A drain in saturation takes more charge from its gate than the gate takes from the
       drain. This raises the 10 pF closed-loop peak by 0.6 to 1.5 dB, to within 0.1 dB of
       ngspice's.

Each parameter is summed from the devices at its node, read from the bias solve at the
condition. A gate-drain capacitance whose far end is not a model node is counted at both of its
ends as a capacitance to ground. Cm1 and Cm2 come from the cap_cmim tables of the condition's
capacitor section and Rb from the rppd table. The transcapacitance of a device is its drain's
charge taken from the gate less the gate's charge taken from the drain (PSP's cdg less cgd),
which the gm/ID tables hold per metre of width (ctrans). The tail node, the cascode nodes of the
damping mirror (dgs, dgo) and the bias nodes ibias and vbp are left out.

The open-loop admittance matrix D and the matrix with inn tied to vout are built from one list
of elements (ELEMENTS), and their determinants are expanded by cofactors, each minor built once
and shared. N(s) is the closed loop's determinant less D(s), and T(s) = N(s)/D(s) is kept in
that unexpanded form and lambdified once, with the shared minors computed once a call. The
poles, the zeros of T and the poles of the closed loop are the generalized eigenvalues of the
same nodal matrices, with s in units of 2 pi times 1 MHz.

From T the model takes the figures as the loop bench takes them (benches/loop.sp), over the
bench's sweep of 10 uHz to 1 GHz. It samples 2000 points a decade and places every 0 dB
crossing and every crossing of -180 deg (plus any turn) exactly by root finding, with the phase
unwrapped from the lowest frequency. The phase margin is the worst margin over every 0 dB
crossing, taken a turn lower above 180 deg. The gain margin is the worst over the axis
crossings, peak_db the largest local maximum of T above the first crossing, and cl_peak_db the
largest closed-loop gain from five times the first crossing.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - GBW, PM, GM, gain
     - first crossing, worst phase margin, worst gain margin, DC loop gain
   * - pole
     - the open loop's dominant pole
   * - zero
     - the open loop's lowest left-half-plane zero
   * - pair, Q
     - the open loop's lowest complex pair and its Q
   * - least, damping
     - the least damped pair of the closed loop
   * - cl
     - the closed-loop peak above five times the crossing

A closed-loop pole in the right half plane is reported as unstable whatever the margin (review
case S1), and a closed-loop pair damped under the damping_floor of specs/clqc.toml (0.1) as
underdamped. The floor of 0.3 that review case C2 first set rejected the first cut at every
load, and the review of the sizing step (E2) lowered it to 0.1 and made the closed-loop gain the
rule. ``python -m hulq predict designs/clqc.json`` prints the figures at 10 pF, 100 pF and 1 nF
for each condition of the agreement table. The first cut's least damped closed-loop pair lies
near 29 MHz damped at 0.146 at tt and 10 pF, at 0.14 to 0.15 over tt, ss and ff, and at 0.15 to
0.27 at 100 pF and 1 nF (runs/clqc_model, predict.txt), close to the fit of E2 (0.13 at
29.7 MHz).

The model is checked against the same model built of ideal elements (hulq.model.spice) in
ngspice with the loop bench's probe, within 1 % in GBW and 0.5 deg in phase margin at 10 pF and
1 nF (test_ideal_elements), against the two-pole Miller result with Gma2, Gmf, the buffer-node
capacitances and Cp2 at zero and a 5 nF load (test_two_pole_miller, within 2 %), against
review case S1 (a right-half-plane pair with Gma2 = 0, none with 30 uS) and against a fit of
the ideal model's closed-loop AC near its 100 pF pair (test_closed_loop_pair_against_a_fit,
damping within 10 %). A negative, infinite, NaN, missing or unknown parameter is refused.

Agreement
---------

The prediction at a condition is the model fed by that condition's bias solve, never by
ngspice's operating point. tests/test_agreement.py compares it with the loop bench on
cells/clqc.spice at 10 pF and 1 nF at three conditions. GBW must agree within 20 %, the phase
margin within 5 deg and peak_db within 1 dB, and the crossings of the two loops are paired by
frequency (within a factor of 1.5) and each pair's margins must agree within 5 deg. A crossing
that only one of the loops has is named as a change in the set of crossings, since such a
change can move the worst margin by far more than the figures that cause it (review case D5).
The closed-loop peak is held within 1 dB as well, because the sizing rejects a trial by it. The
table was taken on the first cut (runs/clqc_model).

.. list-table::
   :header-rows: 1

   * - condition
     - load
     - GBW model
     - GBW ngspice
     - PM model
     - PM ngspice
     - peak_db model
     - peak_db ngspice
     - cl_peak_db model
     - cl_peak_db ngspice
   * - tt, 27 C, 3.3 V, nominal bias
     - 10 pF
     - 0.648 MHz
     - 0.637 MHz
     - 101.9 deg
     - 101.8 deg
     - -8.42 dB
     - -7.91 dB
     - -9.62 dB
     - -9.53 dB
   * - tt, 27 C, 3.3 V, nominal bias
     - 1 nF
     - 0.703 MHz
     - 0.693 MHz
     - 67.2 deg
     - 65.6 deg
     - none
     - none
     - -27.92 dB
     - -27.96 dB
   * - ss, 125 C, 3.0 V, bias 15 % low
     - 10 pF
     - 0.395 MHz
     - 0.390 MHz
     - 101.7 deg
     - 101.5 deg
     - -9.54 dB
     - -8.99 dB
     - -9.49 dB
     - -9.56 dB
   * - ss, 125 C, 3.0 V, bias 15 % low
     - 1 nF
     - 0.427 MHz
     - 0.426 MHz
     - 72.7 deg
     - 71.1 deg
     - none
     - none
     - -25.25 dB
     - -25.79 dB
   * - ff, -40 C, 3.6 V, bias 15 % high
     - 10 pF
     - 0.987 MHz
     - 0.970 MHz
     - 102.2 deg
     - 102.1 deg
     - -7.20 dB
     - -6.81 dB
     - -8.97 dB
     - -9.07 dB
   * - ff, -40 C, 3.6 V, bias 15 % high
     - 1 nF
     - 1.067 MHz
     - 1.042 MHz
     - 60.1 deg
     - 58.5 deg
     - none
     - none
     - -30.29 dB
     - -29.96 dB

On the first cut all twelve figures of GBW and phase margin agree, as do peak_db, the closed-loop
peak and the single crossing of each loop at every point. The worst GBW error is +2.4 % (ff, 1 nF)
and the worst phase-margin error +1.6 deg (ss, 1 nF). The table, the crossings and the figures of
each part of the model are in runs/clqc_model (agreement.txt and parts.txt, made by run.sh). The
same run compares 120 further points, the five corners at -40 and 125 C, 3.0 and 3.6 V, bias 15 %
low and high and 10 pF, 100 pF and 1 nF, and none misses a bar of the table. The worst errors
there are +2.7 % in GBW and +2.8 deg in phase margin, both at 1 nF, and the model's closed-loop
peak lies up to 1.3 dB above ngspice's, on the safe side (spread.txt).

Four variants of the first cut in tests/cases were run at tt, 27 C, 3.3 V and 10 pF
(runs/clqc_model, variants.txt). With 0.75 uA of damping current the model finds a
right-half-plane pair near 27 MHz and ngspice's step does not settle. With 4 uA the model and
ngspice agree. With 1 uA, and with Cm2 widened to 18 um, the closed-loop peak agrees within
0.5 dB, but the largest loop-gain peak above the crossing is the one near 30 MHz, which the model
sets 1.4 and 1.6 dB under ngspice's. This is the listed miss hulq:miss:model_high_pair
(test_variant_agreement, an expected failure). On the first cut the bump near 5 MHz is the
larger peak, so the miss does not show in the table. One cause that is known and not modelled
is that ngspice's AC drain current from the gate parts from the operating point's
transcapacitance by a share that grows with the finger count (8 % at 20 nmos fingers in
test_capacitances_match_an_ac_measurement), which the tables do not hold.

On the design of designs/clqc.json test_agreement and test_closed_loop_peak pass at all six
points. On the design of the sizing run the closed-loop peak at 1 nF, some 30 dB under 0 dB, is
read 1.0 to 1.6 dB under the bench (-31.1, -29.3 and -32.7 dB against -29.6, -28.3 and -31.1 dB
at tt, ss and ff), so test_closed_loop_peak_of_the_sized_design is an expected failure, listed as
hulq:miss:model_cl_peak_1n.

Sizing
------

``python -m hulq size specs/clqc.toml`` sizes the amplifier against its binding rows. It reads
the rows from the sign-off configuration that [size] names and from the limits file that this
includes, and holds each row to a design target of [size.targets] inside its limit. Optuna's
TPE sampler, with the seed and trial count of [size], draws the parameters of hulq.size.SPACE.
These are the tail, sink, damping and second-stage currents (as finger counts of the mirror
units), the output ratio and mn2's width, the lengths and widths of mpl, mp1a and mp1b, mc1 and
mc2, mg2, the damping mirror mpg and mpg2 and its cascodes mpgc and mpoc, the length of rb, the
side of the Cm1 units and the side of Cm2. Each parameter is a list of values and the sampler
draws an index into it, so that every length and finger width is one of the gm/ID tables.
The first cut is the first trial, and each parameter a step either side of it follows, in
place of the sampler's random start.

A trial is scored by the model at every condition of its rows: the five corners and the two
crossings that they leave out (ss transistors with the bcs passives and ff transistors with the
wcs passives), at -40, 27 and 125 C, 3.0, 3.3 and 3.6 V and the bias 15 % low and high, with the
loop figures at 10 pF, 100 pF and 1 nF, and tt at nominal bias for the offset. Every node of
[size.wiring] carries its wiring allowance (30 fF at v2, 20 fF at v3, 15 fF at f1, f2 and b and
50 fF at the output). A trial misses where a row falls short of its target at any condition,
where a device comes closer to the edge of saturation than the sizing margin, where a
closed-loop pole lies in the right half plane, or where a closed-loop pair is damped under 0.1.
A trial that meets every target is scored again four times, with Gma2 and the capacitances of
the current-buffer nodes f2 and b moved by 20 % either way, and it meets a target only where
all five scores meet it.
The quiescent current with mismatch adds three sigma, worked out from the Pelgrom coefficients
of [mismatch] through the mirrors that carry every branch to vss, times the ratio of
[size.sample_ratio]. The offset adds three sigma of the pair, the sinks and the mirrors referred
through the split of the tail. A trial is first scored at the conditions where earlier complete
trials were worst, and at every condition only where it meets every target there.

The search runs in rounds. At the end of each round the best trial is run in ngspice at the
worst condition of each row at each of its loads, with the wiring allowance drawn as capacitors,
and where ngspice reads a figure worse than the model the difference is added to that
condition's target for the later rounds. The candidate written is the best that ngspice passed
and that still meets every target under the last corrections. Its offset and quiescent current
with mismatch are then run with the sign-off's 40 seeds at the model's worst condition of each,
and the design is written only where they meet their targets. Where they miss, the next
candidate that ngspice passed is tried, and no more than two are.

.. list-table:: Targets of the sizing
   :header-rows: 1

   * - row
     - limit
     - target
   * - dc_gain
     - 90 dB
     - 95 dB
   * - gbw_1n
     - 0.4 MHz
     - 0.44 MHz
   * - pm_10p, pm_1n
     - 40 deg
     - 45 deg
   * - slew_1n
     - 0.15 V/us
     - 0.17 V/us
   * - iq
     - 40 uA
     - 36 uA
   * - iq_mismatch
     - 40 uA
     - 39.5 uA
   * - offset
     - 8 mV
     - 7.5 mV
   * - cl_peak
     - 0 dB
     - -0.5 dB
   * - settled
     - settled
     - no right-half-plane pole, least damping 0.1
   * - saturation
     - none
     - 0 V above the saturation voltage

The sampled rows keep a small guard band, because the final candidate runs the same seeds as
the sign-off and the layout adds little at DC. The sizing margin from the edge of saturation is
0 V, not the bias report's 50 mV, because the cascode bias is a drop across rb and moves with
the passive corner. The sized design keeps 0.1 mV at worst, at ff with the wcs passives, 125 C
(runs/clqc_size, report.txt), which is the listed miss hulq:miss:saturation_margin.

The Pelgrom coefficients come from one fixed-seed run of 400 unit devices of each type at two
sizes (runs/clqc_pelgrom, coefficients.txt, seed 1). For one device, sigma(VT) is 7.04 mV um
over the square root of its area for sg13_hv_nmos and 4.55 mV um for sg13_hv_pmos, and
sigma(beta)/beta is 0.674 and 0.585 % um. On the first cut the sigma of the quiescent current
that they give (2.507 uA at tt, -40 C, 3.0 V, bias high) lies within 1 % of 300 fixed-seed
samples (2.51 uA, runs/clqc_pelgrom iq_samples.txt), and the sign-off's 40 seeds read 1.333
times as much. For the offset the 40 seeds read 0.947 times the model's sigma (runs/clqc_size,
ratios.txt).

The design of the sizing run comes from the sizing command of runs/clqc_size/run.sh, which wrote
it as designs/clqc.json, kept now as runs/clqc_size/sized.json, and the Cm1 side in
specs/cells.toml (report.txt). designs/clqc.json holds that design with its damping branch
mended after extraction (section "Damping after extraction"). The steps of run.sh were run
one at a time: the sample ratios, the sizing, the list of changes (changes.txt) and a whole
``signoff run signoff/clqc.toml``, whose table is kept as table.md. ``make`` runs the same sizing
again into build/size. The sizing took about 40 minutes on seven model workers.

.. list-table:: The committed sizing run (runs/clqc_size, report.txt)
   :header-rows: 1

   * - figure
     - value
   * - seed, rounds, trials
     - 16, 4, 1200
   * - ngspice runs inside the loop
     - 119 (39 checks in rounds 2 to 4 and 80 samples)
   * - model's worst-case figure of merit
     - 14.62 MHz pF/uA (first cut 12.05)
   * - offset, 40 seeds at tt, 125 C, 3.6 V
     - 6.36 mV (mean -0.47, sigma 1.96)
   * - iq_mismatch, 40 seeds at tt, -40 C, 3.0 V, bias high
     - 38.69 uA (mean 31.59, sigma 2.37)

The first round found no trial that met every target, and its report names the saturation
margin of the closest trial. The best trial of round 2 missed the GBW target at ss, 125 C, bias
low, by 0.7 % in ngspice, and its shortfall became a correction. The best trials of rounds 3
and 4 passed every check, and the last of them was written. The changes from the first cut are
these (changes.txt): the tail from 4 to 5.5 uA with the sinks at 5.5 uA, the damping current
from 2 to 1.5 uA, the output stage from 15 to 10.5 uA (mnl 14 fingers), mp1a and mp1b at one
finger, mc1 and mc2 at five fingers, the damping mirror at 0.5 um with its cascodes at seven
fingers, Cm2 at 13.5 um and the Cm1 units at 28 um (10.6 pF).

.. list-table:: The sized design on the schematic (``signoff run``, runs/clqc_size, table.md)
   :header-rows: 1

   * - row
     - limit
     - worst
   * - dc_gain
     - 90 dB
     - 141.4 dB
   * - gbw_1n
     - 0.4 MHz
     - 0.452 MHz
   * - pm_10p
     - 40 deg
     - 103.5 deg
   * - pm_1n
     - 40 deg
     - 48.5 deg
   * - slew_1n
     - 0.15 V/us
     - 0.872 V/us
   * - iq
     - 40 uA
     - 32.13 uA
   * - offset
     - 8 mV
     - -6.36 mV
   * - settled
     - settled
     - settled at every condition
   * - cl_peak
     - 0 dB
     - -2.24 dB
   * - iq_mismatch
     - 40 uA
     - 38.69 uA
   * - fom_worst (goal, no bound)
     - none
     - 14.08 MHz pF/uA

The figure of merit falls short of the aim of 25 MHz pF/uA. The worst GBW at 1 nF lies at ss,
125 C with the bias low, about two fifths under its value at tt, 27 C in the model (0.467 against
0.749 MHz). The quiescent current with
mismatch holds the output stage, and the bias and damping branches, which the space leaves
alone or can only shrink a little, take a fixed share of the current. The sign-off's GBW is read
without the wiring allowance.

At tt, 27 C, 3.3 V and nominal bias the sized design's offset is -0.075 mV (runs/clqc_noise,
variants.txt), and the loop crosses 0 dB at 0.695 MHz with 104.5 deg at 10 pF and at 0.712 MHz
with 55.8 deg at 1 nF (runs/clqc_noise, probes.txt).

Measured rows
-------------

The rows below are those of the first cut, before the sizing. They were measured on the
schematic by ``signoff run signoff/clqc.toml --only spec`` from runs/clqc_loop/run.sh, whose
table is kept in runs/clqc_loop/table.md. Every binding row, both rows of the project's own and
every stretch row of the loop bench was met on the schematic.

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

At tt, 27 C, 3.3 V and nominal bias the first cut drew 30.1 uA with an offset of -0.23 mV and
a slew rate of 0.44 V/us, and its loop crossed 0 dB at 0.64 MHz with 102 deg at 10 pF and at
0.69 MHz with 66 deg at 1 nF (runs/clqc_loop, nominal.txt). Over the 290 loop runs of the
sign-off run, the deviation at the end of the step's window is at most 0.0004 % of the step and
the peak of its last quarter at most 0.004 %, far under the floor of 0.1 % (runs/clqc_loop,
step.txt).

Loop gain
---------

The loop gain of the unity-gain buffer is flat at 140 to 153 dB up to the dominant pole near
0.02 Hz and then falls at 20 dB a decade with a phase close to -90 deg. What follows depends on
the load. The descriptions below are those of the first cut, read from runs/clqc_loop,
bode.txt, which holds the loop gain at the worst condition of each loop row.

At 10 pF the crossing lies near gm1/Cm1, 0.54 to 0.96 MHz, and the phase rises towards
-45 deg above it, because the left-half-plane zero of Gma1 and Cm1 flattens the gain. Above
2 MHz the gain stays flat near 20 log(gm1/Gma1), -7 to -9 dB, up to a lightly damped pair near
38 MHz. At ss, -40 C, 3.0 V with the bias high the phase passes -180 deg with 10.3 dB to spare,
the least gain margin at 10 pF. While the first cut was sized by hand, a shorter second-stage
mirror (mp2a, mp2b), a
narrower mpl and more damping current each lowered the pair's peak, and wider mn2 and mnl
raised it.

At 1 nF the output pole lies far below the crossing, and the crossing is set by the outer loop
and the non-dominant pair together. At ss, 125 C, 3.0 V with the bias low the gain crosses at
0.426 MHz with 71 deg, and the phase falls through -180 deg near 1.3 MHz, 14 dB down. At ff,
-40 C, 3.6 V the crossing moves up to 1.04 MHz, towards the pair near 1.7 MHz, and the margin
falls to 57.8 deg (bias low) and the gain margin to 9.3 dB (bias high). Cm2 trades these two
ends, since a larger Cm2 damps the pair at the fast end and lowers the crossing at the slow end.

At 100 pF the gain crosses once, at 1.0 MHz at ff, -40 C, 3.6 V with the bias high, dips to
-4.3 dB near 2.5 MHz and rises to -1.7 dB near 4 MHz before it falls. That hump is the Cm1 loop
closing on the output pole, and it is the least damped pair of the closed loop. The closed-loop
gain is -1.9 dB at five times the crossing and falls from there, the highest cl_peak_db of the
table. The pair is damped by the conductance that the Cm2 path puts at v2 against the
capacitance at v2, most of which is the gate of mnl. With mn2 at 3 um by 1 um and mnl at 60 um
by 1 um the hump rose to +0.1 dB near 3.7 MHz, the gain crossed 0 dB three times, and the closed
loop peaked at +1.8 dB, so cl_peak missed at 16 of its 270 conditions, all at 100 pF at ff and
at sf, -40 C (runs/clqc_loop, before.txt). mn2 and mnl were shortened to 0.7 um at the same W/L, which cuts the gate area of
mnl from 60 to 28 um2 and keeps v2 and the fold window where they were, and Cm2 was trimmed from
13 um to 12.5 um to hold gbw_1n. With about 55 fF added at v2 for wiring the first cut's worst
peak is -0.23 dB (runs/clqc_v2_load). On the sized design the closed loop at 100 pF reaches
0 dB with about 73 fF at v2 (finding L4 in "Design review"), so the layout must keep v2 short.

Supply rejection
----------------

psrr_1k is missed at 6 of its 30 conditions, all at 3.6 V (runs/clqc_psrr, made by its run.sh
on the committed design). The rejection at 1 kHz with 10 pF and nominal bias is:

.. list-table::
   :header-rows: 1

   * - corner
     - -40 C, 3.0 / 3.6 V
     - 27 C, 3.0 / 3.6 V
     - 125 C, 3.0 / 3.6 V
   * - tt
     - 73.7 / 64.1 dB
     - 72.1 / 61.7 dB
     - 69.0 / 57.9 dB
   * - ss
     - 74.2 / 65.7 dB
     - 72.7 / 63.4 dB
     - 70.1 / 59.7 dB
   * - ff
     - 73.0 / 62.4 dB
     - 71.1 / 59.996 dB
     - 67.4 / 56.2 dB
   * - sf
     - 73.6 / 63.7 dB
     - 71.8 / 61.3 dB
     - 68.7 / 57.5 dB
   * - fs
     - 73.9 / 64.4 dB
     - 72.3 / 62.1 dB
     - 69.3 / 58.3 dB

The worst, 56.16 dB at ff, 125 C, 3.6 V, is 3.84 dB under the specification's 60 dB. At
10 kHz the worst is 55.73 dB, there too, and at 100 kHz 43.56 dB at ss, 125 C, 3.6 V
(figures.txt).

The loss at 3.6 V comes from impact ionization in the cascodes mc1 and mg2, whose drains sit
one pmos gate drop under vdd, at the mirror node m and the damping node dgc. At ff, 125 C they
see 2.57 V and 2.88 V at 3.6 V, and their avalanche currents, 4.9 nA and 8.2 nA, follow the
supply steeply, while mc2 on the other side of the fold sits low at v2 and does not match them.
With the kit's impact ionization switched off in those two devices alone the worst rises to
68.5 dB, and holding vcn or vbp still with 1 F moves it by at most 0.17 dB (whatif.txt), so the
cascode bias and rb, which finding B3 suspected, carry little of the ripple. Fed one group of
supply terminals at a time (paths.txt), the first-stage mirror gives half of the output ripple
at the worst condition, and the bias diode and the tail cancel each other to 65.8 dB.

Meeting the row costs about 68 um2 of gate area and no current. A second nmos cascode over
mc1 and over mg2, gated at vcn2 from a diode mb5 stacked on mb4 in the 1 uA cascode-bias
branch, holds their drops to 0.54 V and 0.61 V and gives 66.7 dB at worst, with every loop row
kept over the loop grid at the supply extremes and the closed-loop peak at 10 pF at most
-3.2 dB (variants.txt, clqc_stacked). Cascoding mb3, the fix that finding B3 proposed, gives
56.1 dB and does not help. The stacked cascodes change the topology, so they are not taken
into the design by this run; they wait for the sizing, the bias solve and the model to know
them, and for the offset and mismatch rows on them. The run's report, "clqc supply rejection on
the schematic", has the breakdown and every variant. psrr_1k stays in signoff/pending as
hulq:miss:psrr_1k.

Noise
-----

noise_1k is missed at all ten of its conditions (runs/clqc_noise, made by its run.sh on the
committed design). The input-referred density at 1 kHz with 10 pF at 3.3 V is:

.. list-table::
   :header-rows: 1

   * - corner
     - 27 C, nV/rtHz
     - 125 C, nV/rtHz
   * - tt
     - 223.7
     - 272.7
   * - ss
     - 232.3
     - 283.0
   * - ff
     - 215.2
     - 262.5
   * - sf
     - 220.0
     - 268.3
   * - fs
     - 227.4
     - 277.1

The worst, 283.0 nV/rtHz at ss, 125 C, is 2.83 times the specification's 100 nV/rtHz. Beside
it the deck prints 2896 to 3789 nV/rtHz at 10 Hz, 55.9 to 88.4 nV/rtHz at 100 kHz and 26.0 to
35.7 uV rms from 10 Hz to 100 kHz, each worst at ss, 125 C (figures.txt).

Flicker noise is 95.6 % of the power at 1 kHz at tt, 27 C and 94.9 % at ss, 125 C, and nearly
all of it comes from the current sources that feed the folded nodes, since their noise is
referred to the input through gm1 with no gain in front of it (contributors.txt, ngspice's
noise contributions of each device, which add up to the bench's figure):

.. list-table::
   :header-rows: 1

   * - devices
     - share at tt, 27 C
     - share at ss, 125 C
     - kind
   * - damping mirror mpg, mpg2 (8 um by 0.5 um each)
     - 70.4 %
     - 68.7 %
     - flicker
   * - nmos sinks ms1, ms2
     - 10.1 %
     - 11.0 %
     - flicker, 11 % of it thermal
   * - first-stage mirror mp1a, mp1b
     - 9.2 %
     - 10.1 %
     - flicker
   * - input pair
     - 7.5 %
     - 7.2 %
     - flicker, 12 % of it thermal
   * - damping sinks md, mr
     - 2.8 %
     - 3.0 %
     - flicker

The damping mirror alone is 187.7 nV/rtHz at tt, 27 C, because its gate area is 4 um2 a
device. Without it the rest still sums to 122 nV/rtHz there.

Meeting the row at 90 nV/rtHz, a tenth under the limit, by gate area alone takes about
6200 um2 more gate area in the five groups, most of it in the sinks (2490 um2), the pair
(1330 um2), the damping mirror (960 um2, 88 um by 5.5 um a device) and the first-stage mirror
(810 um2), with the current unchanged (plan.txt). Drawn as a study variant it reads 88.9 nV/rtHz
at worst, but the larger mirrors bring their poles down to 1.0 to 1.5 MHz, next to the 10 pF
crossing, and the closed loop at 10 pF peaks at +12.1 dB at ff, -40 C, 3.6 V with the bias high
(variants.txt). So the cost is the area, close to four times the gate area of the whole
amplifier today, and a damping loop compensated again for slower mirrors. Source
degeneration with rppd helps the first-stage mirror, which has 0.62 V of saturation margin,
but the damping mirror has 66 mV at ss, 125 C, room for 44 kOhm; at 40 kOhm its flicker falls
from 233 to 100 nV/rtHz and the whole only to 188 nV/rtHz. Current is no route: the noise of
the loads follows the ratio of their gm to gm1, which stays put when the currents scale, and
the quiescent current under mismatch is 38.69 uA of the 40 uA of iq_mismatch. The run's
report, "clqc input-referred noise on the schematic", has the probes and both plans. noise_1k
stays in signoff/pending as hulq:miss:noise_1k.

Benches
-------

The benches are plain ngspice decks that include the cells and the kit's tt sections, so they
run by hand from benches/ with the kit's .spiceinit beside them. signoff replaces the models and
cells and appends vdd, cload and ibias_tol after the deck. The bias pin is fed from an ideal
source of 1 uA times (1 + ibias_tol). The decks set a 1 Tohm shunt on every node, because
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
   * - loop
     - benches/loop.sp
     - gain_db, gbw_mhz, pm_deg, gain_margin_db and peak_db of the loop gain of the unity-gain
       buffer with the input at VDD/2, cl_peak_db of its closed loop, and settled,
       step_end_pct, step_late_pct and step_growth of a closed-loop step, 10 mV unless a row
       sets another
   * - psrr
     - benches/psrr.sp
     - psrr_db, the supply rejection at 1 kHz of the unity-gain buffer with the input at VDD/2,
       and psrr_10khz_db and psrr_100khz_db
   * - noise
     - benches/noise.sp
     - vn_nv, the input-referred noise density at 1 kHz in nV/rtHz, vn_10hz_nv and
       vn_100khz_nv, and vn_rms_uv, the input-referred noise integrated from 10 Hz to 100 kHz
       in uV rms

The slew deck prints no figure when the output moved less than half the step.

The psrr deck drives vdd with an AC amplitude of 1 V and the input source with none, and sweeps
from 10 Hz to 1 MHz at 20 points a decade. The bias pin is fed from an ideal current source, so
the ripple reaches the amplifier through its vdd pin alone. The rejection is the ripple over
the output's ripple in dB, positive where the output ripple is smaller, read at each frequency
by interpolation in log frequency between the two points around it.

The noise deck runs ngspice's noise analysis from 10 Hz to 100 kHz at 20 points a decade, with
the output noise referred to the input source through the buffer's gain at each frequency. The
densities are interpolated in log frequency and log density. vn_rms_uv is ngspice's integral
of the input-referred noise over the sweep, so the deck prints nothing unless the sweep runs
from exactly 10 Hz to 100 kHz. Both decks print no figure where a wanted frequency lies outside
the sweep, where the analysis fails, or where the output carries no ripple or no noise at some
point, since a logarithm of 0 has no value. tests/test_benches.py holds the psrr deck against
test cells whose supply gain is a fixed fraction (60 and 34 dB) and a high-pass at 1 MHz, and the
noise deck against a 10 kOhm resistor in series with an input of gain 2 at 27 and 125 C
(sqrt(4kTR), 12.9 and 14.8 nV/rtHz) and against the same resistor shunted by a capacitor, whose
pole at 1 or 3 kHz shapes the density and its integral.

The loop deck breaks the feedback wire with a voltage source between the output and the
inverting input and a current source into the output, and runs two AC sweeps from 10 uHz to
1 GHz at 100 points a decade, one with each source driven. The two are combined into the loop
gain by Middlebrook's double injection, so the loading of the input by the output and the
output resistance do not enter. gain_db is read at 10 uHz, far below the dominant pole. Every
0 dB crossing is interpolated in log frequency, and gbw_mhz is the first. The margin at a
crossing is 180 deg plus the phase unwrapped from DC, taken a turn lower where it exceeds
180 deg, and pm_deg is the worst over every crossing. Every crossing whose phase lies outside
-360 to 0 deg therefore reads as a negative margin. That fails some stable loops, and never
passes a loop whose phase has turned past -180 deg. gain_margin_db is the worst of the gain below 0 dB over every
crossing of the negative real axis, and peak_db is the highest local maximum of the gain above
the first crossing. A loop whose gain is below 0 dB at 10 uHz, or which never crosses 0 dB,
prints gain_db alone, and the deck prints no gain_margin_db or peak_db where there is no such
crossing or maximum. The tests of tests/test_loop.py hold each figure against the loop gain
of ideal test cells worked out in numpy.

A margin is not proof of stability, because an inner loop such as the Cm1 loop can hold a pair
that the probed outer loop does not show (findings S1 and C2 in "Design review"). The loop deck
therefore also closes the loop twice. A third AC sweep drives the input with both probe sources
at zero and reads vout/vin from five times the first crossing to 1 GHz at 500 points a decade.
At every local maximum of that sweep the peak is taken as the vertex of the parabola through
1/|vout/vin|^2 against f^2 at its three points, which is exact for a lone pair, so a pair damped
at 0.002 is read within 0.2 dB. cl_peak_db is the largest of the sampled values and the
vertices. A transient then steps the input by 10 mV at 200 ns and runs 4000 steps of 2 ns
beyond it. That window of 8 us holds 20 time constants of the least crossing that the 1 nF rows
allow (0.4 MHz). The deviation is the output less its own level just before the step and less
the step, so the offset does not enter. A row can set the parameter step to another size, and
a negative one falls. With centre = 1 the step is centred on VDD/2, and with sweep = 0 the deck
runs the step alone and prints only the step's figures. A 5 ns time step is too coarse for the
step, because it let the lasting ring of the sizing run's design after a 50 mV step at tt decay
(runs/clqc_damping, timestep.txt).

The scans of the loop gain work on whole vectors, because reading single points from a plot that
holds every node of the netlist took seconds. The decks dc, slew, psrr and loop solve with KLU,
which takes about half the time of the default solver on the extracted netlist and moves no
figure by more than 0.006 dB (gain_db at 148.5 dB). ngspice has no noise analysis with KLU, so
the noise deck keeps the default solver. tests/test_loop_sparse.py holds the deck against the
dense deck of 2000 points a decade (tests/cases/loop_dense.sp, with the same solver) at tt with
10 pF, 100 pF and 1 nF, ss with 1 nF and ff with 10 pF on the schematic, and requires the same
names and notes from both and every figure within 0.001 dB or deg, gbw_mhz within 0.001 % and
cl_peak_db within 0.01 dB. Without KLU, one run at tt on one thread took 3.3 s on the
schematic against the dense deck's 5.2 s. On the extracted netlist at tt with 10 pF the deck
takes about 34 s with KLU, where the dense deck took about 77 s with the default solver.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - settled
     - 0 where the deviation at the end of the window exceeds 1 % of the step, where the
       peak deviation of the last quarter exceeds 0.1 % of the step and 1.2 times the peak of
       the quarter before, or where the last quarter swings through zero and its peak exceeds
       1 % of the step, and 1 otherwise
   * - step_end_pct
     - deviation at the end of the window, in % of the step
   * - step_late_pct
     - peak deviation in the last quarter of the window, in % of the step
   * - step_growth
     - peak of the last quarter over the peak of the quarter before

The floor keeps solver noise on a settled output from reading as growth (finding C1), and the
quarter-to-quarter factor catches a slowly diverging loop (finding D3). A loop that grows by
less than 1.2 times a quarter and ends under 1 % of the step passes. A ring that lasts can end
near its own zero, so a last quarter that swings through zero must also peak within 1 % of the
step, while a slow tail keeps its sign and is judged by its end alone. Where settled is 0 the
deck prints pm_deg = -180 and gain_margin_db = -100, values that fail their rows, because a
Bode margin says nothing about a loop that does not settle. The deck reads the last point of
the raw transient before it resamples the output on the 2 ns grid, because the resampling
fills the whole window even after an aborted run, and where the run stopped short it prints an
error and no settled. Each comparison is written so that a vector that fails to evaluate
leaves settled at 0.

A step of 50 mV or more drives the inner nodes to their limits, where a loop with little gain
margin left can ring for good around an operating point that is stable in the small, and a
10 mV step never shows that. The rows settled_large, settled_large_100p and settled_large_1n
therefore step the input by 50 mV, 0.2 V and 1 V rising and falling, each centred on VDD/2, and
run the step alone. settled_large holds them at 10 pF on the grid of pm_10p, the other two at
100 pF at ff and 125 C and at 1 nF at ff and -40 C, at 3.0 and 3.6 V and both bias ends, where
the margins at those loads are least. settled_mismatch runs the whole deck with a 0.2 V step on
40 fixed-seed mismatch samples at ff, 125 C, 3.0 V with the bias 15 % low, where the 10 pF gain
margin is least, and holds the gain margin of every sample above 0 dB. The deck prints that
margin as -100 dB where the step has not settled, so the one figure holds both.

Layout
------

The amplifier's devices are drawn as rows, which the top cell will place and route. ``python -m
hulq layout designs/clqc.json`` reads the design file and the table [clqc_rows] of
specs/cells.toml, writes a Magic script for each cell under build/layout/, runs Magic in batch
to make build/gds/CELL.gds and writes the cell's schematic cells/CELL.spice from the same values.
The schematics are generated files and are committed. Every value is checked before anything is
written, and a finger width or length off the 10 nm grid, a finger under 1 um, a length under
0.45 um, a matched group that names a missing device or mixes device kinds, and a group of
unequal finger counts other than one against many are refused with one line.

A row holds the devices of one model, one length and one finger width, and is named after them
(clqc_n8x4_1 is the first cell of the sg13_hv_nmos devices of 8 um length and 4 um fingers).
Every finger is a unit of its own from the kit's generator with one gate, so each finger has its
own diffusion and the units of a row are identical. Each line of units ends in a dummy at both
sides, and an empty slot holds a dummy too. Every dummy has its gate, drain and source on the
rail, vss for NMOS and vdd for PMOS. The gate contacts face a channel of Metal3 buses, one bus a
net, and each terminal of each finger reaches its bus by its own Metal2 wire and via. A cell has
one line, or two lines mirrored about a shared channel in which the lower line's buses lie below
the upper line's. A net that both lines reach is joined at the west end by a Metal2 link. The
cell sits in a closed ring of 0.36 um taps, p-taps for NMOS and n-taps in the n-well for PMOS,
0.6 um from the units (ring_space), which is tied to the rail bus at both sides. The rail carries
every bulk.

No cell is wider than the side of Cm1 (89.2 um from the clqc_cm table). A family whose fingers
do not fit one line is folded, with devices of no group split over both lines column by column,
and where two lines are not enough it fills further cells. The farthest point of any diffusion
lies at most 9.53 um from its ring, inside the 20 um of LU.a, and the tool refuses a cell where
it would lie further.

Matched groups are listed in [clqc_rows]. Two devices of equal even finger count that fit one
line are placed A B B A, and equal counts otherwise in two lines cross-coupled (A B A over
B A B), in blocks of at most one line's width, so a group over several cells has the same share
of each device in each cell and its offset does not depend on where the cells are placed. A
one-finger pair is placed side by side, and a single finger against many sits in the centre of
the many. The east group (md and mr) is placed last in its cell, at the end that faces the output
devices. The tool prints the centroid offset of every group over all the cells that hold it, and
``python -m hulq.checks.centroid --groups build/layout/groups.json`` reads each group back from
the placements in the drawn scripts and fails where the drawn offset differs from the printed
one by more than 5 nm or a line lacks its end dummies.

The rows of the design are these (runs/clqc_damping, rows.txt, made by its run.sh).
Line 0 is the lower line, d a dummy.

.. list-table::
   :header-rows: 1

   * - cell
     - devices (fingers)
     - order
     - size (um)
     - area (um2)
   * - clqc_n8x4_1
     - ms1 6, ms2 6, mb0 2
     - d ms2 ms1 ms2 ms1 ms2 ms1 mb0 d over d ms1 ms2 ms1 ms2 ms1 ms2 mb0 d
     - 86.18 by 19.87
     - 1712.4
   * - clqc_n8x4_2
     - ms1 5, ms2 5, mb1 2
     - d ms2 ms1 ms2 ms1 ms2 mb1 d over d ms1 ms2 ms1 ms2 ms1 mb1 d
     - 77.70 by 21.87
     - 1699.3
   * - clqc_n8x4_3
     - md 4, mr 4
     - d mr md mr md d over d md mr md mr d
     - 58.94 by 19.87
     - 1171.1
   * - clqc_n8x6_1
     - mn3 1
     - d mn3 d
     - 29.30 by 11.78
     - 345.2
   * - clqc_n1x10_1
     - mb4 1, mc1 5, mc2 5
     - d mb4 mc1 (5) mc2 (5) d
     - 29.10 by 19.78
     - 575.6
   * - clqc_n1x8_1
     - mg2 3
     - d mg2 (3) d
     - 12.46 by 14.78
     - 184.2
   * - clqc_n0p7x2_1
     - mnl 14, mn2 1
     - d mnl (7) mn2 mnl (7) d
     - 32.32 by 8.78
     - 283.8
   * - clqc_p4x4_1
     - mb2 2, mb3 2, mt 11
     - d mb2 mb3 mt (5) d d over d mb2 mb3 mt (6) d
     - 57.20 by 21.81
     - 1247.5
   * - clqc_p3x9_1
     - mp1a 1, mp1b 1
     - d mp1a mp1b d
     - 20.32 by 16.72
     - 339.8
   * - clqc_p0p5x8_1
     - mpg 1, mpg2 1, mpgc 3, mpoc 3
     - d mpg mpg2 mpgc (3) mpoc (3) d
     - 19.80 by 18.72
     - 370.7
   * - clqc_p1x4_1
     - mp2a 1, mp2b 1
     - d mp2a mp2b d
     - 12.32 by 11.72
     - 144.4
   * - clqc_p0p5x10_1
     - mpl 6
     - d mpl (6) d
     - 16.64 by 17.72
     - 294.9

The matched groups and their centroid offsets, as the tool prints them and the script check
reads them back (runs/clqc_top, layout.txt):

.. list-table::
   :header-rows: 1

   * - group
     - fingers
     - cells
     - offset (um)
   * - ms1, ms2
     - 11 and 11
     - clqc_n8x4_1, clqc_n8x4_2
     - 1.367, in y
   * - md, mr
     - 4 and 4
     - clqc_n8x4_3
     - 0
   * - mp1a, mp1b
     - 1 and 1
     - clqc_p3x9_1
     - 4.080, in x
   * - mpg, mpg2
     - 1 and 1
     - clqc_p0p5x8_1
     - 1.580, in x
   * - mn2, mnl
     - 1 and 14
     - clqc_n0p7x2_1
     - 0
   * - mp2a, mp2b
     - 1 and 1
     - clqc_p1x4_1
     - 2.080, in x

ms1 and ms2 are centred in x, and only the five-column block leaves one finger more of each
device on one line, so their offset is 1/11 of that cell's line distance. The one-finger pairs
are one finger pitch apart, which no order can mend, and wait for a sizing that gives matched
groups counts that centre (finding L5 in "Design review"). md and mr, at four fingers each, stand
cross-coupled on two lines and share one centroid. In the design of the sizing run they had three
fingers each, md mr md over mr md mr, 4.347 um apart in y (runs/clqc_layout, clqc.rows.txt and
clqc.groups.txt). The first cut (runs/clqc_size/first_cut.json), with other finger counts,
gives other rows from the same rule: ms1 and ms2 at 9 each (offset 1.671 um), md and mr and
mp1a and mp1b at 4 and 2 each in A B B A or cross-coupled order (offset 0), mnl at 20 fingers
around mn2, and a cell of its own for mpg and mpg2, whose 1 um length differs from their
cascodes' (first_cut.rows.txt and first_cut.groups.txt).

rb is the cell clqc_rb, eight rppd segments of 62.5 um by 0.5 um drawn with 'bar 0' side by
side and joined by Metal1 at alternate ends, inside a p-tap ring on vss (9.74 by 65.74 um). The
segment count is the least that keeps every segment at most 80 um long and on the 10 nm grid, and
the template writes the netlist from the same rule. Magic writes rppd without EXTBlock (111/0),
so the GDS step adds it with KLayout over each strip and its heads, 0.18 um beyond them, joined
across the gaps between the strips (hulq/layout/extblock.py). Without that layer the kit's LVS
deck finds no rppd. The split adds seven pairs of end contacts, and the dc and loop figures at
tt, 27 C, 3.3 V barely move (runs/clqc_rb, report.txt):

.. list-table::
   :header-rows: 1

   * - figure
     - one strip
     - eight segments
   * - rb at the operating point (kOhm)
     - 254.05
     - 255.03
   * - iq_ua
     - 27.306
     - 27.307
   * - vos_mv
     - -0.0748
     - -0.0761
   * - gbw_mhz at 10 pF and 1 nF
     - 0.6954, 0.7119
     - 0.6951, 0.7118
   * - pm_deg at 10 pF and 1 nF
     - 104.46, 55.78
     - 104.45, 55.80
   * - cl_peak_db at 10 pF and 1 nF
     - -8.436, -29.620
     - -8.367, -29.651

The bias solve, the model and the sizing read rb as eight times the rppd table's resistance of
one segment. Cm2 is the cell clqc_cm2, one 13.5 um cap_cmim unit drawn as a one-unit array of the
clqc_cm generator with its top plate (port top) on b and its bottom plate on v3, as the netlist
reads them.

Every row, clqc_rb and clqc_cm2 is a cell of signoff/clqc.toml, so the sign-off judges each in
DRC, LVS and extraction on its own, and all fourteen pass (runs/clqc_layout, clqc.signoff.txt,
which also gives each cell's extracted wiring capacitance). The first cut's fifteen cells pass in
the same way (first_cut.signoff.txt). The script check of the rings and dummies on the GDS is not
built (hulq:layout:rings_dummies).

Top cell
--------

The same command writes the top cell clqc from the table [clqc_top] of specs/cells.toml. Its
Magic script reads every cell's own GDS from build/gds/ read-only, so the top cell holds exactly
the cells that were judged alone, places them and draws the wiring in the top cell. The
schematic of the top cell is cells/clqc.spice, rendered from the design file.

The cells stand in one column from south to north, in the order of the table's entries, each
entry a device or a part (pair, cm1, cm2, rb) and each cell placed at the first entry that names
something it holds. The design gives this order: Cm1, the tail and bias PMOS row, the two
first-stage sink rows, the input pair, the cascodes, the first-stage mirror, the damping mirror,
the output NMOS row, the damping sinks, mg2, Cm2, the second-stage mirror, mn3, the output PMOS
row and rb, which is turned a quarter. Cm1 is placed away from the input pair with the tail row
and the sink rows between them, and v2, b and v3 each run over adjacent cells. The output rows
do not stand together: mnl lies about 90 um south of mpl and the out pin (finding T3 in "Design
review").
Every cell's east side lies on one line, 2 um (gap) separates the cells, and the column is as
wide as the input pair.

East of the column lies a channel of Metal2 tracks, one a net, in the order of the table's tracks
from west to east: the high-impedance nodes f1, f2, v2, b and v3 nearest the cells, and out at
the far side, 1.5 um wide, with the bias and port nets between. A net that only one cell reaches
(dgs and dgo) stays in that cell. Each cell's bus of a net is carried east on Metal3 as its own
stub, crosses the tracks of the nets between, and steps down onto its own track with a via, so
that no two stubs share a layer and a height. Both capacitors are reached at their north edge:
the top plate's TopMetal1 bus and a tap of the bottom plate's Metal5 sheet run east to a via
stack onto the track. vdd and vss run on two Metal4 straps of 3 um over the east end of every row
and step down onto each rail they cross. No supply runs on Metal5, which is left to the
capacitors' taps. Cm2, whose rows lie within the straps' span, is placed
west of them so that no strap runs under its bottom plate. Every track that is no port carries a
label of its net, so the extraction keeps the schematic's names (v2, v3, f1, f2, b). The six
ports are labelled on metal in the top cell in the schematic's order: vdd and vss on the straps,
out, ibias, inp and inn on their tracks.

Slewing 1 nF the output devices carry 3 mA in mpl and 1.2 mA in mnl, as [clqc_rows] currents
gives them (finding L3 of the design review). The rows widen every bus and finger stub that
carries such a current to the kit's densities, which the tool reads from the kit's technology LEF
(2 mA/um on Metal2 to Metal5, 0.4 mA a cut on Via1 to Via4). Before anything is written the tool
prints every route of these currents with its narrowest width and fewest cuts against what the
current needs, and it refuses a layout where one falls short. On the design all 11 routes
hold (runs/clqc_top, layout.txt):

.. list-table::
   :header-rows: 1

   * - route
     - current (mA)
     - width (um), needed
     - cuts, needed
   * - vdd strap, Metal4, Via3 onto the mpl row's rail
     - 3.0
     - 3.0, 1.5
     - 21, 8
   * - mpl row's vdd bus, Metal3
     - 3.0
     - 1.5, 1.5
     - 21, 8
   * - mpl source and drain stubs, Metal2, Via2 onto the bus
     - 0.5 a finger
     - 0.25, 0.25
     - 3, 2
   * - mpl row's out bus and stub, Metal3, Via2 onto the track
     - 3.0
     - 1.5, 1.5
     - 9, 8
   * - out track, Metal2
     - 3.0
     - 1.5, 1.5
     - 9, 8
   * - vss strap, Metal4, Via3 onto the mnl row's rail
     - 1.2
     - 3.0, 0.6
     - 7, 3
   * - mnl row's vss bus and its out bus and stub, Metal3
     - 1.2
     - 0.6, 0.6
     - 7 and 3, 3
   * - mnl source and drain stubs, Metal2
     - 0.086 a finger
     - 0.2, 0.043
     - 1, 1

The cut counts follow Magic's rule for the kit's GDS output (0.19 um cuts at 0.22 um, 0.29 um
in an area at least 1.42 um wide on both sides). The GDS holds exactly the planned number of cuts
in each of the 156 via areas of the top cell and of the output rows' finger stubs
(runs/clqc_top, vias.txt, counted with KLayout).

The top cell passes the kit's DRC deck and LVS with device sizes, 49 devices after parallel
fingers are merged and 6 ports (``signoff run``), and it is extracted with wire resistance
(parasitics = "rc"), 184 devices, 2088 resistors and 586 capacitors. Every node of the wiring
allowance lies above it after extraction (runs/clqc_top, wiring.txt, ``make wiring``):

.. list-table::
   :header-rows: 1

   * - node
     - extracted (fF)
     - allowance (fF)
     - its cells alone (fF)
     - its track and stubs by hand (fF)
   * - v2
     - 95.1
     - 30
     - 77.6
     - 8.6
   * - v3
     - 42.2
     - 20
     - 26.3
     - 6.7
   * - f1
     - 123.5
     - 15
     - 97.5
     - 12.1
   * - f2
     - 197.0
     - 15
     - 167.5
     - 13.2
   * - b
     - 52.5
     - 15
     - 38.7
     - 5.7
   * - out
     - 205.0
     - 50
     - 168.2
     - 29.4

Most of it lies in the rows, where the buses of a net run beside those of others for the
length of the row (finding T1 in "Design review"). Of f2's 46.7 fF to out, 46.5 fF lies in
Cm1's own array, in parallel with Cm1. out lies beside v2 in the mnl row and beside v3 in the mpl
row, 11.6 fF and 8.1 fF of coupling across an inverting gain (finding T2). The figure of v2 was
compared with a hand calculation: its track and stubs by area and perimeter against the kit's
Metal2 and Metal3 coefficients to the substrate (18.18 aF/um2 and 34.80 aF/um, 11.99 aF/um2 and
31.35 aF/um), 8.56 fF, plus its five rows as extracted alone, 77.58 fF, give 86.14 fF against
the extracted 95.12 fF, a ratio of 1.104 (runs/clqc_top, wiring.txt, where the other nodes
lie between 1.04 and 1.28). The rest is the coupling of the stubs to the wires they cross and of
the track to its neighbours, which the hand figure leaves out. The allowance names none of the
damping mirror's nodes dgc, dgs and dgo (section "Damping after extraction").

Every row of clqc is judged on this extracted netlist. The sign-off run of runs/clqc_damping
(signoff.txt and table.md, 4637 s of spec on eight cores beside other runs) gives these worst
figures over the rows' conditions:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst after extraction
     - at
   * - dc_gain
     - at least 90 dB
     - 142.44 dB
     - ff, 10 pF, 125 C, 3.6 V, bias low
   * - gbw_1n
     - at least 0.4 MHz
     - 0.469 MHz
     - ss, 125 C, 3.6 V, bias low
   * - pm_10p
     - at least 40 deg
     - 104.60 deg
     - fs, 125 C, 3.0 V, bias high
   * - pm_1n
     - at least 40 deg
     - 43.24 deg
     - ff, -40 C, 3.6 V, bias low
   * - slew_1n
     - at least 0.15 V/us
     - 0.848 V/us
     - ss, 125 C, 3.0 V, bias low
   * - iq
     - at most 40 uA
     - 33.31 uA
     - ss, 125 C, 3.0 V, bias high
   * - offset (3 sigma of 40 samples)
     - within 8 mV
     - -6.41 mV
     - tt, 125 C, 3.6 V
   * - settled
     - 1
     - 1 at all 270 conditions
     -
   * - settled_large
     - 1
     - 1 at all 360 runs
     - 10 pF, four steps
   * - settled_large_100p, settled_large_1n
     - 1
     - 1 at all 32 runs
     - ff, 100 pF and 1 nF
   * - settled_mismatch (each of 40 samples)
     - gain margin at least 0 dB
     - 4.01 dB
     - ff, 10 pF, 125 C, 3.0 V, bias low, sample 20
   * - cl_peak
     - at most 0 dB
     - -0.08 dB
     - ff, 10 pF, 125 C, 3.0 V, bias low
   * - iq_mismatch (3 sigma of 40 samples)
     - at most 40 uA
     - 38.02 uA
     - tt, -40 C, 3.0 V, bias high

Of the stretch rows, gain_margin_10p is missed at 3 of 90 conditions (5.71 dB against 6 dB at ff,
125 C, 3.0 V, bias low), psrr_1k at 6 of 30 (55.00 dB at ff, 125 C, 3.6 V) and noise_1k at all
ten (334.05 nV/rtHz at ss, 125 C), and pm_100p (101.17 deg) and gain_margin_1n (8.84 dB) are met.
The offset's 40 seeds are a draw of the netlist's own, which holds every finger as an instance
(finding L1), so a change of any device draws them anew.

With the amplifier extracted, .ci/run no longer ends within 60 minutes on two cores
(hulq:budget:ci_two_cores). On a fresh clone pinned to two cores it took 9580 s (runs/ci_timing,
two_cores.txt), and on six cores 4122 s (six_cores.txt):

.. list-table::
   :header-rows: 1

   * - part
     - two cores (s)
     - six cores (s)
   * - Python environment, cells, layout and netlist
     - 78
     - 52
   * - gm/ID tables
     - 624
     - 523
   * - pytest (658 cases, 6 expected failures)
     - 299
     - 209
   * - drc, lvs and pex of the 17 cells
     - 97
     - 31
   * - spec, of which 290 loop runs, 90 slew, 690 dc, 30 psrr and 10 noise
     - 8571
     - 3333

The spec stage's runs took 17026 core-seconds on two cores: loop 11552 (39.8 s a run), slew
2787 (31.0 s), dc 2497 (3.6 s), psrr 138 and noise 52. The extracted netlist holds 189 devices
and 2127 resistors, and every run solves its operating point by gmin stepping, once for each
analysis of the loop deck. What would bring CI back within its bound is a smaller extracted
netlist or fewer solves, not fewer rows: the loop deck's four operating points and its 8 us
transient of 2 ns steps are most of its run, and the netlist's resistors come from the wiring of
every finger.

The top cell is 115.68 um by 371.04 um in its plan, and signoff reads its area as 43126 um2 from
the GDS, against the stretch row's 30000 um2 (hulq:miss:area). The cells themselves fill 44 % of
it, because the column is as wide as the input pair and most rows are far narrower.

Damping after extraction
------------------------

At 10 pF the closed loop holds a pair near 15 to 20 MHz, which the -Gma2 path damps. The current
of Cm2 enters mg2 at b, and the damping mirror mpg, mpg2 with its cascodes mpgc and mpoc returns
it into v2, so each of the nodes b, dgc, dgs and dgo adds a pole to that path, and their wiring
after extraction decides how much gain margin the 10 pF loop keeps. With about 3 dB left, a step
of 50 mV or more cuts off mn2, mnl and mg2 for part of each cycle, the damping is lost with them,
and the output rings for good at 7 to 11 MHz around an operating point that is stable in the
small. The rows settled_large and settled_mismatch hold against that (section "Benches").

The design runs 2.0 uA in each damping path, where the sizing run's design ran 1.5 uA, which
raises the transconductance of every device on the path, and gives the cascodes mpgc and mpoc
three fingers of 8 um in place of seven. The shorter mirror row halves the wiring of dgs and dgo
and cuts that of dgc by a quarter, and the narrower cascodes carry less junction and gate
capacitance on all three nodes. mg2 has three fingers in place of two, so that its gate-source
voltage, and with it the drain voltage of md, stays where it was at the higher current. b carries
more wiring in return, from the longer rows of md and mg2.

.. list-table:: Extracted wiring of the damping path (fF, runs/clqc_damping, mirror_wiring.txt)
   :header-rows: 1

   * - node
     - design of the sizing run
     - mended design
   * - dgc
     - 49.8
     - 37.2
   * - dgs
     - 32.7
     - 16.3
   * - dgo
     - 34.7
     - 17.2
   * - b
     - 41.3
     - 52.5

The table gives the closed loop at 10 pF with a 0.2 V step from VDD/2 (runs/clqc_damping,
variants.txt, made by its run.sh). The variants change the extracted netlist of the sizing run's
design as named, and the mended design is laid out and extracted again. Each cell holds the
closed-loop peak and the gain margin, or "rings" where the step has not settled.

.. list-table:: Closed-loop peak and gain margin at 10 pF (dB)
   :header-rows: 1

   * - netlist
     - tt, 27 C, 3.3 V
     - ff, 125 C, 3.0 V, bias low
     - ss with bcs passives, 125 C, 3.0 V, bias low
     - ss, -40 C, 3.0 V, bias low
   * - sizing run's design, as extracted
     - 4.23, rings
     - 6.97, 2.95
     - 9.18, rings
     - 5.97, rings
   * - the same without the wiring of dgc, dgs, dgo
     - -0.62, 6.00
     - 2.08, 4.89
     - 2.75, 4.56
     - -1.19, 6.14
   * - the same without the wiring of f1, f2
     - 2.41, 4.51
     - 3.78, 4.05
     - 5.51, rings
     - 4.97, rings
   * - the same with 2.0 uA of damping current
     - 0.05, 5.56
     - 2.75, 4.53
     - 3.80, 4.08
     - 0.11, 5.43
   * - the same with 2.5 uA of damping current
     - -1.17, 6.33
     - 1.75, 5.11
     - 2.53, 4.71
     - -1.71, 6.42
   * - the same with mpg and mpg2 of four fingers
     - 6.60, rings
     - 12.00, rings
     - 15.06, rings
     - 8.31, rings
   * - the same with mpgc and mpoc of three fingers
     - 2.20, 4.53
     - 4.47, 3.73
     - 5.82, rings
     - 3.42, rings
   * - the same with three cascode fingers and 2.0 uA
     - -1.15, 6.13
     - 1.31, 5.13
     - 2.02, 4.77
     - -1.21, 6.05
   * - mended design, laid out and extracted
     - -2.18, 6.61
     - -0.08, 5.71
     - 0.51, 5.38
     - -2.15, 6.51

The wiring of the damping mirror accounts for most of the peak and that of f1 and f2 for less.
More damping current settles the step at all four conditions and narrower cascodes at two, and
both together lower the peak further. The mended design, whose mirror row is drawn again shorter,
meets the closed-loop peak at the three conditions of the table that the sign-off's corners hold. At
the crossing of ss transistors with bcs passives, which the sizing holds and the sign-off's
corners do not, the peak is 0.51 dB.

The damping current passes the mismatch of mpg and mpg2 into v2, and those devices are small
(8 um by 0.5 um) so that dgc stays fast. The offset's share from them therefore grows with the
current. On the sizing run's extracted netlist one more finger in md and mr (2.0 uA) moved the
3 sigma offset of 40 seeds at tt, 125 C, 3.6 V from -8.29 to -9.71 mV, and two more (2.5 uA) to
-10.81 mV. Four fingers in mpg and mpg2 brought it to -6.39 mV but slowed dgc so far that the
step did not settle at any condition of the table (runs/clqc_damping, offset.txt). A netlist
laid out again draws its mismatch anew, so the mended design's figures are a draw of their own.
Its extracted netlist gives -6.41 to 4.71 mV at tt, 125 C, 3.6 V and -5.14 to 5.13 mV at tt,
-40 C, 3.0 V, and the offset row holds at every condition (section "Top cell").

In the bias solve over the binding rows' conditions mpg keeps 11 mV above its saturation voltage
at worst (ss, 125 C, 3.0 V, bias low) and md 27 mV (ff, 125 C, 3.0 V, bias low), where the
design of the sizing run kept 60 and 22 mV (runs/clqc_damping, bias_mended.txt and
bias_sized.txt). At the crossings of transistor and passive corners mc2 lies 0.8 mV inside the
triode region at ff transistors with wcs passives, 125 C, 3.6 V and the bias high, against
0.9 mV for the design of the sizing run in the same solve (crossed.txt). The sizing's wiring
allowance is unchanged, so it names none of dgc, dgs and dgo, and the sizing has not been run
again.

Open items
----------

The quiescent current spreads with the mismatch of mn2 and mnl, because the small gate of mn2
sets the current of mnl through their ratio of 1 to 14. The row iq_mismatch holds it, and the
extracted amplifier meets it with 38.02 uA against 40 uA (section "Top cell"). Every instance of
the netlist draws its own mismatch, so the extracted netlist, which holds every finger as an
instance, is a new draw for iq_mismatch and offset alike, and one added device moved the sized
design's offset past its limit (finding L1 in "Design review").

The fold window is narrow at 125 C. The design keeps mc2 0.8 mV inside the triode region at ff
transistors with wcs passives, 125 C, 3.6 V and the bias high, the listed miss
hulq:miss:saturation_margin (section "Damping after extraction"). On the first cut, with
the resistor corner that the specification pairs with each device corner, the least margins
were 60 mV for mc2 (fs, 3.6 V, bias high) and 9 mV for md (ff, 3.0 V, bias low). With every
resistor corner against every device corner they fell to 2 mV for mc2 (ff with the wcs
resistor) and 4 mV for md (ss with the bcs resistor), and the 1 nF margin stayed at 58.2 deg or
more (runs/clqc_loop, headroom.txt). The first cut's damping mirror devices mpg and mpg2 sat up
to 57 mV inside the triode region at 125 C, both at the same drain voltage, so their ratio held.

The stretch rows psrr_1k and noise_1k are missed on the schematic of the sizing run's design,
by 3.84 dB at ff, 125 C, 3.6 V and by a factor of 2.83 at ss, 125 C (sections "Supply
rejection" and "Noise"; findings B3 and B5 in "Design review", section "Review of the cascode
bias and the margin measure"), and after extraction (section "Top cell"), where the stretch rows
gain_margin_10p and area are missed as well.
