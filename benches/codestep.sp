* dtf5 code step settling
.include fixture.sp

.control
.include term_trim.inc

* Step tap 1 from code 0 to 7 at 1 ns and back at 4 ns, 50 ps edges
let high = $supply
set high = $&high
alter @vcode1_0[pwl] = [ 0 0 1n 0 1.05n $high 4n $high 4.05n 0 ]
alter @vcode1_1[pwl] = [ 0 0 1n 0 1.05n $high 4n $high 4.05n 0 ]
alter @vcode1_2[pwl] = [ 0 0 1n 0 1.05n $high 4n $high 4.05n 0 ]
tran 5p 7n 0 20p
* Tap 1 is the drawn core. Its extraction names only the b0 unit's inner nets (xu4_*), so
* these probes need the layout and fail on a schematic-only run.
wrdata codestep.txt v(xdut.vcas) v(xdut.xtap1.xu4_line_gate) v(xdut.xtap1.xu4_dummy_gate) v(xdut.xtap1.xu4_sp)
.endc
