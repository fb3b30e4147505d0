* condition code 5, chosen at typical and held everywhere
* (doc/condition_code.rst)
.param ccode2=1 ccode1=0 ccode0=1
