* termination trim, control lines

* Read the pin resistance at in_p with the source lifted, as the tester does. The target is
* 52 ohm of termination, the loaded lines' Bloch impedance in mid-band at tt, plus the
* series loss of the gate line's five inductors, 4.39 ohm from the two short port-end
* sections, the two full ones and the end half-section.
set term_target = 56.39
set term_code = 0
set term_miss = 1e9
op
let supply = v(vdd)
set supply = $&supply
alter rsource_p = 1e12
alter itermtest dc = 1m
foreach code 0 1 2 3 4 5 6 7
  let level0 = ($code - 2*floor($code/2))*$supply
  let level1 = (floor($code/2) - 2*floor($code/4))*$supply
  let level2 = floor($code/4)*$supply
  alter vterm0 dc = $&level0
  alter vterm1 dc = $&level1
  alter vterm2 dc = $&level2
  op
  let reading = v(in_p)/1m
  let miss = abs(reading - $term_target)
  if miss < $term_miss
    set term_miss = $&miss
    set term_code = $code
    set term_reading = $&reading
  end
end

* Apply the nearest code and restore the source
let level0 = ($term_code - 2*floor($term_code/2))*$supply
let level1 = (floor($term_code/2) - 2*floor($term_code/4))*$supply
let level2 = floor($term_code/4)*$supply
alter vterm0 dc = $&level0
alter vterm1 dc = $&level1
alter vterm2 dc = $&level2
alter rsource_p = 50
alter itermtest dc = 0
echo "term_code = $term_code"
echo "term_reading_ohm = $term_reading"
