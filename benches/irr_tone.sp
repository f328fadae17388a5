* irr tone
.include harness.sp

* TONE
.param near=10e6 tone=5m start=100n length=100n
.csparam near={near} start={start} length={length}
Vnear rfsrc 0 sin(0 {tone} {flo+near})

.save v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)
.control
set wr_singlescale
set wr_vecnames
let stop = start + length
tran 5p $&stop 0 10p
wrdata irr.txt v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)
echo "near $&near" > irr.par
echo "start $&start" >> irr.par
echo "length $&length" >> irr.par
.endc
