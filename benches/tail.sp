* dtf5 tap 1 output after the pulse and common mode over code
.include fixture.sp

.control
.include term_trim.inc

* Read the output common mode at each code of tap 1
foreach code 0 1 2 3 4 5 6 7
  let level0 = ($code - 2*floor($code/2))*$supply
  let level1 = (floor($code/2) - 2*floor($code/4))*$supply
  let level2 = floor($code/4)*$supply
  alter vcode1_0 dc = $&level0
  alter vcode1_1 dc = $&level1
  alter vcode1_2 dc = $&level2
  op
  let common = (v(out_p) + v(out_n))/2
  echo "common_code$code = $&common"
end

* Follow tap 1 at code 7 long enough for the gate coupling's slow tail
tran 2p 30n 0 5p
wrdata tail.txt v(out_p) v(out_n)
.endc
