* dtf5 far-end reflections
.include reflect_lines.inc

.control
.include term_trim.inc
alter vpulse_p ac = 0
alter vpulse_n ac = 0

* Measure at the trimmed code alone, which sets the figure. The datasheet runs sweep every
* code with benches/reflect_sweep.sp.
set reflect_codes = $term_code
.include reflect_codes.inc
.endc
