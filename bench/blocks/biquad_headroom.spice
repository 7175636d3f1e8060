MATIS biquad headroom at slow_cold, 1.08 V and 1.35 times the design current
.include ../../build/sim/slow_cold.spice
.include ../../design/matis_biquad.spice

* SUPPLY AND BIAS
* 216 uA is 1.35 times the design current (2 I_U), about core T's output at code 31.
VDD vdd 0 1.08
IBQ vdd ib 216u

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

* Margin over PSP's vdss in mV, for the p side of the signal stack and for every bias
* device that carries a copy of I_U. min_margin_mv covers the signal stack, bias_min_mv
* the bias devices, diodes included.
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
let tail_ref_mv = 1000*(@n.xdut.xcore.xtd.nsg13_lv_nmos[vds] - @n.xdut.xcore.xtd.nsg13_lv_nmos[vdss])
let tail_ref_cascode_mv = 1000*(@n.xdut.xcore.xtc.nsg13_lv_nmos[vds] - @n.xdut.xcore.xtc.nsg13_lv_nmos[vdss])
let copy_mv = 1000*(@n.xdut.xcore.xtm1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xtm1.nsg13_lv_nmos[vdss])
let copy_cascode_mv = 1000*(@n.xdut.xcore.xtmc1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xtmc1.nsg13_lv_nmos[vdss])
let vrefcm_feed_mv = 1000*(@n.xdut.xcore.xpm2.nsg13_lv_pmos[vds] - @n.xdut.xcore.xpm2.nsg13_lv_pmos[vdss])
let vcn_feed_mv = 1000*(@n.xdut.xcore.xpm3.nsg13_lv_pmos[vds] - @n.xdut.xcore.xpm3.nsg13_lv_pmos[vdss])
let vcasp_ref_diode_mv = 1000*(@n.xdut.xcore.xpr.nsg13_lv_pmos[vds] - @n.xdut.xcore.xpr.nsg13_lv_pmos[vdss])
let vcasp_ref_sink_mv = 1000*(@n.xdut.xcore.xtm2.nsg13_lv_nmos[vds] - @n.xdut.xcore.xtm2.nsg13_lv_nmos[vdss])
let well_feed_mv = 1000*(@n.xdut.xcore.xpm5.nsg13_lv_pmos[vds] - @n.xdut.xcore.xpm5.nsg13_lv_pmos[vdss])
let well_follower_mv = 1000*(@n.xdut.xcore.xpw.nsg13_lv_pmos[vds] - @n.xdut.xcore.xpw.nsg13_lv_pmos[vdss])
let vcasp_diode_mv = 1000*(@n.xdut.xcore.xpx.nsg13_lv_pmos[vds] - @n.xdut.xcore.xpx.nsg13_lv_pmos[vdss])
let vcasp_sink_feed_mv = 1000*(@n.xdut.xcore.xpm6.nsg13_lv_pmos[vds] - @n.xdut.xcore.xpm6.nsg13_lv_pmos[vdss])
let vcasp_sink_diode_mv = 1000*(@n.xdut.xcore.xnd.nsg13_lv_nmos[vds] - @n.xdut.xcore.xnd.nsg13_lv_nmos[vdss])
let vcasp_sink_mv = 1000*(@n.xdut.xcore.xtm3.nsg13_lv_nmos[vds] - @n.xdut.xcore.xtm3.nsg13_lv_nmos[vdss])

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
let bias_margins = vector(14)
let bias_margins[0] = tail_ref_mv
let bias_margins[1] = tail_ref_cascode_mv
let bias_margins[2] = copy_mv
let bias_margins[3] = copy_cascode_mv
let bias_margins[4] = vrefcm_feed_mv
let bias_margins[5] = vcn_feed_mv
let bias_margins[6] = vcasp_ref_diode_mv
let bias_margins[7] = vcasp_ref_sink_mv
let bias_margins[8] = well_feed_mv
let bias_margins[9] = well_follower_mv
let bias_margins[10] = vcasp_diode_mv
let bias_margins[11] = vcasp_sink_feed_mv
let bias_margins[12] = vcasp_sink_diode_mv
let bias_margins[13] = vcasp_sink_mv
let bias_min_mv = vecmin(bias_margins)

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
echo "tail_ref_mv = $&tail_ref_mv"
echo "tail_ref_cascode_mv = $&tail_ref_cascode_mv"
echo "copy_mv = $&copy_mv"
echo "copy_cascode_mv = $&copy_cascode_mv"
echo "vrefcm_feed_mv = $&vrefcm_feed_mv"
echo "vcn_feed_mv = $&vcn_feed_mv"
echo "vcasp_ref_diode_mv = $&vcasp_ref_diode_mv"
echo "vcasp_ref_sink_mv = $&vcasp_ref_sink_mv"
echo "well_feed_mv = $&well_feed_mv"
echo "well_follower_mv = $&well_follower_mv"
echo "vcasp_diode_mv = $&vcasp_diode_mv"
echo "vcasp_sink_feed_mv = $&vcasp_sink_feed_mv"
echo "vcasp_sink_diode_mv = $&vcasp_sink_diode_mv"
echo "vcasp_sink_mv = $&vcasp_sink_mv"
echo "min_margin_mv = $&min_margin_mv"
echo "bias_min_mv = $&bias_min_mv"
.endc
.end
