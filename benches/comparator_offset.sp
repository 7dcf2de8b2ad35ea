* comparator offset bench
* ------------------------------------------------------------------------------
* comparator_offset.sp  Rising trip point of eoc_comparator under mismatch
* ------------------------------------------------------------------------------

vsupply vdda 0 {vdd}
vmeter_a vdda vdda_cmp 0
vmeter_o vdda vddo_cmp 0

* ---- bias --------------------------------------------------------------------
* The extracted diode MD carries the core's diode current at tt (2.80 uA),
* which keeps the run short enough for a run per sample. The core's own
* mismatch moves that current by about 1 %, which moves the offset by far
* less than the pair's mismatch does.
idiode vdda vd 2.80u
xdiode vd 0 ref_diode

xcmp vdda_cmp vddo_cmp 0 vd vset vcell out outb aout eoc_comparator

* ---- load and inputs ---------------------------------------------------------
* VCELL is VSET plus the offset schedule of weybridge_cells/checks/comparator.py:
* a settle 8 mV below, then one 20 V/s ramp from 6 mV below to 6 mV above.
cgate out 0 3p
vset vset 0 1.9
vcell vcell vset pwl(0 -8m 30u -8m 40u -6m 640u 6m)

* The nodesets are the state below the trip point, where the run starts.
.nodeset v(vd)=0.905 v(xcmp.f1)={vdd-0.8} v(xcmp.f2)={vdd-0.8} v(xcmp.tail)=1.08
+ v(xcmp.o1)=0.48 v(aout)=0.05 v(xcmp.vbp)={vdd-0.8} v(xcmp.vcp)={vdd-1.8} v(xcmp.s2)={vdd}
+ v(outb)=0 v(out)={vdd}
* rshunt puts 1 TOhm from every node to ground, which keeps the stack nodes
* from leaving the matrix singular; at 3 V it adds 3 pA a node, against
* branch currents of 0.1 uA and more. Gear integration with a tighter reltol,
* because with the trapezoid rule each switching edge took minutes.
.option klu rshunt=1e12 method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* On these netlists gmin and source stepping fail after minutes, so the
* operating point goes from the first Newton attempt straight to the
* transient that ngspice runs for it.
optran 1 0 0 100n 10u 0
op
let vdd_op = v(vdda)
set vdd_text = "$&vdd_op"
tran 1u 640u 0 1u
echo "case offset vdda $vdd_text vset 1.9"
wrdata run_offset.txt v(vcell) v(vset) v(aout) v(out) v(vdda) i(vmeter_a) i(vmeter_o)
.endc

.end
