MATIS buffer, third harmonic at 100 mVpp differential output and 200 MHz
.include ../../build/sim/tt.spice
.include ../../design/matis_buffer.spice
.options method=gear reltol=1e-4

.param amp=30.7m

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 100u

* SOURCE, the biquad bandpass node at resonance
Vcm cm 0 0.7
Vsp sp cm sin(0 {amp} 200e6 0 0 0)
Vsn sn cm sin(0 {amp} 200e6 0 0 180)
Rsp sp inp 2k
Rsn sn inn 2k

Xbuf vdd 0 inp inn outp outn ibias matis_buffer

* LOAD
Clp outp 0 0.5p
Cln outn 0 0.5p

.save v(outp) v(outn)

.control
let target = 0.05
let a = 30.7e-3
let res = vector(3)

* one proportional step on the drive level, then the measured run
let pass = 0
while pass < 2
  alterparam amp = $&a
  reset
  tran 2p 80n 30n 2p
  linearize v(outp) v(outn)
  * DFT over exactly ten periods, endpoint dropped
  let n = length(time) - 1
  let t = time[0,n-1]
  let vd = v(outp)[0,n-1] - v(outn)[0,n-1]
  let w = 2*pi*200e6
  let c1 = 2*mean(vd*cos(w*t))
  let s1 = 2*mean(vd*sin(w*t))
  let c3 = 2*mean(vd*cos(3*w*t))
  let s3 = 2*mean(vd*sin(3*w*t))
  let res[0] = sqrt(c1^2 + s1^2)
  let res[1] = sqrt(c3^2 + s3^2)
  let res[2] = time[n] - time[0]
  setplot const
  let a = a*target/res[0]
  let pass = pass + 1
end

let hd3_dbc = db(res[1]/res[0])
let out_mvpp = 2000*res[0]
let window = res[2]
echo "window = $&window"
echo "out_mvpp = $&out_mvpp"
echo "hd3_dbc = $&hd3_dbc"
.endc
.end
