MATIS biquad headroom at slow_cold, 1.08 V and 1.35 times the design current
.include ../../build/sim/slow_cold.spice
.include ../../design/matis_biquad.spice

* SUPPLY AND BIAS
* 108 uA is 1.35 times I_U, about core T's current at code 31.
VDD vdd 0 1.08
IBQ vdd ib 108u

* PREAMPLIFIER STAND-IN
VIP sp 0 0.44
VIN sn 0 0.44
RSP sp inp 540
RSN sn inn 540

XDUT vdd 0 inp inn outp outn ib matis_biquad

* BUFFER INPUT LOAD
CLP outp 0 0.07p
CLN outn 0 0.07p
RLP outp 0 200k
RLN outn 0 200k

* Margin of each stacked device of the p side over its saturation voltage (PSP's vdss),
* in mV, and the smallest of them.
.control
op
let tail_f_mv = 1000*(@n.xdut.xcore.xtf.nsg13_lv_nmos[vds] - @n.xdut.xcore.xtf.nsg13_lv_nmos[vdss])
let pair_f_mv = 1000*(@n.xdut.xcore.xmfp.nsg13_lv_nmos[vds] - @n.xdut.xcore.xmfp.nsg13_lv_nmos[vdss])
let cascode_2_mv = 1000*(@n.xdut.xcore.xk2p.nsg13_lv_nmos[vds] - @n.xdut.xcore.xk2p.nsg13_lv_nmos[vdss])
let tail_fb_mv = 1000*(@n.xdut.xcore.xtfb.nsg13_lv_nmos[vds] - @n.xdut.xcore.xtfb.nsg13_lv_nmos[vdss])
let pair_fb_mv = 1000*(@n.xdut.xcore.xmbp.nsg13_lv_nmos[vds] - @n.xdut.xcore.xmbp.nsg13_lv_nmos[vdss])
let cascode_1_mv = 1000*(@n.xdut.xcore.xk1p.nsg13_lv_nmos[vds] - @n.xdut.xcore.xk1p.nsg13_lv_nmos[vdss])
let tail_in_mv = 1000*(@n.xdut.xcore.xtin.nsg13_lv_nmos[vds] - @n.xdut.xcore.xtin.nsg13_lv_nmos[vdss])
let pair_in_mv = 1000*(@n.xdut.xcore.xmip.nsg13_lv_nmos[vds] - @n.xdut.xcore.xmip.nsg13_lv_nmos[vdss])
let pair_damping_mv = 1000*(@n.xdut.xcore.xmdp.nsg13_lv_nmos[vds] - @n.xdut.xcore.xmdp.nsg13_lv_nmos[vdss])
let tail_damping_mv = 1000*(@n.xdut.xcore.xtdm.nsg13_lv_nmos[vds] - @n.xdut.xcore.xtdm.nsg13_lv_nmos[vdss])
let load_2_mv = 1000*(@n.xdut.xcore.xl2p.xmp.nsg13_lv_pmos[vds] - @n.xdut.xcore.xl2p.xmp.nsg13_lv_pmos[vdss])
let load_cascode_2_mv = 1000*(@n.xdut.xcore.xl2p.xmpc.nsg13_lv_pmos[vds] - @n.xdut.xcore.xl2p.xmpc.nsg13_lv_pmos[vdss])
let load_1_mv = 1000*(@n.xdut.xcore.xl1p.xmp.nsg13_lv_pmos[vds] - @n.xdut.xcore.xl1p.xmp.nsg13_lv_pmos[vdss])
let load_cascode_1_mv = 1000*(@n.xdut.xcore.xl1p.xmpc.nsg13_lv_pmos[vds] - @n.xdut.xcore.xl1p.xmpc.nsg13_lv_pmos[vdss])
let margins = vector(14)
let margins[0] = tail_f_mv
let margins[1] = pair_f_mv
let margins[2] = cascode_2_mv
let margins[3] = tail_fb_mv
let margins[4] = pair_fb_mv
let margins[5] = cascode_1_mv
let margins[6] = tail_in_mv
let margins[7] = pair_in_mv
let margins[8] = pair_damping_mv
let margins[9] = tail_damping_mv
let margins[10] = load_2_mv
let margins[11] = load_cascode_2_mv
let margins[12] = load_1_mv
let margins[13] = load_cascode_1_mv
let min_margin_mv = vecmin(margins)
echo "tail_f_mv = $&tail_f_mv"
echo "pair_f_mv = $&pair_f_mv"
echo "cascode_2_mv = $&cascode_2_mv"
echo "tail_fb_mv = $&tail_fb_mv"
echo "pair_fb_mv = $&pair_fb_mv"
echo "cascode_1_mv = $&cascode_1_mv"
echo "tail_in_mv = $&tail_in_mv"
echo "pair_in_mv = $&pair_in_mv"
echo "pair_damping_mv = $&pair_damping_mv"
echo "tail_damping_mv = $&tail_damping_mv"
echo "load_2_mv = $&load_2_mv"
echo "load_cascode_2_mv = $&load_cascode_2_mv"
echo "load_1_mv = $&load_1_mv"
echo "load_cascode_1_mv = $&load_cascode_1_mv"
echo "min_margin_mv = $&min_margin_mv"
.endc
.end
