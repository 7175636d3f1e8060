MATIS start-up and loop stability
.include design/matis_top.spice
.include bench/coil.spice

* 1 ns differential kick on the EMF at 400 ns; the EMF is zero otherwise
Vemf emf inn pwl(0 0 400n 0 400.1n 2m 401n 2m 401.1n 0)
* rshunt puts 1 pS from every node to ground. With the folded biquad's device order the
* operating point met a singular matrix inside gmin stepping (at tt, on a node of the CMFB's
* rppd string), which the benches refuse. 1 pS is under 1e-6 of the conductance of the
* largest resistor in the chain (the preamplifier's 600 kOhm rhigh re-bias, 1.7 uS).
.options method=gear reltol=1e-4 rshunt=1e12

* For each of codes 0 and 31: the operating point at the full supply, which gives the
* design currents and common modes, then the 200 ns supply ramp from zero.
.control
set appendwrite
foreach code 0 31
  alterparam code = $code
  alterparam vdd_ramp = 0
  reset
  op
  write startup_op.raw v(vdd) v(xtop.xbias.srp) v(xtop.xbias.srt) v(xtop.ib_bq) v(xtop.bq_p) v(xtop.bq_n) v(outp) v(outn)
  alterparam vdd_ramp = 1
  reset
  tran 0.1n 1u 0 0.1n
  linearize v(vdd) v(xtop.xbias.srp) v(xtop.xbias.srt) v(xtop.ib_bq) v(xtop.bq_p) v(xtop.bq_n) v(outp) v(outn)
  write startup.raw v(vdd) v(xtop.xbias.srp) v(xtop.xbias.srt) v(xtop.ib_bq) v(xtop.bq_p) v(xtop.bq_n) v(outp) v(outn)
end
.endc
.end
