MATIS trim sweep
.include design/matis_top.spice
.include bench/coil.spice
Vemf emf inn dc 0 ac 1
.param range_high=1
* rshunt puts 1 pS from every node to ground. With the folded biquad's device order the
* operating point met a singular matrix inside gmin stepping (at tt, on a node of the CMFB's
* rppd string), which the benches refuse. 1 pS is under 1e-6 of the conductance of the
* largest resistor in the chain (the preamplifier's 600 kOhm rhigh re-bias, 1.7 uS).
.options method=gear reltol=1e-4 rshunt=1e12

* Every code in one session, one high-range AC plot a code in trim.raw, in code order.
* 201 points (1 MHz apart) with the peak interpolated: at tt the largest step reads 2.085 MHz,
* and 2.082 MHz with 801 points (a copy of this deck, same netlist).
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
