startup: bias and both bbamps with the LO held, from a supply ramp and from an enable edge

.include ../circuits/swbank.sp
.include ../circuits/capbank.sp
.include ../circuits/bbamp.sp
.include ../circuits/bias.sp

.param origin=1u stop=20u
* start of the en edge of Venedge, from which the edge case counts
.csparam stop={stop} enstart={origin-10n}

* FRONT END WITH THE LO HELD
* The kernel, both amplifiers and the bias, lo0 on and the other phases off.
* Sense sources sit between the bias outputs and the bbamp ib pins.
.subckt frontend vdda vddlo en vss
Vsource src vss dc 0
Rsource src pin 50
Cblock pin rf 1n
Vlo0 lo0 vddlo dc 0
Vlo1 lo1 vss dc 0
Vlo2 lo2 vss dc 0
Vlo3 lo3 vss dc 0
Xsw rf lo0 lo1 lo2 lo3 vgi_p vgi_n vgq_p vgq_n c1_0 c1_1 c1_2 c1_3 c2_0 c2_1 c2_2 c2_3 vcm vss swbank
Xcap c1_0 c1_1 c1_2 c1_3 c2_0 c2_1 c2_2 c2_3 vgi_p vgi_n vgq_p vgq_n vss capbank

Xbbi vgi_p vgi_n bbi_p bbi_n bbi_p bbi_n vcm vclamp ibi rdyb vss vss vss vdda vdda vss bbamp    ; mid code
Xbbq vgq_p vgq_n bbq_p bbq_n bbq_p bbq_n vcm vclamp ibq rdyb vss vss vss vdda vdda vss bbamp
Xbias en ib_i ib_q vcm vclamp rdyb vdda vss bias
Vsense_i ibi ib_i dc 0
Vsense_q ibq ib_q dc 0

* bank node ties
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

* next stage
Cload_ip bbi_p vss 2p
Cload_in bbi_n vss 2p
Rload_i bbi_p bbi_n 20k
Cload_qp bbq_p vss 2p
Cload_qn bbq_n vss 2p
Rload_q bbq_p bbq_n 20k

* wire loads as in quirnel_rx
XCrf rf vss cparasitic c=80f
XCvgip vgi_p vss cparasitic c=50f
XCvgin vgi_n vss cparasitic c=50f
XCvgqp vgq_p vss cparasitic c=50f
XCvgqn vgq_n vss cparasitic c=50f
XCbip bbi_p vss cparasitic c=30f
XCbin bbi_n vss cparasitic c=30f
XCbqp bbq_p vss cparasitic c=30f
XCbqn bbq_n vss cparasitic c=30f
XCvclamp vclamp vss cparasitic c=60f
.ends frontend

* CASE 1, SUPPLY RAMP
* vdda, vddlo and en rise together from 0 and reach their final values at the origin.
Vramp ramp 0 pwl(0 0 {origin} {vdd})
Vramplo ramplo 0 pwl(0 0 {origin} {vddlo})
Venramp enramp 0 pwl(0 0 {origin} {vdd})
Xramp ramp ramplo enramp 0 frontend

* CASE 2, ENABLE EDGE
* Supplies at their final values and en low. Every bbamp node is held at vdda by .ic while the
* operating point is solved, and let go at time zero. en rises at the origin.
Vsupply supply 0 dc {vdd}
Vsupplylo supplylo 0 dc {vddlo}
Venedge enedge 0 pwl(0 0 {origin-10n} 0 {origin} {vdd})
Xedge supply supplylo enedge 0 frontend

.ic v(xedge.vgi_p)={vdd} v(xedge.vgi_n)={vdd} v(xedge.bbi_p)={vdd} v(xedge.bbi_n)={vdd}
+ v(xedge.vgq_p)={vdd} v(xedge.vgq_n)={vdd} v(xedge.bbq_p)={vdd} v(xedge.bbq_n)={vdd}
+ v(xedge.ibi)={vdd} v(xedge.ibq)={vdd}
.ic v(xedge.xbbi.tail)={vdd} v(xedge.xbbi.d1p)={vdd} v(xedge.xbbi.d1n)={vdd} v(xedge.xbbi.sw)={vdd}
+ v(xedge.xbbi.soft)={vdd} v(xedge.xbbi.zp)={vdd} v(xedge.xbbi.zn)={vdd} v(xedge.xbbi.cms)={vdd}
+ v(xedge.xbbi.etail)={vdd} v(xedge.xbbi.bcm)={vdd} v(xedge.xbbi.eb)={vdd} v(xedge.xbbi.bfix)={vdd}
.ic v(xedge.xbbq.tail)={vdd} v(xedge.xbbq.d1p)={vdd} v(xedge.xbbq.d1n)={vdd} v(xedge.xbbq.sw)={vdd}
+ v(xedge.xbbq.soft)={vdd} v(xedge.xbbq.zp)={vdd} v(xedge.xbbq.zn)={vdd} v(xedge.xbbq.cms)={vdd}
+ v(xedge.xbbq.etail)={vdd} v(xedge.xbbq.bcm)={vdd} v(xedge.xbbq.eb)={vdd} v(xedge.xbbq.bfix)={vdd}
.ic v(xedge.xbbi.tp3)={vdd} v(xedge.xbbi.tp2a)={vdd} v(xedge.xbbi.tp2)={vdd} v(xedge.xbbi.tp1a)={vdd} v(xedge.xbbi.tp1b)={vdd}
+ v(xedge.xbbi.tp1c)={vdd} v(xedge.xbbi.tp1)={vdd} v(xedge.xbbi.tp0a)={vdd} v(xedge.xbbi.tp0b)={vdd} v(xedge.xbbi.tp0c)={vdd}
+ v(xedge.xbbi.tp0d)={vdd} v(xedge.xbbi.tp0e)={vdd} v(xedge.xbbi.tp0f)={vdd} v(xedge.xbbi.tp0g)={vdd} v(xedge.xbbi.tp0)={vdd}
+ v(xedge.xbbi.tn3)={vdd} v(xedge.xbbi.tn2a)={vdd} v(xedge.xbbi.tn2)={vdd} v(xedge.xbbi.tn1a)={vdd} v(xedge.xbbi.tn1b)={vdd}
+ v(xedge.xbbi.tn1c)={vdd} v(xedge.xbbi.tn1)={vdd} v(xedge.xbbi.tn0a)={vdd} v(xedge.xbbi.tn0b)={vdd} v(xedge.xbbi.tn0c)={vdd}
+ v(xedge.xbbi.tn0d)={vdd} v(xedge.xbbi.tn0e)={vdd} v(xedge.xbbi.tn0f)={vdd} v(xedge.xbbi.tn0g)={vdd} v(xedge.xbbi.tn0)={vdd}
.ic v(xedge.xbbq.tp3)={vdd} v(xedge.xbbq.tp2a)={vdd} v(xedge.xbbq.tp2)={vdd} v(xedge.xbbq.tp1a)={vdd} v(xedge.xbbq.tp1b)={vdd}
+ v(xedge.xbbq.tp1c)={vdd} v(xedge.xbbq.tp1)={vdd} v(xedge.xbbq.tp0a)={vdd} v(xedge.xbbq.tp0b)={vdd} v(xedge.xbbq.tp0c)={vdd}
+ v(xedge.xbbq.tp0d)={vdd} v(xedge.xbbq.tp0e)={vdd} v(xedge.xbbq.tp0f)={vdd} v(xedge.xbbq.tp0g)={vdd} v(xedge.xbbq.tp0)={vdd}
+ v(xedge.xbbq.tn3)={vdd} v(xedge.xbbq.tn2a)={vdd} v(xedge.xbbq.tn2)={vdd} v(xedge.xbbq.tn1a)={vdd} v(xedge.xbbq.tn1b)={vdd}
+ v(xedge.xbbq.tn1c)={vdd} v(xedge.xbbq.tn1)={vdd} v(xedge.xbbq.tn0a)={vdd} v(xedge.xbbq.tn0b)={vdd} v(xedge.xbbq.tn0c)={vdd}
+ v(xedge.xbbq.tn0d)={vdd} v(xedge.xbbq.tn0e)={vdd} v(xedge.xbbq.tn0f)={vdd} v(xedge.xbbq.tn0g)={vdd} v(xedge.xbbq.tn0)={vdd}

.save i(v.xramp.vsense_i) i(v.xramp.vsense_q) v(xramp.vcm) v(xramp.rdyb)
+ v(xramp.bbi_p) v(xramp.bbi_n) v(xramp.bbq_p) v(xramp.bbq_n)
+ i(v.xedge.vsense_i) i(v.xedge.vsense_q) v(xedge.vcm) v(xedge.rdyb)
+ v(xedge.bbi_p) v(xedge.bbi_n) v(xedge.bbq_p) v(xedge.bbq_n)
+ v(xramp.vclamp) v(xramp.rf) v(xramp.vgi_p) v(xramp.vgi_n) v(xramp.vgq_p) v(xramp.vgq_n) v(ramp)
+ v(xedge.vclamp) v(xedge.rf) v(xedge.vgi_p) v(xedge.vgi_n) v(xedge.vgq_p) v(xedge.vgq_n)

.control
set wr_singlescale
set wr_vecnames
tran 5n $&stop 0 20n
let ramp_ib_i = i(v.xramp.vsense_i)
let ramp_ib_q = i(v.xramp.vsense_q)
let ramp_out_ip = v(xramp.bbi_p) - v(xramp.vcm)
let ramp_out_in = v(xramp.bbi_n) - v(xramp.vcm)
let ramp_out_qp = v(xramp.bbq_p) - v(xramp.vcm)
let ramp_out_qn = v(xramp.bbq_n) - v(xramp.vcm)
let edge_ib_i = i(v.xedge.vsense_i)
let edge_ib_q = i(v.xedge.vsense_q)
let edge_out_ip = v(xedge.bbi_p) - v(xedge.vcm)
let edge_out_in = v(xedge.bbi_n) - v(xedge.vcm)
let edge_out_qp = v(xedge.bbq_p) - v(xedge.vcm)
let edge_out_qn = v(xedge.bbq_n) - v(xedge.vcm)
wrdata startup_ramp.txt ramp_ib_i ramp_ib_q ramp_out_ip ramp_out_in ramp_out_qp ramp_out_qn v(xramp.vcm) v(xramp.rdyb) v(xramp.vclamp) v(xramp.rf) v(xramp.vgi_p) v(xramp.vgi_n) v(xramp.vgq_p) v(xramp.vgq_n) v(ramp)
wrdata startup_edge.txt edge_ib_i edge_ib_q edge_out_ip edge_out_in edge_out_qp edge_out_qn v(xedge.vcm) v(xedge.rdyb) v(xedge.vclamp) v(xedge.rf) v(xedge.vgi_p) v(xedge.vgi_n) v(xedge.vgq_p) v(xedge.vgq_n)
echo "stop $&stop" > startup.par
echo "start_ramp 0" >> startup.par
echo "start_edge $&enstart" >> startup.par
.endc
.end
