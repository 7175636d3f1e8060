MATIS bias block, operating point over the trim codes
.include ../../build/sim/tt.spice
.include ../../design/matis_bias.spice

* SUPPLY AND TRIM
Vdd vdd 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Rt4 t4 trim4 1k
Rt3 t3 trim3 1k
Rt2 t2 trim2 1k
Rt1 t1 trim1 1k
Rt0 t0 trim0 1k

Xbias vdd 0 trim4 trim3 trim2 trim1 trim0 ib_pre ib_buf ib_bq matis_bias

* STAND-IN LOADS
Vpre lpre ib_pre 0
XLpre lpre lpre vdd vdd sg13_lv_pmos w=10u l=0.5u
Vbuf ib_buf lbuf 0
XLbuf lbuf lbuf 0 0 sg13_lv_nmos w=5u l=0.5u
Vbq ib_bq lbq 0
XLbq lbq lbq 0 0 sg13_lv_nmos w=5u l=0.5u

* rshunt as in the chain decks: at slow_hot and slow_cold_rc_low the operating point met a
* singular matrix inside gmin stepping on the middle of the XRY2 pair, which the runner refuses.
.options rshunt=1e12

.control
let gm = vector(32)
let ibq = vector(32)
let ipre = vector(32)
let ibuf = vector(32)
let isup = vector(32)                 ; block and ib_pre load, from one supply
let gmid1 = vector(32)
let gmid2 = vector(32)
let startup = vector(4)

* trim high level from the supply of this corner
let level = vector(2)
op
let level[0] = v(vdd)
destroy

let code = 0
while code < 32
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  let v4 = level[0]*b4
  let v3 = level[0]*b3
  let v2 = level[0]*b2
  let v1 = level[0]*b1
  let v0 = level[0]*b0
  alter vt4 dc = $&v4
  alter vt3 dc = $&v3
  alter vt2 dc = $&v2
  alter vt1 dc = $&v1
  alter vt0 dc = $&v0
  op
  let gm[code] = @n.xbias.xt1.nsg13_lv_nmos[gm]
  let ibq[code] = i(vbq)
  let ipre[code] = i(vpre)
  let ibuf[code] = i(vbuf)
  let isup[code] = -i(vdd)
  let gmid1[code] = @n.xbias.xt1.nsg13_lv_nmos[gm]/@n.xbias.xt1.nsg13_lv_nmos[ids]
  let gmid2[code] = @n.xbias.xt2a.nsg13_lv_nmos[gm]/@n.xbias.xt2a.nsg13_lv_nmos[ids]
  if code = 16
    let startup[0] = @n.xbias.xp11.nsg13_lv_nmos[ids]
    let startup[1] = @n.xbias.xt11.nsg13_lv_nmos[ids]
    let startup[2] = abs(@n.xbias.xp12.nsg13_lv_pmos[ids])
    let startup[3] = abs(@n.xbias.xt12.nsg13_lv_pmos[ids])
  end
  destroy
  let code = code + 1
end

* SUPPLY
* ib_bq at 1.08 and 1.32 V with the trim pins on the supply, as a share of its value above
let iends = vector(2)
foreach c 0 16 31
  let b4 = floor($c/16)
  let b3 = floor($c/8) - 2*floor($c/16)
  let b2 = floor($c/4) - 2*floor($c/8)
  let b1 = floor($c/2) - 2*floor($c/4)
  let b0 = $c - 2*floor($c/2)
  let k = 0
  foreach supply 1.08 1.32
    let v4 = $supply*b4
    let v3 = $supply*b3
    let v2 = $supply*b2
    let v1 = $supply*b1
    let v0 = $supply*b0
    alter vdd dc = $supply
    alter vt4 dc = $&v4
    alter vt3 dc = $&v3
    alter vt2 dc = $&v2
    alter vt1 dc = $&v1
    alter vt0 dc = $&v0
    op
    let iends[k] = i(vbq)
    destroy
    let k = k + 1
  end
  let a = 100*(iends[1] - iends[0])/ibq[$c]
  echo "ib_bq_supply_pct_$c = $&a"
end

* HEADROOM
* V_DS over vdsat of every core T device in the signal loop, at codes 0 and 31 and the
* corner's own supply
foreach c 0 31
  let b = floor($c/31)
  let v = level[0]*b
  alter vt4 dc = $&v
  alter vt3 dc = $&v
  alter vt2 dc = $&v
  alter vt1 dc = $&v
  alter vt0 dc = $&v
  let lv = level[0]
  alter vdd dc = $&lv
  op
  let worst = 1
  let m = @n.xbias.xt1.nsg13_lv_nmos[vds] - @n.xbias.xt1.nsg13_lv_nmos[vdss]
  echo "headroom_xt1_$c = $&m"
  let worst = worst + (m - worst)*(m lt worst)
  let m = @n.xbias.xt1c.nsg13_lv_nmos[vds] - @n.xbias.xt1c.nsg13_lv_nmos[vdss]
  echo "headroom_xt1c_$c = $&m"
  let worst = worst + (m - worst)*(m lt worst)
  let m = @n.xbias.xt2a.nsg13_lv_nmos[vds] - @n.xbias.xt2a.nsg13_lv_nmos[vdss]
  echo "headroom_xt2a_$c = $&m"
  let worst = worst + (m - worst)*(m lt worst)
  let m = @n.xbias.xt2b.nsg13_lv_nmos[vds] - @n.xbias.xt2b.nsg13_lv_nmos[vdss]
  echo "headroom_xt2b_$c = $&m"
  let worst = worst + (m - worst)*(m lt worst)
  let m = @n.xbias.xt2c.nsg13_lv_nmos[vds] - @n.xbias.xt2c.nsg13_lv_nmos[vdss]
  echo "headroom_xt2c_$c = $&m"
  let worst = worst + (m - worst)*(m lt worst)
  let m = @n.xbias.xtr1.nsg13_lv_nmos[vds] - @n.xbias.xtr1.nsg13_lv_nmos[vdss]
  echo "headroom_xtr1_$c = $&m"
  let worst = worst + (m - worst)*(m lt worst)
  let m = @n.xbias.xtr2.nsg13_lv_nmos[vds] - @n.xbias.xtr2.nsg13_lv_nmos[vdss]
  echo "headroom_xtr2_$c = $&m"
  let worst = worst + (m - worst)*(m lt worst)
  let m = abs(@n.xbias.xt3.nsg13_lv_pmos[vds]) - abs(@n.xbias.xt3.nsg13_lv_pmos[vdss])
  echo "headroom_xt3_$c = $&m"
  let worst = worst + (m - worst)*(m lt worst)
  let m = abs(@n.xbias.xt3c.nsg13_lv_pmos[vds]) - abs(@n.xbias.xt3c.nsg13_lv_pmos[vdss])
  echo "headroom_xt3c_$c = $&m"
  let worst = worst + (m - worst)*(m lt worst)
  let m = abs(@n.xbias.xt4.nsg13_lv_pmos[vds]) - abs(@n.xbias.xt4.nsg13_lv_pmos[vdss])
  echo "headroom_xt4_$c = $&m"
  let worst = worst + (m - worst)*(m lt worst)
  let m = abs(@n.xbias.xt4c.nsg13_lv_pmos[vds]) - abs(@n.xbias.xt4c.nsg13_lv_pmos[vdss])
  echo "headroom_xt4c_$c = $&m"
  let worst = worst + (m - worst)*(m lt worst)
  let m = abs(@n.xbias.xt5.nsg13_lv_pmos[vds]) - abs(@n.xbias.xt5.nsg13_lv_pmos[vdss])
  echo "headroom_xt5_$c = $&m"
  let worst = worst + (m - worst)*(m lt worst)
  let m = abs(@n.xbias.xt5c.nsg13_lv_pmos[vds]) - abs(@n.xbias.xt5c.nsg13_lv_pmos[vdss])
  echo "headroom_xt5c_$c = $&m"
  let worst = worst + (m - worst)*(m lt worst)
  let m = abs(@n.xbias.xt6.nsg13_lv_pmos[vds]) - abs(@n.xbias.xt6.nsg13_lv_pmos[vdss])
  echo "headroom_xt6_$c = $&m"
  let worst = worst + (m - worst)*(m lt worst)
  let m = abs(@n.xbias.xt7.nsg13_lv_pmos[vds]) - abs(@n.xbias.xt7.nsg13_lv_pmos[vdss])
  echo "headroom_xt7_$c = $&m"
  let worst = worst + (m - worst)*(m lt worst)
  echo "headroom_min_$c = $&worst"
  destroy
end

* TRIM LINEARITY
print gm ibq
let steps = gm[1,31] - gm[0,30]
let gm_ratio = gm[31]/gm[0]
let step_max_rel = vecmax(steps)/mean(steps)
let step_min_rel = vecmin(steps)/mean(steps)
let ibq_ratio = ibq[31]/ibq[0]
echo "gm_ratio = $&gm_ratio"
echo "step_max_rel = $&step_max_rel"
echo "step_min_rel = $&step_min_rel"
echo "ibq_ratio = $&ibq_ratio"

* START-UP RESIDUALS AT CODE 16
let a = startup[0]
echo "startup_inject_p = $&a"
let a = startup[1]
echo "startup_inject_t = $&a"
let a = startup[2]
echo "startup_pullup_p = $&a"
let a = startup[3]
echo "startup_pullup_t = $&a"

* FIGURES AT CODES 0, 16, 31
* IC from gm/Id with the EKV interpolation and n = 1.3
let nut = 1.3*0.02585
foreach c 0 16 31
  let a = ipre[$c]
  echo "ib_pre_$c = $&a"
  let a = ibuf[$c]
  echo "ib_buf_$c = $&a"
  let a = ibq[$c]
  echo "ib_bq_$c = $&a"
  let a = gm[$c]
  echo "gm_core_$c = $&a"
  let a = isup[$c]
  echo "i_total_$c = $&a"
  let x = gmid1[$c]*nut
  let a = ((2/x - 1)^2 - 1)/4
  echo "ic_core_t1_$c = $&a"
  let x = gmid2[$c]*nut
  let a = ((2/x - 1)^2 - 1)/4
  echo "ic_core_t2_$c = $&a"
end

* TEMPERATURE
* ib_bq and XTR2's share of XT2's current at code 16, 0 and 70 C. Reset comes before the
* temperature, because it reloads the deck's own. XTR2's current flows through the DAC, so a
* drift of its share moves ib_bq as a DAC error would.
foreach t 0 70
  reset
  option temp=$t
  op
  let lv = v(vdd)
  destroy
  alter vt4 dc = $&lv
  op
  let a = i(vbq)
  echo "ib_bq_16_at_$t = $&a"
  let a = @n.xbias.xtr2.nsg13_lv_nmos[ids]/(@n.xbias.xt2a.nsg13_lv_nmos[ids] + @n.xbias.xt2b.nsg13_lv_nmos[ids])
  echo "feed_share_16_at_$t = $&a"
  destroy
end
.endc
.end
