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
     - budget yes, bench no; the window on the measured VREF spread gives a
       half step of 0.475 % at the bottom and a total of 1.485 %
       (``doc/trim_ladder.rst``). The comparator pair's offset is 2.61 mV at
       3 sigma by the Pelgrom sum on the schematic (``doc/comparator.rst``),
       and the row ``comparator_offset`` on the extracted layout is pending.
   * - DR-3
     - One batch run per calibration step gave thousands of transient runs,
       hours on two cores.
     - serious
     - One ngspice session per corner or sample; ``ladder`` scans 64 codes in
       one session.
     - Bench sessions timed once on the extracted netlist in
       ``doc/ci_budget.rst``; a whole ``signoff run`` under 45 minutes on two
       cores.
     - ``ladder`` reads all 64 codes in one transient per corner; the
       ``setpoint`` bench no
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
     - yes, outside CI: the ``regfile`` bench's retention part, with VCELL at
       1.95 V and 1.70 V (section 7)
   * - DR-8
     - A fast ramp may start the loop without the injector, so the
       open-injector fault could pass.
     - serious
     - ``startup`` bench adds a 10 ms ramp, a static supply from all nodes at
       0 V, and the zero state itself (VREF, VD and FB at 0 V, X at VDDA)
       held to 300 µs and faded out, and prints the worst case.
     - Open-injector fault at tt, ss_cold and ff_hot.
     - yes, bench and fault (``open_injector`` in ``signoff/eoc.toml``, caught
       at every lock corner and supply, section 1.1)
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

1.1 Runs behind DR-8
--------------------

Every ramp of the ``startup`` bench starts the core without MPI, because X has
no driver while A1 is unbiased and the Miller capacitor couples it towards
VREF, so MO conducts. The bench therefore holds the zero state through
bench-only 1 mS conductances with VDDA static, fades them out between 300 µs
and 310 µs, and times the settling from 310 µs. X is a port of ``ref_amp`` and
is labelled in the top cell of ``ref_core``, so the same case reaches it on the
schematic, the extracted and the patched netlists.

The figures below come from ``signoff sim signoff/eoc.toml startup -j 6 --at
vdd=3.0,3.6`` on scratch copies of the project, one clean and one with
``tests/faults/open_injector.patch`` applied, on RC-extracted layouts. VREF is
the final value of the held case, 1.5 ms after the release.

.. list-table:: Held zero state, clean and open-injector copies
   :header-rows: 1

   * - corner
     - VDDA (V)
     - clean VREF (V)
     - clean settling of the held case (µs)
     - patched VREF (mV)
   * - tt
     - 3.0, 3.6
     - 2.377, 2.377
     - 1.79, 1.76
     - 0.000, 0.012
   * - ss_cold
     - 3.0, 3.6
     - 2.485, 2.485
     - 1.94, 1.83
     - −0.005, −0.005
   * - ff_hot
     - 3.0, 3.6
     - 2.254, 2.254
     - 2.05, 2.00
     - 0.547, 0.785

The patched copy never leaves the zero state, so its ``settle_us`` is the
bench's never value (10⁶ µs) at all six points, while its three ramp cases
still settle in about 2 µs. The fault is entered as ``open_injector`` with
``fails = "spec:startup_settle"``. A whole ``signoff run signoff/eoc.toml`` of
commit b354ce2 caught it, with ``settle_us`` at 10⁶ µs at all six points, and
caught both mutations of section 1.2 in the same way.

1.2 Mutations that no locked row caught
---------------------------------------

Two mutations of the reference core passed every row before the held zero
state and the row ``core_drift`` were added. Each was applied as a patch to a
scratch copy, in the device table, the generated schematic and the layout,
and run on the RC-extracted layout with ``signoff sim``.

.. list-table:: Mutations of the reference core
   :header-rows: 1

   * - mutation
     - effect
     - figures (tt, ss_cold, ff_hot)
     - caught by
   * - MN3 of A1 at twice its width (``tests/faults/mn3_wide.patch``)
     - systematic offset of A1; VREF 2.262 V, 2.383 V and 2.104 V, 4 % to 7 %
       below the clean core
     - ``drift_pct`` 1.893, 1.940 and 1.851 % (``reference`` bench); the
       phase margin stays at 67 to 75°
     - ``core_drift`` (at most 0.8 %), fault ``mn3_wide``
   * - gates of MI1N tied to VDDA (``tests/faults/mi1n_gate_vdda.patch``)
     - I1's output is held low, so MPI never turns on, and the ramps still
       start the core through the Miller capacitor
     - held case VREF 0.004, 0.018, −0.001, 0.000, 0.556 and 0.798 mV at
       3.0 V and 3.6 V; ``settle_us`` 10⁶ µs at all six points
     - ``startup_settle`` through the held zero state, fault
       ``mi1n_gate_vdda``

Both fail at every lock corner and supply, so both are entered as faults of
the project's own. Two further mutations were run on the schematic netlists
only. MN1 at twice its width moved VREF by about +5 % and gave a drift of
1.792 %, 1.571 % and 2.079 % at tt, ss_cold and ff_hot, so ``core_drift`` catches it too; it
is not entered as a fault. MPB at twice its length stopped the 10 ms ramp of
the ``startup`` bench with a timestep too small on A1's bias node nb at tt,
3.0 V and ss_cold, 3.6 V, which voids those runs. The clean core has not
stopped there, and the bench notes it.

1.3 Shorted ladder segment
--------------------------

The fault ``shorted_ladder`` bridges the unit between T30 and T31 with a
minimum rppd piece (0.5 × 0.5 µm) drawn below the string and joined to both
taps on Metal2, in the layout and the schematic. A Metal1 strip across the
unit was tried first, but it merges two ports of ``ref_core``, and
``signoff`` then refuses to extract the cell, so the fault would be caught
only as a run that cannot be made. The bridge leaves the two taps separate
nets. The figures below come from ``signoff sim signoff/eoc.toml ladder`` on
a scratch copy with the patch applied, on RC-extracted layouts, beside the
clean copy.

.. list-table:: Ladder bench, clean and shorted-segment copies
   :header-rows: 1

   * - corner
     - clean ``dnl_lsb``
     - patched ``dnl_lsb`` at code 31
     - patched ``inl_lsb``
   * - tt
     - 0.0013
     - 0.975
     - 0.503
   * - ss_cold
     - 0.0020
     - 0.980
     - 0.523
   * - ff_hot
     - 0.0010
     - 0.964
     - 0.497

``trim_dnl`` (at most 0.5 LSB) fails at every lock corner on the patched copy,
and the fault is entered in ``signoff/eoc.toml``. The fault run of ``signoff
run`` on commit ef325cd gave figures within 0.002 LSB of these (``doc/trim_ladder.rst``,
section 5).

2 Cases from the second review
==============================

A second reading of the plan raised the cases below. When they were raised
no simulation was run for them, because the parts they concern
(``rf_supply``, ``trim_regfile``, ``pass_switch`` and the input regulation
amplifier) were not built. Each case held as a reading of the plan, so its
rule was carried into the part's description and the case stands in
``signoff/pending`` until its bench shows it. ``pass_switch``,
``trim_regfile`` and ``rf_supply`` are built since; the runs so far are in
sections 5, 6 and 7. The rules below are the plan's
present fixes. Those of SR-1, SR-3 and SR-6 were changed after the findings of
section 3.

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
     - The clear is decided from VDDA and VCELL directly. Every word is held
       at zero while both are below VCLR and released with hysteresis when
       either rises above it. VCLR lies above the latches' worst-case
       retention voltage and below 1.2 V at every corner.
     - ``powerup`` bench from residual VRF of 0 V, 0.3 V and 0.6 V with ramps
       of 100 µs and 1 s, row ``regfile_wake``. ``wake`` bench for the
       mismatch samples, row ``regfile_wake_mc``.
   * - SR-2
     - After a dead cell the lowest tap can charge to only 1.28 V, and a host
       running from the cell may never drive WE above a 1.4 V receiver
       threshold.
     - Every logic input recognises a high from 1.2 V up to VCELL and a low
       below 0.3 V, with VRF from 1.2 V to 3.6 V, at every corner.
     - ``regfile`` bench driving the inputs at 1.2 V, row
       ``regfile_pattern``.
   * - SR-3
     - A current-limited harvester drops VDDA below 3.0 V while the switch
       conducts, so the reference clamps and the switch cycles. Into an empty
       cell VDDA may fall to about 1.2 V.
     - The input regulation amplifier throttles the switch gate so that VDDA
       stays a headroom of about 0.25 V above VREF while the switch conducts,
       not at 3.0 V. The switch is held off until the start-up has released.
     - ``regulation`` bench, row ``input_floor``. ``stiff`` bench, rows
       ``stiff_input`` and ``stiff_input_mc``. ``charge`` bench, row
       ``charge_trip``.
   * - SR-4
     - The readback port always drives, so host pull-ups on RD draw tens of
       µA from the cell all night, against 200 nA.
     - RE releases all six RD lines when low and is pulled down inside the
       controller.
     - ``leakage`` bench with 100 kΩ pull-ups from RD to VCELL and RE
       undriven, row ``cell_leakage``.
   * - SR-5
     - A host in reset leaves WE floating, and a low-threshold receiver may
       read a write, which can put code 63 into TRIM.
     - WE has a pull-down inside the controller, sized to hold it low against
       pin leakage.
     - ``regfile`` bench with the host pins undriven for 10 ms, row
       ``regfile_idle``.
   * - SR-6
     - Receivers on VRF = 3.6 V with inputs held at a 1.7 V high draw about
       5 µA in all, past the 10 µA input current row.
     - Each input's first stage runs from VCELL and is current-limited by a
       mirror from one bias, and a level shifter follows into VRF. The twelve
       stages with their bias stay within 20 nA of the cell leakage budget.
     - ``supply`` bench with the inputs at 1.2 V and at VCELL, row
       ``input_current``. ``leakage`` bench with the inputs also at 0 V and
       undriven, row ``cell_leakage``.

3 Findings on the changed plan
==============================

The changed plan was reviewed once more for faults between the parts at mode
changes, at the worst corner and against the budgets. That review worked its
cases by reading, as the shared design review (``design-review.md``, section
4) records, and raised the findings DR-11 to DR-14 below. The plan was fixed
to meet them. Nothing has been simulated for these findings here, because the
parts they concern are not built. None of their tests exists in the
repository yet. Each test is a row of ``signoff/eoc.toml`` that stands in
``signoff/pending``, and the column "exists" names that entry.

.. list-table:: Findings on the changed plan
   :header-rows: 1
   :widths: 6 24 8 24 24 8

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - exists
   * - DR-11
     - A throttle point set at a fixed fraction of VREF, which is not trimmed
       and spreads 10 % over the lock corners, either throttles a stiff 3.0 V
       input off, so the cell never charges, or lets VDDA fall to 2.70 V.
     - serious
     - The throttle keeps VDDA a headroom ΔV of about 0.25 V above VREF.
       With the highest VREF of 2.705 V the throttle point stays below
       2.98 V. The ladder and comparator keep their accuracy down to the
       lowest throttle point of about 2.5 V.
     - ``stiff`` bench at every corner and for 40 samples, rows
       ``stiff_input`` and ``stiff_input_mc``. ``regulation`` bench, row
       ``input_floor``. ``setpoint`` bench judged at the throttle point.
     - stiff bench yes, in CI; regulation bench yes, outside CI
       (``signoff/regulation.toml``, pending as ``todo:row:input_floor``);
       setpoint bench no, pending as ``eoc:spec:setpoint_error``
   * - DR-12
     - With VCELL at 1.50 V and VDDA falling slowly through it, neither
       selector device conducts and VRF sags to about 1.0 V. A clear taken
       from VRF fires, and TRIM = 0 then sets VSET below the cell.
     - serious
     - The clear is decided from VDDA and VCELL directly, and the latches
       retain their codes at the lowest VRF of the dead zone.
     - ``powerup`` bench with VCELL at 1.3 V, 1.5 V and 1.952 V and VDDA
       ramped through it over 1 s each way, row ``regfile_dusk``.
     - yes, outside CI (``signoff/powerup.toml``, section 7); pending as
       ``eoc:spec:regfile_dusk``
   * - DR-13
     - At 85 °C with VCELL at 1.952 V, first stages on VCELL draw 10 nA to
       25 nA each at a 1.2 V high and 50 nA to 80 nA each with the input
       floating, up to 0.8 µA against 200 nA. The supply bench measured VDDA
       only.
     - serious
     - Each first stage is current-limited by a mirror from one bias on
       VCELL, and the twelve stages with their bias stay within 20 nA.
     - ``leakage`` bench with the inputs at 0 V, 1.2 V, VCELL and undriven,
       counting the whole VCELL current, row ``cell_leakage``.
     - no, pending as ``eoc:spec:cell_leakage``
   * - DR-14
     - 5 mA into a cell of a few nF rises at 1.7 V/µs, so the comparator
       overshoots by about 10 % and ``charge_trip`` cannot be met within the
       10 µA input current. Such a cell also fills in 1 µs, so the regulation
       loop is never exercised.
     - serious
     - The least cell capacitance is 47 µF with 20 Ω series resistance
       (106 V/s at 5 mA). Trip runs start 20 mV below the set point and are
       judged on the cell's inner voltage. Empty-cell runs of 10 ms with the
       smallest VIN capacitor test the headroom and the loop's stability. The
       comparator delay at 106 V/s is a line of the set-point budget.
     - ``charge`` and ``regulation`` benches at every corner and source, rows
       ``charge_trip`` and ``input_floor``.
     - regulation bench yes, outside CI (pending as ``todo:row:input_floor``);
       charge bench no, pending as ``eoc:spec:charge_trip``

4 Rules carried to parts not built yet
======================================

The parts below are not built yet. Their rules from the cases and findings
above are listed here so that each part is designed to them. Where the plan
changed a rule after the findings of section 3, only the present rule is
given.

.. list-table:: Rules for parts not built yet
   :header-rows: 1
   :widths: 20 80

   * - part
     - rules
   * - ``eoc_comparator``
     - The input range covers 1.70 V to 1.96 V with VDDA at the lowest
       throttle point of about 2.5 V at ss and 0 °C (DR-11). The delay at
       106 V/s is at most 5 µs, its line of the set-point budget (DR-14).
       The schematic study of ``doc/comparator.rst`` shows both (least
       saturation margin 198 mV at 2.5 V, delay 2.83 µs to 3.48 µs); the
       benches on the extracted layout do not complete yet and stand in
       ``signoff/pending`` as ``eoc:spec:comparator_gain`` and
       ``eoc:spec:comparator_delay``.
   * - ``trim_ladder``
     - VSET keeps its accuracy with VDDA down to the lowest throttle point of
       about 2.5 V (DR-11).
   * - ``charge`` and ``regulation`` benches
     - The ``charge`` bench charges a 47 µF, 20 Ω cell with a 2 µA
       self-discharge from 20 mV below SETPOINT 63 and 0, from current-limited
       sources of 20 µA, 500 µA and 5 mA, and judges the cell's inner voltage
       when charging stops. The ``regulation`` bench charges an empty 47 µF
       cell for 10 ms from each source with the smallest VIN capacitor
       (SR-3, DR-14).
   * - ``eoc_controller``
     - Judge the reference loop's margin and VSET's settling after a code
       change with ``trim_ladder``, the comparator's input and the pin on the
       taps (``doc/reference_core.rst``, section 6; ``doc/trim_ladder.rst``,
       section 3).

5 Runs of the pass switch so far
================================

``pass_switch`` is built (``doc/pass_switch.rst``). The runs below cover
DR-11, DR-14 and SR-3 so far. The extracted runs are ``signoff sim`` runs on
the RC-extracted ``ref_core`` and ``pass_switch``; the schematic runs are
``make switch-sizing``.

.. list-table:: Runs covering DR-11, DR-14 and SR-3
   :header-rows: 1
   :widths: 12 44 44

   * - finding
     - run
     - result
   * - DR-11
     - ``stiff`` bench, extracted, lock corners; in CI with 40 samples at tt
       (``stiff_input_mc``)
     - gate drop 5.12 mV, 0.93 mV and 18.95 mV at tt, ss_cold and ff_hot,
       against 50 mV
   * - DR-11
     - throttle point, schematic, lock corners, ss_bcs and ff_wcs, and 10
       mismatch samples at tt
     - 2.470 V to 2.830 V; at the plan's 2.705 V VREF, 2.974 V with the
       pair's offset and 3.000 V with the samples' spread at 3 sigma, which
       stands in ``signoff/pending`` as ``todo:check:throttle_spread``
   * - DR-14, SR-3
     - ``regulation`` bench, extracted, 10 ms from 20 µA, 500 µA and 5 mA into
       an empty 47 µF, 20 Ω cell with 10 µF on VIN, outside CI
     - lowest headroom 0.2203 V at tt and 0.2289 V at ss_cold, both at
       20 µA, against 0.20 V; ff_hot not run to its end on the extracted
       cells yet
   * - DR-14
     - regulation runs and loop gain, schematic, every lock corner, 20 µA to
       5 mA, cells at 0 V and 1.952 V
     - section 7 of ``doc/pass_switch.rst``
   * - SR-3
     - hold-off, schematic, VIN brought up over 6 ms
     - switch current at most 60.4 nA until VIN reaches VREF's final value

6 Runs of the register file so far
==================================

``trim_regfile`` is built (``doc/register_file.rst``). The runs below cover
SR-2, SR-4, SR-5, SR-6 and DR-13 so far, all on the schematic: the
``regfile`` bench does not finish on the RC-extracted cell (at tt, 3.0 V its
operating point failed and its transient fallback had not ended after 105
minutes), so each case stays in ``signoff/pending`` with the figures below.
The bench runs are ``signoff sim signoff/regfile.toml regfile --schematic``
at every lock corner with VRF at 3.0 V and 3.6 V; the study runs are ``make
regfile-sizing``.

.. list-table:: Runs covering SR-2, SR-4, SR-5, SR-6 and DR-13
   :header-rows: 1
   :widths: 12 44 44

   * - case
     - run
     - result
   * - SR-2
     - ``regfile`` bench, pattern part: every word written and read back with
       000000, 111111, 101010 and 010101, host highs at 1.2 V and again at
       VCELL = 1.95 V
     - 0 wrong bits in every run (``regfile_pattern``, limit 0)
   * - SR-2
     - study: switching points from DC sweeps at ss_cold and ff_hot with VCELL
       at 1.2 V and VRF at 1.2 V and 3.6 V
     - 0.339 V to 0.557 V, between the 0.3 V low and the 1.2 V high
   * - SR-4
     - ``regfile`` bench: RE low, 100 kΩ pull-ups from RD to VCELL
     - largest drop below VCELL 0.020 mV (ff_hot), against 10 mV
       (``regfile_release``)
   * - SR-5
     - ``regfile`` bench, idle part: codes held, every host pin undriven with
       10 nA towards VCELL for 10 ms, then read
     - 0 wrong bits in every run (``regfile_idle``, limit 0)
   * - SR-5
     - study: WE pull-down at ff_hot against 10 nA of pin leakage
     - 41.60 nA, pin held at 8.8 mV against a 0.347 V falling switching point
   * - SR-6, DR-13
     - ``regfile`` bench at 85 °C: host pins at 0 V, 1.2 V, VCELL and swept
       between; study at 85 °C with every input at 0 V, 1.2 V, 0.975 V and
       1.95 V
     - bench 5.81 nA (ss_cold) to 9.75 nA (ff_hot, 3.6 V); study 5.82 nA
       to 9.75 nA with inputs high, 1.40 nA to 2.18 nA with inputs low;
       against 20 nA (``regfile_receivers``). The supply and leakage benches
       of the controller are not written.
   * - DR-12
     - runs of ``rf_supply`` with the file, section 7
     - section 7

7 Runs of the register-file supply so far
=========================================

``rf_supply`` is built (``doc/register_file_supply.rst``). The runs below cover
SR-1, DR-7 and DR-12 so far. The ``powerup`` and ``wake`` benches run outside
CI (``signoff/powerup.toml``), so their rows stay in ``signoff/pending`` with
the figures below; the study runs are ``make supply-sizing`` (commit 6211c59).

.. list-table:: Runs covering SR-1, DR-7 and DR-12
   :header-rows: 1
   :widths: 12 44 44

   * - case
     - run
     - result
   * - SR-1
     - study: the bitcell's retention voltage at the lock corners and on 40
       mismatch samples at each; the clear's levels on slow ramps of VDDA and
       of VCELL, and on 40 samples at ss_cold and ff_hot
     - retention at most 0.150 V (ff_hot); clear returns at 0.689 V or above
       and lets go at 1.136 V or below on every sample, between the residual
       0.6 V and 1.2 V
   * - SR-1
     - ``powerup`` bench, wake cases: residual 0 V, 0.3 V and 0.6 V, latches
       at a pseudo-random pattern and at all ones, VDDA ramps of 100 µs and
       1 s
     - every case that finished read 0 wrong bits: all 100 µs cases at tt,
       ss_cold, ff_hot, ss_hot and ff_cold and four of six at ss_bcs and at
       ff_wcs on the schematic, and all six at tt on the extracted
       ``rf_supply``; of the 1 s cases between none (ss_bcs) and five
       (ff_hot) of six finished at a corner, and the others stopped on the
       collapsing time step or were not reached
       (``doc/register_file_supply.rst``, section 5)
   * - SR-1
     - ``wake`` bench: the six 100 µs cases on 40 samples at tt, extracted
       ``rf_supply``
     - 0 wrong bits on each of 40 samples (``regfile_wake_mc`` met in
       ``signoff sim signoff/powerup.toml wake --corner tt --samples 40``,
       commit 334b56e); CLR let go 47.935 µs to 49.026 µs into the ramp,
       sigma 0.246 µs
   * - DR-7
     - ``regfile`` bench, retention part: codes held, VDDA at 0 V for 10 ms
       with VCELL at 1.95 V and at 1.70 V, restored in 100 µs, words 0 and 1
       read at the latches and word 0 at the ladder port (schematic, every
       lock corner, VRF at 3.0 V and 3.6 V, commit 706d48b)
     - 0 wrong bits in every run; the readback port is not read in this part
       (``doc/register_file.rst``, section 6)
   * - DR-7
     - ``rf_leakage`` bench in CI: rf_supply and the file holding codes from a
       1.952 V cell at 85 °C with VDDA at 0 V
     - 14.1 nA to 33.9 nA against the 80 nA line, rf_supply alone 0.66 nA to
       9.92 nA against the detector's 20 nA line (extracted ``rf_supply``)
   * - DR-12
     - study: VRF with VDDA held equal to VCELL of 1.3 V, 1.5 V and 1.952 V,
       the file on ``rf_supply``, at the lock corners
     - lowest VRF 0.765 V (ss_cold, VCELL 1.3 V), 0.615 V above the worst
       retention voltage; CLR stays at 0 V
   * - DR-12
     - ``powerup`` bench, dusk cases: codes held, VCELL at 1.3 V, 1.5 V and
       1.952 V, VDDA from the corner's supply to 0 V over 1 s and back
     - 0 code bits lost in every dusk case that ran: all three at tt, ff_hot,
       ss_hot and ff_cold on the schematic and two of three at tt on the
       extracted ``rf_supply``; ss_cold, ss_bcs and ff_wcs did not reach
       their dusk cases before the runs were stopped
