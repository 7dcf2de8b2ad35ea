..
   ---------------------------------------------------------------------------
   comparator.rst        End-of-charge comparator eoc_comparator
   ---------------------------------------------------------------------------

End-of-charge comparator
========================

1 Design
--------

``eoc_comparator`` compares VCELL with VSET and drives the switch-gate demand
OUT, which is high while VCELL is below VSET. The gain stage is a folded
cascode with an NMOS input pair MI1 (VCELL) and MI2 (VSET). PMOS sources MF1
and MF2 feed the fold nodes f1 and f2, PMOS cascodes MC1 and MC2 carry the
difference down to the NMOS mirror MN1 and MN2, and the mirror output is the
stage output AOUT. A second stage (MN5 against the current source MP5) and two
inverters (MAN, MAP and MBN, MBQ) swing OUT from 0 V to VDDA.

A telescopic stack does not fit. At VDDA = 2.5 V, ss and 0 °C, an input at
1.96 V puts the tail near 1.1 V, so the NMOS cascode gate would have to sit
near 2.3 V and the PMOS load would leave the output node below 1.5 V. The
folded stage keeps the input drains at VDDA less one PMOS saturation voltage,
and the study of section 3 finds every gain-stage device at least 198 mV
into saturation at 2.5 V over the input range.

The bias is a replica of the core's diode current. The tail MT and the bias
sink MBP are series stacks of the diode unit (0.5/1 µm) with their gates on
NBIAS, which ``eoc_controller`` joins to VD of ``ref_core``. MBP feeds one
branch that makes both PMOS biases, the diode MPB for VBP and the diode MCP
below it for the cascode gate VCP. Every current of the comparator therefore
follows the core's diode current over the corners.

The load mirror is not cascoded, on purpose. Its output resistance sets the
stage gain near 62 dB, where the lag of AOUT on a slow ramp (its RC time
constant, about 4 µs) keeps the delay at 106 V/s inside the 5 µs line of the
set-point budget. A cascoded mirror would multiply the output resistance,
and with it the gain and the lag, by the intrinsic gain of its cascode.

The hysteresis is 3.9 mV to 5.1 mV. Once OUT is low, MS connects MH (two MPB
units in series, half a unit's current) to f2, so the pair must carry that
much more current on the VSET side before OUT rises again. The falling trip
point moves down by that current over the pair's gm, and the rising trip
point, which is the set point, does not move. The value is small on purpose.
When the switch opens, the cell's 20 Ω series resistance drops VCELL by
100 mV at 5 mA and by 10 mV at 500 µA, so no hysteresis that the set-point
error allows (1.5 % is 28 mV) can hold the switch open at once. The switch
then closes again and tops the cell up in short bursts, and it stays open
once the cell's inner voltage is within the hysteresis of the trip point. The
end of charge is therefore low by at most the hysteresis, 0.27 % of 1.9 V at
ff_hot. At 20 µA the step is 0.4 mV, below the hysteresis, and the switch
opens once.

The ports are listed below.

.. list-table:: Ports of eoc_comparator
   :header-rows: 1

   * - port
     - direction
     - function
   * - VDDA
     - power
     - supply of the gain stage and its bias
   * - VDDO
     - power
     - supply of the output stage, joined to VDDA in the controller, a pin of
       its own so that a testbench reads the two budget lines apart
   * - GND
     - power
     - ground and substrate
   * - NBIAS
     - analog input
     - diode node VD of ``ref_core``
   * - VSET
     - analog input
     - set point from ``trim_ladder``
   * - VCELL
     - analog input
     - cell voltage
   * - OUT
     - output
     - switch-gate demand, high while VCELL is below the trip point
   * - OUTB
     - output
     - complement of OUT
   * - AOUT
     - analog output
     - gain-stage output, for the gain bench

2 Sizing
--------

The devices are listed below, as units of W/L in µm with one finger each
(``weybridge_cells/sizing/comparator_cells.py``, from which the schematic is
typed out).

====== ================================== ==========================================
device size                               role
====== ================================== ==========================================
MT     3 × 0.5/1 in series                tail, gate on NBIAS
MBP    14 × 0.5/1 in series               bias sink, gate on NBIAS
MI1    6 × 7/6                            input pair, VCELL
MI2    6 × 7/6                            input pair, VSET
MPB    2 × 1.2/6                          PMOS bias diode, VBP
MCP    1 × 2/1                            cascode bias diode, VCP
MF1-2  6 × 1.2/6 each                     fold sources
MC1-2  1 × 2/1 each                       PMOS cascodes
MN1-2  6 × 4/2 each                       load mirror
MH     2 × 1.2/6 in series                hysteresis current
MS     1 × 2/0.4                          hysteresis switch, gate on OUT
MN5    1 × 1/0.45                         second stage
MP5    1 × 1.2/6                          second-stage current source, on VDDO
MAN    1 × 1/0.45                         first inverter
MAP    1 × 2/0.4                          first inverter, on VDDO
MBN    1 × 1/0.45                         output inverter
MBQ    1 × 2/0.4                          output inverter, on VDDO
====== ================================== ==========================================

3 Hand analysis against the schematic
-------------------------------------

``python3 -m weybridge_cells.sizing.comparator`` runs the schematic
comparator on the schematic core at each case below, with runs in
build/comparator_sizing/. The gain is read three ways: from the slope of
AOUT on a DC sweep of VCELL (10 µV steps) just before OUT falls, from an AC
run at 50 µV below the trip point with the hysteresis switch held off, and by
hand from the operating point (gm of the pair over the output conductance of
MN2 and the cascode). The lag is 1/(2π f) of the AC pole. The delay is the
time from VCELL passing the DC trip point at 106 V/s to OUT at half of VDDA,
against the hand figure of the two nodes' RC time constants, whose
capacitances are the junction, overlap and gate capacitances of the
operating point with the Miller multiplication of MN5's overlap. The hand
hysteresis is MH's current over the gm of MI2. The saturation figure is the
least drain-source margin past saturation (``vsat`` of the model) of the
gain-stage devices, at 50 µV below the trip point. The 3 pF load on OUT
stands in for the pass switch's gate.

The figures below come from one such run of commit 09f281f on the schematic.

======================= ======= ===== ===== ===== ===== ===== ===== ===== ===== ===== ===========
case                    trip    sweep AC    hand  pole  lag   delay hand  hyst  hand  least sat.
(corner, VDDA, VSET)    (V)     (dB)  (dB)  (dB)  (kHz) (µs)  (µs)  (µs)  (mV)  (mV)  (mV)
======================= ======= ===== ===== ===== ===== ===== ===== ===== ===== ===== ===========
tt 3.0 V 1.90 V         1.90003 63.3  63.4  63.5  40.6  3.92  3.17  2.58  4.20  4.17  MN2 356
tt 3.6 V 1.90 V         1.90003 63.1  63.2  63.2  41.7  3.82  3.10  2.51  4.23  4.18  MN2 357
ss_cold 3.0 V 1.90 V    1.90004 63.5  63.6  63.6  40.1  3.97  3.39  2.64  3.89  3.87  MN2 454
ss_cold 3.6 V 1.90 V    1.90004 63.2  63.3  63.3  41.4  3.84  3.31  2.55  3.91  3.89  MN2 455
ff_hot 3.0 V 1.90 V     1.90003 61.5  62.6  62.6  39.7  4.01  2.83  2.62  5.06  5.02  MN2 200
ff_hot 3.6 V 1.90 V     1.90002 61.0  62.2  62.2  41.7  3.81  2.86  2.50  5.07  5.03  MN2 188
ss_cold 2.5 V 1.70 V    1.70005 63.5  63.5  63.6  39.4  4.04  3.34  2.68  3.93  3.90  MBP 207
ss_cold 2.5 V 1.96 V    1.96005 64.0  64.1  64.2  37.7  4.22  3.48  2.81  3.86  3.84  MBP 207
ff_hot 2.5 V 1.96 V     1.96003 62.0  62.9  62.9  38.7  4.12  2.88  2.69  5.03  5.00  MN2 198
======================= ======= ===== ===== ===== ===== ===== ===== ===== ===== ===== ===========

In the 2.5 V cases only the comparator runs at 2.5 V, and the core keeps its
corner supply, because VREF at ss and 0 °C (2.485 V) cannot be held at that
supply. The sweep, AC and hand gains agree within 1.2 dB. The hand delay is
0.2 µs to 0.7 µs below the ramp's delay, because the hand model leaves out
the wiring and the time that the output stage takes to switch. The study
exits non-zero when a figure passes its line or a hand figure lies more
than a factor of 2 from its simulation. The systematic offset is
at most 0.05 mV.

At ff_hot and 3.6 V the gain stage and its bias draw 1.370 µA from VDDA
against the 1.8 µA line, and the output stage 0.100 µA from VDDO against the
0.8 µA line, the greater of the two output states in each case.

4 Offset
--------

The offset is the rising trip point less VSET. The Pelgrom sum of the pair,
the fold sources and the load mirror, each referred to the input by its gm
over the pair's, gives one sigma of 0.869 mV at tt, so 3 sigma is 2.61 mV
against the 0.15 % line of the set-point budget (2.85 mV at 1.9 V, rounded to
2.9 mV in the row ``comparator_offset``). The same study's 40 mismatch
samples at tt (seeds 1 to 40, DC sweeps of the schematic with the kit's
mismatch models) give a mean of −0.18 mV and a sigma of 0.820 mV, so 3 sigma
is 2.46 mV, 6 % below the Pelgrom figure.

5 Layout
--------

``layout/eoc_comparator.tcl`` draws eleven ringed rows from the primitives,
joined by Metal4 columns. The NMOS rows are the MT and MBP stacks, the input
pair as the common-centroid row XABBAABBAABBAX with dummies, the load mirror
from ``wb::centroid_mirror`` (6:6), and MN5, MAN and MBN. The PMOS rows on
VDDA hold the cascodes MC2, MCP and MC1 (each on its own source, an option of
``wb::device_row`` added for them), MS, the MH stack, and MPB, MF1 and MF2 as
the common-centroid row XPABBAABBAABBAPX. MP5 and MAP with MBQ sit in their
own n-well rings on VDDO. The devices of 0.4 µm and 0.45 µm are drawn as two
fingers of half the width, which the LVS compares as one device. AOUT runs
only over the mirror, output and cascode rows, and the RC extraction of the
committed layout puts 22.2 fF of wiring on it.

The cell is 133.7 µm × 110.2 µm (14,732 µm²). It passes DRC, LVS (67 devices
and 9 ports) and extraction with wire resistance in ``signoff run``, and the
project's own layout check finds its six matched groups ringed and every N+
area within 1.37 µm of a substrate tie.

6 Benches
---------

Two benches judge the comparator on the extracted layout. ``comparator``
runs the extracted ``eoc_comparator`` on the extracted ``ref_core`` at each
lock corner and at VDDA of 3.0 V and 3.6 V, and the run at the lower supply
repeats the schedule at the throttle point (VREF + 0.25 V) with VSET at
1.90 V, 1.70 V and 1.96 V. Each case is one transient in which VCELL follows
VSET: a settle 12 mV below, a 10 V/s ramp through the rising trip point, a
hold 4 mV above, a 50 V/s ramp down through the falling trip point and a
106 V/s ramp through the rising trip point. The post script
``weybridge_cells.checks.comparator`` reads the gain from the slope of AOUT
before OUT falls on the slow ramp, takes the lag from the fast ramp, corrects
both trip points by it, and prints ``gain_db``, ``offset_mv``,
``hysteresis_mv``, ``delay_us`` and, from the two holds, ``i_gain_ua`` and
``i_output_ua``. A case in which OUT does not switch where the schedule says
prints failing values of every figure.

``comparator_offset`` runs the extracted comparator alone on the extracted
diode MD, fed with the core's diode current at tt, and prints the rising trip
point of one 20 V/s ramp, for the row ``comparator_offset`` (40 samples,
3 sigma about the mean).

Neither bench completes on the extracted netlists yet. In a ``signoff run``
of commit 09f281f, five of the six ``comparator`` runs failed at the
operating point (ngspice's transient fallback stopped with a timestep too
small at a node of ``ladder_string``), and the run at tt and 3.6 V stopped at
the rising trip point of its first ramp (173 µs) with a timestep too small at
a ground node of ``ladder_string``. In the fresh-clone CI run of commit
a47b13d all six runs failed at the operating point. Trial runs of the same
deck at tt and 3.0 V stopped at the same point with Gear and with trapezoid
integration,
with and without the 3 pF load, and read a gain of 59.8 dB and an
uncorrected trip point 0.13 mV above VSET up to there. With the trapezoid
rule and the default reltol each switching edge took minutes. On the
comparator alone the offset bench's operating point fails with singular
matrices at nodes of the MBP stack, and its runs reach the 3-minute
time-out. The rows ``comparator_gain``, ``comparator_delay``,
``budget_comparator`` and ``budget_output`` therefore stand in
``signoff/pending`` with the schematic figures of sections 3 and 4. The row
``comparator_offset`` is written in the pending list and not yet in
``signoff/eoc.toml``, because 40 runs to the time-out would take an hour of
CI.

7 Not done
----------

The comparator bench has not run at the four crossings, because it does not
yet run on the extracted netlists. The input regulation (``pass_switch``)
sets the throttle point that the bench assumes, and its bench will judge the
comparator there with the real switch gate as load.
