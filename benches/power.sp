* dtf5 supply power
.include fixture.sp

.control
.include term_trim.inc

* All taps at code 0
tran 2p 600p 0 2p
meas tran current_code0 avg i(vsupply) from=0 to=600p
let power_code0 = -current_code0*$supply*1e3
set power_code0 = $&power_code0

* All taps at code 7
foreach tap 1 2 3 4 5
  alter vcode{$tap}_0 dc = $supply
  alter vcode{$tap}_1 dc = $supply
  alter vcode{$tap}_2 dc = $supply
end
tran 2p 600p 0 2p
meas tran current_code7 avg i(vsupply) from=0 to=600p
let power_code7 = -current_code7*$supply*1e3
set power_code7 = $&power_code7
echo "code0_mw = $power_code0"
echo "code7_mw = $power_code7"

* Report the greater
let total_mw = power_code7
if $power_code0 > $power_code7
  let total_mw = $power_code0
end
print total_mw
.endc
