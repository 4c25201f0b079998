clqc input-referred noise on the schematic
==========================================

This run measures the stretch row noise_1k on the sized cells/clqc.spice, breaks the noise at
1 kHz down by device and by source, and works out what meeting the row would cost. run.sh in
this folder wrote these files; study.py holds its study part.

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - table.md, values.csv
     - signoff's table and values of ``signoff sim signoff/clqc.toml noise --schematic``
   * - figures.txt
     - benches/noise.sp at every condition of noise_1k: the density at 1 kHz, 10 Hz and
       100 kHz and the rms noise from 10 Hz to 100 kHz
   * - contributors.txt
     - the input-referred density at 1 kHz of every device, split into flicker, channel
       thermal and other sources, at tt, 27 C and at ss, 125 C
   * - probes.txt
     - one change at a time to the cell, with the noise at ss, 125 C, the saturation margin of
       mpg and the loop bench at three conditions and two loads
   * - plan.txt
     - the gate area that each group would need (plan a), and the same with rppd source
       degeneration of both mirrors (plan b)
   * - variants.txt
     - the two plans drawn as netlists (clqc_area.spice, clqc_degenerated.spice and their
       pair cells), at every condition of noise_1k, on the loop and dc benches, and the
       headroom of the degenerated damping mirror
   * - clqc_*.spice
     - the study variants, written by study.py; they are not the design

The last run of run.sh took 4 min 23 s with three workers on the eight cores of this machine.

Figures
-------

noise_1k is missed at all ten of its conditions (3.3 V, 10 pF, five corners, 27 and 125 C).
The density at 1 kHz lies between 215.2 nV/rtHz (ff, 27 C) and 283.0 nV/rtHz (ss, 125 C), so
the worst is 2.83 times the specification's 100 nV/rtHz, 9.0 dB over. At 10 Hz the density is
2896 to 3789 nV/rtHz, at 100 kHz 55.9 to 88.4 nV/rtHz, and the rms noise from 10 Hz to 100 kHz
is 26.0 to 35.7 uV. Every worst is at ss, 125 C (figures.txt).

Contributors
------------

The devices' powers add up to the bench's density within 0.001 % at both conditions of
contributors.txt. The classes are checked on the spectrum: from 1 kHz down to 100 Hz the power
of the sources classed as flicker rises 13.7 times (a slope of 1.14 decades a decade) and that
of the channel thermal sources 1.000 times, and the study stops if either leaves 5 to 20 or
0.8 to 1.25. At tt, 27 C, where the density is 223.7 nV/rtHz, the shares of the power are:

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - share at tt, 27 C
     - density, nV/rtHz
     - share at ss, 125 C
   * - damping mirror
     - mpg, mpg2
     - 70.4 %
     - 187.7
     - 68.7 %
   * - nmos sinks
     - ms1, ms2
     - 10.1 %
     - 71.1
     - 11.0 %
   * - first-stage mirror
     - mp1a, mp1b
     - 9.2 %
     - 68.0
     - 10.1 %
   * - input pair
     - xa1, xa2, xb1, xb2
     - 7.5 %
     - 61.2
     - 7.2 %
   * - damping sinks
     - md, mr
     - 2.8 %
     - 37.3
     - 3.0 %

Everything else (cascodes, bias, second and output stage, Cm1 and Cm2) is under 0.01 %.
Flicker is 95.6 % of the power at tt, 27 C and 94.9 % at ss, 125 C; the channel thermal
sources are 3.4 % and 3.9 %, and PSP's gate current source the rest. The damping mirror is
two devices of 8 um by 0.5 um, 4 um2 of gate each, whose drain current is injected into the
folded nodes and so is referred to the input through gm1 with no gain in front of it. Its
flicker alone is 186.8 nV/rtHz at tt, 27 C. With mpg and mpg2 taken out, the rest still sums
to 122 nV/rtHz at tt, 27 C and 158 nV/rtHz at ss, 125 C, over the limit by itself.

Cost in area
------------

plan.txt takes a group's flicker power as falling with 1/k for k times its gate area at the
same W/L and current, and chooses k in proportion to sqrt(P/A), which gives the least added
area for a target of 90 nV/rtHz at ss, 125 C, a tenth under the limit. The five groups hold
1318 um2 of gate now; plan a adds 6190 um2, of which the damping mirror takes 960 um2 (k of
121, 88 um by 5.5 um each), the sinks 2488 um2, the pair 1330 um2, the first-stage mirror
810 um2 and the damping sinks 601 um2. Drawn as clqc_area.spice with the nmos sink lengths
trimmed to the design's current, it reaches 88.9 nV/rtHz at worst and meets noise_1k at all
ten conditions, with the same quiescent current (27.30 against 27.31 uA at tt, 27 C).

It does not hold the loop. The larger mirrors move their poles from 70 MHz (dgc) and 13 MHz
(m) to 1.5 MHz and 1.0 MHz at ss, 125 C, next to the 10 pF crossing at 0.43 to 1.04 MHz. At
10 pF the closed loop then peaks at +12.13 dB at ff, -40 C, 3.6 V with the bias high, against
the project's cl_peak row of at most 0 dB, and the gain margin falls to 3.1 dB against the 6 dB
of gain_margin_10p. Meeting the row by area alone therefore costs about 6200 um2 of gate area,
which is more than three times the gate area of the whole amplifier today (1615 um2 with the
pair's dummies), and a damping loop that is compensated again for the slower mirrors.

Degeneration and current
------------------------

A source resistor of rppd cuts a mirror's flicker by 1 + (gm + gmb) R. For mp1a and mp1b,
200 kOhm (385 um by 0.5 um each) drops 0.53 V, stays inside their 0.62 V of saturation margin
and cuts each device's flicker from 61.5 to 10.6 nV/rtHz, yet the whole density moves only from
283.0 to 269.5 nV/rtHz, since the damping mirror dominates. The damping mirror has 66 mV of
margin at ss, 125 C, room for 44 kOhm. At 40 kOhm its flicker falls from 233.3 to
99.8 nV/rtHz and the density to 188.1 nV/rtHz; at 100 kOhm mpg leaves saturation (-0.104 V)
and the density is 164.2 nV/rtHz (probes.txt). Without a bypass capacitor on the resistors the
10 pF loop does not settle. Plan b, both mirrors degenerated and gate area for the rest, adds
5268 um2 of gate, 577 um2 of rppd and 1352 um2 of cap_cmim and reads 88.6 nV/rtHz at ss, 125 C,
but 93.6 nV/rtHz at ff, 125 C, and mpg is 0.708 V inside the triode region at ss, -40 C, 3.6 V
with the wcs resistor, where the loop does not settle at either load (variants.txt). It is no
cheaper route as drawn.

Current does not buy the row either. The flicker of a mirror or sink that carries the pair's
current is referred to the input through the ratio of its gm to gm1, which stays put when both
currents scale. Doubling the pair's width at the same current, which raises gm1 at the same
current, gives 242.7 nV/rtHz (probes.txt), and the quiescent current under mismatch is already
38.69 uA of the 40 uA of iq_mismatch (runs/clqc_size), which leaves no current to spend.

noise_1k stays missed, listed in signoff/pending as hulq:miss:noise_1k with its best figure.
