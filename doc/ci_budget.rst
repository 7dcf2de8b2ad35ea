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

The times below were read from the run folders of
``signoff run signoff/eoc.toml`` (``build/signoff/eoc/spec/BENCH/``), from the
writing of a run's netlist to the last write of its ``run.log``, with the
nine runs sharing an 8-core machine.

.. list-table:: Bench sessions on the extracted cells
   :header-rows: 1

   * - bench
     - corner and supply
     - time (s)
   * - ``startup``
     - tt, 3.0 V and 3.6 V
     - 16 and 17
   * - ``startup``
     - ss_cold, 3.0 V and 3.6 V
     - 16 and 22
   * - ``startup``
     - ff_hot, 3.0 V and 3.6 V
     - 21 and 17
   * - ``reference``
     - tt, ss_cold, ff_hot
     - 74, 60 and 55
   * - all nine, one after another
     -
     - 298

Split over two cores, the sum comes to about 2.5 minutes. In the same run the
other checks took 38 s: DRC 11 s, LVS 2 s and extraction 2 s for 17 cells, and
23 s for the two guard-ring faults. The whole run took 2 minutes 38 seconds on
the 8-core machine.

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
