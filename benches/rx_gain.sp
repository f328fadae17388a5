Quirnel rx_gain: conversion gain and 80 MHz rejection at fLO 0.9 GHz
.include harness.sp
.param duty=0.5

* TONES
* 5 mV open circuit each, at fLO+10 and fLO+80 MHz
* The early window, 25 ns before the main one, shows whether the record has settled.
.param near=10e6 far=80e6 tone=5m start=100n early=75n length=100n
.csparam flo={flo} near={near} far={far} start={start} early={early} length={length} tone={tone} rsource={rsource} cblock={cblock}
Vnear rfsrc rfmid sin(0 {tone} {flo+near})
Vfar rfmid 0 sin(0 {tone} {flo+far})

.save v(rf) v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) v(vdda) v(vddlo) i(vvdda) i(vvddlo)
.control
set wr_singlescale
set wr_vecnames
* 13 digits, since the step after a breakpoint can be under 1 fs
option numdgt=12
let stop = start + length
tran 5p $&stop 0 10p
wrdata rx_gain.txt v(rf) v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) v(vdda) i(vvdda) v(vddlo) i(vvddlo)
echo "flo $&flo" > rx_gain.par
echo "near $&near" >> rx_gain.par
echo "far $&far" >> rx_gain.par
echo "start $&start" >> rx_gain.par
echo "early $&early" >> rx_gain.par
echo "length $&length" >> rx_gain.par
echo "tone $&tone" >> rx_gain.par
echo "source $&rsource" >> rx_gain.par
echo "block $&cblock" >> rx_gain.par
.endc
.end
