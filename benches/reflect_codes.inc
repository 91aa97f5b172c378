* far-end reflection records at each code of $reflect_codes
foreach code $reflect_codes
  let level0 = ($code - 2*floor($code/2))*$supply
  let level1 = (floor($code/2) - 2*floor($code/4))*$supply
  let level2 = floor($code/4)*$supply
  alter vterm0 dc = $&level0
  alter vterm1 dc = $&level1
  alter vterm2 dc = $&level2

  * gate line, 1 A into node 2 and then into node 4, differential
  alter iprobe_gate2_p ac = -1
  alter iprobe_gate2_n ac = 1
  ac lin 69 1g 4.4g
  let node = v(gate2_p)
  let following = v(gate3_p)
  let arriving = i(l.xgate.xl2p.l1)
  let leaving = i(l.xgate.xl3p.l1)
  wrdata reflect_gate_inner_code{$code}.txt real(node) imag(node) real(following) imag(following) real(arriving) imag(arriving) real(leaving) imag(leaving)
  alter iprobe_gate2_p ac = 0
  alter iprobe_gate2_n ac = 0
  alter iprobe_gate4_p ac = -1
  alter iprobe_gate4_n ac = 1
  ac lin 69 1g 4.4g
  let node = v(gate4_p)
  let arriving = i(l.xgate.xl4p.l1)
  let lone = v(lone_gate)
  wrdata reflect_gate_end_code{$code}.txt real(node) imag(node) real(arriving) imag(arriving) real(lone) imag(lone)
  alter iprobe_gate4_p ac = 0
  alter iprobe_gate4_n ac = 0

  * drain line, 1 A into node 2 and then into node 4, differential
  alter iprobe_drain2_p ac = -1
  alter iprobe_drain2_n ac = 1
  ac lin 69 1g 4.4g
  let node = v(drain2_p)
  let following = v(drain3_p)
  let arriving = i(l.xdrain.xl2p.l1)
  let leaving = i(l.xdrain.xl3p.l1)
  wrdata reflect_drain_inner_code{$code}.txt real(node) imag(node) real(following) imag(following) real(arriving) imag(arriving) real(leaving) imag(leaving)
  alter iprobe_drain2_p ac = 0
  alter iprobe_drain2_n ac = 0
  alter iprobe_drain4_p ac = -1
  alter iprobe_drain4_n ac = 1
  ac lin 69 1g 4.4g
  let node = v(drain4_p)
  let arriving = i(l.xdrain.xl4p.l1)
  let lone = v(lone_drain)
  wrdata reflect_drain_end_code{$code}.txt real(node) imag(node) real(arriving) imag(arriving) real(lone) imag(lone)
  alter iprobe_drain4_p ac = 0
  alter iprobe_drain4_n ac = 0
end
