* termination trim, control lines

* Read the pin resistance from out_p to vdd with the load lifted and every tap at code 0, as
* the tester does. The gate termination returns through a series capacitor, so in_p has no
* DC path to read. The target is 51.21 ohm of termination plus the drain line's five
* inductors, 4.39 ohm from the two short port-end sections, the two full ones and the end
* half-section. The reading cannot see the cap_cmim corner, which leaves code 2 at fast_hot
* and code 5 at slow_cold beyond the reflection budget. The target is centred between the
* readings at which those two codes would be taken, about 55.0 and 56.0 ohm with nominal
* devices and 55.4 and 55.8 ohm in the worst mismatch samples.
set term_target = 55.6
set term_code = 0
set term_miss = 1e9
op
let supply = v(vdd)
set supply = $&supply
alter rload_p = 1e12
alter itermtest dc = 1m
foreach code 0 1 2 3 4 5 6 7
  let level0 = ($code - 2*floor($code/2))*$supply
  let level1 = (floor($code/2) - 2*floor($code/4))*$supply
  let level2 = floor($code/4)*$supply
  alter vterm0 dc = $&level0
  alter vterm1 dc = $&level1
  alter vterm2 dc = $&level2
  op
  let reading = (v(vdd) - v(out_p))/1m
  let miss = abs(reading - $term_target)
  if miss < $term_miss
    set term_miss = $&miss
    set term_code = $code
    set term_reading = $&reading
  end
end

* Apply the nearest code and restore the load
let level0 = ($term_code - 2*floor($term_code/2))*$supply
let level1 = (floor($term_code/2) - 2*floor($term_code/4))*$supply
let level2 = floor($term_code/4)*$supply
alter vterm0 dc = $&level0
alter vterm1 dc = $&level1
alter vterm2 dc = $&level2
alter rload_p = 50
alter itermtest dc = 0
echo "term_code = $term_code"
echo "term_reading_ohm = $term_reading"
