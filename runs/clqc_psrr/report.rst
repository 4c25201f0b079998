clqc supply rejection on the schematic
======================================

This run measures the stretch row psrr_1k on the sized cells/clqc.spice, finds where the
supply ripple reaches the output, and draws the variants that would meet the row. run.sh in
this folder wrote these files:

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - table.md, values.csv
     - signoff's table and values of ``signoff sim signoff/clqc.toml psrr --schematic``
   * - figures.txt
     - benches/psrr.sp at every condition of psrr_1k: the rejection at 1, 10 and 100 kHz
   * - paths.txt
     - the output ripple of each group of supply terminals alone (supply.sp on
       clqc_split.spice), its share of the whole and the check that the groups add up to the
       psrr bench, at ff, 125 C, 3.6 V, at ff, 125 C, 3.0 V and at tt, 27 C, 3.3 V
   * - whatif.txt
     - the psrr bench on copies that cannot be built: a node held still by 1 F, or the kit's
       hv models with impact ionization switched off in named devices, and the avalanche
       current of mc1 and mg2 at the same three conditions
   * - variants.txt
     - the psrr and dc benches over the psrr_1k grid, the saturation margins and the loop
       bench at three conditions and three loads for every study variant, and the loop bench
       at the supply extremes over the loop grid for the schematic and clqc_stacked
   * - clqc_split.spice
     - cells/clqc.spice with a supply port for every device that had a terminal on vdd,
       written by run.sh
   * - clqc_mb3_cascode.spice, clqc_stacked*.spice
     - the study variants; they are not the design

The last run of run.sh took 18 min with three workers on six cores of this machine,
most of it the 414 loop runs.

Figures
-------

psrr_1k is missed at 6 of its 30 conditions (10 pF, nominal bias, five corners, -40, 27 and
125 C, 3.0 and 3.6 V), all at 3.6 V: at 125 C at every corner and at ff, 27 C (59.996 dB).
The worst is 56.16 dB at ff, 125 C, 3.6 V, 3.84 dB under the specification's 60 dB, and the
best 74.20 dB at ss, -40 C, 3.0 V. At every corner and temperature 3.6 V is 8.5 to 11.2 dB
worse than 3.0 V. Beside it the deck prints at worst 55.73 dB at 10 kHz (ff, 125 C, 3.6 V)
and 43.56 dB at 100 kHz (ss, 125 C, 3.6 V) (figures.txt).

Where the ripple enters
-----------------------

supply.sp feeds each group of supply terminals from a source of its own and puts 1 V of ripple
on one group at a time. The groups add up to the psrr bench within 0.0001 dB at all three
conditions (paths.txt). The bias diode mb2 and the tail mt are each about 41 dB alone, but they
cancel, since vbp follows vdd when both move, and together they give 65.8 dB at ff, 125 C,
3.6 V. What falls at 3.6 V is the first-stage mirror mp1a, mp1b: from 72.4 dB at 3.0 V to
62.2 dB at 3.6 V, half of the ripple at the worst condition, with the damping mirror a sixth.
At 3.0 V the mirror and the damping mirror cancel each other.

whatif.txt names the mechanism. Holding vcn or vbp still with 1 F moves psrr_1k by at most
0.17 dB, so neither the cascode bias nor rb, which finding B3 suspected, carries the ripple at
1 kHz. Switching the kit's impact ionization off (swimpact = 0) in mc1 and mg2 alone raises the
worst from 56.16 to 68.54 dB, and in every device to 72.39 dB. mc1's drain is the mirror node
m, one pmos gate drop below vdd, and mg2's drain the damping node dgc, so both see the whole
supply less a gate drop: 2.57 V and 2.88 V at ff, 125 C, 3.6 V, against 1.97 and 2.29 V at
3.0 V. Their avalanche currents, 4.9 nA and 8.2 nA at 3.6 V against 0.26 nA and 0.83 nA at
3.0 V, grow steeply with that drop, so the ripple on vdd becomes a ripple of current in the
folded node that mc2 on the other side, whose drain sits low at v2, does not match.

Variants
--------

.. list-table::
   :header-rows: 1

   * - variant
     - change
     - gate area
     - psrr_1k worst
   * - clqc_mb3_cascode
     - mb3 under a pmos cascode at vbp, the fix that finding B3 proposed
     - +20 um2
     - 56.07 dB, 6 of 30 under 60 dB
   * - clqc_stacked_first
     - mc1 under a second nmos cascode mc1b at vcn2, set by the diode mb5 stacked on mb4
     - +60 um2
     - 59.47 dB, 1 of 30 under
   * - clqc_stacked_damping
     - mg2 under a second cascode mg2b at vcn2
     - +18 um2
     - 60.39 dB, met
   * - clqc_stacked
     - both
     - +68 um2
     - 66.73 dB, met
   * - clqc_stacked_long
     - both, with mg2b 1 um long like mg2
     - +76 um2
     - 66.43 dB, met

The second cascodes take most of the drop: at ff, 125 C, 3.6 V mc1 keeps 0.54 V and mg2
0.61 V, and mc1b and mg2b carry 2.03 and 2.29 V. mb5 sits in the 1 uA branch of mb4, so no
variant draws more current (iq moves by -0.02 to 0 uA). In clqc_stacked the least saturation
margins are 0.40 V for mc1, 0.45 V for mg2 and 0.52 V for mb5, all at ff, 125 C, 3.0 V, and
mb3's least margin falls from 1.79 V to 0.84 V, at ss, -40 C, 3.0 V. Over the loop grid at the
supply extremes (five corners, -40, 27 and 125 C, 3.0 and 3.6 V, bias 15 % low and high, each device corner with its resistor and
capacitor corner) at 10 pF, 100 pF and 1 nF, clqc_stacked keeps every loop row: pm at least 104.0 deg at 10 pF and 49.3 deg at 1 nF,
gbw at 1 nF at least 0.451 MHz, the closed-loop peak at most -3.23 dB and every step settled.
The 10 pF peak rises from -7.56 to -3.23 dB because mg2b adds a pole to the damping path,
which is why mg2b is 0.5 um long; at 1 um (clqc_stacked_long) the 10 pF peak at ff, -40 C,
3.6 V is -2.68 dB against -5.28 dB.

Meeting psrr_1k therefore costs about 68 um2 of gate area and no current: clqc_stacked,
with 6.7 dB to spare. It is a change to the topology, so it is not taken into the design
here. Before it can be, the sizing, the bias solve and the small-signal model must know the
new devices, and it needs the other rows over the whole table, including the offset and the
quiescent current under mismatch, which this run did not measure. psrr_1k stays listed in
signoff/pending as hulq:miss:psrr_1k.
