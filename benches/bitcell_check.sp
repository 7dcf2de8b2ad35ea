* bitcell check
* ------------------------------------------------------------------------------
* bitcell_check.sp  Write and read of one register-file bitcell
* ------------------------------------------------------------------------------
* Run from a folder holding the kit's .spiceinit, corner.inc (the .lib line,
* .temp and .param vrf) and bitcell.spice (the prim_bitcell_a netlist).

.include corner.inc
.include bitcell.spice

* ---- cell and read pull-ups --------------------------------------------------
xcell vrf 0 rbl0 rwl0 wbl wwl wblb rbl1 rwl1 prim_bitcell_a
xpu0 rbl0 0 vrf vrf sg13_hv_pmos w=0.5u l=2u ng=1 m=1
xpu1 rbl1 0 vrf vrf sg13_hv_pmos w=0.5u l=2u ng=1 m=1

* ---- stimulus ----------------------------------------------------------------
* write 1 at 10 ns, read at 50 ns, write 0 at 100 ns, read at 140 ns
vsup vrf  0 {vrf}
vwwl wwl  0 pwl(0 0 10n 0 11n {vrf} 30n {vrf} 31n 0 100n 0 101n {vrf} 120n {vrf} 121n 0)
vwbl wbl  0 pwl(0 0 5n 0 6n {vrf} 80n {vrf} 81n 0)
vwbb wblb 0 pwl(0 {vrf} 5n {vrf} 6n 0 80n 0 81n {vrf})
vrw0 rwl0 0 pwl(0 0 50n 0 51n {vrf} 80n {vrf} 81n 0 140n 0 141n {vrf} 170n {vrf} 171n 0)
vrw1 rwl1 0 pwl(0 0 50n 0 51n {vrf} 80n {vrf} 81n 0 140n 0 141n {vrf} 170n {vrf} 171n 0)

.ic v(xcell.q)=0 v(xcell.qb)={vrf}
.option method=gear reltol=1e-4

.control
set num_threads=1
tran 0.1n 190n uic

* ---- figures -----------------------------------------------------------------
let vdd = v(vrf)[0]
meas tran q_write1   find v(xcell.q)  at=45n
meas tran qb_write1  find v(xcell.qb) at=45n
meas tran q_write0   find v(xcell.q)  at=135n
meas tran qb_write0  find v(xcell.qb) at=135n
meas tran t_flip1    when v(xcell.q)=1.5 rise=1 from=10n
meas tran t_flip0    when v(xcell.q)=1.5 fall=1 from=100n
meas tran q_min_read1 min v(xcell.q)  from=50n  to=85n
meas tran qb_max_read1 max v(xcell.qb) from=50n to=85n
meas tran q_max_read0 max v(xcell.q)  from=140n to=175n
meas tran rbl0_read1 find v(rbl0) at=78n
meas tran rbl1_read1 find v(rbl1) at=78n
meas tran rbl0_read0 find v(rbl0) at=168n
meas tran rbl1_read0 find v(rbl1) at=168n
meas tran q_end      find v(xcell.q)  at=188n
echo BITCELL vdd $&vdd
echo BITCELL q_write1 $&q_write1
echo BITCELL qb_write1 $&qb_write1
echo BITCELL q_write0 $&q_write0
echo BITCELL qb_write0 $&qb_write0
echo BITCELL t_flip1 $&t_flip1
echo BITCELL t_flip0 $&t_flip0
echo BITCELL q_min_read1 $&q_min_read1
echo BITCELL qb_max_read1 $&qb_max_read1
echo BITCELL q_max_read0 $&q_max_read0
echo BITCELL rbl0_read1 $&rbl0_read1
echo BITCELL rbl1_read1 $&rbl1_read1
echo BITCELL rbl0_read0 $&rbl0_read0
echo BITCELL rbl1_read0 $&rbl1_read0
echo BITCELL q_end $&q_end
quit
.endc

.end
