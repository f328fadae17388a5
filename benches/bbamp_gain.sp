bbamp_gain: closed-loop gain of one bbamp at every gain code, 10 MHz

.include ../circuits/capbank.sp
.include ../circuits/bbamp.sp
.include ../circuits/bias.sp

.csparam high={vdd}

* SUPPLIES
* The amplifier has a supply source of its own, so its current is read apart from the bias.
Vvdda vdda 0 dc {vdd}
Vamp vamp 0 dc {vdd}

* BIAS
* The second mirror output sinks its current straight from vdda.
Xbias vdda ib ib_spare vcm vclamp rdyb vdda 0 bias    ; en high
Vspare ib_spare vdda dc 0

* KERNEL EQUIVALENT
* Each virtual ground is joined to rf through Rm and its mixer switch for a quarter of every LO
* cycle, so at baseband it sees a source that follows rf through four times their resistance. An
* rsil resistor four times Rm and a held switch a quarter of the mixer switch's width make that
* source, so it follows the corners as the kernel does. Cvg is the capbank's own. The source sets
* the loop's noise gain, and through it the absolute gain and the phase that the code moves, while
* the steps follow the feedback conductance. The C2 notch path is left out.
Vsig_p src_p vcm dc 0 ac 0.5
Vsig_n src_n vcm dc 0 ac 0.5 180
XRsrc_p src_p path_p 0 rsil w=10u l=200u
XRsrc_n src_n path_n 0 rsil w=10u l=200u
XMsrc_p path_p vdda vg_p 0 sg13_lv_nmos w=28u l=0.13u ng=4
XMsrc_n path_n vdda vg_n 0 sg13_lv_nmos w=28u l=0.13u ng=4
Xcap c1_0 c1_1 c1_2 c1_3 c2_0 c2_1 c2_2 c2_3 vg_p vg_n vgq_p vgq_n 0 capbank

* The bank nodes that no switch reaches here are tied to vcm through 1 Gohm, so the C1 and C2 arrays
* load nothing and only Cvg and the bottom plates stay on the virtual grounds.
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

* AMPLIFIER
Xamp vg_p vg_n out_p out_n out_p out_n vcm vclamp ib rdyb g0 g1 g2 g3 vamp 0 bbamp
Vg0 g0 0 dc 0
Vg1 g1 0 dc 0
Vg2 g2 0 dc 0
Vg3 g3 0 dc {vdd}

* next stage and wire loads as in quirnel_rx
Cload_p out_p 0 2p
Cload_n out_n 0 2p
Rload out_p out_n 20k
XCvg_p vg_p 0 cparasitic c=50f
XCvg_n vg_n 0 cparasitic c=50f
XCout_p out_p 0 cparasitic c=30f
XCout_n out_n 0 cparasitic c=30f

* WORKING STATE
.nodeset v(vg_p)={0.23*vdd} v(vg_n)={0.23*vdd} v(out_p)={0.23*vdd} v(out_n)={0.23*vdd}

.control
set wr_singlescale
set wr_vecnames

* OPERATING POINT AT MID CODE
op
let offset = abs(v(out_p) - v(vcm))
foreach node out_n vg_p vg_n
  let offset = max(offset, abs(v($node) - v(vcm)))
end
let supply = -i(vamp)
echo "offset $&offset" > bbamp_gain.par
echo "supply $&supply" >> bbamp_gain.par

* GAIN AT EVERY CODE
* The loops count the code up from 0, g3 outermost, and each code gets its own operating point.
echo "code real imag" > bbamp_gain.data
foreach b3 0 1
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        alter vg3 dc = $b3 * $&high
        alter vg2 dc = $b2 * $&high
        alter vg1 dc = $b1 * $&high
        alter vg0 dc = $b0 * $&high
        ac lin 1 10meg 10meg
        let code = 8 * $b3 + 4 * $b2 + 2 * $b1 + $b0
        let gain = (v(out_p) - v(out_n)) / (v(src_p) - v(src_n))
        let gain_real = real(gain)
        let gain_imag = imag(gain)
        echo "$&code $&gain_real $&gain_imag" >> bbamp_gain.data
        if code = 0 or code = 8 or code = 15
          ac dec 20 100k 1g
          let curve = (v(out_p) - v(out_n)) / (v(src_p) - v(src_n))
          wrdata bbamp_gain_curve_{$b3}{$b2}{$b1}{$b0}.data curve
        end
      end
    end
  end
end
.endc

.end
