* receiver harness
.include ../circuits/quirnel_rx.sp

.param flo=0.9e9 code0=8 code1=8 code2=8 code3=8 gaincode=8

* SUPPLIES
Vvdda vdda 0 {vdd}
Vvddlo vddlo 0 {vddlo}
Ven en 0 {vdd}

* CLOCK
* 2 fLO from 50 ohm a side, 1.2 V peak to peak open circuit, 30 ps from 10 to 90%, off-chip DC blocks.
* The including deck sets duty, the clk2x high time at the differential crossing over its period.
* The wave has zero mean and starts on a rising zero crossing, so the blocks start charged. A start
* at one rail skews the clock for the first nanoseconds, with both latches transparent at once.
.param tclk={0.5/flo} tedge=37.5p swing=0.6
.param middle={(duty*tclk-tedge)/(tclk-2*tedge)} centre={-swing*(2*middle-1)}
.param top={centre+swing} bottom={centre-swing}
.param lead={(1-middle)*tedge} fall={middle*tclk+(1-2*middle)*tedge/2} tail={tclk-middle*tedge}
Vclkp clksrc_p 0 pwl(0 0 {lead} {top} {fall-tedge/2} {top} {fall+tedge/2} {bottom} {tail} {bottom} {tclk} 0) r=0
Vclkn clksrc_n 0 pwl(0 0 {lead} {-top} {fall-tedge/2} {-top} {fall+tedge/2} {-bottom} {tail} {-bottom} {tclk} 0) r=0
Rclkp clksrc_p clkdc_p 50
Rclkn clksrc_n clkdc_n 50
Cclkp clkdc_p clk2x_p 10p
Cclkn clkdc_n clk2x_n 10p

* TRIM CODES
* bit b of code c is floor(c/2^b) - 2 floor(c/2^(b+1))
Vtrim0 trim0 0 {vddlo*(floor(code0/1) - 2*floor(code0/2))}
Vtrim1 trim1 0 {vddlo*(floor(code0/2) - 2*floor(code0/4))}
Vtrim2 trim2 0 {vddlo*(floor(code0/4) - 2*floor(code0/8))}
Vtrim3 trim3 0 {vddlo*(floor(code0/8) - 2*floor(code0/16))}
Vtrim4 trim4 0 {vddlo*(floor(code1/1) - 2*floor(code1/2))}
Vtrim5 trim5 0 {vddlo*(floor(code1/2) - 2*floor(code1/4))}
Vtrim6 trim6 0 {vddlo*(floor(code1/4) - 2*floor(code1/8))}
Vtrim7 trim7 0 {vddlo*(floor(code1/8) - 2*floor(code1/16))}
Vtrim8 trim8 0 {vddlo*(floor(code2/1) - 2*floor(code2/2))}
Vtrim9 trim9 0 {vddlo*(floor(code2/2) - 2*floor(code2/4))}
Vtrim10 trim10 0 {vddlo*(floor(code2/4) - 2*floor(code2/8))}
Vtrim11 trim11 0 {vddlo*(floor(code2/8) - 2*floor(code2/16))}
Vtrim12 trim12 0 {vddlo*(floor(code3/1) - 2*floor(code3/2))}
Vtrim13 trim13 0 {vddlo*(floor(code3/2) - 2*floor(code3/4))}
Vtrim14 trim14 0 {vddlo*(floor(code3/4) - 2*floor(code3/8))}
Vtrim15 trim15 0 {vddlo*(floor(code3/8) - 2*floor(code3/16))}
* gain code of the Q amplifier, at vdda levels
Vtrim16 trim16 0 {vdd*(floor(gaincode/1) - 2*floor(gaincode/2))}
Vtrim17 trim17 0 {vdd*(floor(gaincode/2) - 2*floor(gaincode/4))}
Vtrim18 trim18 0 {vdd*(floor(gaincode/4) - 2*floor(gaincode/8))}
Vtrim19 trim19 0 {vdd*(floor(gaincode/8) - 2*floor(gaincode/16))}

* RF PORT
* the deck drives rfsrc with its tones
.param rsource=50 cblock=1n
Rsource rfsrc rfport {rsource}
Cblock rfport rf {cblock}

* RECEIVER
Xdut rf clk2x_p clk2x_n en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19
+ bbi_p bbi_n bbq_p bbq_n vdda vddlo 0 quirnel_rx

* NEXT STAGE
Cbip bbi_p 0 2p
Cbin bbi_n 0 2p
Rbi bbi_p bbi_n 20k
Cbqp bbq_p 0 2p
Cbqn bbq_n 0 2p
Rbq bbq_p bbq_n 20k

* START STATE
* The .ic lines hold these nodes while the operating point is solved and let go at t = 0. The
* divider latches would otherwise settle in a metastable middle with every phase high. The C1 and
* C2 nodes of the phases that are off float at DC, and at slow the operating point fails on them,
* so they start at vcm, where switching leaves them. The amplifier nodes start at vcm with the
* clamps released. The startup bench shows that a real start reaches this state.
.ic v(xdut.xclk.m_q)=0 v(xdut.xclk.m_qb)={vddlo} v(xdut.xclk.s_q)=0 v(xdut.xclk.s_qb)={vddlo}
.ic v(xdut.vgi_p)={0.23*vdd} v(xdut.vgi_n)={0.23*vdd} v(xdut.vgq_p)={0.23*vdd} v(xdut.vgq_n)={0.23*vdd}
.ic v(xdut.c1_0)={0.23*vdd} v(xdut.c1_1)={0.23*vdd} v(xdut.c1_2)={0.23*vdd} v(xdut.c1_3)={0.23*vdd}
.ic v(xdut.c2_0)={0.23*vdd} v(xdut.c2_1)={0.23*vdd} v(xdut.c2_2)={0.23*vdd} v(xdut.c2_3)={0.23*vdd}
.ic v(bbi_p)={0.23*vdd} v(bbi_n)={0.23*vdd} v(bbq_p)={0.23*vdd} v(bbq_n)={0.23*vdd}
* The clock inputs start where the running clock holds them (557 mV at slow, 616 mV at tt). From
* their self-biased rest they take over 100 ns to get there, charging the 10 pF blocks through the
* 20 kohm bias resistors, and at slow the LO pulses narrowed from 258 to 240 ps on the way.
.ic v(clk2x_p)={0.516*vddlo} v(clk2x_n)={0.516*vddlo}
