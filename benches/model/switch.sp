model switch: conductance of every swbank switch against its gate voltage, source at vcm, and the capacitance of rf, z and y

.param level={0.23*vdd} delta=5m
.csparam vdd={vdd} level={level} delta={delta}

* RF AND TIE
Vrf rf 0 dc {level+delta} ac 0
Vtie vcm 0 {level}

* GATES
Vlo0 lo0 0 0
Vlo1 lo1 0 0
Vlo2 lo2 0 0
Vlo3 lo3 0 0

* TERMINALS AT VCM
* Vm, Vn and Vc are the current meters of the mixer, C2 and C1 switch of each phase.
Vm0 vgi_p 0 {level}
Vm1 vgq_p 0 {level}
Vm2 vgi_n 0 {level}
Vm3 vgq_n 0 {level}
Vn0 c2_0 0 {level}
Vn1 c2_1 0 {level}
Vn2 c2_2 0 {level}
Vn3 c2_3 0 {level}
Vc0 c1_0 0 {level}
Vc1 c1_1 0 {level}
Vc2 c1_2 0 {level}
Vc3 c1_3 0 {level}

Xsw rf lo0 lo1 lo2 lo3 vgi_p vgi_n vgq_p vgq_n c1_0 c1_1 c1_2 c1_3 c2_0 c2_1 c2_2 c2_3 vcm 0 swbank
XCrf rf 0 cparasitic c=80f    ; pad line, as in quirnel_rx

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* gate sweep of each phase in turn, the others off
* rf sourcing current into a meter reads positive
foreach phase 0 1 2 3
  dc vlo{$phase} 0 $&vdd 10m
  let gate = v(lo{$phase})
  let mix = vm{$phase}#branch / (v(xsw.z) - $&level)
  let c2 = vn{$phase}#branch / (v(xsw.y) - $&level)
  let c1 = vc{$phase}#branch / $&delta
  let rm = ($&level + $&delta - v(xsw.z)) / vm{$phase}#branch
  let rn = ($&level + $&delta - v(xsw.y)) / vn{$phase}#branch
  let supply = -vrf#branch
  wrdata switch{$phase}.txt gate c1 mix c2 rm rn supply
  destroy all
end
echo "vcm $&level" > switch.par
echo "step $&delta" >> switch.par

* CAPACITANCE OF RF, Z AND Y
* Every switch off and every gate held, as the phase lines are driven. At 10 MHz rf, z and y move
* together, so rf's source sees all three. At 900 MHz z and y lag rf through Rm and Rn, by their
* own capacitance.
alter @vrf[acmag] = 1
ac lin 1 10meg 10meg
let c_total = imag(-vrf#branch) / (2 * pi * 10e6)
echo "c_total $&c_total" >> switch.par
ac lin 1 900meg 900meg
let lag_z = -imag(v(xsw.z) / v(rf))
let lag_y = -imag(v(xsw.y) / v(rf))
echo "lag_z $&lag_z" >> switch.par
echo "lag_y $&lag_y" >> switch.par
echo "lag_frequency 900e6" >> switch.par
.endc
.end
