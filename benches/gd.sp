* dtf5 tap 1 group delay at codes 1 and 7
.include fixture.sp

.control
.include term_trim.inc

* Tap 1 alone at code 1
alter vcode1_0 dc = $supply
ac lin 201 1g 5g
let transfer = v(out_p)-v(out_n)
wrdata gd_code1.txt real(transfer) imag(transfer)

* Tap 1 alone at code 7
alter vcode1_1 dc = $supply
alter vcode1_2 dc = $supply
ac lin 201 1g 5g
let transfer = v(out_p)-v(out_n)
wrdata gd_code7.txt real(transfer) imag(transfer)
.endc
