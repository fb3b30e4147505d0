frequency and amplitude at the two ends of the trim code with agc high
* code_ends with the amplitude loop on from enable

vagc   agc   0     {vdd}
.include code_ends_run.sp
.end
