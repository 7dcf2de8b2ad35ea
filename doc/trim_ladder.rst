..
   ---------------------------------------------------------------------------
   trim_ladder.rst       Trimmed tap ladder: window, switch tree and DNL
   ---------------------------------------------------------------------------

Trimmed tap ladder
==================

1 Design
--------

One string of 168 equal rhigh units (0.5 × 5.53 µm, two dummies at each end)
runs from VREF to ground inside ``ref_core`` (cell ``ladder_string``). The
feedback tap FB sits at unit 64, so G = 168/64 = 2.625. The 64 trim taps are
the units 101 to 164, brought out of ``ref_core`` as T0 to T63. VSET at code
c is VREF·(101 + c)/168, so one LSB is VREF/168, 14.1 mV at tt.

``trim_ladder`` holds the switch tree and no string. A binary tree of
sg13_hv_pmos switches, six levels deep, joins the tap of the code to VSET.
Level k is driven by LQk and by its complement LQBk, which six inverters on
VDDA make inside the cell. The tree carries no DC current, because VSET drives
only the comparator's input gate and the VSET pin.

The string stays in ``ref_core`` because the core already brings the 64 taps
out as ports and its loop, start-up and budgets were verified with the string
in place. Moving the string into ``trim_ladder`` would have meant a new
feedback port, a new core floorplan and new runs of every core bench for no
change in the circuit.

The ports of ``trim_ladder`` are listed below.

.. list-table:: Ports of trim_ladder
   :header-rows: 1

   * - port
     - direction
     - function
   * - VDDA
     - power
     - supply of the inverters and n-well of the tree
   * - GND
     - power
     - ground and substrate
   * - VSET
     - analog output
     - the selected tap
   * - LQ0 to LQ5
     - input
     - trim code from the ladder port of the register file, at VDDA levels
   * - T0 to T63
     - analog input
     - trim taps of ``ref_core``

2 Trim window
-------------

The window is placed on VREF at 27 °C and VDDA = 3.3 V, where the calibration
runs, as the ``reference`` bench prints it (``vref_cal_v``) on the
RC-extracted core. ``make ladder-window`` runs that bench at the lock corners
and the crossings and on 40 mismatch samples at tt and at ss with bcs
passives, and then ``python3 -m weybridge_cells.sizing.ladder plan``, which
writes ``weybridge_cells/sizing/ladder_choice.json``. The figures below are
from that run, made on the 189-unit string that the reference study had
chosen. The new string keeps the tap ratio, and on it the ``ladder`` bench
gave VREF = 2.3771 V at tt, 0.04 % above the figure below.

.. list-table:: VREF at 27 °C and 3.3 V on the extracted core
   :header-rows: 1

   * - process and passives
     - corners
     - VREF (V)
   * - tt, typ
     - tt
     - 2.3762
   * - ss, wcs
     - ss_cold, ss_hot
     - 2.4923
   * - ff, bcs
     - ff_hot, ff_cold
     - 2.2583
   * - ss, bcs
     - ss_bcs
     - 2.6052
   * - ff, wcs
     - ff_wcs
     - 2.1572

The 40 samples gave a sigma of 1.371 % of VREF at tt and 1.273 % at ss with
bcs passives, and the larger is used. The window must therefore cover VREF
from 2.1572 V − 3 sigma = 2.0684 V to 2.6052 V + 3 sigma = 2.7124 V. SETPOINT
0 (1.700 V) at the highest VREF needs tap 105.3, and SETPOINT 63 (1.952 V) at
the lowest needs tap 158.5. With the code margin of 2 at each end, 64 codes
cover that span only if the tap for 1.700 V lies below about 117 units, so the
study takes the longest string of exact gain 21/8 that closes the window.

.. list-table:: Window plan
   :header-rows: 1

   * - item
     - before
     - now
   * - units, feedback tap
     - 189, 72
     - 168, 64
   * - unit length
     - 4.9 µm
     - 5.53 µm, for the same string resistance
   * - trim taps
     - 118 to 181
     - 101 to 164
   * - code for 1.700 V at 2.7124 V, for 1.952 V at 2.0684 V
     - 0 and 60
     - 4 and 58
   * - half step at the bottom of the window
     - 0.42 %
     - 0.475 %

The old window left SETPOINT 0 on code 0 at the highest VREF, with no margin,
and no placement of 64 taps on a string of 189 units keeps 2 codes at both
ends over this spread. The half step at the bottom of the new window is
0.475 %, above the 0.41 % line of the set-point budget. The budget total is
then 0.475 + 0.63 + 0.15 + 0.03 + 0.10 + 0.10 = 1.485 %, within the 1.5 % of
``setpoint_error``. The half step is taken at the highest VREF of the
crossings with 3 sigma; at the worst lock corner (ss_cold plus 3 sigma) it is
0.454 %.

The window arithmetic was compared once with a simulation. At tt the plan puts
SETPOINT 0 on code 19 and SETPOINT 63 on code 37 (VREF = 2.3762 V). In the
``ladder`` bench on the extracted core and tree at tt (the run of section 4),
the codes nearest 1.700 V and 1.952 V are 19 (1.6979 V) and 37 (1.9526 V). An
operating point of the schematic core and tree at one code did not converge
(gmin and source stepping failed), so the extracted bench, whose transient
starts from the settled core, stands in for the schematic here.

The string current is unchanged: the ``core_supply`` bench gave 1.155 µA at
ff_hot against 1.2 µA (run of ``signoff run signoff/eoc.toml`` on commit
31acbff). The core's own figures on the new string, from the same run, are
listed below.

.. list-table:: Core figures with the 168-unit string, RC-extracted
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - ``startup.settle_us`` at 3.0 V and 3.6 V
     - 1.77, 1.98
     - 1.94, 1.89
     - 2.00, 2.28
   * - ``reference.drift_pct``
     - 0.496
     - 0.567
     - 0.620
   * - ``reference.pm_deg``, the core's margin with nothing on its taps
     - 77.1
     - 74.9
     - 81.7
   * - ``core_supply.i_string_ua``
     - 0.775
     - 0.612
     - 1.155

3 Switch tree
-------------

The switches are sized for VSET settling to 0.1 LSB within 10 µs after a
full-scale code change with an ideal VREF, at ss, 0 °C, wcs passives and
VDDA = 2.5 V, the lowest throttle point. The load on VSET is the comparator's
input device of the plan (sg13_hv_nmos 25 × 10 µm, 0.666 pF from its ``cgg``
at ss, 0 °C in saturation) and the pin, taken as 0.25 pF for a bond pad of the
kit's 80 µm size with all metals stacked and its route. A tester on the pin
adds its own load and must wait for it. The source is the string itself,
973 kΩ at tap 101 at that corner. The hand figure is the Elmore time constant
of the string, six switches and the node and load capacitances, times
ln(630).

.. list-table:: Switch width at l = 0.45 µm, hand figures
   :header-rows: 1

   * - w (µm)
     - Ron at ss, 0 °C (kΩ)
     - settling (µs)
     - added by the tree
     - leakage shift at ff, 100 °C (LSB)
   * - 0.5
     - 19.3
     - 6.48
     - 12.9 %
     - 0.0006
   * - 1.0
     - 10.3
     - 6.21
     - 8.1 %
     - 0.0011
   * - 2.0
     - 5.3
     - 6.13
     - 6.8 %
     - 0.0022
   * - 4.0
     - 2.7
     - 6.23
     - 8.6 %
     - 0.0045
   * - 8.0
     - 1.4
     - 6.58
     - 14.5 %
     - 0.0089

The narrowest width that settles in time, adds at most 10 % to the settling of
the bare load and leaks below 0.05 LSB is chosen: w = 1.0 µm. The settling is
set by the string's own resistance, so wider switches buy nothing. The leakage
figure is a bound, six off switches with 1 V across each, all flowing into the
string's source resistance at ff, bcs, 100 °C.

``python3 -m weybridge_cells.sizing.ladder tree`` checks both figures on the
schematic netlists of ``ladder_string`` and ``trim_ladder`` with an ideal VREF
of 2.25 V (VDDA less the 0.25 V headroom). The step is made by a bench-only
conductance that holds VSET on the first tap and fades out. Switching the bits
instead couples the gate edges into the string, and the kit's rhigh model then
stops the transient with a timestep too small at a string node.

.. list-table:: Tree figures, hand and schematic simulation
   :header-rows: 1

   * - figure
     - hand
     - simulation
   * - settling from code 63 to code 0 (ends on tap 101)
     - 6.21 µs
     - 5.70 µs
   * - settling from code 0 to code 63 (ends on tap 164)
     - not computed
     - 0.84 µs
   * - VSET shift by leakage at ff, 100 °C, worst of codes 0, 31, 32, 63
     - 0.0011 LSB (bound)
     - 0.0004 LSB

The settling agrees within 9 %. The leakage bound lies 2.7 times above the
simulation, and both lie two orders below the 0.05 LSB target.

With ``ref_core`` in place of the ideal VREF, a change from code 63 to 0 moves
VREF, and VSET does not settle to 0.1 LSB within 10 µs at tt and ss_cold.

4 Ladder bench
--------------

The ``ladder`` bench runs the RC-extracted ``ref_core`` and ``trim_ladder``
joined at T0 to T63. The code counts from 0 to 63 in one transient, one code
every 10 µs, and VSET is read 1 µs before each change. A post script
(``python3 -m weybridge_cells.checks.linearity``) turns the 64 values into the
figures below. The LSB is the run's own mean step, (VSET(63) − VSET(0))/63.

.. list-table:: Figures of the ladder bench
   :header-rows: 1

   * - figure
     - meaning
   * - ``dnl_lsb``
     - largest departure of a step from the LSB, judged by ``trim_dnl``
   * - ``inl_lsb``
     - largest departure of VSET from the line through both end points
   * - ``lsb_mv``
     - the LSB
   * - ``dnl_code``, ``inl_code``
     - the code of the worst step (its upper code) and of the worst point

The figures below come from ``signoff run signoff/eoc.toml`` on commit
ef325cd, on RC-extracted layouts.

.. list-table:: Ladder bench at the lock corners
   :header-rows: 1

   * - corner
     - LSB (mV)
     - ``dnl_lsb``
     - ``inl_lsb``
   * - tt
     - 14.149
     - 0.0013
     - 0.0009
   * - ss_cold
     - 14.790
     - 0.0020
     - 0.0020
   * - ff_hot
     - 13.413
     - 0.0010
     - 0.0015

``trim_dnl`` (at most 0.5 LSB) is met at every corner. The residue of about
0.002 LSB is the 10 µV resolution of the printed VSET. The DNL was compared once
with a nodal solution of the extracted ``ladder_string`` (``python3 -m
weybridge_cells.sizing.ladder dnl``), with each unit's resistance taken from a
probe of the kit's rhigh model at the corner and the parasitic resistors as
extracted. On the clean string at tt it gives 0.0000 LSB against 0.0015 LSB
from the bench (a run of ``signoff sim`` with 100 ns code edges), and on the
copy with the shorted segment 0.9747 LSB against 0.9748 LSB, both at code 31.

The code edges are 500 ns long. With 100 ns edges the patched copy at ff_hot
stopped at the last code with a timestep too small at a node of the core, so
the edges were slowed to keep the gate coupling into the string small. The
bench takes about four minutes a corner on one core.

5 Shorted-segment fault
-----------------------

The fault ``shorted_ladder`` (``tests/faults/shorted_ladder.patch``) bridges
the unit between T30 and T31 with a minimum rppd piece, so VSET rises by only a
few percent of an LSB from code 30 to code 31. The figures below come from the
fault run of the same ``signoff run``.

.. list-table:: Ladder bench on the copy with the shorted segment
   :header-rows: 1

   * - corner
     - ``dnl_lsb``
     - worst code
     - ``inl_lsb``
   * - tt
     - 0.975
     - 31
     - 0.503
   * - ss_cold
     - 0.981
     - 31
     - 0.523
   * - ff_hot
     - 0.964
     - 31
     - 0.497

``trim_dnl`` fails at every lock corner, so the fault is caught in CI.

6 Crossings
-----------

``make crossings`` ran the ``ladder`` bench with the other benches at the four
crossings on commit a39ca0a, on RC-extracted layouts.

.. list-table:: Ladder bench at the crossings
   :header-rows: 1

   * - corner
     - LSB (mV)
     - ``dnl_lsb``
     - ``inl_lsb``
   * - ss_hot
     - 14.773
     - 0.0009
     - 0.0013
   * - ff_cold
     - 13.385
     - 0.0011
     - 0.0011
   * - ss_bcs
     - 15.403
     - 0.0008
     - 0.0006
   * - ff_wcs
     - 12.659
     - 0.0015
     - 0.0027

``trim_dnl`` holds at every crossing. The trim window of section 2 covers the
crossings by construction, with 4 codes to spare at SETPOINT 0 and 5 at
SETPOINT 63, so the pending case of the old window at ff with wcs passives is
closed. The calibrated codes themselves wait for the ``setpoint`` bench and
its row ``trim_margin``.
