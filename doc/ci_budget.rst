.. ----------------------------------------------------------------------------
.. ci_budget.rst      Bench session times against the CI budget
.. ----------------------------------------------------------------------------

=================
CI time budget
=================

1 Budget
========

CI must end within 60 minutes on a 2-core machine. Every bench session is
timed once on the extracted netlist and recorded here with the number of
sessions a whole ``signoff run signoff/eoc.toml`` makes.

2 Bench sessions
================

The times below come from one ``.ci/run`` of commit d0e04da on a fresh clone,
with an empty HOME, a PATH of the system's own bin folders only, and the run
pinned to two cores (``taskset -c 0,1``). Each bench session is timed from the
first file written in its run folder (``build/signoff/eoc/spec/BENCH/RUN/``)
to the last write of its ``run.log``, with two sessions sharing the two
cores. Every netlist is the RC-extracted one, and the benches use ngspice's
KLU solver.

.. list-table:: Bench sessions on the RC-extracted cells, two cores
   :header-rows: 1

   * - bench
     - corner and supply
     - time (s)
   * - ``startup``
     - tt, 3.0 V and 3.6 V
     - 38 and 29
   * - ``startup``
     - ss_cold, 3.0 V and 3.6 V
     - 32 and 27
   * - ``startup``
     - ff_hot, 3.0 V and 3.6 V
     - 23 and 22
   * - ``reference``
     - tt, ss_cold, ff_hot
     - 7, 28 and 7
   * - ``core_supply``
     - tt, ss_cold, ff_hot
     - 6, 7 and 5
   * - all twelve, one after another
     -
     - 231

The stages of the same run are listed below, as ``.ci/run`` printed them.

.. list-table:: Stages of one ``.ci/run`` on two cores
   :header-rows: 1

   * - stage
     - time (s)
   * - install (apt check, ``build/venv`` with numpy, scipy, pytest, klayout)
     - 13
   * - ``make test`` (netlists and 283 tests)
     - 14
   * - ``make layout netlists``
     - 11
   * - ``make check-layout``
     - 1
   * - ``signoff run``: DRC, LVS, extraction of 17 cells
     - 15, 38 and 44
   * - ``signoff run``: spec rows
     - 125
   * - ``signoff run``: 5 faults, each rebuilt and run on its row
     - 220
   * - whole ``.ci/run``
     - 384

The whole run took 6 minutes 24 seconds of the 60. Of the faults,
``open_injector`` and ``mi1n_gate_vdda`` take longest (about 167 s and 147 s
between the first and last file of their folders, running side by side),
because their start-up runs do not settle and go on to the end of the
transient.

3 Sessions still to come
========================

The plan's session counts for the benches not written yet are listed below.

.. list-table:: Planned sessions
   :header-rows: 1

   * - bench
     - sessions
   * - ``setpoint``
     - 3 corners and 40 samples
   * - ``ladder``
     - 3
   * - ``supply``, ``comparator``, ``regfile``
     - 3 corners × 2 supplies each
   * - ``leakage``, ``charge``, ``switch``
     - 3 each
   * - faults
     - 5, each with its rebuild and one row
