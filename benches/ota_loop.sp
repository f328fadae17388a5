ota_loop: bbamp loop gain with the switch-RC kernel and the real bias, each phase held

.include ../circuits/swbank.sp
.include ../circuits/capbank.sp
.include ../circuits/bbamp.sp
.include ../circuits/bias.sp

.csparam high={vdd}

* ONE HELD PHASE
* The kernel, the bias and both amplifiers, lo_k at vddlo and the other phases at 0.
* Each out-to-fb wire holds a probe source (fb side positive) and an injection current into out.
.subckt held bbi_p bbi_n bbq_p bbq_n vdda vss phase=0
Vsource src vss dc 0
Rsource src pin 50
Cblock pin rf 1n
Vlo0 lo0 vss dc {(phase == 0) ? vddlo : 0}
Vlo1 lo1 vss dc {(phase == 1) ? vddlo : 0}
Vlo2 lo2 vss dc {(phase == 2) ? vddlo : 0}
Vlo3 lo3 vss dc {(phase == 3) ? vddlo : 0}
Xsw rf lo0 lo1 lo2 lo3 vgi_p vgi_n vgq_p vgq_n c1_0 c1_1 c1_2 c1_3 c2_0 c2_1 c2_2 c2_3 vcm vss swbank
Xcap c1_0 c1_1 c1_2 c1_3 c2_0 c2_1 c2_2 c2_3 vgi_p vgi_n vgq_p vgq_n vss capbank

Xbias vdda ib_i ib_q vcm vclamp rdyb vdda vss bias    ; en high
Xbbi vgi_p vgi_n bbi_p bbi_n fbi_p fbi_n vcm vclamp ib_i rdyb vss vss vss vdda vdda vss bbamp    ; mid code
Xbbq vgq_p vgq_n bbq_p bbq_n fbq_p fbq_n vcm vclamp ib_q rdyb gq0 gq1 gq2 gq3 vdda vss bbamp

* gain code of the Q amplifier, set from the control section
Vcode0 gq0 vss dc 0
Vcode1 gq1 vss dc 0
Vcode2 gq2 vss dc 0
Vcode3 gq3 vss dc {vdd}

* probes
Vprobe_ip fbi_p bbi_p dc 0 ac 0
Vprobe_in fbi_n bbi_n dc 0 ac 0
Vprobe_qp fbq_p bbq_p dc 0 ac 0
Vprobe_qn fbq_n bbq_n dc 0 ac 0
Iinject_ip vss bbi_p dc 0 ac 0
Iinject_in vss bbi_n dc 0 ac 0
Iinject_qp vss bbq_p dc 0 ac 0
Iinject_qn vss bbq_n dc 0 ac 0

* DC ties of the bank nodes
* The C1 and C2 nodes of the phases held off float at DC, and roundoff on them stops Newton's method
* on eight copies. Each is tied to vcm, where its last on phase left it, through 1 Gohm, over 200
* times the impedance of the 37 pF at 1 kHz.
Rhold1_0 c1_0 vcm 1g
Rhold1_1 c1_1 vcm 1g
Rhold1_2 c1_2 vcm 1g
Rhold1_3 c1_3 vcm 1g
Rhold2_0 c2_0 vcm 1g
Rhold2_1 c2_1 vcm 1g
Rhold2_2 c2_2 vcm 1g
Rhold2_3 c2_3 vcm 1g

* wire loads as in quirnel_rx
XCrf rf vss cparasitic c=80f
XCc10 c1_0 vss cparasitic c=30f
XCc11 c1_1 vss cparasitic c=30f
XCc12 c1_2 vss cparasitic c=30f
XCc13 c1_3 vss cparasitic c=30f
XCc20 c2_0 vss cparasitic c=30f
XCc21 c2_1 vss cparasitic c=30f
XCc22 c2_2 vss cparasitic c=30f
XCc23 c2_3 vss cparasitic c=30f
XCvgip vgi_p vss cparasitic c=50f
XCvgin vgi_n vss cparasitic c=50f
XCvgqp vgq_p vss cparasitic c=50f
XCvgqn vgq_n vss cparasitic c=50f
XCbip bbi_p vss cparasitic c=30f
XCbin bbi_n vss cparasitic c=30f
XCbqp bbq_p vss cparasitic c=30f
XCbqn bbq_n vss cparasitic c=30f

* start state
* The vg nodesets sit below vcm, where the input pair is fully on, so Newton's method reaches the
* operating point directly at every corner. Without them it gets there only through gmin stepping.
.nodeset v(vgi_p)={0.1*vdd} v(vgi_n)={0.1*vdd} v(vgq_p)={0.1*vdd} v(vgq_n)={0.1*vdd}
.nodeset v(bbi_p)={0.23*vdd} v(bbi_n)={0.23*vdd} v(bbq_p)={0.23*vdd} v(bbq_n)={0.23*vdd}
.ends held

* SUPPLY
Vvdda vdda 0 dc {vdd}

* HELD PHASES
* x0 to x3 drive no load, x4 to x7 the full next-stage load.
X0 o0_ip o0_in o0_qp o0_qn vdda 0 held phase=0
X1 o1_ip o1_in o1_qp o1_qn vdda 0 held phase=1
X2 o2_ip o2_in o2_qp o2_qn vdda 0 held phase=2
X3 o3_ip o3_in o3_qp o3_qn vdda 0 held phase=3
X4 o4_ip o4_in o4_qp o4_qn vdda 0 held phase=0
X5 o5_ip o5_in o5_qp o5_qn vdda 0 held phase=1
X6 o6_ip o6_in o6_qp o6_qn vdda 0 held phase=2
X7 o7_ip o7_in o7_qp o7_qn vdda 0 held phase=3

* next stage
Cl4ip o4_ip 0 2p
Cl4in o4_in 0 2p
Rl4i o4_ip o4_in 20k
Cl4qp o4_qp 0 2p
Cl4qn o4_qn 0 2p
Rl4q o4_qp o4_qn 20k
Cl5ip o5_ip 0 2p
Cl5in o5_in 0 2p
Rl5i o5_ip o5_in 20k
Cl5qp o5_qp 0 2p
Cl5qn o5_qn 0 2p
Rl5q o5_qp o5_qn 20k
Cl6ip o6_ip 0 2p
Cl6in o6_in 0 2p
Rl6i o6_ip o6_in 20k
Cl6qp o6_qp 0 2p
Cl6qn o6_qn 0 2p
Rl6q o6_qp o6_qn 20k
Cl7ip o7_ip 0 2p
Cl7in o7_in 0 2p
Rl7i o7_ip o7_in 20k
Cl7qp o7_qp 0 2p
Cl7qn o7_qn 0 2p
Rl7q o7_qp o7_qn 20k

.control
set wr_singlescale
set wr_vecnames

* GAIN CODES
* The I amplifier stays at mid code, and the Q amplifier takes codes 0, 8 and 15 in all copies at
* once. Each code gets its own operating point and the eight injections below.
set levels = ( )
foreach copy 0 1 2 3 4 5 6 7
  set levels = ( $levels v(x{$copy}.vcm) v(x{$copy}.vgi_p) v(x{$copy}.vgi_n) v(x{$copy}.vgq_p) v(x{$copy}.vgq_n) v(o{$copy}_ip) v(o{$copy}_in) v(o{$copy}_qp) v(o{$copy}_qn) )
end
foreach code 0 8 15
  if $code = 0
    set low = 0
    set top = 0
  end
  if $code = 8
    set low = 0
    set top = 1
  end
  if $code = 15
    set low = 1
    set top = 1
  end
  foreach copy 0 1 2 3 4 5 6 7
    alter @v.x{$copy}.vcode0[dc] = $low * $&high
    alter @v.x{$copy}.vcode1[dc] = $low * $&high
    alter @v.x{$copy}.vcode2[dc] = $low * $&high
    alter @v.x{$copy}.vcode3[dc] = $top * $&high
  end

  * operating point
  op
  wrdata op_levels_code{$code}.data $levels

  * injections
  * One amplifier, mode (1 differential, 2 common) and kind (1 voltage, 2 current) at a time, in
  * all eight copies at once, because the copies share only the ideal supply.
  foreach amp i q
    foreach mode 1 2
      if $mode = 1
        set mode_name = dm
        set n_phase = 180
      else
        set mode_name = cm
        set n_phase = 0
      end
      foreach kind 1 2
        if $kind = 1
          set kind_name = v
        else
          set kind_name = i
        end
        foreach copy 0 1 2 3 4 5 6 7
          if $kind = 1
            alter @v.x{$copy}.vprobe_{$amp}p[acmag] = 1
            alter @v.x{$copy}.vprobe_{$amp}n[acmag] = 1
            alter @v.x{$copy}.vprobe_{$amp}n[acphase] = $n_phase
          else
            alter @i.x{$copy}.iinject_{$amp}p[acmag] = 1
            alter @i.x{$copy}.iinject_{$amp}n[acmag] = 1
            alter @i.x{$copy}.iinject_{$amp}n[acphase] = $n_phase
          end
        end
        ac dec 20 1k 10g
        set columns = ( )
        foreach copy 0 1 2 3 4 5 6 7
          set columns = ( $columns v(o{$copy}_{$amp}p) v(o{$copy}_{$amp}n) v(x{$copy}.fb{$amp}_p) v(x{$copy}.fb{$amp}_n) i(v.x{$copy}.vprobe_{$amp}p) i(v.x{$copy}.vprobe_{$amp}n) )
        end
        wrdata loop_{$amp}_{$mode_name}_{$kind_name}_code{$code}.data $columns
        foreach copy 0 1 2 3 4 5 6 7
          alter @v.x{$copy}.vprobe_{$amp}p[acmag] = 0
          alter @v.x{$copy}.vprobe_{$amp}n[acmag] = 0
          alter @v.x{$copy}.vprobe_{$amp}n[acphase] = 0
          alter @i.x{$copy}.iinject_{$amp}p[acmag] = 0
          alter @i.x{$copy}.iinject_{$amp}n[acmag] = 0
          alter @i.x{$copy}.iinject_{$amp}n[acphase] = 0
        end
      end
    end
  end
end
.endc

.end
