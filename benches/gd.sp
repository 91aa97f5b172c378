* dtf5 tap 1 group delay over code
.include fixture.sp

.control
.include term_trim.inc

* Step tap 1 through codes 1 to 7, others off
foreach code 1 2 3 4 5 6 7
  let level0 = ($code - 2*floor($code/2))*$supply
  let level1 = (floor($code/2) - 2*floor($code/4))*$supply
  let level2 = floor($code/4)*$supply
  alter vcode1_0 dc = $&level0
  alter vcode1_1 dc = $&level1
  alter vcode1_2 dc = $&level2
  ac lin 201 1g 5g
  let transfer = v(out_p)-v(out_n)
  wrdata gd_code{$code}.txt real(transfer) imag(transfer)
end
.endc
