model amp: bbamp open loop with its real load, and its feedback network, at mid code

* SUPPLIES
Vvdda vdda 0 dc {vdd}
Vamp vamp 0 dc {vdd}

* BIAS
* The second mirror output feeds the amplifier whose feedback network is measured.
Xbias vdda ib ib_net vcm vclamp rdyb vdda 0 bias    ; en high

* CLOSED LOOP
* As in bbamp_gain: a source that follows rf through four times Rm and a quarter of a mixer switch,
* Cvg from the capbank, the next-stage load and the wire loads of quirnel_rx. The amplifier's own
* gain is its output over its input, read inside the closed loop, so the feedback network and the
* load that it drives are both in it.
Vsig_p src_p vcm dc 0 ac 0.5
Vsig_n src_n vcm dc 0 ac 0.5 180
XRsrc_p src_p path_p 0 rsil w=10u l=200u
XRsrc_n src_n path_n 0 rsil w=10u l=200u
XMsrc_p path_p vdda vg_p 0 sg13_lv_nmos w=28u l=0.13u ng=4
XMsrc_n path_n vdda vg_n 0 sg13_lv_nmos w=28u l=0.13u ng=4
Xcap c1_0 c1_1 c1_2 c1_3 c2_0 c2_1 c2_2 c2_3 vg_p vg_n vgq_p vgq_n 0 capbank
Rhold1_0 c1_0 vcm 1g
Rhold1_1 c1_1 vcm 1g
Rhold1_2 c1_2 vcm 1g
Rhold1_3 c1_3 vcm 1g
Rhold2_0 c2_0 vcm 1g
Rhold2_1 c2_1 vcm 1g
Rhold2_2 c2_2 vcm 1g
Rhold2_3 c2_3 vcm 1g
Rholdq_p vgq_p vcm 1g
Rholdq_n vgq_n vcm 1g
Xamp vg_p vg_n out_p out_n out_p out_n vcm vclamp ib rdyb 0 0 0 vamp vamp 0 bbamp    ; mid code
Cload_p out_p 0 2p
Cload_n out_n 0 2p
Rload out_p out_n 20k
XCvg_p vg_p 0 cparasitic c=50f
XCvg_n vg_n 0 cparasitic c=50f
XCout_p out_p 0 cparasitic c=30f
XCout_n out_n 0 cparasitic c=30f

* FEEDBACK NETWORK
* A second amplifier with its inputs and feedback pins on sources at vcm and its outputs free. The
* drive on net_p returns through Rf, Cf and the trim branches into the source on fbn_n alone.
.param vcm_level={0.23*vdd}
Vnet_p net_p 0 dc {vcm_level} ac 0
Vnet_n net_n 0 dc {vcm_level}
Vfbn_p fbn_p 0 dc {vcm_level}
Vfbn_n fbn_n 0 dc {vcm_level}
Xnet net_p net_n netout_p netout_n fbn_p fbn_n vcm vclamp ib_net rdyb 0 0 0 vamp vamp 0 bbamp    ; mid code

.nodeset v(vg_p)={0.23*vdd} v(vg_n)={0.23*vdd} v(out_p)={0.23*vdd} v(out_n)={0.23*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

op
let offset = abs(v(out_p) - v(vcm))
foreach node out_n vg_p vg_n
  let offset = max(offset, abs(v($node) - v(vcm)))
end
let vcm_op = v(vcm)
echo "offset $&offset" > amp.par
echo "vcm $&vcm_op" >> amp.par

* open loop inside the closed loop
ac dec 20 10k 5g
let open = (v(out_p) - v(out_n)) / (v(vg_p) - v(vg_n))
wrdata amp_open.data open
destroy all

* feedback admittance and the rest of the input's admittance
alter @vnet_p[acmag] = 1
ac lin 1 10meg 10meg
let feedback = vfbn_n#branch
let input = -vnet_p#branch
let feedback_real = real(feedback)
let feedback_imag = imag(feedback)
let input_real = real(input)
let input_imag = imag(input)
echo "feedback_real $&feedback_real" >> amp.par
echo "feedback_imag $&feedback_imag" >> amp.par
echo "input_real $&input_real" >> amp.par
echo "input_imag $&input_imag" >> amp.par
echo "frequency 10e6" >> amp.par
.endc
.end
