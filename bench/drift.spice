MATIS f0 at fixed codes over the supply and over temperature
.include design/matis_top.spice
.include bench/coil.spice
Vemf emf inn dc 0 ac 1
.param range_high=1
* rshunt as in the trim deck, for the folded biquad's operating point.
.options method=gear reltol=1e-4 rshunt=1e12

* A static trim holds only if f0 at a fixed code does, so both sweeps stay inside one
* session. drift.raw holds one high-range AC plot a run, in this order: codes 0, 16 and 31
* at 1.08, 1.2 and 1.32 V at the corner's temperature, then the same codes at 0, 27 and
* 70 C at the corner's supply. reset reloads the deck's own temperature, so the
* temperature is set after it.
.control
set appendwrite
op
let supply_nominal = v(vdd)
set supply_nominal = "$&supply_nominal"
foreach code 0 16 31
  alterparam code = $code
  foreach supply 1.08 1.2 1.32
    alterparam vdd = $supply
    reset
    ac lin 401 120e6 320e6
    write drift.raw v(inp) v(inn) v(outp) v(outn)
  end
end
alterparam vdd = $supply_nominal
foreach code 0 16 31
  alterparam code = $code
  foreach celsius 0 27 70
    reset
    option temp = $celsius
    ac lin 401 120e6 320e6
    write drift.raw v(inp) v(inn) v(outp) v(outn)
  end
end
.endc
.end
