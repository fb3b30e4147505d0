* condition code 3, chosen at typical for an excess loop gain near 0.12
* (doc/condition_code.rst)
.param ccode2=0 ccode1=1 ccode0=1
