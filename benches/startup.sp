* startup bench
* ------------------------------------------------------------------------------
* startup.sp        Reference start-up from the zero state
* ------------------------------------------------------------------------------

* ---- cases -------------------------------------------------------------------
* xfast: 100 us ramp, xslow: 10 ms ramp, xstat: static supply for the
* operating point from an all-zero nodeset (held at 0 V in the transients)
vfast vdd_fast 0 pwl(0 0 100u {vdd})
vslow vdd_slow 0 pwl(0 0 10m {vdd})
vstat vdd_stat 0 dc {vdd} pwl(0 0 1 0)
vref_supply vsup 0 {vdd}

xfast vdd_fast 0 vref_fast vd_fast fb_fast
+ ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 ft15 ft16 ft17 ft18 ft19 ft20
+ ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28 ft29 ft30 ft31 ft32 ft33 ft34 ft35 ft36 ft37 ft38 ft39
+ ft40 ft41 ft42 ft43 ft44 ft45 ft46 ft47 ft48 ft49 ft50 ft51 ft52 ft53 ft54 ft55 ft56 ft57 ft58
+ ft59 ft60 ft61 ft62 ft63 ref_core
xslow vdd_slow 0 vref_slow vd_slow fb_slow
+ st0 st1 st2 st3 st4 st5 st6 st7 st8 st9 st10 st11 st12 st13 st14 st15 st16 st17 st18 st19 st20
+ st21 st22 st23 st24 st25 st26 st27 st28 st29 st30 st31 st32 st33 st34 st35 st36 st37 st38 st39
+ st40 st41 st42 st43 st44 st45 st46 st47 st48 st49 st50 st51 st52 st53 st54 st55 st56 st57 st58
+ st59 st60 st61 st62 st63 ref_core
xstat vdd_stat 0 vref_stat vd_stat fb_stat
+ ot0 ot1 ot2 ot3 ot4 ot5 ot6 ot7 ot8 ot9 ot10 ot11 ot12 ot13 ot14 ot15 ot16 ot17 ot18 ot19 ot20
+ ot21 ot22 ot23 ot24 ot25 ot26 ot27 ot28 ot29 ot30 ot31 ot32 ot33 ot34 ot35 ot36 ot37 ot38 ot39
+ ot40 ot41 ot42 ot43 ot44 ot45 ot46 ot47 ot48 ot49 ot50 ot51 ot52 ot53 ot54 ot55 ot56 ot57 ot58
+ ot59 ot60 ot61 ot62 ot63 ref_core

* ---- all-zero nodeset -------------------------------------------------------
.nodeset v(vref_stat)=0 v(vd_stat)=0 v(fb_stat)=0
+ v(ot0)=0 v(ot8)=0 v(ot16)=0 v(ot24)=0 v(ot32)=0 v(ot40)=0 v(ot48)=0 v(ot56)=0 v(ot63)=0

.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-18

.control
set num_threads=1

* ---- operating point, static supply -----------------------------------------
op
let vdd_now = v(vsup)
let vref_op = v(vref_stat)
set vref_op = "$&vref_op"
set vdd_now = "$&vdd_now"

* ---- 100 us ramp -------------------------------------------------------------
tran 1u 1.5m 0 1u uic
let ramp_end = 100u
let vref_run = v(vref_fast)
let vref_end = vref_run[length(vref_run) - 1]
let away = abs(vref_run - vref_end) gt 0.01 * vref_end
let last_away = vecmax(time * away)
let settle_fast = (last_away - ramp_end) * 1e6
if settle_fast < 0
  let settle_fast = 0
end
set vref_fast_end = "$&vref_end"
set settle_fast = "$&settle_fast"

* ---- 10 ms ramp --------------------------------------------------------------
tran 10u 11.5m 0 10u uic
let ramp_end = 10m
let vref_run = v(vref_slow)
let vref_end = vref_run[length(vref_run) - 1]
let away = abs(vref_run - vref_end) gt 0.01 * vref_end
let last_away = vecmax(time * away)
let settle_slow = (last_away - ramp_end) * 1e6
if settle_slow < 0
  let settle_slow = 0
end
set vref_slow_end = "$&vref_end"
set settle_slow = "$&settle_slow"

* ---- judgement ---------------------------------------------------------------
* A core that stays near zero is also flat, so a case counts as settled only
* when its final VREF is above half the supply and the three cases agree
* within 1 %.
setplot const
let vdd_now = $vdd_now
let vref_op = $vref_op
let vref_fast_end = $vref_fast_end
let vref_slow_end = $vref_slow_end
let settle_fast = $settle_fast
let settle_slow = $settle_slow
let never = 1e6
let floor = 0.5 * vdd_now
let settle_op = 0
if vref_op < floor
  let settle_op = never
end
if abs(vref_op - vref_fast_end) gt 0.01 * vref_fast_end
  let settle_op = never
end
if vref_fast_end < floor
  let settle_fast = never
end
if vref_slow_end < floor
  let settle_slow = never
end
if abs(vref_slow_end - vref_fast_end) gt 0.01 * vref_fast_end
  let settle_slow = never
end
let worst = settle_fast
if settle_slow > worst
  let worst = settle_slow
end
if settle_op > worst
  let worst = settle_op
end

echo "vref_op_v = $&vref_op"
echo "vref_fast_v = $&vref_fast_end"
echo "vref_slow_v = $&vref_slow_end"
echo "settle_fast_us = $&settle_fast"
echo "settle_slow_us = $&settle_slow"
echo "settle_us = $&worst"
.endc

.end
