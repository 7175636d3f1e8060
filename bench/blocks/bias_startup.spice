MATIS bias block, start-up from zero current on a supply ramp
.include ../../build/sim/tt.spice
.include ../../design/matis_bias.spice
.options method=gear reltol=1e-4

.param tr=200n b4=0 b3=0 b2=0 b1=0 b0=0

* SUPPLY AND TRIM
* The trim pins ramp with the supply, as they would from a CMOS driver on the same rail.
Vdd vdd 0 pwl(0 0 {tr} {vdd})
Vt4 t4 0 pwl(0 0 {tr} {vdd*b4})
Vt3 t3 0 pwl(0 0 {tr} {vdd*b3})
Vt2 t2 0 pwl(0 0 {tr} {vdd*b2})
Vt1 t1 0 pwl(0 0 {tr} {vdd*b1})
Vt0 t0 0 pwl(0 0 {tr} {vdd*b0})
Rt4 t4 trim4 1k
Rt3 t3 trim3 1k
Rt2 t2 trim2 1k
Rt1 t1 trim1 1k
Rt0 t0 trim0 1k

* LEAKAGE SHUNTS
* PSP gives each core a loop gain of K at zero current, so a core leaves the zero state
* on its own in simulation. 10 MOhm on the diode nodes holds that state stable, so only
* the start-up branch can take the core out of it on the slow ramp.
Rlk1 xbias.ngt 0 10meg
Rlk2 xbias.pgt vdd 10meg
Rlk3 xbias.ngp 0 10meg
Rlk4 xbias.pgp vdd 10meg

Xbias vdd 0 trim4 trim3 trim2 trim1 trim0 ib_pre ib_buf ib_bq matis_bias

* STAND-IN LOADS
Vpre lpre ib_pre 0
XLpre lpre lpre vdd vdd sg13_lv_pmos w=10u l=0.5u
Vbuf ib_buf lbuf 0
XLbuf lbuf lbuf 0 0 sg13_lv_nmos w=5u l=0.5u
Vbq ib_bq lbq 0
XLbq lbq lbq 0 0 sg13_lv_nmos w=5u l=0.5u

.save v(vdd) i(vpre) i(vbuf) i(vbq)

.control
* design currents at tt from bias_op: core P outputs, then ib_bq at codes 0 and 31
let ipre_design = 98.8e-6
let ibuf_design = 102.5e-6
let ibq_design = vector(2)
let ibq_design[0] = 69.9e-6
let ibq_design[1] = 112.9e-6

foreach ramp 200n 1m
  let k = 0
  foreach code 0 31
    if $code = 31
      alterparam b4 = 1
      alterparam b3 = 1
      alterparam b2 = 1
      alterparam b1 = 1
      alterparam b0 = 1
    else
      alterparam b4 = 0
      alterparam b3 = 0
      alterparam b2 = 0
      alterparam b1 = 0
      alterparam b0 = 0
    end
    alterparam tr = $ramp
    reset
    if $ramp = 1m
      tran 1u 1.2m uic
    else
      tran 0.2n 2u uic
    end

    * 90 % points, a run that never gets there reports a failure
    let lim_pre = 0.9*ipre_design
    let lim_buf = 0.9*ibuf_design
    let lim_bq = 0.9*ibq_design[k]
    let lim_vdd = 0.9*vdd[length(vdd)-1]
    meas tran t_vdd when v(vdd)=$&lim_vdd rise=1
    meas tran t_pre when i(vpre)=$&lim_pre rise=1
    meas tran t_buf when i(vbuf)=$&lim_buf rise=1
    meas tran t_bq when i(vbq)=$&lim_bq rise=1
    let t_p = max(t_pre, t_buf)
    let settle_p = t_p - t_vdd
    let settle_t = t_bq - t_vdd
    let end_pre = i(vpre)[length(vdd)-1]
    let end_buf = i(vbuf)[length(vdd)-1]
    let end_bq = i(vbq)[length(vdd)-1]
    echo "ramp $ramp code $code"
    echo "t_core_p_90 = $&t_p"
    echo "t_core_t_90 = $&t_bq"
    echo "settle_core_p_after_vdd90 = $&settle_p"
    echo "settle_core_t_after_vdd90 = $&settle_t"
    echo "end_ib_pre = $&end_pre"
    echo "end_ib_buf = $&end_buf"
    echo "end_ib_bq = $&end_bq"
    destroy all
    let k = k + 1
  end
end
.endc
.end
