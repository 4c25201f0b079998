Small-signal model against the loop bench
=========================================

run.sh prints the model's figures with ``python -m hulq predict designs/clqc.json`` into
predict.txt, then runs benches/loop.sp on cells/clqc.spice beside the model at each point below
and writes what each gives. The model is fed by the bias solve of each condition from the gm/ID
tables, never by ngspice's operating point. The comparisons use hulq.agreement, the code of
tests/test_agreement.py.

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - agreement.txt
     - GBW, phase margin, peak_db and cl_peak_db both ways at tt, ss and ff of the agreement
       table at 10 pF and 1 nF, the crossings of both loops and the worst errors
   * - parts.txt
     - the same points for the paper's model and for each part added to it in turn
   * - spread.txt
     - the worst errors over 120 further points (five corners, -40 and 125 C, 3.0 and 3.6 V,
       bias 15 % low and high, 10 pF, 100 pF and 1 nF) and the points that miss a bar
   * - variants.txt
     - four variants of the first cut from tests/cases at tt, 27 C, 3.3 V, 10 pF

The last run took 2 min 14 s with six ngspice runs at a time on this machine. Every point of
the agreement table agrees, and none of the 120 points misses a bar. The variants with 1 uA of
damping current and with Cm2 widened to 18 um miss peak_db by 1.4 and 1.6 dB, which is the
listed miss hulq:miss:model_high_pair. doc/clqc.rst ("Small-signal model" and "Agreement")
discusses the figures.
