Quirnel noise: noise figure estimate from the switches frozen in phase 0 and the baseband on the kernel's equivalent source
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

* BASEBAND ON THE KERNEL'S EQUIVALENT SOURCE
* A second I amplifier with its own bias, closed around its feedback from the source that the
* switching kernel presents at baseband (rsil four times Rm and a held switch a quarter of the
* mixer switch's width, as in bbamp_gain) with the capbank's Cvg. Its output noise from the
* amplifier, its feedback and its bias is the baseband's share while switching. The source's own
* resistors stand for the kernel and are counted from the frozen run instead.
Ven_eq en_eq 0 {vdd}
Vsig_p src_p vcm_eq dc 0 ac 0.5
Vsig_n src_n vcm_eq dc 0 ac 0.5 180
XRsrc_p src_p path_p 0 rsil w=10u l=200u
XRsrc_n src_n path_n 0 rsil w=10u l=200u
XMsrc_p path_p vdda eq_p 0 sg13_lv_nmos w=28u l=0.13u ng=4
XMsrc_n path_n vdda eq_n 0 sg13_lv_nmos w=28u l=0.13u ng=4
Xcap_eq e1_0 e1_1 e1_2 e1_3 e2_0 e2_1 e2_2 e2_3 eq_p eq_n eqq_p eqq_n 0 capbank
Xamp_eq eq_p eq_n eqo_p eqo_n eqo_p eqo_n vcm_eq vclamp_eq ib_eq rdyb_eq 0 0 0 vdda vdda 0 bbamp    ; mid code
Xbias_eq en_eq ib_eq ib_eq_spare vcm_eq vclamp_eq rdyb_eq vdda 0 bias
Vspare_eq ib_eq_spare vdda dc 0
Ceqo_p eqo_p 0 2p
Ceqo_n eqo_n 0 2p
Reqo eqo_p eqo_n 20k
XCeq_p eq_p 0 cparasitic c=50f
XCeq_n eq_n 0 cparasitic c=50f
XCeqo_p eqo_p 0 cparasitic c=30f
XCeqo_n eqo_n 0 cparasitic c=30f
Rholde1_0 e1_0 vcm_eq 1g
Rholde1_1 e1_1 vcm_eq 1g
Rholde1_2 e1_2 vcm_eq 1g
Rholde1_3 e1_3 vcm_eq 1g
Rholde2_0 e2_0 vcm_eq 1g
Rholde2_1 e2_1 vcm_eq 1g
Rholde2_2 e2_2 vcm_eq 1g
Rholde2_3 e2_3 vcm_eq 1g
Rholdeq_p eqq_p vcm_eq 1g
Rholdeq_n eqq_n vcm_eq 1g

* WORKING STATE
* Each bbamp has a second operating point with its inputs and outputs at vdda, so the solver starts
* from vcm on the amplifier nodes.
.nodeset v(vgi_p)={0.23*vdd} v(vgi_n)={0.23*vdd} v(vgq_p)={0.23*vdd} v(vgq_n)={0.23*vdd}
.nodeset v(bbi_p)={0.23*vdd} v(bbi_n)={0.23*vdd} v(bbq_p)={0.23*vdd} v(bbq_n)={0.23*vdd}
.nodeset v(eq_p)={0.23*vdd} v(eq_n)={0.23*vdd} v(eqo_p)={0.23*vdd} v(eqo_n)={0.23*vdd}

.control
set wr_singlescale
set wr_vecnames
op
let offset = abs(v(bbi_p) - v(vcm))
foreach node bbi_n bbq_p bbq_n vgi_p vgi_n vgq_p vgq_n
  let offset = max(offset, abs(v($node) - v(vcm)))
end
foreach node eq_p eq_n eqo_p eqo_n
  let offset = max(offset, abs(v($node) - v(vcm_eq)))
end
echo "offset $&offset" > noise.par
echo "rsource 50" >> noise.par
set filetype=ascii

* FROZEN PHASE
noise v(bbi_p,bbi_n) vsource lin 1 10e6 10e6
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum

* BASEBAND ON THE EQUIVALENT SOURCE
* The source's resistance is four times that of one path, Rm and a mixer switch.
ac lin 1 10e6 10e6
let equivalent = mag((v(eqo_p) - v(eqo_n)) / (v(src_p) - v(src_n)))
let path = real((v(src_p) - v(eq_p)) / (-i(vsig_p))) / 4
echo "equivalent_gain $&equivalent" >> noise.par
echo "path_resistance $&path" >> noise.par
noise v(eqo_p,eqo_n) vsig_p lin 1 10e6 10e6 1
write noise_baseband.raw all
.endc
.end
