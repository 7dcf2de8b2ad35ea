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
``signoff run signoff/eoc.toml`` (``build/signoff/eoc/spec/startup/``), from
the deck's start to the last write of its ``run.log``, with the six runs
sharing an 8-core machine. Only the ``startup`` bench exists so far.

.. list-table:: Startup bench on the extracted ``ref_core``
   :header-rows: 1

   * - corner and supply
     - time (s)
   * - tt, 3.0 V
     - 207
   * - tt, 3.6 V
     - 189
   * - ss_cold, 3.0 V
     - 400
   * - ss_cold, 3.6 V
     - 303
   * - ff_hot, 3.0 V
     - 152
   * - ff_hot, 3.6 V
     - 136
   * - all six, one after another
     - 1387

Split over two cores, the sum of 1387 s comes to about 12 minutes. In the
same run the other checks took 37 s: DRC 10 s, LVS 2 s and extraction 2 s for
15 cells, and 23 s for the two guard-ring faults. The whole run took 7 minutes
on the 8-core machine.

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
