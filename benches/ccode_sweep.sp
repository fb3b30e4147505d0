excess loop gain against the condition code, for choosing ccode
* Run by make ccode outside CI; doc/condition_code.rst keeps the result.

.param ccode2=0 ccode1=0 ccode0=0
.include loop_open.sp

.control
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      alterparam ccode2 = $b2
      alterparam ccode1 = $b1
      alterparam ccode0 = $b0
      reset
      op
      ac dec 50 100k 100meg
      let gain = mag(i(vret))
      let phase = 180/pi*cph(i(vret))
      meas ac f0 when phase=0 cross=last
      meas ac g0 find gain when phase=0 cross=last
      echo ccode bits $b2 $b1 $b0
      print g0 - 1
    end
  end
end
.endc
.end
