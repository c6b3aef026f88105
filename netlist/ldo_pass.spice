* ldo_pass: pass device and feedback divider
.subckt ldo_pass vin gnd gate vout fbtap

* pass device, 150 fingers of 10 um at L=0.5
* Vsg 1.38 V at 10 mA at the slow corner, gate near 4 pF
XMP vout gate vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=150

* divider, 2:1 from 40 kOhm unit segments, 5 uA at 1.2 V
XRT1 vout top1 gnd sky130_fd_pr__res_high_po_0p69 l=84
XRT2 top1 fbtap gnd sky130_fd_pr__res_high_po_0p69 l=84
XRB1 fbtap bot1 gnd sky130_fd_pr__res_high_po_0p69 l=84
XRB2 bot1 bot2 gnd sky130_fd_pr__res_high_po_0p69 l=84
XRB3 bot2 bot3 gnd sky130_fd_pr__res_high_po_0p69 l=84
XRB4 bot3 gnd gnd sky130_fd_pr__res_high_po_0p69 l=84

* speed-up capacitor across the top leg, Rtop*Ctop = Rbot*Cfb with Cfb near 0.8 pF
XCT vout fbtap sky130_fd_pr__cap_mim_m3_1 w=28 l=28

.ends ldo_pass
