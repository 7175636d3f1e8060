MATIS biquad CMFB loop gain at tt
.include ../../build/sim/tt.spice
.include ../../design/matis_biquad.spice

* SUPPLY AND BIAS
VDD vdd 0 1.2
VSS vss 0 0
VBS bs 0 1.2
IBQ bs ib 100u

* PREAMPLIFIER STAND-IN
VIP sp 0 0.4
VIN sn 0 0.4
RSP sp inp 200
RSN sn inn 200

* CORE WITH BOTH CMFB LOOPS ROUTED OUT
XDUT vdd vss inp inn outp outn lpp lpn ib sense1 sense2 ctrl1 ctrl2 matis_biquad_core
CLP outp vss 0.15p
CLN outn vss 0.15p

* LOOP BREAKS
* open1 and open2 select the loop under test, the other loop is a plain wire. The inductor keeps the
* open loop closed at DC. The dummy load puts the head device gate back on the sense node, with its
* drains held at the operating point so that it takes no current from the core.
.param open1=1 open2=0
LB1 sense1 ctrl1 {open1 > 0.5 ? 1k : 1p}
VT1 tst1 0 dc 0 ac {open1}
CT1 tst1 ctrl1 {open1 > 0.5 ? 1 : 1e-18}
LB2 sense2 ctrl2 {open2 > 0.5 ? 1k : 1p}
VT2 tst2 0 dc 0 ac {open2}
CT2 tst2 ctrl2 {open2 > 0.5 ? 1 : 1e-18}
RG1 sense1 g1 {open1 > 0.5 ? 1 : 1e12}
RG2 sense2 g2 {open2 > 0.5 ? 1 : 1e12}
RH1 g1 vdd 1e9
RH2 g2 vdd 1e9
XDUM1 vdd d1p d1n g1 xdut.vbl xdut.vcasp matis_biquad_load
XDUM2 vdd d2p d2n g2 xdut.vbl xdut.vcasp matis_biquad_load
VD1P d1p 0 0.52
VD1N d1n 0 0.52
VD2P d2p 0 0.52
VD2N d2n 0 0.52

.nodeset v(outp)=0.53 v(outn)=0.53 v(lpp)=0.53 v(lpn)=0.53 v(ib)=0.53 v(xdut.vcasn)=0.78 v(xdut.xbias.pb)=0.6

.control
save v(sense1) v(ctrl1) v(sense2) v(ctrl2) v(outp) v(lpp)
op
let cm_node1 = v(outp)
let cm_node2 = v(lpp)
echo "cm_node1 = $&cm_node1"
echo "cm_node2 = $&cm_node2"

* NODE 1 LOOP OPEN
ac dec 40 1e3 20e9
let t1 = -v(sense1)/v(ctrl1)
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
meas ac ugf1 when t1db=0 fall=last
meas ac ph1 find t1ph at=$&ugf1
meas ac t1_dc find t1db at=1e3
let pm1_deg = 180 + ph1
let ugf1_mhz = ugf1/1e6
echo "ugf1_mhz = $&ugf1_mhz"
echo "t1_dc_db = $&t1_dc"
echo "pm1_deg = $&pm1_deg"

* NODE 2 LOOP OPEN
alterparam open1=0
alterparam open2=1
reset
ac dec 40 1e3 20e9
let t2 = -v(sense2)/v(ctrl2)
let t2db = db(t2)
let t2ph = 180/pi*cph(t2)
meas ac ugf2 when t2db=0 fall=last
meas ac ph2 find t2ph at=$&ugf2
meas ac t2_dc find t2db at=1e3
let pm2_deg = 180 + ph2
let ugf2_mhz = ugf2/1e6
echo "ugf2_mhz = $&ugf2_mhz"
echo "t2_dc_db = $&t2_dc"
echo "pm2_deg = $&pm2_deg"
.endc
.end
