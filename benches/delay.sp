* dtf5 adjacent tap delay
.include fixture.sp

.control
.include term_trim.inc

* Run each tap alone at code 7
foreach tap 1 2 3 4 5
  alter vcode{$tap}_0 dc = $supply
  alter vcode{$tap}_1 dc = $supply
  alter vcode{$tap}_2 dc = $supply
  tran 1p 900p 0 1p
  wrdata delay_tap{$tap}.txt v(out_p)-v(out_n)
  alter vcode{$tap}_0 dc = 0
  alter vcode{$tap}_1 dc = 0
  alter vcode{$tap}_2 dc = 0
end
.endc
