* condition code 1, chosen at typical for an excess loop gain near 0.12
* (doc/condition_code.rst)
.param ccode2=0 ccode1=0 ccode0=1
