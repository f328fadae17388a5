clkgen_width bench: phase widths at VDD/2 at fLO 1.0 GHz and mid code, switch-gate load

.include ../circuits/clkgen.sp

.param code=8 fclk=2g duty=0.5
.param period={1/fclk} edge=37.5p swing=0.6
* Duty is set at the zero crossing of a zero-mean wave, as in the clkgen bench of the receiver.
.param middle={(duty*period-edge)/(period-2*edge)} centre={-swing*(2*middle-1)}
.param top={centre+swing} bottom={centre-swing}
.param lead={(1-middle)*edge} fall={middle*period+(1-2*middle)*edge/2} tail={period-middle*edge}
.func bit(c,k) {floor(c/2**k) - 2*floor(c/2**(k+1))}

* SUPPLY AND CONTROLS
vlo vddlo 0 {vdd}
ven en 0 {vdd}
vt0 trim0 0 {vdd*bit(code,0)}
vt1 trim1 0 {vdd*bit(code,1)}
vt2 trim2 0 {vdd*bit(code,2)}
vt3 trim3 0 {vdd*bit(code,3)}
vt4 trim4 0 {vdd*bit(code,0)}
vt5 trim5 0 {vdd*bit(code,1)}
vt6 trim6 0 {vdd*bit(code,2)}
vt7 trim7 0 {vdd*bit(code,3)}
vt8 trim8 0 {vdd*bit(code,0)}
vt9 trim9 0 {vdd*bit(code,1)}
vt10 trim10 0 {vdd*bit(code,2)}
vt11 trim11 0 {vdd*bit(code,3)}
vt12 trim12 0 {vdd*bit(code,0)}
vt13 trim13 0 {vdd*bit(code,1)}
vt14 trim14 0 {vdd*bit(code,2)}
vt15 trim15 0 {vdd*bit(code,3)}

* CLOCK SOURCE
vsp sp 0 pwl(0 0 {lead} {top} {fall-edge/2} {top} {fall+edge/2} {bottom} {tail} {bottom} {period} 0) r=0
vsn sn 0 pwl(0 0 {lead} {-top} {fall-edge/2} {-top} {fall+edge/2} {-bottom} {tail} {-bottom} {period} 0) r=0
rsp sp bp 50
rsn sn bn 50
cbp bp clk2x_p 1n
cbn bn clk2x_n 1n

* DEVICE UNDER TEST
xdut clk2x_p clk2x_n en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11
+ trim12 trim13 trim14 trim15 lo0 lo1 lo2 lo3 vddlo 0 clkgen

* SWITCH-GATE LOAD
* The three switches of one swbank column and the 60 fF of its phase line, as in the clkgen bench
.subckt gateload lo src vss
xc1 src lo src vss sg13_lv_nmos w=168u l=0.13u ng=24
xmix src lo src vss sg13_lv_nmos w=112u l=0.13u ng=16
xc2 src lo src vss sg13_lv_nmos w=112u l=0.13u ng=16
xwire lo vss cparasitic c=60f
.ends
vsrc src 0 {0.23*vdd}
xl0 lo0 src 0 gateload
xl1 lo1 src 0 gateload
xl2 lo2 src 0 gateload
xl3 lo3 src 0 gateload

* CONDUCTION LEVEL
vcm cm 0 {0.23*vdd}
ivt 0 vton 7.7u
xvt vton vton cm 0 sg13_lv_nmos w=10u l=0.13u

* divider in a defined state at t = 0
.ic v(xdut.m_q)=0 v(xdut.m_qb)={vdd} v(xdut.s_q)=0 v(xdut.s_qb)={vdd}

.save v(clk2x_p) v(clk2x_n) v(lo0) v(lo1) v(lo2) v(lo3) v(vddlo) v(vton)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1p 6n 0 2p
wrdata width.txt v(clk2x_p) v(clk2x_n) v(lo0) v(lo1) v(lo2) v(lo3) v(vddlo) v(vton)
.endc

.end
