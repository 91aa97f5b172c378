* dtf5 input match over code
.include fixture.sp

.control
.include term_trim.inc

* Set every tap to the same code
foreach code 0 1 2 3 4 5 6 7
  let level0 = ($code - 2*floor($code/2))*$supply
  let level1 = (floor($code/2) - 2*floor($code/4))*$supply
  let level2 = floor($code/4)*$supply
  foreach tap 1 2 3 4 5
    alter vcode{$tap}_0 dc = $&level0
    alter vcode{$tap}_1 dc = $&level1
    alter vcode{$tap}_2 dc = $&level2
  end
  ac lin 81 0.5g 4.5g
  wrdata s11_code{$code}.txt real(v(in_p)) imag(v(in_p)) real(v(in_n)) imag(v(in_n))
end
.endc
