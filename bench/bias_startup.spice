MATIS bias start-up on a slow supply ramp
.options method=gear reltol=1e-4
.param ramp=1m rising=1 code=0
.param start={1-rising}
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* SUPPLY AND TRIM
* The trim pins ramp with the supply, as they would from a CMOS driver on the same rail.
Vdd vdd 0 pwl(0 {vdd*start} {ramp} {vdd})
Vt4 t4 0 pwl(0 {vdd*b4*start} {ramp} {vdd*b4})
Vt3 t3 0 pwl(0 {vdd*b3*start} {ramp} {vdd*b3})
Vt2 t2 0 pwl(0 {vdd*b2*start} {ramp} {vdd*b2})
Vt1 t1 0 pwl(0 {vdd*b1*start} {ramp} {vdd*b1})
Vt0 t0 0 pwl(0 {vdd*b0*start} {ramp} {vdd*b0})
Rt4 t4 trim4 1k
Rt3 t3 trim3 1k
Rt2 t2 trim2 1k
Rt1 t1 trim1 1k
Rt0 t0 trim0 1k

* LEAKAGE SHUNTS
* PSP gives each core a loop gain of K at zero current, so a core leaves the zero state on
* its own in simulation. 10 MOhm on the diode nodes holds that state, so that only the
* start-up branch can take a core out of it on a 1 ms ramp, which injects almost no charge.
Rlk1 xbias.ngt 0 10meg
Rlk2 xbias.pgt vdd 10meg
Rlk3 xbias.ngp 0 10meg
Rlk4 xbias.pgp vdd 10meg

Xbias vdd 0 trim4 trim3 trim2 trim1 trim0 ib_pre ib_buf ib_bq matis_bias

* BIAS INPUTS OF THE BLOCKS
* Diodes as the preamplifier, buffer and biquad present them, with bench ammeters.
Vpre lpre ib_pre 0
XLpre lpre lpre vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
Vbuf ib_buf lbuf 0
XLbuf lbuf lbuf 0 0 sg13_lv_nmos w=5u l=0.5u
Vbq ib_bq lbq 0
XLbq lbq lbq 0 0 sg13_lv_nmos w=5u l=0.3u

* For codes 0 and 31: the operating point at the full supply gives the design currents, then
* the 1 ms ramp from zero, run 0.2 ms past its end.
.control
set appendwrite
foreach code 0 31
  alterparam code = $code
  alterparam rising = 0
  reset
  op
  write bias_op.raw i(vpre) i(vbq)
  alterparam rising = 1
  reset
  tran 2u 1.2m 0 2u
  write bias_ramp.raw v(vdd) i(vpre) i(vbq)
end
.endc
.end
