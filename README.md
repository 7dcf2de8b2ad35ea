# weybridge-cells

weybridge-cells is a library of Magic Tcl layout primitives for the SG13G2
sg13_hv devices at 3.3 V, and the end-of-charge controller built from them. The
controller connects an energy harvester to a storage cell through an NMOS pass
switch and opens the switch when the cell reaches a set point. The set point is
a tap of a resistor string fed by a MOSFET reference and chosen by a 6-bit trim
code held in an on-chip register file.

## 1 Set-up

Two commands do all of the set-up on a fresh machine.

| command | what it does |
|---|---|
| `make signoff` | builds every layout and netlist from source and runs `signoff run signoff/eoc.toml` |
| `make test` | builds the netlists some tests simulate and runs the pytest suite |

Both commands first make a virtual environment in `build/venv` from the
machine's `python3` and install the Python packages of the project there
(numpy, scipy, pytest and klayout). This is done once, and `make clean` removes
it with the rest of `build/`. Every target that runs the project's Python uses
`build/venv/bin/python`, unless another interpreter that already holds these
packages is given as `PYTHON=...`.

The tools below must be on the machine. They are not installed by the project,
except that `.ci/run` installs python3-venv with apt-get where it is missing.
`.ci/run` checks the others first and stops with a message naming any that is
missing.

| tool | used for |
|---|---|
| `python3` with its `venv` module (Debian package `python3-venv`) | making `build/venv` |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows |
| Magic | layouts, through the primitives in `weybridge_cells/primitives/` |
| xschem | schematics and their netlists |
| ngspice | the sizing study and the benches |
| KLayout | the DRC in `signoff` (the Python module `klayout` comes from `build/venv`) |
| the IHP SG13G2 process kit in `$PDK_ROOT/ihp-sg13g2` | devices, rules and models |

Only `SIGNOFF PASS` on the last line of `signoff run` means the design is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which names every row, cell, view and fault of the
specification not built or not met yet.

## 2 Repository

The repository is laid out as below.

| path | holds |
|---|---|
| `weybridge_cells/` | the Python library: Magic runner, primitives, sizing, own checks |
| `weybridge_cells/primitives/` | Magic Tcl procedures and their Python entry points |
| `xschem/` | schematics, and the scripts that type out the regular ones |
| `layout/` | one Magic Tcl script for each cell |
| `signoff/` | the sign-off configuration, the locked limits copy and `pending` |
| `benches/` | ngspice decks that `signoff` runs on the extracted cells |
| `tests/` | pytest, with `cases/`, `fixtures/` and `faults/` (deliberate test bugs as patches) |
| `doc/` | the sizing study, the reference core, the trimmed tap ladder, the comparator, the pass switch, the design review table and the CI time budget |

## 3 Make targets

The Makefile targets are listed below.

| target | action |
|---|---|
| `venv` | makes `build/venv` and installs the Python packages in it, once, ahead of any target that needs them |
| `layout` | runs each `layout/CELL.tcl` in Magic and writes `build/gds/CELL.gds` |
| `netlists` | netlists each `xschem/CELL.sch` into `build/netlists/CELL.spice` |
| `schematics` | types out the generated schematics again |
| `signoff` | `layout`, `netlists`, then `signoff run signoff/eoc.toml` |
| `check-layout` | the project's own layout check on the built GDS files (run after `layout`) |
| `crossings` | the benches at four crossing corners, outside CI (`signoff/crossings.toml`) |
| `regulation` | the regulation bench at the lock corners and the crossings, outside CI (`signoff/regulation.toml`) |
| `ladder-window` | the reference bench at every lock corner and crossing and on 40 mismatch samples at tt and at ss with bcs passives, then the window and switch plan in `weybridge_cells/sizing/ladder_choice.json` (`doc/trim_ladder.rst`) |
| `sizing` | the reference sizing study, which rewrites `doc/reference_sizing.rst`, the choice in `weybridge_cells/sizing/reference_choice.json`, the layout plans and the generated schematics |
| `comparator-sizing` | the comparator's hand analysis against its schematic, with 40 mismatch samples at tt (`doc/comparator.rst`) |
| `switch-sizing` | the pass switch and input regulation analysis against the schematic: switch size and leakage, hold-off, throttle point at five corners and 10 mismatch samples, regulation runs and loop gain at the lock corners (`doc/pass_switch.rst`) |
| `regfile-sizing` | the register file's hand analysis against its schematic: bias current, stage current, switching points, pull-downs, RD drive, port delays, words kept while another is written, and the VCELL current at 85 °C (`doc/register_file.rst`) |
| `regfile-deck` | types out `benches/regfile.sp` again, with the schematic's operating point as its nodesets |
| `regfile` | the regfile bench on the extracted `trim_regfile` at the lock corners and both supplies, outside CI (`signoff/regfile.toml`) |
| `supply-sizing` | `rf_supply`'s hand analysis against its schematic: the bitcell's retention voltage over 40 samples, the clear's levels and release delay, its VCELL current at 85 °C, the selector's drop in a write and VRF in the dead zone (`doc/register_file_supply.rst`) |
| `powerup` | the powerup bench, the file woken on `rf_supply` from a drained cell and carried through dusk, at the lock corners and the four crossings, outside CI (`signoff/powerup.toml`) |
| `wake` | the wake bench on 40 mismatch samples at tt, outside CI (`signoff/powerup.toml`) |
| `test` | the pytest suite |

## 4 Primitives

Each primitive draws the kit's devices with the kit's Magic generators and adds
its own wiring, dummies, taps and rings. The Python entry points check their
arguments and raise `ValueError` before Magic runs.

| primitive | Tcl procedure | draws |
|---|---|---|
| `guard_ring` | `wb::guard_ring` | a substrate (p) or n-well (n) tap ring with contacts and a Metal1 ring around a box |
| `centroid_pair` | `wb::device_row` | a row of nf 2 units in a common-centroid pattern, dummies tied to the body, Metal3 tracks, guard ring; single-finger devices may each have a source of their own |
| `centroid_mirror` | `wb::centroid_mirror` | a 1:N mirror as a common-centroid row, reference diode connected, with dummies and guard ring |
| rows joined by net | `wb::join_rows`, `wb::join_rows_packed` | Metal4 columns left of stacked rows, joining their Metal3 tracks of one net, one column each or packed into shared lanes; a row may raise its source bus to a track and trim its tracks to their last via |
| `mim_cap` | `wb::mim_cap` | a cap_cmim with its bottom plate on a Metal5 tab and its top plate on TopMetal1, both brought down to Metal3 pads |
| `regfile_bitcell` | `wb::regfile_bitcell`, `wb::regfile_array` | a latch of two sg13_hv inverters with a write pair and two read stacks, on a fixed pitch that abuts in both directions, and its step-and-repeat tile |
| `resistor_ladder` | `wb::resistor_ladder` | a string of equal rhigh or rppd units with dummies and named Metal1 taps |
| `tap_switch_tree` | `wb::tap_switch_tree`, `wb::tapped_ladder` | a binary tree of sg13_hv_pmos switches from 2^depth inputs to one output in one ringed n-well, and a string with such a tree joined to its taps |

Each primitive is also built at two parameter points as a cell of its own
(`prim_pair_a`, `prim_pair_b`, `prim_mirror_a`, `prim_mirror_b`,
`prim_rows_a`, `prim_ladder_a`, `prim_ladder_b`, `prim_cap_a`, `prim_cap_b`,
`prim_bitcell_a`, `prim_bitcell_b`, `prim_tree_a`, `prim_tree_b`), which
`signoff` checks with the product cells.

## 5 Cells

The cells below are laid out and listed in `signoff/eoc.toml`, which checks
each in DRC, LVS and extraction with wire resistance (`parasitics = "rc"`).
`signoff/pending` lists the cells of the controller that are not built yet.

| cell | contents | ports |
|---|---|---|
| `ref_core` | the blocks below, joined on Metal4 tracks in a channel above them | VDDA, GND, VREF, VD, FB, X, HOLD, T0 to T63 |
| `ref_amp` | A1: bias stack, NMOS mirrors, PMOS input pair, PMOS load and output rows, 18 × 18 µm Miller capacitor | VDDA, GND, INP, INN, OUT, NBIAS, X |
| `ref_startup` | I1 as two series stacks, I2, injector MPI | VDDA, GND, SENSE, INJ, HOLD |
| `ref_diode` | MD with two dummies on each side and a substrate ring | MD, GND |
| `ref_resistor` | R as 13 rppd units and one rhigh unit in series | P, M, SUB |
| `ladder_string` | 168 rhigh units with the feedback tap and 64 trim taps | VREF, GND, FB, T0 to T63 |
| `trim_ladder` | the six-level PMOS switch tree from T0 to T63 onto VSET, and six inverters that make LQB0 to LQB5 | VDDA, GND, VSET, LQ0 to LQ5, T0 to T63 |
| `eoc_comparator` | folded-cascode stage with an NMOS input pair, hysteresis branch MH and MS, and an output stage on VDDO of MN5 against MP5 and two inverters | VDDA, VDDO, GND, NBIAS, VSET, VCELL, OUT, OUTB, AOUT |
| `pass_switch` | the blocks below, joined on Metal4 tracks in a channel above them | VIN, VDDA, VDDG, VCELL, GND, VREF, NBIAS, OFF, HOLD, G |
| `ps_switch` | MS as 100 fingers of 10/0.45 µm in three rows, with Metal2 combs on VIN and VCELL and a substrate ring | VIN, G, VCELL, GND |
| `ps_drive` | throttle with the input pair MA1 and MA2 and cross-coupled loads, gate mirror, MEN, replica MR, pull-downs and the VDDA detector, with MVP in an n-well on VCELL | VDDA, VDDG, GND, VCELL, VREF, VS, NBIAS, OFF, HOLD, G |
| `ps_shift` | the level-shift resistor as 29 rppd units and two rhigh units in series | P, M, SUB |
| `trim_regfile` | 4 × 6 bitcell array, twelve host receivers on VCELL with level shifters into VRF, write and read decoders, open-drain readback, ladder port on VDDA, and the bias with its rhigh resistor | VRF, VCELL, VDDA, GND, CLR, WE, WA1, WA0, RE, RA1, RA0, WD0 to WD5, RD0 to RD5, LQ0 to LQ5 |
| `rf_supply` | cross-coupled PMOS selector MSA and MSC (300 µm each, n-well on VRF), and the clear detector: MPL's leakage against two NMOS stacks on VDDA and VCELL over the PMOS diode MPD, with hysteresis by MPH and MPS, and two inverters | VRF, VDDA, VCELL, GND, CLR |

Each block of `ref_core` is drawn by its own layout script and placed as a
whole (`wb::draw_block`, `wb::place_block`), so the block and the core stay the
same drawing. X, the gate of A1's output device, is a port only so that the
start-up bench can hold the zero state; it is labelled on A1's own column and
carries no added wire. HOLD is I1's output, high until VREF has risen past
I1's switching point, and holds the pass switch off until then.

`pass_switch` is joined in the same way from `ps_switch`, `ps_drive` and
`ps_shift`. VIN, VCELL and the switch's GND carry up to 5 mA, so their wiring
is 3.0 µm wide from the switch to the pins, and each via between them is an
array of at least 25 cuts. These follow the maximum current densities of the
process specification (2 mA/µm for Metal2 to Metal5, 0.4 mA per via).

`trim_ladder` holds no string. Its inputs T0 to T63 leave the bottom edge in
code order, so that the controller can join them to the taps of `ref_core` of
the same names. Input i reaches VSET when the code on LQ0 to LQ5 equals i. The
switch and inverter sizes are set in `layout/trim_ladder_plan.tcl`, typed out
by `python3 -m weybridge_cells.sizing.plans` from the ladder study and read by
the layout script and the schematic generator, and
`tests/test_trim_ladder.py` checks the selection on the schematic netlist at
six codes.

`eoc_comparator` is sized by `make comparator-sizing` against its schematic
(`doc/comparator.rst`). Its benches `comparator` and `comparator_offset` do
not complete on the extracted netlists yet, so their rows stand in
`signoff/pending` with the schematic figures.

`trim_regfile` is drawn from one table of device rows,
`weybridge_cells/sizing/regfile_cells.py`, which
`python3 -m weybridge_cells.sizing.regfile_cells` types out as the schematic
and as `layout/trim_regfile_plan.tcl`, the plan the layout script reads. Its
rows are joined on Metal4 columns that share lanes where their heights do not
overlap (`wb::join_rows_packed`), and its array lines drop onto the columns
from above. CLR, active high on VRF, writes zero into every word and sets
every receiver's level shifter low; `rf_supply` drives it. The file and
its bench are described in `doc/register_file.rst`.

`rf_supply` is drawn in the same way from `weybridge_cells/sizing/supply_cells.py`
(`python3 -m weybridge_cells.sizing.supply_cells` types out
`xschem/rf_supply.sch` and `layout/rf_supply_plan.tcl`). It feeds VRF from
the higher of VDDA and VCELL and holds CLR high while both lie below the clear
level, about 0.7 V to 1.1 V over the lock corners; the clear is asserted by
default while VRF is too low for the detector to decide. Its node X moves on
the leakage of MPL, a fraction of a picoampere at ss and 0 °C, so its decks
carry no `rshunt` (`doc/register_file_supply.rst`).

`pass_switch` is sized by `make switch-sizing` against its schematic
(`doc/pass_switch.rst`). The line of the output stage and gate pull-down
(0.8 µA) is split between the comparator's output stage (0.3 µA) and the
switch's gate drive (0.5 µA). The least VIN capacitor of the datasheet is
10 µF, because the regulation loop is an integrator on that capacitor.

## 6 Reference sizing

The reference core was sized by `make sizing` with an ideal amplifier and the
kit's models (`doc/reference_sizing.rst`). The chosen core is listed below.

| part | choice |
|---|---|
| gain G | 168/64 = 2.625, the tap ratio of the string |
| R | 13 rppd units of 0.5 × 76.31 µm and one rhigh unit of 0.5 × 5.98 µm in series |
| MD | one sg13_hv_nmos of W/L = 0.5/1 µm, with two dummies at each side |
| string | 168 rhigh units of 0.5 × 5.53 µm, feedback tap 64, trim taps 101 to 164, from the window study of `doc/trim_ladder.rst`, which replaced the study's 189 units |

The estimated worst drift is 0.622 % at the lock corners. At the crossings
ss with bcs passives and ff with wcs passives it is 1.395 % and 1.448 %, past the
1.0 % row, and those cases stand in `signoff/pending`.

## 7 Benches and rows of the project's own

The benches written so far run on the extracted cells in `signoff run`. They
are listed below.

| bench | deck | figures | rows |
|---|---|---|---|
| `startup` | `benches/startup.sp` | `settle_us`, worst of a 100 µs ramp, a 10 ms ramp and a static supply from all nodes at 0 V, and the zero state held to 300 µs and released with VDDA static | `startup_settle` |
| `reference` | `benches/reference.sp` | `pm_deg` of the loop broken at A1's output, `drift_pct` over 0 °C to 100 °C, `vref_cal_v` at 27 °C and 3.3 V for the trim window | `ref_loop`, `core_drift` |
| `ladder` | `benches/ladder.sp` with the post script `weybridge_cells/checks/linearity.py` | VSET at each of the 64 codes in one transient, `dnl_lsb` and `inl_lsb` against the run's mean step | `trim_dnl` |
| `core_supply` | `benches/core_supply.sp` | VDDA current of the reference core by branch | `budget_diode`, `budget_string`, `budget_amp`, `budget_startup` |
| `regulation` | `benches/regulation.sp` with the post script `weybridge_cells/checks/regulation.py`, in `signoff/regulation.toml` | an empty 47 µF, 20 Ω cell charged for 10 ms from 20 µA, 500 µA and 5 mA with 10 µF on VIN: `headroom_v`, the lowest VDDA − VREF while the switch conducts, and `overshoot_mv`, the largest ringing of VDDA | `input_floor` |
| `stiff` | `benches/stiff.sp` | `gate_drop_mv`, VDDA less the switch gate with a stiff 3.0 V input and the cell at 1.93 V | `stiff_input`, `stiff_input_mc` |
| `switch` | `benches/switch.sp` | `drop_mv` from VIN to VCELL at 500 µA with the gate fully on, and the VDDA current of the throttle and the VDDG current of the gate drive in both demand states | `switch_drop`, `budget_throttle`, `budget_gate` |
| `regfile` | `benches/regfile.sp`, typed out by `benches/gen_regfile.py`, with the post script `weybridge_cells/checks/regfile.py`, in `signoff/regfile.toml` | `errors`, the wrong bits of every word written with 000000, 111111, 101010 and 010101 at 1.2 V and at VCELL highs and read on both ports while the write port holds it, and of TRIM and SETPOINT read on both ports after VDDA has been at 0 V for 10 ms with VCELL at 1.95 V and at 1.70 V; `idle_errors`, the codes after 10 ms with every pin let go; `rd_drop_mv`; `rd_release_us`; `receiver_na`, the file's VCELL current at 85 °C | `regfile_pattern`, `regfile_idle`, `regfile_release`, `regfile_receivers` |
| `powerup`, `wake` | command benches `python3 -m weybridge_cells.checks.powerup powerup` and `wake` on `rf_supply`, with `trim_regfile`'s schematic as its load, in `signoff/powerup.toml` | `errors`, the bits not read as zero after the file wakes from residual levels of 0 V, 0.3 V and 0.6 V with VDDA ramps of 100 µs and 1 s (`wake`: the 100 µs ramps only); `dusk_errors`, the code bits lost as VDDA passes through VCELL of 1.3 V, 1.5 V and 1.952 V over 1 s each way | `regfile_wake`, `regfile_wake_mc`, `regfile_dusk` |
| `rf_leakage` | command bench `python3 -m weybridge_cells.checks.powerup leakage` on `rf_supply`, with `trim_regfile`'s schematic | at 85 °C, VCELL at 1.952 V and VDDA at 0 V: `hold_na`, the file's VRF current and `rf_supply`'s own together, and `supply_na`, `rf_supply`'s own | `leakage_hold`, `leakage_detector` |

Besides the rows of the locked specification, `signoff/eoc.toml` holds the
rows below.

| row | limit | meaning |
|---|---|---|
| `charge_trip` | ≤ 1.5 % | a 47 µF, 20 Ω cell charged from 20 mV below SETPOINT 63 and 0 by sources of 20 µA, 500 µA and 5 mA ends charge within 1.5 % of the set point |
| `input_floor` | ≥ 0.20 V | lowest VDDA − VREF while the switch conducts, empty-cell runs of 10 ms; in `signoff/regulation.toml`, outside CI |
| `stiff_input`, `stiff_input_mc` | ≤ 50 mV | switch gate below VDDA with a stiff 3.0 V input and the cell at 1.93 V |
| `regfile_wake`, `regfile_wake_mc` | 0 errors | the file wakes at code zero from residual VRF of 0 V to 0.6 V; benches in `signoff/powerup.toml`, outside CI |
| `regfile_dusk` | 0 errors | codes kept while VDDA passes through VCELL at dusk and dawn; bench in `signoff/powerup.toml`, outside CI |
| `regfile_idle` | 0 errors | codes kept with the host pins undriven for 10 ms |
| `core_drift` | ≤ 0.8 % | VREF peak to peak over 0 °C to 100 °C, the drift share of the set-point budget |
| `ref_loop` | ≥ 60° | phase margin of the reference core's blocks with nothing on the taps |
| `budget_diode`, `budget_string`, `budget_amp`, `budget_startup` | 3.0, 1.2, 1.5, 0.1 µA | the reference core's share of the input current, by branch |
| `comparator_delay` | ≤ 5 µs | comparator delay at 106 V/s, a line of the set-point budget |
| `budget_comparator`, `budget_output` | 1.8, 0.3 µA | the comparator's gain stage and bias on VDDA, and its output stage on VDDO |
| `budget_throttle`, `budget_gate` | 0.4, 0.5 µA | the pass switch's throttle on VDDA, and its gate drive on VDDG |
| `regfile_receivers` | ≤ 20 nA | the register file's own VCELL current at 85 °C, host pins at 0 V, 1.2 V, VCELL and swept; in `signoff/regfile.toml` |
| `regfile_release` | ≤ 10 mV | RD lines below VCELL with 100 kΩ pull-ups while RE is low; in `signoff/regfile.toml` |
| `leakage_hold` | ≤ 80 nA | the file's VRF current and `rf_supply`'s own from a 1.952 V cell at 85 °C with VDDA at 0 V, the cell leakage budget's line of the file and its supply holding codes |
| `leakage_detector` | ≤ 20 nA | `rf_supply`'s own VCELL current there, the budget's line of the clear detector (the selector's leakage counted in it) |

`make crossings` runs the benches at four further corners
(`signoff/crossings.toml`); `doc/reference_core.rst` gives the results. The
regulation bench takes about an hour a corner on the extracted cells, so it
and its row `input_floor` are in `signoff/regulation.toml`, which
`make regulation` runs at the lock corners and the crossings outside CI.

## 8 Faults

Each fault is a patch in `tests/faults/` that `signoff run` plants in a copy of
the project, rebuilds, and expects to be caught. The faults entered in
`signoff/eoc.toml` are listed below. The undersized-diode fault of the
specification waits for the `setpoint` bench and stands in `signoff/pending`.

| fault | patch | caught by |
|---|---|---|
| guard-ring spacing cut | `guard_ring_spacing.patch` | `drc` |
| shorted ladder segment | `shorted_ladder.patch` | `trim_dnl` |
| deleted guard ring | `guard_ring_deleted.patch` | `make check-layout` |
| open injector | `open_injector.patch` | `startup_settle`, through the held zero state |
| MN3 of A1 at twice its width | `mn3_wide.patch` | `core_drift` |
| gates of I1's NMOS tied to VDDA | `mi1n_gate_vdda.patch` | `startup_settle`, through the held zero state |
