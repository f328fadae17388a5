model clock: LO gate waveforms with the switch-gate load, codes 0, 8 and 15 at fLO 0.9 GHz and mid code at 0.5 GHz

.param code=8 fclk=1.8g duty=0.5
.param period={1/fclk} edge=37.5p swing=0.6
* as the clkgen bench: a zero-mean source crossing zero at the set duty, 1 nF blocks
.param middle={(duty*period-edge)/(period-2*edge)} centre={-swing*(2*middle-1)}
.param top={centre+swing} bottom={centre-swing}
.param lead={(1-middle)*edge} fall={middle*period+(1-2*middle)*edge/2} tail={period-middle*edge}
.func bit(c,k) {floor(c/2**k) - 2*floor(c/2**(k+1))}

* SUPPLY AND CONTROLS
* Every phase takes the same code, so a run gives each phase's step.
vlo vddlo 0 {vddlo}
ven en 0 {vddlo}
vt0 trim0 0 {vddlo*bit(code,0)}
vt1 trim1 0 {vddlo*bit(code,1)}
vt2 trim2 0 {vddlo*bit(code,2)}
vt3 trim3 0 {vddlo*bit(code,3)}
vt4 trim4 0 {vddlo*bit(code,0)}
vt5 trim5 0 {vddlo*bit(code,1)}
vt6 trim6 0 {vddlo*bit(code,2)}
vt7 trim7 0 {vddlo*bit(code,3)}
vt8 trim8 0 {vddlo*bit(code,0)}
vt9 trim9 0 {vddlo*bit(code,1)}
vt10 trim10 0 {vddlo*bit(code,2)}
vt11 trim11 0 {vddlo*bit(code,3)}
vt12 trim12 0 {vddlo*bit(code,0)}
vt13 trim13 0 {vddlo*bit(code,1)}
vt14 trim14 0 {vddlo*bit(code,2)}
vt15 trim15 0 {vddlo*bit(code,3)}

* CLOCK SOURCE
vsp sp 0 pwl(0 0 {lead} {top} {fall-edge/2} {top} {fall+edge/2} {bottom} {tail} {bottom} {period} 0) r=0
vsn sn 0 pwl(0 0 {lead} {-top} {fall-edge/2} {-top} {fall+edge/2} {-bottom} {tail} {-bottom} {period} 0) r=0
rsp sp bp 50
rsn sn bn 50
cbp bp clk2x_p 1n
cbn bn clk2x_n 1n

xdut clk2x_p clk2x_n en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11
+ trim12 trim13 trim14 trim15 lo0 lo1 lo2 lo3 vddlo 0 clkgen

* SWITCH-GATE LOAD
* as the clkgen bench: the three switches of a phase with their terminals at vcm, and the line
.subckt gateload lo src vss
xc1 src lo src vss sg13_lv_nmos w=168u l=0.13u ng=24
xmix src lo src vss sg13_lv_nmos w=112u l=0.13u ng=16
xc2 src lo src vss sg13_lv_nmos w=112u l=0.13u ng=16
xwire lo vss cparasitic c=60f
.ends
vsrc src 0 {0.23*vddlo}
xl0 lo0 src 0 gateload
xl1 lo1 src 0 gateload
xl2 lo2 src 0 gateload
xl3 lo3 src 0 gateload

.ic v(xdut.m_q)=0 v(xdut.m_qb)={vddlo} v(xdut.s_q)=0 v(xdut.s_qb)={vddlo}

.save v(clk2x_p) v(clk2x_n) v(lo0) v(lo1) v(lo2) v(lo3) v(vddlo)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* six LO periods at 0.9 GHz, five at 0.5 GHz
foreach c 8 0 15
  alterparam code = $c
  reset
  tran 1p 6.67n 0 2p
  wrdata clock_900_{$c}.txt v(clk2x_p) v(clk2x_n) v(lo0) v(lo1) v(lo2) v(lo3) v(vddlo)
  destroy all
end
alterparam code = 8
alterparam fclk = 1g
reset
tran 1p 10n 0 2p
wrdata clock_500_8.txt v(clk2x_p) v(clk2x_n) v(lo0) v(lo1) v(lo2) v(lo3) v(vddlo)
.endc
.end
