Quirnel blocker: desense of the fLO+10 MHz gain by a -5 dBm blocker at fLO+80 MHz
.include harness.sp
.param duty=0.5

* TONES
* -5 dBm available from 50 ohm is 0.356 V peak open circuit
.param near=10e6 far=80e6 tone=5m blocker=0 start=100n length=100n
.csparam flo={flo} near={near} start={start} length={length}
Vnear rfsrc rfmid sin(0 {tone} {flo+near})
Vblocker rfmid 0 sin(0 {blocker} {flo+far})

.save v(rf) v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)
.control
set wr_singlescale
set wr_vecnames
let stop = start + length
tran 5p $&stop 0 10p
wrdata quiet.txt v(rf) v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)
alterparam blocker=0.356
reset
tran 5p $&stop 0 10p
wrdata blocked.txt v(rf) v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)
echo "flo $&flo" > blocker.par
echo "near $&near" >> blocker.par
echo "start $&start" >> blocker.par
echo "length $&length" >> blocker.par
.endc
.end
