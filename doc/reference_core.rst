..
   ---------------------------------------------------------------------------
   reference_core.rst    Reference core at schematic level
   ---------------------------------------------------------------------------

Reference core
==============

1 Design
--------

A1 sets FB equal to the diode node VD, so VREF = G·Vgs(MD) with G = 2.625. VD
goes to the non-inverting input (INP) and FB to the inverting input (INN).
FB follows VREF with 1/G = 0.381, and VD follows it with only about 0.024
because MD clamps it. The net feedback is therefore negative, with
beta = 0.357.

A1 is a current-mirror OTA with a PMOS input pair. The two NMOS diode loads
are mirrored out, one directly and one through a PMOS mirror, to the
high-impedance node X. X drives the PMOS common-source output MO. A cap_cmim
Miller capacitor goes from X to VREF. Because MP2 and MO are the same unit, X
balances at VDDA − Vsg of that unit, and MO then carries 22 times the mirror
current at the same current density. MO's gate follows VDDA with no systematic
offset, and MO runs in weak inversion, so it stays saturated with only
0.25 V across it.

A1's bias is a copy of the diode current. The gate of MBN (a stack of sixteen
0.5/1 µm units, the unit of MD) is tied to VD. MPB mirrors the copy into the
tail at a ratio of 2. Every current of A1 scales with the core, and without
the injector the zero state remains a DC solution. A supply ramp also starts
the core through the Miller capacitor (section 5).

The start-up is I1 (a 14-unit PMOS stack and an 8-unit NMOS stack, both gated
by VREF), then I2, then the injector MPI from VDDA into VD.

2 Sizing
--------

The devices are listed below, as units of W/L in µm with one finger each
(weybridge_cells/sizing/core_cells.py).

====== ================================== ============================
device size                               role
====== ================================== ============================
MBN    16 × 0.5/1 in series               diode-current copy
MPB    1 × 2/2                            bias diode
MPT    2 × 2/2                            tail
MIP    4 × 2/2                            input pair, INP (VD)
MIN    4 × 2/2                            input pair, INN (FB)
MN1-4  2 × 1/4 each                       NMOS loads and mirrors
MP1-2  1 × 2/2 each                       PMOS mirror to X
MO     22 × 2/2                           output stage
CC     cap_cmim 18 × 18 µm (0.49 pF)      Miller capacitor
MI1P   14 × 0.5/5 in series               I1 pull-up
MI1N   8 × 0.5/4 in series                I1 pull-down
MI2P   1 × 0.5/1                          I2
MI2N   1 × 0.5/1                          I2
MPI    1 × 0.5/2                          injector
====== ================================== ============================

3 Loop and branch figures
-------------------------

The table below compares the hand figures with the simulation of the
schematic devices. It was made by ``python3 -m weybridge_cells.sizing.amplifier``,
with runs in build/core_sizing/. The hand loop is the two-stage Miller model,
using gm and gds from the operating point and an assumed 0.2 pF at VREF. The
simulated loop is broken at the gates of A1. Offset is the Pelgrom sum of the
kit's Vt mismatch figures. Currents are in µA.

======= ==== ======= ====== ======= ====== ======== ====== ===== ====== ===== =====
corner  T0   f0 hand f0 sim PM hand PM sim offset σ VREF σ diode string A1    I1
        (dB) (kHz)   (kHz)  (°)     (°)    (mV)     (mV)
======= ==== ======= ====== ======= ====== ======== ====== ===== ====== ===== =====
tt      70.4 312.6   305.8  88.4    78.2   4.61     16.25  2.800 0.777  0.824 0.009
ss_cold 72.7 321.7   313.7  88.3    76.0   4.58     15.58  2.652 0.613  0.758 0.000
ff_hot  64.3 263.0   255.7  88.6    81.6   4.63     17.81  2.941 1.157  0.905 0.059
ff_wcs  64.6 216.3   212.2  88.5    80.2   4.73     17.75  2.252 0.662  0.690 0.078
ss_bcs  72.0 386.8   373.6  88.4    78.4   4.48     15.57  3.413 1.053  0.987 0.000
======= ==== ======= ====== ======= ====== ======== ====== ===== ====== ===== =====

The budget corner is ff_hot (ff, bcs, 100 °C, 3.6 V). There the diode branch
draws 2.941 µA against 3.0 µA, the string 1.157 µA against 1.2 µA and A1
0.905 µA against 1.5 µA. I1 draws 0.078 µA against 0.1 µA at ff, wcs, 100 °C,
3.6 V. MPI carries about 4 pA in normal operation. The hand phase margin is
about 10° above the simulated one, because the mirror poles and the
distributed R are left out of the hand model. Every simulated margin of the
core alone is above 60°.

4 Start-up
----------

The startup bench (benches/startup.sp) runs one core through four cases. The
first three start from all nodes at 0 V: the row's 100 µs VDDA ramp, a 10 ms
ramp, and VDDA brought to its level in 1 µs and held there for 1.5 ms, which
stands for the operating point from that state. ngspice's own fallback for a
failed operating point is not used, because it stops after 10 µs of transient
and takes each source's transient value.

In none of those three cases does the loop need MPI. X has no driver while A1
is unbiased, so a start with X at 0 V turns MO fully on, and a ramp couples X
towards VREF through the Miller capacitor. The fourth case therefore holds the
zero state itself. With VDDA static, bench-only conductances of 1 mS hold
VREF, VD and FB at 0 V and X at VDDA until 300 µs, and fade out by 310 µs.
Its settling is timed from 310 µs. A hard switch in place of the fading
conductances stopped ngspice with a timestep too small on A1's bias node nb,
so the fade is smooth. X is a port of ``ref_amp`` and is labelled on A1's own
column in the top cell of ``ref_core``, with no wire added to the node.

A case counts as settled only when its final VREF is above half the supply,
all four cases end within 1 % of each other, and the static and held cases
move by less than 0.1 % over their last 300 µs. Otherwise its settling time is
10⁶ µs, which fails the row.

5 Open-injector fault
---------------------

The patch ``tests/faults/open_injector.patch`` disconnects the drain of MPI in
the device table, the generated schematic and the layout. The three cases from
all nodes at 0 V still settle in about 2 µs on the patched copy. In the held
case the patched core stays at the zero state, with VREF below 1 mV for the
1.5 ms after the release at every lock corner and supply, so ``settle_us``
is 10⁶ µs there and ``startup_settle`` fails. The figures of both copies are
given in ``doc/design_review.rst`` (section 1.1). The fault is entered as
``open_injector`` in ``signoff/eoc.toml``, and every ``signoff run`` catches
it at all six points.

6 Extracted core
----------------

``ref_core`` is laid out from its blocks (``layout/ref_core.tcl``) and passes
DRC, LVS and extraction with wire resistance (``parasitics = "rc"``) in
``signoff run signoff/eoc.toml``. Unless another run is named, the figures
below come from one such run of commit b354ce2 on an 8-core machine
(``build/signoff/eoc/spec/values.csv`` and the run logs).

Those runs had the string of 189 units. The trim window study replaced it by
168 units of the same total resistance and the same gain
(``doc/trim_ladder.rst``), and a whole run of commit ef325cd on the new string
gave the same figures within the printed digits except those below.

.. list-table:: Figures that moved with the 168-unit string
   :header-rows: 1

   * - figure
     - 189 units
     - 168 units
   * - ``reference.drift_pct`` at ss_cold
     - 0.514 %
     - 0.567 %
   * - ``startup.settle_us`` at ff_hot, 3.6 V
     - 2.28 µs
     - 2.33 µs

The benches use ngspice's KLU solver. On the RC netlists the default sparse
solver spent most of its time in factorisation, and one operating point of the
reference bench at ss_cold took 41 s (1,299 iterations) in a copy of that
run's deck. The whole ``reference`` session there took about 11 minutes
against 25 s with KLU. The sparse solver's figures come from a whole run of
commit 244e756, and KLU was run on copies of the same decks and extracted
netlists at every lock corner. The
figures of the ``reference`` and ``core_supply`` benches agreed to the printed
digits, except the phase margin at ss_cold (74.927° against 74.913°). The
``startup`` settling times differed by at most 0.92 % (2.261 µs against
2.282 µs at ff_hot, 3.6 V).

The start-up row on the extracted ``ref_core`` is listed below. The worst
figure is the larger of the static and held cases, because both ramps settle
before the ramp ends.

======== ====== ========== ========== =========
corner   VDDA   static     held       VREF
                (µs)       (µs)       (V)
======== ====== ========== ========== =========
tt       3.0    1.15       1.78       2.377
tt       3.6    1.96       1.78       2.377
ss_cold  3.0    1.94       1.94       2.485
ss_cold  3.6    1.89       1.83       2.485
ff_hot   3.0    1.99       2.06       2.254
ff_hot   3.6    2.28       2.00       2.254
======== ====== ========== ========== =========

The ``reference`` bench places the blocks one by one, without ``ref_core``'s
own wiring, and leaves T0 to T63 open. It breaks the loop at A1's output with
a series source, where both feedback paths pass, and reads the margin by
voltage injection alone. The crossing margins of section 7 come from the same
bench. Its figures are listed below beside the ideal-amplifier drift of the
sizing study (``doc/reference_sizing.rst``) for the same corner.

======== ========= ========= ========== ========= ==============
corner   loop (dB) crossover phase      drift (%) study drift (%)
                   (kHz)     margin (°)
======== ========= ========= ========== ========= ==============
tt       109.6     301       77.1       0.496     0.497
ss_cold  107.5     282       74.9       0.514     0.509
ff_hot   106.4     282       81.7       0.620     0.622
======== ========= ========= ========== ========= ==============

With ``trim_ladder``, the comparator's input and the VSET pin on the taps, as
the controller joins them, the margin is below 60° at every lock corner.

The drift is held by the row ``core_drift`` to 0.8 %, the drift share of the
set-point budget. With the C-only extraction of the earlier runs the margins
were 72.5°, 69.6° and 78.7°, and the RC netlists give 3° to 5° more, close to
the schematic figures of section 3. The cause of that shift was not
separated. The ss_cold drift of the C-only runs (0.551 %) came from operating
points that converged only through ngspice's transient fallback, and a trial
sweep in 2 °C steps gave 0.513 % then. With the RC netlists and KLU the sweep
gives 0.514 %. The operating point at ss_cold still converges only through
the transient fallback with KLU, and its VREF (2.4857 V) lies 1.65 mV above
the sparse solver's direct solution (2.4841 V).

The ``core_supply`` bench starts the extracted blocks from the zero state and
reads each branch's VDDA current over the last 200 µs of a 1.2 ms run. Its
figures at the lock corners are listed below in µA, against the budget lines
of rows of the project's own.

======== ===== ====== ===== ======== =====
corner   diode string A1    start-up core
======== ===== ====== ===== ======== =====
tt       2.799 0.776  0.824 0.009    4.409
ss_cold  2.652 0.613  0.758 0.000    4.023
ff_hot   2.940 1.155  0.905 0.059    5.059
budget   3.0   1.2    1.5   0.1
======== ===== ====== ===== ======== =====

7 Crossings
-----------

``make crossings`` runs the benches at the lock corners and at four crossings
(``signoff/crossings.toml``) on the RC-extracted core. The figures below come
from one such run of commit a39ca0a, on the 168-unit string. The drift is the
``reference`` bench's sweep over 0 °C to 100 °C, so it depends only on the
process and passive corner.

======== ======= ====== ======== =========== ========== ========= =========
corner   process temp   passives settle (µs) margin (°) drift (%) diode (µA)
                 (°C)
======== ======= ====== ======== =========== ========== ========= =========
ss_hot   ss      100    wcs      2.51        80.9       0.567     2.627
ff_cold  ff      0      bcs      1.83        76.3       0.619     2.965
ss_bcs   ss      0      bcs      1.89        75.4       1.391     3.412
ff_wcs   ff      100    wcs      3.05        81.6       1.449     2.251
======== ======= ====== ======== =========== ========== ========= =========

The drift is 1.391 % with ss and bcs passives and 1.449 % with ff and wcs
passives, past both ``core_drift`` (0.8 %) and the locked 1.0 % row, as the
sizing study estimated (1.395 % and 1.448 %). Those two cases stand in
``signoff/pending``. The diode branch draws 3.412 µA at ss with bcs passives,
above its 3.0 µA line, which the budget states at ff, bcs, 100 °C. The
crossing is outside the input current row's corners, and the case is noted
here. I1 draws 0.078 µA at ff, wcs, 100 °C against its 0.1 µA line.

8 Not done
----------

The output-swing check at VREF = VDDA − 0.25 V and the start-up hand figures
beside simulation (I1 strength ratio and trip point) are not done.
