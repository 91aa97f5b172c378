* dtf5 tap gain and FIR null
.include fixture.sp

.control
.include term_trim.inc

* Run each tap alone at code 7
foreach tap 1 2 3 4 5
  alter vcode{$tap}_0 dc = $supply
  alter vcode{$tap}_1 dc = $supply
  alter vcode{$tap}_2 dc = $supply
  ac lin 81 0.5g 4.5g
  let transfer = v(out_p)-v(out_n)
  wrdata fir_tap{$tap}.txt real(transfer) imag(transfer)
  alter vcode{$tap}_0 dc = 0
  alter vcode{$tap}_1 dc = 0
  alter vcode{$tap}_2 dc = 0
end

* All taps at code 7
foreach tap 1 2 3 4 5
  alter vcode{$tap}_0 dc = $supply
  alter vcode{$tap}_1 dc = $supply
  alter vcode{$tap}_2 dc = $supply
end
ac lin 401 0.5g 4.5g
let transfer = v(out_p)-v(out_n)
wrdata fir_all.txt real(transfer) imag(transfer)
.endc
