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
distributed R are left out of the hand model. Every simulated margin is above
60°.

4 Start-up
----------

The startup bench (benches/startup.sp) runs one core through three cases from
the all-zero state: the row's 100 µs VDDA ramp, a 10 ms ramp, and VDDA brought
to its level in 1 µs and held there for 1.5 ms. The last case stands for the
operating point from the zero state with VDDA static. ngspice's own fallback
for a failed operating point is not used, because it stops after 10 µs of
transient and takes each source's transient value. The earlier failure at
ss_cold, 3.0 V came from that fallback, which ran with the static supply at
0 V. The zero state is not a DC solution of the clean core there. In an
operating point of a scratch deck (not kept) with VREF forced to 0 V, MPI pulls
VD to 1.38 V and A1 sources 1.49 mA into VREF.

The results below were made by ``signoff sim signoff/eoc.toml startup
--schematic -j 3 --at vdd=3.0,3.6`` on a copy of the tracked files. The figure
is settle_us, the worst of the three cases, and every case ends at the VREF
given.

======== ====== ========= ========
corner   VDDA   settle_us VREF
======== ====== ========= ========
tt       3.0    1.81      2.376 V
tt       3.6    2.01      2.376 V
ss_cold  3.0    2.31      2.484 V
ss_cold  3.6    1.92      2.484 V
ff_hot   3.0    1.64      2.253 V
ff_hot   3.6    2.29      2.253 V
======== ====== ========= ========

5 Open-injector fault
---------------------

The patch tests/faults/open_injector.patch disconnects the drain of MPI in the
device table and in the layout. With the same command on the patched copy,
the row is still met at every corner and supply (1.51 µs to 2.47 µs), so the
bench does not catch the fault.

The core starts without MPI because A1 is not biased in the zero state, and
node X then has no pull-up. During any supply ramp the Miller capacitor holds
X near VREF, MO conducts, and VREF follows VDDA until the loop takes over.
Near zero the loop feedback is positive, because MD is off
and VD follows VREF. In scratch decks (not kept), with VREF, VD and FB held
at 0 V by .ic at a static supply, an operating point of the patched core was found with X at VDDA. Released from
it, the patched core stays below 2.5 mV for 1.5 ms (tt 3.6 V, ff_hot 3.0 V
and 3.6 V) while the clean core settles in about 2 µs. That held operating
point does not converge in ngspice at ss_cold or at tt, 3.0 V, so it is not a
case of the bench.

6 Extracted core
----------------

``ref_core`` is laid out from its blocks (``layout/ref_core.tcl``) and passes
DRC, LVS and extraction in ``signoff run signoff/eoc.toml``. The figures below
come from that run and from ``signoff sim signoff/eoc.toml reference --corner
C`` on the extracted blocks.

The start-up row on the extracted ``ref_core`` is listed below
(``build/signoff/eoc/spec/values.csv``).

======== ====== ===============
corner   VDDA   settle_us (µs)
======== ====== ===============
tt       3.0    1.87
tt       3.6    2.01
ss_cold  3.0    1.82
ss_cold  3.6    2.01
ff_hot   3.0    2.02
ff_hot   3.6    2.20
======== ====== ===============

The ``reference`` bench places the blocks one by one and breaks the loop at
A1's output with a series source, where both feedback paths pass. Its figures
are listed below beside the ideal-amplifier drift of the sizing study
(``doc/reference_sizing.rst``) for the same corner.

======== ========= ========= ========== ========= ==============
corner   loop (dB) crossover phase      drift (%) study drift (%)
                   (kHz)     margin (°)
======== ========= ========= ========== ========= ==============
tt       109.6     299       72.5       0.498     0.497
ss_cold  107.5     279       69.6       0.551     0.509
ff_hot   106.4     280       78.7       0.622     0.622
======== ========= ========= ========== ========= ==============

The margin is 3 to 7 degrees below the schematic figures of section 3. Those
were taken on the schematic devices with the loop broken at A1's gates, so
both the break point and the extracted wiring differ; the cause of the gap was
not separated.

At ss_cold every operating point of the bench, at the corner and in the
temperature sweep, converges only through ngspice's transient fallback, while
tt and ff_hot converge directly. The corner's VREF (2.485 V) equals the final
value of the start-up bench there. A trial sweep in 2 °C steps gave 0.513 %
at ss_cold against 0.551 % in 10 °C steps, so the ss_cold drift is uncertain
by about 0.04 %. The drift at
ss_cold is 0.04 % above the study's estimate, which took A1 as ideal.

The ``core_supply`` bench starts the extracted blocks from the zero state and
reads each branch's VDDA current over the last 200 µs of a 1.2 ms run, because
the operating point does not converge at ss_cold. Its figures at the lock
corners are listed below in µA, against the budget lines of rows of the
project's own.

======== ===== ====== ===== ======== =====
corner   diode string A1    start-up core
======== ===== ====== ===== ======== =====
tt       2.800 0.777  0.824 0.009    4.410
ss_cold  2.652 0.613  0.758 0.000    4.024
ff_hot   2.941 1.157  0.905 0.059    5.062
budget   3.0   1.2    1.5   0.1
======== ===== ====== ===== ======== =====

7 Crossings
-----------

``make crossings`` runs the benches at the lock corners and at four crossings
(``signoff/crossings.toml``) on the extracted core. The drift is the
``reference`` bench's sweep over 0 °C to 100 °C, so it depends only on the
process and passive corner.

The worst settling time and the loop margin at each crossing are listed below.

======== ======= ====== ======== =========== ==========
corner   process temp   passives settle (µs) margin (°)
                 (°C)
======== ======= ====== ======== =========== ==========
ss_hot   ss      100    wcs      2.45        77.4
ff_cold  ff      0      bcs      1.85        71.8
ss_bcs   ss      0      bcs      1.80        70.6
ff_wcs   ff      100    wcs      2.95        78.3
======== ======= ====== ======== =========== ==========

The drift is 1.394 % with ss and bcs passives and 1.446 % with ff and wcs
passives, past the 1.0 % row, as the sizing study estimated (1.395 % and
1.448 %). Those two cases stand in ``signoff/pending``. With ss and wcs it is
0.551 % and with ff and bcs 0.622 %, as at the lock corners.

8 Not done
----------

The open-injector fault is not entered in signoff/eoc.toml, because the core
starts without the injector (section 5). The output-swing check at
VREF = VDDA − 0.25 V and the start-up hand figures beside simulation (I1
strength ratio and trip point) are not done.
