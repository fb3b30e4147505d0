frequency and amplitude at the two ends of the trim code
* The whole macro runs from enable at code 0 and again at code 31. A loop
* that stops leaves its edge times at their presets, so its frequency reads
* negative, the ratio 0 and the amplitude near 0, and the rows fail.

vagc   agc   0     0
.include code_ends_run.sp
.end
