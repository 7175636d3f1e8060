MATIS biquad CMFB loop gain
* The channel as matis_top wires it, with the biquad as matis_biquad_open, the cell that
* signoff gives with its sense points and CMFB amplifier gates brought out as ports, so that
* one CMFB loop can be opened at its amplifier gate. bench/cmfb.tcl writes that cell and runs
* this deck with the corner and the cells. The other CMFB loop and the cross-wired main loop
* stay closed. At the break, 1 kH keeps the loop closed at DC and the test source comes in
* through 1 F; the amplifier's input devices are the only load on the amp side.

* SUPPLY AND PINS
.param code=16
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.param open1=1
Vdd vdd 0 {vdd}
Vrange range_drv 0 {vdd}
Vt4 trim4_drv 0 {vdd*b4}
Vt3 trim3_drv 0 {vdd*b3}
Vt2 trim2_drv 0 {vdd*b2}
Vt1 trim1_drv 0 {vdd*b1}
Vt0 trim0_drv 0 {vdd*b0}
Rrange range_drv range 1k
Rt4 trim4_drv trim4 1k
Rt3 trim3_drv trim3 1k
Rt2 trim2_drv trim2 1k
Rt1 trim1_drv trim1 1k
Rt0 trim0_drv trim0 1k

* COIL, EMF SHORTED
Lcoil inn coil_r 133.4n
Rcoil coil_r inp 13.97
Ctune inp inn 3.927p

* CHANNEL
Xbias vdd 0 trim4 trim3 trim2 trim1 trim0 ib_pre ib_buf ib_bq matis_bias
Xpre vdd 0 inp inn pre_p pre_n range ib_pre matis_preamp
Xbq vdd 0 pre_p pre_n bq_p bq_n ib_bq sense1 amp1 sense2 amp2 matis_biquad_open
Xbuf vdd 0 bq_p bq_n outp outn ib_buf matis_buffer
XCw1 pre_p 0 cparasitic c=15f
XCw2 pre_n 0 cparasitic c=15f
XCw3 bq_p 0 cparasitic c=15f
XCw4 bq_n 0 cparasitic c=15f
XCw5 ib_pre 0 cparasitic c=30f
XCw6 ib_buf 0 cparasitic c=30f
XCw7 ib_bq 0 cparasitic c=30f
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p

* LOOP BREAKS
* open1 selects the loop: 1 opens node 1's and closes node 2's, 0 the other way round.
Lbreak1 sense1 amp1 {1e3*open1 + 1e-9}
Ctest1 test1 amp1 {1*open1 + 1e-18}
Vtest1 test1 0 dc 0 ac {open1}
Lbreak2 sense2 amp2 {1e3*(1-open1) + 1e-9}
Ctest2 test2 amp2 {1*(1-open1) + 1e-18}
Vtest2 test2 0 dc 0 ac {1-open1}

* rshunt as in the trim deck: the redrawn cell's operating point met a singular matrix at
* slow_cold on the CMFB's rppd string, which the bench refuses.
.options method=gear reltol=1e-4 rshunt=1e12

* Loop gains for codes 0, 16 and 31, node 1 then node 2, in cmfb.raw in that order.
.control
set appendwrite
foreach code 0 16 31
  alterparam code = $code
  alterparam open1 = 1
  reset
  ac dec 40 1e3 10e9
  write cmfb.raw v(sense1) v(amp1)
  alterparam open1 = 0
  reset
  ac dec 40 1e3 10e9
  write cmfb.raw v(sense2) v(amp2)
end
.endc
.end
