.subckt clkgen clk2x_p clk2x_n en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10
+ trim11 trim12 trim13 trim14 trim15 lo0 lo1 lo2 lo3 vddlo vss

* CELLS

.subckt clkgen_inv a y vdd vss wn=1u wp=2u ng=1
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}
.ends

* Clock devices sit next to the output, so the data input settles while the gate is off
.subckt clkgen_tinv a y c cb vdd vss wn=2u wp=4u
xn1 y c n vss sg13_lv_nmos w={wn} l=0.13u
xn2 n a vss vss sg13_lv_nmos w={wn} l=0.13u
xp1 y cb p vdd sg13_lv_pmos w={wp} l=0.13u
xp2 p a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends

* Differential static latch, transparent while c is high
.subckt clkgen_latch d db q qb c cb vdd vss
xd d qb c cb vdd vss clkgen_tinv wn=6u wp=12u           ; 4u, with the line drivers on q, cost 20 ps of pulse at slow
xdb db q c cb vdd vss clkgen_tinv wn=6u wp=12u
xkq q qb cb c vdd vss clkgen_tinv wn=4u wp=8u           ; regenerates within a half period at ss -40 C
xkqb qb q cb c vdd vss clkgen_tinv wn=4u wp=8u

* common-mode breaker
* With q and qb both high the stack pulls q low, with both low the other stack pulls qb high. In
* normal operation a stack conducts only while both nodes pass mid-supply together.
xbn1 q qb breakn vss sg13_lv_nmos w=2u l=0.13u          ; 1u with 2u keepers held the state 3.5 ns at slow
xbn2 breakn q vss vss sg13_lv_nmos w=2u l=0.13u
xbp1 qb q breakp vdd sg13_lv_pmos w=4u l=0.13u
xbp2 breakp qb vdd vdd sg13_lv_pmos w=4u l=0.13u
.ends

* Binary bank of identical units, each bit switched on the ground side so both edges see the
* whole capacitor. A finger of 0.5 um a unit keeps the off-state drain capacitance near a fifth
* of the unit.
.subckt clkgen_bank node t0 t1 t2 t3 vss
xc0 node b0 cap_cmim w=1.15u l=1.15u                     ; smallest unit over the kit's 1.3 um2 MIM area, 2.1 fF
xs0 b0 t0 vss vss sg13_lv_nmos w=0.5u l=0.13u           ; one 0.5u finger a unit
xc1a node b1 cap_cmim w=1.15u l=1.15u
xc1b node b1 cap_cmim w=1.15u l=1.15u
xs1 b1 t1 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xc2a node b2 cap_cmim w=1.15u l=1.15u
xc2b node b2 cap_cmim w=1.15u l=1.15u
xc2c node b2 cap_cmim w=1.15u l=1.15u
xc2d node b2 cap_cmim w=1.15u l=1.15u
xs2 b2 t2 vss vss sg13_lv_nmos w=2u l=0.13u ng=4
xc3a node b3 cap_cmim w=1.15u l=1.15u
xc3b node b3 cap_cmim w=1.15u l=1.15u
xc3c node b3 cap_cmim w=1.15u l=1.15u
xc3d node b3 cap_cmim w=1.15u l=1.15u
xc3e node b3 cap_cmim w=1.15u l=1.15u
xc3f node b3 cap_cmim w=1.15u l=1.15u
xc3g node b3 cap_cmim w=1.15u l=1.15u
xc3h node b3 cap_cmim w=1.15u l=1.15u
xs3 b3 t3 vss vss sg13_lv_nmos w=4u l=0.13u ng=8
.ends

* Gap units on one bottom plate
.subckt clkgen_gap node bottom
xc0 node bottom cap_cmim w=1.15u l=1.15u
xc1 node bottom cap_cmim w=1.15u l=1.15u
xc2 node bottom cap_cmim w=1.15u l=1.15u
xc3 node bottom cap_cmim w=1.15u l=1.15u
.ends

* Delay line on one 50% signal, inverting
* The bank hangs on the first node of a two-section RC. The second section (about 100 ps) sets the
* slope that the receiver sees, so the bank shifts the edge without changing its shape and the
* receiver's slope-dependent delay stays out of the step.
.subckt clkgen_line in out node t0 t1 t2 t3 vdd vss
xdrive in drive vdd vss clkgen_inv wn=12u wp=24u ng=4    ; on-resistance near a tenth of the rppd
xr1 drive node vss rppd w=1u l=4.1u b=0       ; 1.09 kohm, about 2.4 ps a unit at tt with the wiring
xbank node t0 t1 t2 t3 vss clkgen_bank
xr2 node slope vss rppd w=0.5u l=15u b=0     ; 7.8 kohm into the receiver's gate
xrx slope rx vdd vss clkgen_inv wn=2u wp=4u    ; small gate on the slope node
xsharp rx out vdd vss clkgen_inv wn=4u wp=8u ng=2   ; sharp edges into the gate
.ends

* One phase
* Both lines of a phase carry one code. The late input's line starts from the complement of the
* signal, so the rising and the falling edge of lo both come from a rising edge on a line node and
* the trim moves the whole pulse. The early side needs one more inversion, a falling edge. Its twin
* hangs on the late output, so both sharpening inverters drive an inverter of that size and their
* delays follow each other, and the gap units on the late line set the gap.
.subckt clkgen_phase late_bar early en lo t0 t1 t2 t3 vdd vss
xlate late_bar late late_node t0 t1 t2 t3 vdd vss clkgen_line
xearly early early_bar early_node t0 t1 t2 t3 vdd vss clkgen_line
xturn early_bar early_d vdd vss clkgen_inv wn=4u wp=8u ng=2   ; input load equal to the NAND's late input
xtwin late late_d vdd vss clkgen_inv wn=4u wp=8u ng=2    ; the turn inverter's load on the late output, output open

* gap units, always switched in
xgap late_node gap_bottom clkgen_gap                     ; four units, as five take the slow duty under 22%
xgs gap_bottom vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=4  ; same finger a unit as the bank

* NAND3, en at the bottom of the stack
xna nand late n1 vss sg13_lv_nmos w=6u l=0.13u ng=2      ; stack of three against the 8u pull-up
xnb n1 early_d n2 vss sg13_lv_nmos w=6u l=0.13u ng=2
xne n2 en vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xpa nand late vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xpb nand early_d vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4   ; fast rise, so the turn inverter is the only excess
xpe nand en vdd vdd sg13_lv_pmos w=1u l=0.13u            ; holds nand high while en is low

* tapered drivers
xd1 nand s1 vdd vss clkgen_inv wn=4u wp=8u ng=2          ; fanout near four up to the switch gates
xd2 s1 s2 vdd vss clkgen_inv wn=16u wp=32u ng=8
xd3 s2 lo vdd vss clkgen_inv wn=64u wp=112u ng=16       ; about 1 pF of switch gates and line
.ends

* TERMINATION
xtermp clk2x_p tap vss rppd w=10u l=1.65u b=0           ; 50 ohm a side
xtermn clk2x_n tap vss rppd w=10u l=1.65u b=0
xtap tap vss cap_cmim w=20u l=20u                       ; 0.6 pF common-mode tap

* INPUT BUFFER
* Each first stage is self-biased through its own feedback resistor, so its input rests at its own
* threshold and the duty holds over process. en is kept out of this stack.
xfpa fp clk2x_p vss vss sg13_lv_nmos w=3u l=0.13u       ; threshold near mid-supply with the 6u PMOS
xfpp fp clk2x_p vddlo vddlo sg13_lv_pmos w=6u l=0.13u
xrfp fp clk2x_p vss rppd w=0.5u l=38u b=0               ; 20 kohm, far above the 50 ohm source
xfna fn clk2x_n vss vss sg13_lv_nmos w=3u l=0.13u
xfnp fn clk2x_n vddlo vddlo sg13_lv_pmos w=6u l=0.13u
xrfn fn clk2x_n vss rppd w=0.5u l=38u b=0

* cross-coupled chains
xbp1 fp gp vddlo vss clkgen_inv wn=4u wp=8u ng=2
xbn1 fn gn vddlo vss clkgen_inv wn=4u wp=8u ng=2
xxg1 gp gn vddlo vss clkgen_inv wn=1u wp=2u             ; a quarter of the chain, pulls the crossings together
xxg2 gn gp vddlo vss clkgen_inv wn=1u wp=2u
xbp2 gp ckb vddlo vss clkgen_inv wn=10u wp=20u ng=4     ; eight tristate clock gates of 6u and 4u
xbn2 gn ck vddlo vss clkgen_inv wn=10u wp=20u ng=4
xxc1 ckb ck vddlo vss clkgen_inv wn=3u wp=6u            ; a third of the last stage
xxc2 ck ckb vddlo vss clkgen_inv wn=3u wp=6u

* DIVIDER
xmaster s_qb s_q m_q m_qb ck ckb vddlo vss clkgen_latch
xslave m_q m_qb s_q s_qb ckb ck vddlo vss clkgen_latch

* two-stage output buffers keep the line drivers off the latch nodes
xoi1 m_q i1 vddlo vss clkgen_inv wn=2u wp=4u            ; light load on the latch node
xoi2 i1 i vddlo vss clkgen_inv wn=8u wp=16u ng=4        ; two line drivers of 36u
xoib1 m_qb ib1 vddlo vss clkgen_inv wn=2u wp=4u
xoib2 ib1 ib vddlo vss clkgen_inv wn=8u wp=16u ng=4
xoq1 s_q q1 vddlo vss clkgen_inv wn=2u wp=4u
xoq2 q1 q vddlo vss clkgen_inv wn=8u wp=16u ng=4
xoqb1 s_qb qb1 vddlo vss clkgen_inv wn=2u wp=4u
xoqb2 qb1 qb vddlo vss clkgen_inv wn=8u wp=16u ng=4

* PHASES
* lo0 = i and qb, lo1 = q and i, lo2 = ib and q, lo3 = qb and ib; the first input is the late one
xp0 ib qb en lo0 trim0 trim1 trim2 trim3 vddlo vss clkgen_phase
xp1 qb i en lo1 trim4 trim5 trim6 trim7 vddlo vss clkgen_phase
xp2 i q en lo2 trim8 trim9 trim10 trim11 vddlo vss clkgen_phase
xp3 q ib en lo3 trim12 trim13 trim14 trim15 vddlo vss clkgen_phase
.ends
