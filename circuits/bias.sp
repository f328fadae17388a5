* bias
.subckt bias en ib_i ib_q vcm vclamp rdyb vdda vss

* ENABLE
XMenp enb en vdda vdda sg13_lv_pmos w=1u l=0.13u
XMenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
XMoffp pg en vdda vdda sg13_lv_pmos w=1u l=0.13u    ; holds the mirror gates off while en is low
XMoffn na enb vss vss sg13_lv_nmos w=1u l=0.13u

* REFERENCE
* Beta multiplier with K = 4 at about 10 uA a branch. Long channels keep the 5:1 output ratio
* close at the 0.5 to 0.7 V that the bbamp diode leaves on the outputs.
XMpa na pg vdda vdda sg13_lv_pmos w=4u l=1u ng=2
XMpb pg pg vdda vdda sg13_lv_pmos w=4u l=1u ng=2
XMna na na vss vss sg13_lv_nmos w=4u l=1u ng=2    ; unit 2u/1u finger
XMnb pg na rs vss sg13_lv_nmos w=16u l=1u ng=8    ; 4 units
XRs rs vss vss rppd w=1u l=36u    ; 9.4 kohm sets 10 uA at tt

* START-UP
* The weak pull-up costs 0.6 uA while en is high. Once na rises, XMsn pulls x low and XMst lets go of pg.
XMsp x enb vdda vdda sg13_lv_pmos w=0.15u l=10u
XMsn x na vss vss sg13_lv_nmos w=1u l=1u
XMsr x enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMst pg x vss vss sg13_lv_nmos w=1u l=0.5u

* OUTPUT MIRRORS
XMoi ib_i na vss vss sg13_lv_nmos w=20u l=1u ng=10    ; 10 units, 50 uA
XMoq ib_q na vss vss sg13_lv_nmos w=20u l=1u ng=10

* COMMON-MODE DIVIDER
* 0.23 of vdda from 2.5 kohm, 85 uA at tt. The switch is wide so that its on-resistance stays under 1% of XRt.
XMvs vt enb vdda vdda sg13_lv_pmos w=10u l=0.13u ng=2
XRt vt vcm vss rppd w=1u l=40u
XRb vcm vss vss rppd w=1u l=12u
XCv vcm vss cap_cmim w=100u l=100u    ; 15 pF against kickback through the rf tie

* READY DELAY
* A 1/8 copy of the reference current charges XCd, so the delay runs only once the reference is up.
XMpd dly pg vdda vdda sg13_lv_pmos w=0.5u l=1u
XMdr dly enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XCd dly vss cap_cmim w=55u l=55u    ; 4.5 pF, about 2 us to the inverter threshold
XMi1p s1 dly vdda vdda sg13_lv_pmos w=0.3u l=1u    ; long channels limit the crowbar current on the slow ramp
XMi1n s1 dly vss vss sg13_lv_nmos w=0.3u l=1u
XMi2p s2 s1 vdda vdda sg13_lv_pmos w=1u l=0.13u
XMi2n s2 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMi3p rdyb s2 vdda vdda sg13_lv_pmos w=4u l=0.13u    ; drives the clamp gates of both bbamps
XMi3n rdyb s2 vss vss sg13_lv_nmos w=2u l=0.13u

* CLAMP LEVEL
* With the LO held, the clamps charge the 1 nF off-chip rf block through the mixer switch and Rm.
* They take that charge from this divider of a tenth of the impedance, on from en until ready, so
* vcm stays unloaded. The switch opens only after rdyb falls, so the clamps never see vclamp move.
XMga g en gm vss sg13_lv_nmos w=1u l=0.13u    ; NAND of en and rdyb, small because it drives one gate
XMgb gm rdyb vss vss sg13_lv_nmos w=1u l=0.13u
XMgc g en vdda vdda sg13_lv_pmos w=0.5u l=0.13u
XMgd g rdyb vdda vdda sg13_lv_pmos w=0.5u l=0.13u
XMcs ct g vdda vdda sg13_lv_pmos w=80u l=0.13u ng=16    ; 27 ohm at tt, 0.9 mA
XRct ct vclamp vss rppd w=10u l=39u    ; XRt over 10, less the switch
XRcb vclamp vss vss rppd w=10u l=12u    ; XRb over 10

.ends bias
