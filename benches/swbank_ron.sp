swbank_ron bench: DC resistance of the Rm and Rn paths and of each switch, each phase on in turn

.include ../circuits/swbank.sp

.param vcm={0.23*vdd} step=5m
.csparam vdd={vdd} vcm={vcm} step={step}

* RF AND TIE
Vrf rf 0 {vcm}
Vtie vcm 0 {vcm}

* GATES
Vlo0 lo0 0 0
Vlo1 lo1 0 0
Vlo2 lo2 0 0
Vlo3 lo3 0 0

* TERMINALS AT VCM
* Vm, Vn and Vc are the current meters of the mixer, C2 and C1 switch of each phase.
Vm0 vgi_p 0 {vcm}
Vm1 vgq_p 0 {vcm}
Vm2 vgi_n 0 {vcm}
Vm3 vgq_n 0 {vcm}
Vn0 c2_0 0 {vcm}
Vn1 c2_1 0 {vcm}
Vn2 c2_2 0 {vcm}
Vn3 c2_3 0 {vcm}
Vc0 c1_0 0 {vcm}
Vc1 c1_1 0 {vcm}
Vc2 c1_2 0 {vcm}
Vc3 c1_3 0 {vcm}

Xsw rf lo0 lo1 lo2 lo3 vgi_p vgi_n vgq_p vgq_n c1_0 c1_1 c1_2 c1_3 c2_0 c2_1 c2_2 c2_3 vcm 0 swbank

.control
let high = vcm + step
let low = vcm - step
foreach phase 0 1 2 3
  alter vlo{$phase} dc = $&vdd

  dc vrf $&low $&high $&step
  let m = vm{$phase}#branch
  let n = vn{$phase}#branch
  let c = vc{$phase}#branch
  let z = v(xsw.z)
  let y = v(xsw.y)
  let last = length(m) - 1

  * rf sourcing current into a meter reads positive
  let rm = (high - low)/(m[last] - m[0])
  let rn = (high - low)/(n[last] - n[0])
  let rc = (high - low)/(c[last] - c[0])
  let mixer = (z[last] - z[0])/(m[last] - m[0])
  let c2 = (y[last] - y[0])/(n[last] - n[0])
  let match = 200*(rm - rn)/(rm + rn)
  echo "path_ohm = $&rm"
  echo "path_ohm = $&rn"
  echo "match_pct = $&match"
  echo "c1_ohm = $&rc"
  echo "mixer_ohm = $&mixer"
  echo "c2_ohm = $&c2"

  alter vlo{$phase} dc = 0
end
.endc
.end
