* dtf5 far-end reflections at every termination code
.include reflect_lines.inc

.control
.include term_trim.inc
alter vpulse_p ac = 0
alter vpulse_n ac = 0

* Measure at every code, for the best code in hindsight beside the trimmed one
set reflect_codes = ( 0 1 2 3 4 5 6 7 )
.include reflect_codes.inc
.endc
