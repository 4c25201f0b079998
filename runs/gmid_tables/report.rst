Cost of the gm/ID tables
========================

run.sh sweeps the whole set of tables of specs/clqc.toml from scratch into a folder of its own,
with the specification's two workers pinned to two cores by taskset, and writes the count of
ngspice runs and the wall time to timing.txt. It has been run twice on a machine of 8 cores
(AMD EPYC) with the cores 6 and 7 (``CORES=6,7 runs/gmid_tables/run.sh``), while other work used
the remaining cores. timing.txt holds the second run.

.. list-table::
   :header-rows: 1

   * - run
     - decks
     - DC analyses
     - workers
     - wall time
   * - first, commit d185118
     - 204 (195 MOS, 9 rppd)
     - 12879
     - 2
     - 343 s
   * - second, 2026-12-25
     - 213 (195 MOS, 9 rppd, 9 cap_cmim)
     - 12888
     - 2
     - 722 s

On the day of the second run the sweep of commit d185118 itself, from a worktree of that
commit on the cores 4 and 5 at the same time, took 654 s against its 343 s before, and the
present sweep took 656 s alone on the cores 6 and 7 and 688 s inside .ci/run on the cores 0
and 1 of a clean clone. The decks and hulq/gmid.py have changed since the first run (the
cap_cmim decks, the drain's transcapacitance column), but the old sweep slowed by the same
factor of about 1.9, so the machine, not the change, set the time. Either way the sweep misses
the 10 minutes on two cores that its budget allows; the miss is listed in signoff/pending as
hulq:budget:gmid_tables.

Each MOS deck runs 66 DC sweeps of 201 VGS points over ten instances (five finger widths, each
as one and as two fingers). CI sweeps the tables from scratch on two cores, so they must stay
under 10 minutes there.
