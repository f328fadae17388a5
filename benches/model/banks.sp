model banks: capacitance of the C1, C2 and virtual ground banks at 10 MHz

* Every capbank node sits on a source at 0 V; one carries the AC drive at a time.
Vc1 c1_0 0 dc 0 ac 0
Vc11 c1_1 0 dc 0
Vc12 c1_2 0 dc 0
Vc13 c1_3 0 dc 0
Vc2 c2_0 0 dc 0 ac 0
Vc21 c2_1 0 dc 0
Vc22 c2_2 0 dc 0
Vc23 c2_3 0 dc 0
Vgp vgi_p 0 dc 0 ac 0
Vgn vgi_n 0 dc 0
Vqp vgq_p 0 dc 0
Vqn vgq_n 0 dc 0

Xcap c1_0 c1_1 c1_2 c1_3 c2_0 c2_1 c2_2 c2_3 vgi_p vgi_n vgq_p vgq_n 0 capbank

.control
set num_threads=1
option numdgt=9

* C1 of path 0, to ground
alter @vc1[acmag] = 1
ac lin 1 10meg 10meg
let omega = 2 * pi * 10e6
let c1 = imag(-vc1#branch) / omega
echo "c1 $&c1" > banks.par
alter @vc1[acmag] = 0

* C2 of path 0, from its top plate to vgi_n
alter @vc2[acmag] = 1
ac lin 1 10meg 10meg
let omega = 2 * pi * 10e6
let c2 = imag(vgn#branch) / omega
echo "c2 $&c2" >> banks.par
alter @vc2[acmag] = 0

* vgi_p: all of its capacitance, and the part of it to vgi_n
alter @vgp[acmag] = 1
ac lin 1 10meg 10meg
let omega = 2 * pi * 10e6
let total = imag(-vgp#branch) / omega
let cdiff = imag(vgn#branch) / omega
let c2_side = imag(vc22#branch) / omega
echo "vg_total $&total" >> banks.par
echo "vg_diff $&cdiff" >> banks.par
echo "vg_c2 $&c2_side" >> banks.par
.endc
.end
