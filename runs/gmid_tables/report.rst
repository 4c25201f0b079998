Cost of the gm/ID tables
========================

run.sh sweeps the whole set of tables of specs/clqc.toml from scratch into a folder of its own,
with the specification's two workers pinned to two cores by taskset, and writes the count of
ngspice runs and the wall time to timing.txt. It was run once on this machine (8 cores, AMD
EPYC) with the cores 6 and 7 (``CORES=6,7 runs/gmid_tables/run.sh``), while other work used the
remaining cores.

.. list-table::
   :header-rows: 1

   * - decks
     - DC analyses
     - workers
     - wall time
   * - 204 (195 MOS, 9 rppd)
     - 12879
     - 2
     - 343 s

Each MOS deck runs 66 DC sweeps of 201 VGS points over ten instances (five finger widths, each
as one and as two fingers). CI sweeps the tables from scratch on two cores, so they must stay
under 10 minutes there.
