Quirnel noise: noise figure estimate with the switches frozen in phase 0
.include ../circuits/quirnel_rx.sp

* SUPPLIES
Vvdda vdda 0 {vdd}
Ven en 0 {vdd}

* FROZEN PHASE
* lo0 held on, the other phases off, so the kernel is a time-invariant circuit
Vlo0 lo0 0 {vddlo}
Vlo1 lo1 0 0
Vlo2 lo2 0 0
Vlo3 lo3 0 0

* RF PORT
Vsource rfsrc 0 dc 0 ac 1
Rsource rfsrc rfport 50
Cblock rfport rf 1n

* FRONT END AND BASEBAND
Xsw rf lo0 lo1 lo2 lo3 vgi_p vgi_n vgq_p vgq_n c1_0 c1_1 c1_2 c1_3 c2_0 c2_1 c2_2 c2_3 vcm 0 swbank
Xcap c1_0 c1_1 c1_2 c1_3 c2_0 c2_1 c2_2 c2_3 vgi_p vgi_n vgq_p vgq_n 0 capbank
Xbbi vgi_p vgi_n bbi_p bbi_n bbi_p bbi_n vcm vclamp ib_i rdyb 0 0 0 vdda vdda 0 bbamp    ; mid code
Xbbq vgq_p vgq_n bbq_p bbq_n bbq_p bbq_n vcm vclamp ib_q rdyb 0 0 0 vdda vdda 0 bbamp
Xbias en ib_i ib_q vcm vclamp rdyb vdda 0 bias

* NEXT STAGE
Cbip bbi_p 0 2p
Cbin bbi_n 0 2p
Rbi bbi_p bbi_n 20k
Cbqp bbq_p 0 2p
Cbqn bbq_n 0 2p
Rbq bbq_p bbq_n 20k

* DC TIES OF THE BANK NODES
* The C1 and C2 nodes of the phases that are off float at DC, and at slow the operating point fails
* on them. Each is tied to vcm, where switching leaves it, through 1 Gohm, over 200 times the
* impedance of its 37 pF at 1 kHz.
Rhold1_0 c1_0 vcm 1g
Rhold1_1 c1_1 vcm 1g
Rhold1_2 c1_2 vcm 1g
Rhold1_3 c1_3 vcm 1g
Rhold2_0 c2_0 vcm 1g
Rhold2_1 c2_1 vcm 1g
Rhold2_2 c2_2 vcm 1g
Rhold2_3 c2_3 vcm 1g

* WORKING STATE
* Each bbamp has a second operating point with its inputs and outputs at vdda, so the solver starts
* from vcm on the amplifier nodes.
.nodeset v(vgi_p)={0.23*vdd} v(vgi_n)={0.23*vdd} v(vgq_p)={0.23*vdd} v(vgq_n)={0.23*vdd}
.nodeset v(bbi_p)={0.23*vdd} v(bbi_n)={0.23*vdd} v(bbq_p)={0.23*vdd} v(bbq_n)={0.23*vdd}

.control
set wr_singlescale
set wr_vecnames
op
let offset = abs(v(bbi_p) - v(vcm))
foreach node bbi_n bbq_p bbq_n vgi_p vgi_n vgq_p vgq_n
  let offset = max(offset, abs(v($node) - v(vcm)))
end
echo "offset $&offset" > noise.par
noise v(bbi_p,bbi_n) vsource lin 1 10e6 10e6
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
echo "rsource 50" >> noise.par
.endc
.end
