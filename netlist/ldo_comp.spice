* ldo_comp: nested Miller capacitors with the output buffer and nulling resistor
.subckt ldo_comp vin gnd vout v1 gate nb

* outer Miller capacitor, 6.1 pF
* Sized with gm1 for a unity-gain frequency of about a quarter of the output pole at fast, 0.5 mA.
XCM1 v1 vout sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* output buffer, gm/ID 22 at 20 uA, 1/gm near 2.3 kOhm
XMBF vin vout buffer gnd sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMBS1 buffer nb gnd gnd sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMBS2 buffer nb gnd gnd sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMBS3 buffer nb gnd gnd sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMBS4 buffer nb gnd gnd sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* nulling resistor, 2.8 kOhm
* Its zero buys phase at 0.5 mA; a larger one lets the inner loop ring at 10 mA.
XRZ buffer zero gnd sky130_fd_pr__res_high_po_0p69 l=5

* inner capacitor, 6.6 pF against a pass gate near 4 pF
XCM2 gate zero sky130_fd_pr__cap_mim_m3_1 w=57 l=57

* feedforward capacitor, 2 pF straight from the output to the gate
* Above about 5 MHz Rz and the buffer make Cm2 look resistive, and at 10 mA the loop through
* Cm1, ldo_ea2 and the pass device has only this to damp it. Its right-half-plane zero,
* gm3/Cf, stays above 500 MHz at 0.5 mA.
XCF gate vout sky130_fd_pr__cap_mim_m3_1 w=31 l=31

.ends ldo_comp
