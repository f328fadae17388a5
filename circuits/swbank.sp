* swbank
.subckt swbank rf lo0 lo1 lo2 lo3 vgi_p vgi_n vgq_p vgq_n c1_0 c1_1 c1_2 c1_3 c2_0 c2_1 c2_2 c2_3 vcm vss

* SHARED KERNEL RESISTORS
* Rm = Rn, one each for all four paths, so their mismatch stays out of the I/Q balance
XRm rf z vss rsil w=10u l=50u    ; 35 ohm, Rm + Ron near 50 ohm
XRn rf y vss rsil w=10u l=50u    ; equal to Rm for the notch subtraction

* RF TIE TO VCM
XRtie rf vcm vss rppd w=0.5u l=38u    ; 20 kohm holds rf at vcm while en is low

* C1 SWITCHES
* Ron W is near 1.7 kohm um at ss, -40 C with 0.25 V on the source, so 168 um gives 10 ohm there
XMc1_0 rf lo0 c1_0 vss sg13_lv_nmos w=168u l=0.13u ng=24
XMc1_1 rf lo1 c1_1 vss sg13_lv_nmos w=168u l=0.13u ng=24
XMc1_2 rf lo2 c1_2 vss sg13_lv_nmos w=168u l=0.13u ng=24
XMc1_3 rf lo3 c1_3 vss sg13_lv_nmos w=168u l=0.13u ng=24

* MIXER SWITCHES
* 112 um gives 15 ohm at slow, and each is the same size as its C2 switch
XMm_0 z lo0 vgi_p vss sg13_lv_nmos w=112u l=0.13u ng=16
XMm_1 z lo1 vgq_p vss sg13_lv_nmos w=112u l=0.13u ng=16
XMm_2 z lo2 vgi_n vss sg13_lv_nmos w=112u l=0.13u ng=16
XMm_3 z lo3 vgq_n vss sg13_lv_nmos w=112u l=0.13u ng=16

* C2 SWITCHES
XMc2_0 y lo0 c2_0 vss sg13_lv_nmos w=112u l=0.13u ng=16
XMc2_1 y lo1 c2_1 vss sg13_lv_nmos w=112u l=0.13u ng=16
XMc2_2 y lo2 c2_2 vss sg13_lv_nmos w=112u l=0.13u ng=16
XMc2_3 y lo3 c2_3 vss sg13_lv_nmos w=112u l=0.13u ng=16

* WIRE LOADS
* None are estimated here. The receiver benches simulate the drawn cell, whose extraction carries them.

.ends swbank
