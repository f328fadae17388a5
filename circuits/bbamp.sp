* bbamp
.subckt bbamp vg_p vg_n out_p out_n fb_p fb_n vcm vclamp ib rdyb g0 g1 g2 g3 vdda vss

* BIAS MIRROR
XMb ib ib vdda vdda sg13_lv_pmos w=30u l=0.4u ng=6    ; 50 uA reference

* INPUT STAGE
XMt tail ib vdda vdda sg13_lv_pmos w=480u l=0.4u ng=96    ; 0.8 mA
XM1p d1p vg_p tail tail sg13_lv_pmos w=240u l=0.3u ng=48    ; near weak inversion, for headroom at slow
XM1n d1n vg_n tail tail sg13_lv_pmos w=240u l=0.3u ng=48
XM3fp d1p bfix vss vss sg13_lv_nmos w=48u l=0.5u ng=24    ; fixed part of the load, 0.3 mA
XM3fn d1n bfix vss vss sg13_lv_nmos w=48u l=0.5u ng=24
XM3cp d1p bcm vss vss sg13_lv_nmos w=16u l=0.5u ng=8    ; common-mode controlled part, 0.1 mA
XM3cn d1n bcm vss vss sg13_lv_nmos w=16u l=0.5u ng=8

* LATCH BREAKER
* With the inputs near vdda the pair is off, the outputs and, through Rf, the inputs stay high, and
* the error amplifier steers all of its tail away from bcm. XMdd then lets trip rise, and XMx pull
* the outputs down until bcm conducts again. XMx are off in normal operation, and rdyb holds trip
* low through power-down and start-up, where the clamps set the outputs.
XMdu trip ib vdda vdda sg13_lv_pmos w=2.5u l=0.4u    ; 4.7 uA at tt, a third of what XMdd sinks at balance
XMdr trip rdyb vss vss sg13_lv_nmos w=0.5u l=0.13u    ; minimum size, only holds the gates
XMdd trip bcm vss vss sg13_lv_nmos w=2u l=0.5u    ; a quarter of XM7a
XMxp out_p trip vss vss sg13_lv_nmos w=12u l=0.13u ng=4    ; outruns XM4 at every corner
XMxn out_n trip vss vss sg13_lv_nmos w=12u l=0.13u ng=4

* OUTPUT STAGE
XMs sw soft vdda vdda sg13_lv_pmos w=320u l=0.13u ng=64    ; opens the loads while rdyb is high, 8 mV drop
* Ramp the load current over about 200 ns after release, so the outputs start low, where the
* PMOS pair and the error amplifier still work, and never race up into the state with the inputs high.
XRd rdyb soft vss rppd w=0.5u l=192u    ; 100 kohm
XCd soft vss cap_cmim w=37u l=37u    ; 2 pF
XM4p out_p ib sw vdda sg13_lv_pmos w=480u l=0.4u ng=96    ; 0.73 mA
XM4n out_n ib sw vdda sg13_lv_pmos w=480u l=0.4u ng=96
* XM2 has the length and current density of XM3f, so d1 sits at the voltage of bfix at every corner.
* The fixed load then mirrors exactly, which keeps the output common mode within 6 mV of vcm.
XM2p out_p d1p vss vss sg13_lv_nmos w=112u l=0.5u ng=56
XM2n out_n d1n vss vss sg13_lv_nmos w=112u l=0.5u ng=56

* MILLER COMPENSATION
* The zero of Rz (1.6 kohm) and Cc (1.02 pF) sits near 100 MHz, at the loop crossing, and
* takes back the phase of the output pole and of the Rf-Cvg lag in the loop.
XRzp d1p zp vss rsil w=1u l=230u
XRzn d1n zn vss rsil w=1u l=230u
XCcp zp out_p cap_cmim w=26u l=26u    ; for the differential margin at ss_bcs
XCcn zn out_n cap_cmim w=26u l=26u

* COMMON-MODE FEEDBACK
XRsp fb_p cms vss rppd w=0.5u l=38u
XRsn fb_n cms vss rppd w=0.5u l=38u
XCsp fb_p cms cap_cmim w=14u l=14u    ; 0.3 pF, cancels the pole of the sense node
XCsn fb_n cms cap_cmim w=14u l=14u
XMet etail ib vdda vdda sg13_lv_pmos w=60u l=0.4u ng=12    ; 100 uA
XMea bcm cms etail etail sg13_lv_pmos w=40u l=0.3u ng=8
XMeb eb vcm etail etail sg13_lv_pmos w=40u l=0.3u ng=8
XM7a bcm bcm vss vss sg13_lv_nmos w=8u l=0.5u ng=4    ; XM3c is 2 of these, which sets the CM loop gain
XM7b eb eb vss vss sg13_lv_nmos w=8u l=0.5u ng=4
* XMq puts the drain of XMf where the tail sits (vcm plus a pair Vgs), so XMf and XMt see the same
* Vds and the fixed load follows the tail current over the corners.
XMf fq ib vdda vdda sg13_lv_pmos w=30u l=0.4u ng=6    ; 50 uA for the fixed load
XMq bfix vcm fq fq sg13_lv_pmos w=30u l=0.3u ng=6    ; current density of XM1
XM7f bfix bfix vss vss sg13_lv_nmos w=8u l=0.5u ng=4

* FEEDBACK NETWORK
* At mid code the branches of g0 to g2 are in, and with them Rf and Cf make 891.6 ohm and 5.96 pF.
XRfp vg_p fb_n vss rsil w=2u l=297.25u    ; 1035 ohm, 1.160 times the mid-code network
XRfn vg_n fb_p vss rsil w=2u l=297.25u
XCfp vg_p fb_n cap_cmim w=58.48u l=58.48u    ; 5.14 pF, Rf Cf 5.32 ns
XCfn vg_n fb_p cap_cmim w=58.48u l=58.48u

* GAIN TRIM
* Each branch is R and C in parallel with the time constant of Rf Cf, so the code moves the gain
* and not the pole. A set bit opens its switch, the feedback conductance falls and the gain rises.
* The branch of g0 carries 2.29% of the conductance of Rf, which gives steps of 0.14 to 0.19 dB.
* The branches are built of equal bars in series (8, 4, 2, 1), so even the head resistance is
* binary. A chain of N bars acts as if (N^2 - 1) / 6N^2 of its capacitance to the substrate were
* negative and across it, and its Ct carries that amount on top. The switch widths scale with
* the bit as well, so Ron is the same small fraction of every branch.

* gate drivers, static
XMgp0 on0 g0 vdda vdda sg13_lv_pmos w=1u l=0.13u
XMgn0 on0 g0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMgp1 on1 g1 vdda vdda sg13_lv_pmos w=1u l=0.13u
XMgn1 on1 g1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMgp2 on2 g2 vdda vdda sg13_lv_pmos w=1u l=0.13u
XMgn2 on2 g2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMgp3 on3 g3 vdda vdda sg13_lv_pmos w=1u l=0.13u
XMgn3 on3 g3 vss vss sg13_lv_nmos w=0.5u l=0.13u

* branches across Rfp
XRtp3 fb_n tp3 vss rsil w=0.5u l=415.83u    ; 5616 ohm a bar
XCtp3 fb_n tp3 cap_cmim w=25.14u l=25.14u    ; 952 fF
XMtp3 tp3 on3 vg_p vss sg13_lv_nmos w=32u l=0.13u ng=8    ; Ron 0.65% of its branch at tt, 1.25% at slow
XRtp2a fb_n tp2a vss rsil w=0.5u l=415.83u
XRtp2b tp2a tp2 vss rsil w=0.5u l=415.83u
XCtp2 fb_n tp2 cap_cmim w=17.95u l=17.95u    ; 486 fF, 10 fF of it for the bars
XMtp2 tp2 on2 vg_p vss sg13_lv_nmos w=16u l=0.13u ng=4
XRtp1a fb_n tp1a vss rsil w=0.5u l=415.83u
XRtp1b tp1a tp1b vss rsil w=0.5u l=415.83u
XRtp1c tp1b tp1c vss rsil w=0.5u l=415.83u
XRtp1d tp1c tp1 vss rsil w=0.5u l=415.83u
XCtp1 fb_n tp1 cap_cmim w=13.18u l=13.18u    ; 263 fF, 25 fF of it for the bars
XMtp1 tp1 on1 vg_p vss sg13_lv_nmos w=8u l=0.13u ng=2
XRtp0a fb_n tp0a vss rsil w=0.5u l=415.83u
XRtp0b tp0a tp0b vss rsil w=0.5u l=415.83u
XRtp0c tp0b tp0c vss rsil w=0.5u l=415.83u
XRtp0d tp0c tp0d vss rsil w=0.5u l=415.83u
XRtp0e tp0d tp0e vss rsil w=0.5u l=415.83u
XRtp0f tp0e tp0f vss rsil w=0.5u l=415.83u
XRtp0g tp0f tp0g vss rsil w=0.5u l=415.83u
XRtp0h tp0g tp0 vss rsil w=0.5u l=415.83u
XCtp0 fb_n tp0 cap_cmim w=10.62u l=10.62u    ; 171 fF, 52 fF of it for the bars
XMtp0 tp0 on0 vg_p vss sg13_lv_nmos w=4u l=0.13u

* branches across Rfn
XRtn3 fb_p tn3 vss rsil w=0.5u l=415.83u
XCtn3 fb_p tn3 cap_cmim w=25.14u l=25.14u
XMtn3 tn3 on3 vg_n vss sg13_lv_nmos w=32u l=0.13u ng=8
XRtn2a fb_p tn2a vss rsil w=0.5u l=415.83u
XRtn2b tn2a tn2 vss rsil w=0.5u l=415.83u
XCtn2 fb_p tn2 cap_cmim w=17.95u l=17.95u
XMtn2 tn2 on2 vg_n vss sg13_lv_nmos w=16u l=0.13u ng=4
XRtn1a fb_p tn1a vss rsil w=0.5u l=415.83u
XRtn1b tn1a tn1b vss rsil w=0.5u l=415.83u
XRtn1c tn1b tn1c vss rsil w=0.5u l=415.83u
XRtn1d tn1c tn1 vss rsil w=0.5u l=415.83u
XCtn1 fb_p tn1 cap_cmim w=13.18u l=13.18u
XMtn1 tn1 on1 vg_n vss sg13_lv_nmos w=8u l=0.13u ng=2
XRtn0a fb_p tn0a vss rsil w=0.5u l=415.83u
XRtn0b tn0a tn0b vss rsil w=0.5u l=415.83u
XRtn0c tn0b tn0c vss rsil w=0.5u l=415.83u
XRtn0d tn0c tn0d vss rsil w=0.5u l=415.83u
XRtn0e tn0d tn0e vss rsil w=0.5u l=415.83u
XRtn0f tn0e tn0f vss rsil w=0.5u l=415.83u
XRtn0g tn0f tn0g vss rsil w=0.5u l=415.83u
XRtn0h tn0g tn0 vss rsil w=0.5u l=415.83u
XCtn0 fb_p tn0 cap_cmim w=10.62u l=10.62u
XMtn0 tn0 on0 vg_n vss sg13_lv_nmos w=4u l=0.13u

* START-UP CLAMPS
XMkp vg_p rdyb vclamp vss sg13_lv_nmos w=8u l=0.13u ng=2    ; charges the rf block through the held mixer switch
XMkn vg_n rdyb vclamp vss sg13_lv_nmos w=8u l=0.13u ng=2
XMop out_p rdyb vclamp vss sg13_lv_nmos w=2u l=0.13u
XMon out_n rdyb vclamp vss sg13_lv_nmos w=2u l=0.13u
XMhp d1p rdyb vss vss sg13_lv_nmos w=2u l=0.13u
XMhn d1n rdyb vss vss sg13_lv_nmos w=2u l=0.13u

.ends bbamp
