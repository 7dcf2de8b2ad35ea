.. ----------------------------------------------------------------------------
.. design_review.rst  Findings on the plan and the tests that cover them
.. ----------------------------------------------------------------------------

=============================
Design review of the plan
=============================

1 Findings
==========

The findings DR-1 to DR-10 below were raised against the plan of the
end-of-charge controller before design work started, and the plan was changed
to meet them. Each finding gives the failing case, the fix, and the test or run
that must show it. The column "exists" says whether that test is in the
repository now. A test that does not exist yet has a row in
``signoff/pending``.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 6 24 8 24 24 8

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - exists
   * - DR-1
     - The tap trim picks only a ratio, so trimmed VSET drifts exactly as VREF.
       An rhigh core drifted 1.47 % to 3.61 % peak to peak against 1.0 %.
     - serious
     - Sizing study over the material of R, the diode size and G from 2.4 to
       3.0, minimising the worst drift over the lock corners and crossings.
     - ``make sizing`` and ``doc/reference_sizing.rst`` (ideal-amplifier
       estimate at seven corners); ``setpoint`` bench at ff_hot printing
       ``drift_pct``.
     - study yes, bench no
   * - DR-2
     - With calibration at 27 °C the drift share is up to 0.79 of the
       peak-to-peak drift, and the budget reached 1.75 %.
     - serious
     - Drift counted as the largest departure from 27 °C with a design target
       of 0.8 % peak to peak, narrower set-point range, larger comparator pair.
     - ``weybridge_cells/sizing/budget.py`` with its tests (a curve just past
       1.5 % fails); ``setpoint`` bench.
     - budget yes, bench no
   * - DR-3
     - One batch run per calibration step gave thousands of transient runs,
       hours on two cores.
     - serious
     - One ngspice session per corner or sample; ``ladder`` scans 64 codes in
       one session.
     - Bench sessions timed once on the extracted netlist in
       ``doc/ci_budget.rst``; a whole ``signoff run`` under 45 minutes on two
       cores.
     - no
   * - DR-4
     - Each calibration step as a new run starts from power-up, so register
       contents are lost and bisection walks to code 63.
     - serious
     - One session for the whole search, write port held during each operating
       point, final write, release and readback.
     - Instrument test writing SETPOINT = 50 in one step and reading it in the
       next; readback printed beside the code.
     - no
   * - DR-5
     - The pass switch gate cannot exceed VIN, so codes above about 2.0 V never
       end charge, which a DC sweep cannot see.
     - serious
     - Set-point range cut to 1.700 V to 1.952 V; own row ``charge_trip``;
       harvester current limited to 5 mA.
     - ``charge`` bench at ss_cold, VIN 3.0 V, printing ``trip_error_pct``.
     - row yes, bench no
   * - DR-6
     - A1 clamps VREF near VIN − 0.3 V at ss, so the set point moves 7 % with
       supply and an undersized diode hides in the clamp.
     - serious
     - Sizing constraint VREF + 3 sigma ≤ 2.75 V at ss, bcs, 0 °C; A1 output
       saturated within 0.25 V of VDDA; undersized-diode fault at every lock
       corner.
     - Constraint in ``make sizing``; ``setpoint`` bench printing VDDA − VREF;
       undersized-diode fault on ``trim_margin``.
     - constraint yes, bench and fault no
   * - DR-7
     - A register file on VIN loses its codes every night without input.
     - serious
     - ``rf_supply`` feeds the file from the higher of VDDA and VCELL, with a
       power-on clear; host interface at cell levels.
     - ``regfile`` bench with a 10 ms input loss at VCELL 1.9 V.
     - no
   * - DR-8
     - A fast ramp may start the loop without the injector, so the
       open-injector fault could pass.
     - serious
     - ``startup`` bench adds a 10 ms ramp and an all-zero operating point and
       prints the worst case.
     - Open-injector fault at tt, ss_cold and ff_hot.
     - bench yes (``benches/startup.sp``, three cases from the zero state,
       worst printed; the clean core settles in about 2 µs at every lock
       corner and supply); the fault patch exists but is not caught, because
       the core starts without MPI at every corner (listed in
       ``signoff/pending``)
   * - DR-9
     - The supply bench counted the charge current, and I1's PMOS conducts in
       normal operation.
     - serious
     - Separate VDDA pin; I1's PMOS long and narrow; budget stated at ff, bcs,
       100 °C, 3.6 V.
     - ``supply`` bench printing each branch beside ``iin_ua``.
     - ``core_supply`` bench on the extracted blocks of ``ref_core``, with a
       row for each budget line (``budget_diode``, ``budget_string``,
       ``budget_amp``, ``budget_startup``); the ``supply`` bench of the
       controller no
   * - DR-10
     - Calibrating at each supply hides a trip point that moves with VIN.
     - minor
     - Calibrate once at 27 °C and 3.3 V, judge at three supplies with that code.
     - A copy with a supply-dependent comparator offset must fail
       ``setpoint_error``.
     - no

2 Cases from the second review
==============================

A second reading of the plan raised the cases below. No simulation was run
for them yet, because every part they concern (``rf_supply``,
``trim_regfile``, ``pass_switch`` and the ``charge`` and ``leakage`` benches)
is not built yet. Each case held as a reading of the plan, so its rule is
carried into the part's description in section 3 and the case stands in
``signoff/pending`` until its bench shows it.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 6 40 30 24

   * - case
     - failing case
     - rule for the part
     - test that must show it
   * - SR-1
     - A cell drained to a few tenths of a volt leaves VRF too low to hold the
       latches but not at zero, so the clear does not fire and TRIM may wake
       at code 63, which overcharges the cell. An RC clear also fails on a ramp
       of minutes.
     - The clear is held by level until VRF exceeds the latches' worst-case
       retention voltage.
     - ``rf_supply`` with the file, from residual VRF of 0 V to 0.6 V, with fast
       and very slow ramps; every word reads zero.
   * - SR-2
     - After a dead cell the lowest tap can charge to only 1.28 V, and a host
       running from the cell may never drive WE above a 1.4 V receiver
       threshold.
     - Write and address inputs recognise a 1.2 V high with VRF up to 3.6 V
       at every corner.
     - ``regfile`` bench driving the inputs at 1.2 V.
   * - SR-3
     - A current-limited harvester drops VDDA below 3.0 V while the switch
       conducts, so the reference clamps and the switch cycles; into an empty
       cell VDDA may fall to about 1.2 V.
     - The switch gate is throttled so that VDDA stays at 3.0 V or above while
       charging.
     - ``charge`` bench from current-limited sources of 20 µA to 5 mA, into
       empty and nearly full cells.
   * - SR-4
     - The readback port always drives, so host pull-ups on RD draw tens of
       µA from the cell all night, against 200 nA.
     - A read-enable input releases all six RD lines when low.
     - ``leakage`` bench with pull-ups from RD to VCELL counted.
   * - SR-5
     - A host in reset leaves WE floating, and a low-threshold receiver may
       read a write, which can put code 63 into TRIM.
     - WE has a pull-down inside the controller, sized to overcome pin
       leakage.
     - ``regfile`` case with the host pins undriven; every code is kept.
   * - SR-6
     - Receivers on VRF = 3.6 V with inputs held at a 1.7 V high draw about
       5 µA in all, past the 10 µA input current row.
     - Receivers draw no static current at a cell-level high, for example a
       first stage on VCELL followed by a level shifter.
     - ``supply`` bench with WA, WD and RA at the lowest cell logic high.

3 Rules carried to parts not built yet
======================================

The parts below are not built yet. Their rules from the findings above are
listed here so that each part is designed to them.

.. list-table:: Rules for parts not built yet
   :header-rows: 1
   :widths: 20 80

   * - part
     - rules
   * - ``rf_supply``
     - Power-on clear held by level until VRF exceeds the latches' worst-case
       retention voltage (SR-1).
   * - ``trim_regfile``
     - Inputs recognise a 1.2 V high with VRF up to 3.6 V (SR-2); read-enable
       input RE releases RD[5:0] when low (SR-4); internal pull-down on WE
       (SR-5); receivers without static current at a cell-level high (SR-6).
   * - ``pass_switch`` and ``eoc_comparator``
     - Gate throttled to hold VDDA at 3.0 V or above while charging (SR-3).
