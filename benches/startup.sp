* dtf_bias start-up

.param ramp_fast=10n ramp_slow=10u span=6u
.csparam ramp_fast={ramp_fast} ramp_slow={ramp_slow} span={span}

* Load each bias copy with five whole taps at code 0, their lines at rest, so the master
* currents feed the real tail references and vcas charges the real steering drivers.
.subckt bias_load ibias1 ibias2 ibias3 ibias4 ibias5 vcas trim vdd vss
XT1 vss vss vdd vdd vss vss vss trim ibias1 vcas vdd vss dtf_tap
XT2 vss vss vdd vdd vss vss vss trim ibias2 vcas vdd vss dtf_tap
XT3 vss vss vdd vdd vss vss vss trim ibias3 vcas vdd vss dtf_tap
XT4 vss vss vdd vdd vss vss vss trim ibias4 vcas vdd vss dtf_tap
XT5 vss vss vdd vdd vss vss vss trim ibias5 vcas vdd vss dtf_tap
.ends bias_load
.include ../cells/dtf_tap.sp

* trim pins at nominal
Vtrim trim 0 0.6

* Hold a separate copy in its running state with .nodeset. Its operating point is the
* band centre, so a bias that never starts stays outside the band.
Vsupply_ref supply_ref 0 {vdd}
Xref ref1 ref2 ref3 ref4 ref5 vcas_ref supply_ref 0 dtf_bias
Vmeter_ref ref1 load_ref 0
Xload_ref load_ref ref2 ref3 ref4 ref5 vcas_ref trim supply_ref 0 bias_load
.nodeset v(xref.ng)=0.6 v(xref.pg)=0.6

* fast supply ramp
Vsupply_fast supply_fast 0 pwl(0 0 {ramp_fast} {vdd})
Xfast fast1 fast2 fast3 fast4 fast5 vcas_fast supply_fast 0 dtf_bias
Vmeter_fast fast1 load_fast 0
Xload_fast load_fast fast2 fast3 fast4 fast5 vcas_fast trim supply_fast 0 bias_load

* slow supply ramp
Vsupply_slow supply_slow 0 pwl(0 0 {ramp_slow} {vdd})
Xslow slow1 slow2 slow3 slow4 slow5 vcas_slow supply_slow 0 dtf_bias
Vmeter_slow slow1 load_slow 0
Xload_slow load_slow slow2 slow3 slow4 slow5 vcas_slow trim supply_slow 0 bias_load

* Start at full supply with both beta-multiplier gates off, released at t = 0.
Vsupply_zero supply_zero 0 {vdd}
Xzero zero1 zero2 zero3 zero4 zero5 vcas_zero supply_zero 0 dtf_bias
Vmeter_zero zero1 load_zero 0
Xload_zero load_zero zero2 zero3 zero4 zero5 vcas_zero trim supply_zero 0 bias_load
.ic v(xzero.ng)=0 v(xzero.pg)={vdd}

.control
* take the band centre from the running copy
op
let current = i(vmeter_ref)
let current_ua = 1e6 * current
set reference = "$&current"
echo reference_ua = $&current_ua

* Run all three cases together. A 50 ns step limit resolves settling far below the 5 us row.
let stop = ramp_slow + span
tran 2n $&stop 0 50n
let reference = $reference
let band = 0.05 * abs(reference)

* Find the last sample outside the band. A case that never enters it gives the whole span.
let outside_fast = abs(i(vmeter_fast) - reference) gt band
let outside_slow = abs(i(vmeter_slow) - reference) gt band
let outside_zero = abs(i(vmeter_zero) - reference) gt band
let last_fast = vecmax(time * outside_fast)
let last_slow = vecmax(time * outside_slow)
let last_zero = vecmax(time * outside_zero)

* time the ramps from their end
let settle_fast = 1e6 * abs(last_fast - ramp_fast) * (last_fast gt ramp_fast)
let settle_slow = 1e6 * abs(last_slow - ramp_slow) * (last_slow gt ramp_slow)
let settle_zero = 1e6 * last_zero
echo settle_fast_us = $&settle_fast
echo settle_slow_us = $&settle_slow
echo settle_zero_us = $&settle_zero

* report the worst case
let worst = settle_fast
if settle_slow gt worst
  let worst = settle_slow
end
if settle_zero gt worst
  let worst = settle_zero
end
echo settle_us = $&worst
.endc
.end
