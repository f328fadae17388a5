clkgen bench, codes 0 to 15 at fLO 1.0 GHz, code pairs, clk2x duty 49.5 and 50.5%, divider start and power at fLO 0.9 GHz

.include ../circuits/clkgen.sp

.param code=8 fclk=2g duty=0.5
.param shift0=0 shift1=0 shift2=0 shift3=0
.param period={1/fclk} edge=37.5p swing=0.6
* Duty is set at the zero crossing of a zero-mean wave, so the DC blocks do not pull it towards 50%.
* middle is the duty at the mid level of the trapezoid, centre its offset.
.param middle={(duty*period-edge)/(period-2*edge)} centre={-swing*(2*middle-1)}
.param top={centre+swing} bottom={centre-swing}
.param lead={(1-middle)*edge} fall={middle*period+(1-2*middle)*edge/2} tail={period-middle*edge}
.func bit(c,k) {floor(c/2**k) - 2*floor(c/2**(k+1))}

* divider state at t = 0 and the enable step: 0 defined state, 1 common-mode state, 2 mid-supply and en low until en_time
.param start=0 en_time=1n
.param master_q={start == 0 ? 0 : (start == 1 ? vddlo : vddlo/2)}
.param master_qb={start == 2 ? vddlo/2 : vddlo}
.param slave_q={start == 2 ? vddlo/2 : 0}
.param slave_qb={start == 0 ? vddlo : (start == 1 ? 0 : vddlo/2)}
.param en_low={start == 2 ? 0 : vddlo}

* SUPPLY AND CONTROLS
vlo vddlo 0 {vddlo}
ven en 0 pwl(0 {en_low} {en_time} {en_low} {en_time+50p} {vddlo})
vt0 trim0 0 {vddlo*bit(code+shift0,0)}
vt1 trim1 0 {vddlo*bit(code+shift0,1)}
vt2 trim2 0 {vddlo*bit(code+shift0,2)}
vt3 trim3 0 {vddlo*bit(code+shift0,3)}
vt4 trim4 0 {vddlo*bit(code+shift1,0)}
vt5 trim5 0 {vddlo*bit(code+shift1,1)}
vt6 trim6 0 {vddlo*bit(code+shift1,2)}
vt7 trim7 0 {vddlo*bit(code+shift1,3)}
vt8 trim8 0 {vddlo*bit(code+shift2,0)}
vt9 trim9 0 {vddlo*bit(code+shift2,1)}
vt10 trim10 0 {vddlo*bit(code+shift2,2)}
vt11 trim11 0 {vddlo*bit(code+shift2,3)}
vt12 trim12 0 {vddlo*bit(code+shift3,0)}
vt13 trim13 0 {vddlo*bit(code+shift3,1)}
vt14 trim14 0 {vddlo*bit(code+shift3,2)}
vt15 trim15 0 {vddlo*bit(code+shift3,3)}

* CLOCK SOURCE
* The waveform starts at its mean on a rising zero crossing, so the DC blocks start charged and need no settling
vsp sp 0 pwl(0 0 {lead} {top} {fall-edge/2} {top} {fall+edge/2} {bottom} {tail} {bottom} {period} 0) r=0
vsn sn 0 pwl(0 0 {lead} {-top} {fall-edge/2} {-top} {fall+edge/2} {-bottom} {tail} {-bottom} {period} 0) r=0
rsp sp bp 50
rsn sn bn 50
* 1 nF blocks as in the application. With 10 pF the 1 ns time constant kept the clk2x duty and the
* phase widths settling through the whole 6 ns record.
cbp bp clk2x_p 1n
cbn bn clk2x_n 1n

* DEVICE UNDER TEST
xdut clk2x_p clk2x_n en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11
+ trim12 trim13 trim14 trim15 lo0 lo1 lo2 lo3 vddlo 0 clkgen

* SWITCH-GATE LOAD
.subckt gateload lo src vss
xc1 src lo src vss sg13_lv_nmos w=168u l=0.13u ng=24
xmix src lo src vss sg13_lv_nmos w=112u l=0.13u ng=16
xc2 src lo src vss sg13_lv_nmos w=112u l=0.13u ng=16
xwire lo vss cparasitic c=60f
.ends
vsrc src 0 0.28
xl0 lo0 src 0 gateload
xl1 lo1 src 0 gateload
xl2 lo2 src 0 gateload
xl3 lo3 src 0 gateload

* CONDUCTION LEVEL
* A diode-connected switch device at 100 nA W/L with its source at vcm = 0.23 VDD gives vcm + Vt
* with body effect at the corner. The width above this level is recorded beside the VDD/2 width.
vcm cm 0 {0.23*vddlo}
ivt 0 vton 7.7u
xvt vton vton cm 0 sg13_lv_nmos w=10u l=0.13u

* The divider starts in a defined state unless a start case sets another
.ic v(xdut.m_q)={master_q} v(xdut.m_qb)={master_qb} v(xdut.s_q)={slave_q} v(xdut.s_qb)={slave_qb}

.save v(clk2x_p) v(clk2x_n) v(lo0) v(lo1) v(lo2) v(lo3) v(vddlo) v(vton) v(en) i(vlo)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* trim codes at fLO 1.0 GHz
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $c
  reset
  tran 1p 6n 0 2p
  wrdata code{$c}.txt v(clk2x_p) v(clk2x_n) v(lo0) v(lo1) v(lo2) v(lo3) v(vddlo) v(vton)
  destroy all
end

* neighbouring phases n codes apart, mid code against mid code + n, so over the two runs every
* neighbouring pair is met in both orders
alterparam code = 8
foreach n 1 2 3
  alterparam shift0 = 0
  alterparam shift1 = $n
  alterparam shift2 = 0
  alterparam shift3 = $n
  reset
  tran 1p 6n 0 2p
  wrdata pair{$n}even.txt v(clk2x_p) v(clk2x_n) v(lo0) v(lo1) v(lo2) v(lo3) v(vddlo) v(vton)
  destroy all
  alterparam shift0 = $n
  alterparam shift1 = 0
  alterparam shift2 = $n
  alterparam shift3 = 0
  reset
  tran 1p 6n 0 2p
  wrdata pair{$n}odd.txt v(clk2x_p) v(clk2x_n) v(lo0) v(lo1) v(lo2) v(lo3) v(vddlo) v(vton)
  destroy all
end
alterparam shift0 = 0
alterparam shift1 = 0
alterparam shift2 = 0
alterparam shift3 = 0

* clk2x duty at both ends of the port range, mid code; the 50% record is code8
alterparam duty = 0.495
reset
tran 1p 6n 0 2p
wrdata duty495.txt v(clk2x_p) v(clk2x_n) v(lo0) v(lo1) v(lo2) v(lo3) v(vddlo) v(vton)
destroy all

alterparam duty = 0.505
reset
tran 1p 6n 0 2p
wrdata duty505.txt v(clk2x_p) v(clk2x_n) v(lo0) v(lo1) v(lo2) v(lo3) v(vddlo) v(vton)
destroy all
alterparam duty = 0.5

* divider start from the common-mode state, en high
alterparam start = 1
reset
tran 1p 10n 0 2p
wrdata start_common.txt v(clk2x_p) v(clk2x_n) v(lo0) v(lo1) v(lo2) v(lo3) v(vddlo) v(vton) v(en)
destroy all

* divider start from mid-supply, where an operating point with the clock held lands, and en rising at 1 ns
alterparam start = 2
reset
tran 1p 10n 0 2p
wrdata start_enable.txt v(clk2x_p) v(clk2x_n) v(lo0) v(lo1) v(lo2) v(lo3) v(vddlo) v(vton) v(en)
destroy all
alterparam start = 0

* supply power at fLO 0.9 GHz
alterparam fclk = 1.8g
reset
tran 1p 6n 0 2p
wrdata power.txt v(clk2x_p) v(clk2x_n) v(lo0) v(lo1) v(lo2) v(lo3) v(vddlo) v(vton) i(vlo)
.endc

.end
