band capacitor bench, small-signal capacitance on a ring node for every band code

vsup vdd 0 {vdd}
vnode node 0 dc {0.5*vdd} ac 1
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
xdut node b0 b1 b2 vdd 0 band_cap

.control
set num_threads=1
op
let vdd_v = v(vdd)
set vdd_value = $&vdd_v

* node at mid-swing, then near the top of the swing
foreach code 0 1 2 3 4 5 6 7
  let bit0 = ($code % 2) * $vdd_value
  let bit1 = (floor($code / 2) % 2) * $vdd_value
  let bit2 = floor($code / 4) * $vdd_value
  let vnode_dc = 0.5 * $vdd_value
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vnode dc = $&vnode_dc
  ac lin 1 1e9 1e9
  let c_ff = -imag(i(vnode)) / (2 * pi * 1e9) * 1e15
  echo c_mid_ff_b$code = $&c_ff
end
foreach code 0 1 2 3 4 5 6 7
  let bit0 = ($code % 2) * $vdd_value
  let bit1 = (floor($code / 2) % 2) * $vdd_value
  let bit2 = floor($code / 4) * $vdd_value
  let vnode_dc = 0.85 * $vdd_value
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vnode dc = $&vnode_dc
  ac lin 1 1e9 1e9
  let c_ff = -imag(i(vnode)) / (2 * pi * 1e9) * 1e15
  echo c_top_ff_b$code = $&c_ff
end
echo bunsync: analysis done
.endc
.end
