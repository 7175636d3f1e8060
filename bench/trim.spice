MATIS trim sweep
.include design/matis_top.spice
.include bench/coil.spice
Vemf emf inn dc 0 ac 1
.param range_high=1
* rshunt puts 1 pS from every node to ground. With the folded biquad's device order the
* operating point met a singular matrix inside gmin stepping (at tt, on a node of the CMFB's
* rppd string), which the benches refuse. 1 pS is under 1e-6 of the conductance of the
* largest resistor in the chain (an rhigh of about 200 kOhm, 5 uS).
.options method=gear reltol=1e-4 rshunt=1e12

* Every code in one session, one high-range AC plot a code in trim.raw, in code order.
.control
set appendwrite
let code = 0
while code < 32
  alterparam code = $&code
  reset
  ac lin 201 120e6 320e6
  write trim.raw v(inp) v(inn) v(outp) v(outn)
  let code = code + 1
end
.endc
.end
