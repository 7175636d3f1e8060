* Microcoil, supply, pins and load around matis_top.
* Benches add the EMF source Vemf from node emf to inn and the analyses.

* COIL
* 133.4 nH with Q 12 at 200 MHz, so the loss resistor is 2 pi 200 MHz 133.4 nH / 12 = 13.97 Ohm.
* It is noiseless because the channel's own noise is measured.
Lcoil emf coil_r 133.4n
Rcoil coil_r inp 13.97 noisy=0

* TUNING
* Tank capacitance at 200 MHz: 1 / ((2 pi 200 MHz)^2 133.4 nH) = 4.747 pF across inp and inn.
* The preamplifier's differential input capacitance at tt is cin_pre (from the preamplifier
* input bench), so the tuning capacitor is the difference.
.param ctank=4.747p cin_pre=0.83p
Ctune inp inn {ctank-cin_pre}

* SUPPLY
.param vdd_ramp=0
Vdd vdd 0 pwl(0 {vdd*(1-vdd_ramp)} 200n {vdd})

* PINS
* Static CMOS levels through 1 kOhm, ramped with the supply when vdd_ramp is 1.
.param code=16 range_high=1
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
Vrange range_drv 0 pwl(0 {vdd*range_high*(1-vdd_ramp)} 200n {vdd*range_high})
Vt4 trim4_drv 0 pwl(0 {vdd*b4*(1-vdd_ramp)} 200n {vdd*b4})
Vt3 trim3_drv 0 pwl(0 {vdd*b3*(1-vdd_ramp)} 200n {vdd*b3})
Vt2 trim2_drv 0 pwl(0 {vdd*b2*(1-vdd_ramp)} 200n {vdd*b2})
Vt1 trim1_drv 0 pwl(0 {vdd*b1*(1-vdd_ramp)} 200n {vdd*b1})
Vt0 trim0_drv 0 pwl(0 {vdd*b0*(1-vdd_ramp)} 200n {vdd*b0})
Rrange range_drv range 1k
Rt4 trim4_drv trim4 1k
Rt3 trim3_drv trim3 1k
Rt2 trim2_drv trim2 1k
Rt1 trim1_drv trim1 1k
Rt0 trim0_drv trim0 1k

* CHANNEL
Xtop vdd 0 inp inn outp outn range trim4 trim3 trim2 trim1 trim0 matis_top

* ADC DRIVER INPUT
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p
