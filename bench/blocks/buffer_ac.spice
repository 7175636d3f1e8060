MATIS buffer, operating point, gain and input capacitance at 200 MHz
.include ../../build/sim/tt.spice
.include ../../design/matis_buffer.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 100u

* SOURCE, the biquad bandpass node at resonance
Vcm cm 0 0.7
Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac -0.5
Rsp sp ap 2k
Rsn sn an 2k
Vip ap inp 0
Vin an inn 0

Xbuf vdd 0 inp inn outp outn ibias matis_buffer

* LOAD
Clp outp 0 0.5p
Cln outn 0 0.5p

.control
op
let out_cm = (v(outp) + v(outn))/2
let gate_cm = (v(xbuf.gp) + v(xbuf.gn))/2
let vref = v(xbuf.vref)
let i_supply = -i(vdd)
let i_total = -i(vdd)
let gm_follower = @n.xbuf.xf1.nsg13_lv_nmos[gm]
let gmb_follower = @n.xbuf.xf1.nsg13_lv_nmos[gmb]
let cgg_follower = @n.xbuf.xf1.nsg13_lv_nmos[cgg]
let gds_follower = @n.xbuf.xf1.nsg13_lv_nmos[gds]
let gds_sink = @n.xbuf.xs1.nsg13_lv_nmos[gds]
echo "out_cm = $&out_cm"
echo "gate_cm = $&gate_cm"
echo "vref = $&vref"
echo "i_supply = $&i_total"
echo "gm_follower = $&gm_follower"
echo "gmb_follower = $&gmb_follower"
echo "cgg_follower = $&cgg_follower"
echo "gds_follower = $&gds_follower"
echo "gds_sink = $&gds_sink"

* START-UP BOOST, off at the operating point
let boost_na = 1e9*@n.xbuf.xu12.nsg13_lv_pmos[ids]
let replica_mv = 1e3*(out_cm - v(xbuf.replica))
let sense_mv = 1e3*v(xbuf.sense)
echo "boost_na = $&boost_na"
echo "replica_mv = $&replica_mv"
echo "sense_mv = $&sense_mv"

ac lin 1 200e6 200e6
let gain_pins_db = vdb(outp,outn) - vdb(inp,inn)
let gain_source_db = vdb(outp,outn) - vdb(sp,sn)
let yin = i(vip)/v(inp)
let cin = imag(yin)/(2*pi*200e6)
let gin = real(yin)
let divider_db = vdb(xbuf.gp) - vdb(inp)
let follower_db = vdb(outp) - vdb(xbuf.gp)
echo "gain_pins_db = $&gain_pins_db"
echo "gain_source_db = $&gain_source_db"
echo "cin_per_side = $&cin"
echo "gin_per_side = $&gin"
echo "divider_db = $&divider_db"
echo "follower_db = $&follower_db"

* BANDWIDTH
ac dec 20 1e6 20e9
let gdb = vdb(outp,outn) - vdb(inp,inn)
let gmid = gdb[40]
let lim = gmid - 3
meas ac f_high when gdb=$&lim fall=last
.endc
.end
