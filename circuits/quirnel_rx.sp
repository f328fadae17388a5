* quirnel_rx
.include clkgen.sp
.include swbank.sp
.include capbank.sp
.include bbamp.sp
.include bias.sp

.subckt quirnel_rx rf clk2x_p clk2x_n en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ trim16 trim17 trim18 trim19 bbi_p bbi_n bbq_p bbq_n vdda vddlo vss

* CLOCK
Xclk clk2x_p clk2x_n en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 lo0 lo1 lo2 lo3 vddlo vss clkgen

* KERNEL
Xsw rf lo0 lo1 lo2 lo3 vgi_p vgi_n vgq_p vgq_n c1_0 c1_1 c1_2 c1_3 c2_0 c2_1 c2_2 c2_3 vcm vss swbank
Xcap c1_0 c1_1 c1_2 c1_3 c2_0 c2_1 c2_2 c2_3 vgi_p vgi_n vgq_p vgq_n vss capbank

* BASEBAND
* The feedback pins are tied to the outputs here, so a loop probe can break them in ota_loop.
* The I amplifier is held at mid gain code, so both amplifiers load the kernel alike.
Xbbi vgi_p vgi_n bbi_p bbi_n bbi_p bbi_n vcm vclamp ib_i rdyb vss vss vss vdda vdda vss bbamp
Xbbq vgq_p vgq_n bbq_p bbq_n bbq_p bbq_n vcm vclamp ib_q rdyb trim16 trim17 trim18 trim19 vdda vss bbamp
Xbias en ib_i ib_q vcm vclamp rdyb vdda vss bias

* WIRE LOADS
* Lines to and between the blocks that are not drawn yet. The phase lines from clkgen to swbank and
* the wiring inside both come from their extractions.
XCrf rf vss cparasitic c=80f      ; pad to the edge of swbank
* C1 and C2 lines from swbank to capbank
XCc10 c1_0 vss cparasitic c=30f
XCc11 c1_1 vss cparasitic c=30f
XCc12 c1_2 vss cparasitic c=30f
XCc13 c1_3 vss cparasitic c=30f
XCc20 c2_0 vss cparasitic c=30f
XCc21 c2_1 vss cparasitic c=30f
XCc22 c2_2 vss cparasitic c=30f
XCc23 c2_3 vss cparasitic c=30f
* virtual grounds from swbank and capbank to the bbamps
XCvgip vgi_p vss cparasitic c=50f
XCvgin vgi_n vss cparasitic c=50f
XCvgqp vgq_p vss cparasitic c=50f
XCvgqn vgq_n vss cparasitic c=50f
* outputs to the pads
XCbip bbi_p vss cparasitic c=30f
XCbin bbi_n vss cparasitic c=30f
XCbqp bbq_p vss cparasitic c=30f
XCbqn bbq_n vss cparasitic c=30f
XCvclamp vclamp vss cparasitic c=60f    ; bias to both amplifiers' clamps

.ends quirnel_rx
