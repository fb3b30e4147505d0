* condition code 1, chosen at typical and held everywhere
* (doc/condition_code.rst)
.param ccode2=0 ccode1=0 ccode0=1
