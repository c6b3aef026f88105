* ldo_divider: feedback divider with a 32-tap trim string, its multiplexer and the decoder's supply switch
.subckt ldo_divider vin gnd vout fbtap runb vdec sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9
+ sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25
+ sel26 sel27 sel28 sel29 sel30 sel31

* top leg, two 37 kOhm segments, the same as the bottom leg's four
* Code 0 leaves 16 string units and two segments above fb and 32 units and four segments below, so
* heads and bodies split 1:2 on both sides and the 2:1 ratio holds at every corner and temperature.
XRT1 vout top1 gnd sky130_fd_pr__res_high_po_0p69 l=77.87
XRT2 top1 tap0 gnd sky130_fd_pr__res_high_po_0p69 l=77.87

* trim string, 31 units of 360 Ohm between tap0 (code -16) and tap31 (code 15)
* A unit is two 5.73 um strips of 720 Ohm in parallel, so the 59 Ohm head of each strip is 8% of it.
* One unit is 0.225% of the 160 kOhm below fb at code 0, which sets the step.
XU1a tap0 tap1 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU1b tap0 tap1 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU2a tap1 tap2 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU2b tap1 tap2 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU3a tap2 tap3 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU3b tap2 tap3 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU4a tap3 tap4 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU4b tap3 tap4 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU5a tap4 tap5 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU5b tap4 tap5 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU6a tap5 tap6 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU6b tap5 tap6 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU7a tap6 tap7 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU7b tap6 tap7 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU8a tap7 tap8 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU8b tap7 tap8 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU9a tap8 tap9 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU9b tap8 tap9 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU10a tap9 tap10 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU10b tap9 tap10 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU11a tap10 tap11 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU11b tap10 tap11 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU12a tap11 tap12 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU12b tap11 tap12 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU13a tap12 tap13 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU13b tap12 tap13 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU14a tap13 tap14 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU14b tap13 tap14 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU15a tap14 tap15 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU15b tap14 tap15 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU16a tap15 tap16 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU16b tap15 tap16 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU17a tap16 tap17 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU17b tap16 tap17 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU18a tap17 tap18 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU18b tap17 tap18 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU19a tap18 tap19 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU19b tap18 tap19 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU20a tap19 tap20 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU20b tap19 tap20 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU21a tap20 tap21 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU21b tap20 tap21 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU22a tap21 tap22 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU22b tap21 tap22 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU23a tap22 tap23 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU23b tap22 tap23 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU24a tap23 tap24 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU24b tap23 tap24 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU25a tap24 tap25 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU25b tap24 tap25 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU26a tap25 tap26 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU26b tap25 tap26 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU27a tap26 tap27 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU27b tap26 tap27 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU28a tap27 tap28 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU28b tap27 tap28 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU29a tap28 tap29 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU29b tap28 tap29 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU30a tap29 tap30 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU30b tap29 tap30 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU31a tap30 tap31 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XU31b tap30 tap31 gnd sky130_fd_pr__res_high_po_5p73 l=11.44

* bottom leg, 17 untapped string units and four 37 kOhm segments, 160 kOhm with the string's 15
XL1a tap31 low1 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL1b tap31 low1 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL2a low1 low2 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL2b low1 low2 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL3a low2 low3 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL3b low2 low3 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL4a low3 low4 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL4b low3 low4 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL5a low4 low5 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL5b low4 low5 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL6a low5 low6 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL6b low5 low6 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL7a low6 low7 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL7b low6 low7 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL8a low7 low8 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL8b low7 low8 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL9a low8 low9 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL9b low8 low9 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL10a low9 low10 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL10b low9 low10 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL11a low10 low11 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL11b low10 low11 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL12a low11 low12 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL12b low11 low12 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL13a low12 low13 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL13b low12 low13 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL14a low13 low14 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL14b low13 low14 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL15a low14 low15 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL15b low14 low15 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL16a low15 low16 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL16b low15 low16 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL17a low16 low17 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XL17b low16 low17 gnd sky130_fd_pr__res_high_po_5p73 l=11.44
XRB1 low17 bot1 gnd sky130_fd_pr__res_high_po_0p69 l=77.87
XRB2 bot1 bot2 gnd sky130_fd_pr__res_high_po_0p69 l=77.87
XRB3 bot2 bot3 gnd sky130_fd_pr__res_high_po_0p69 l=77.87
XRB4 bot3 gnd gnd sky130_fd_pr__res_high_po_0p69 l=77.87

* multiplexer, one native 3.3 V nfet a tap, gate on sel
* With fb at 0.8 V an lvt nfet has little gate drive at slow: W = 8 gives 1.4 kOhm there, and its fb
* junction leaks 26 pA at fast even with a shared fb diffusion, 0.8 nA for 31 switches. The native
* device gives 1.0 to 1.4 kOhm at W = 2, and 0.66 nA for all 31 at fast, at a quarter of the width
* on fb. Neighbouring switches share their fb diffusion, so as and ps are half of one finger's.
XSW0 tap0 sel0 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XSW1 tap1 sel1 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XSW2 tap2 sel2 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XSW3 tap3 sel3 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XSW4 tap4 sel4 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XSW5 tap5 sel5 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XSW6 tap6 sel6 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XSW7 tap7 sel7 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XSW8 tap8 sel8 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XSW9 tap9 sel9 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XSW10 tap10 sel10 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XSW11 tap11 sel11 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XSW12 tap12 sel12 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XSW13 tap13 sel13 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XSW14 tap14 sel14 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XSW15 tap15 sel15 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XSW16 tap16 sel16 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XSW17 tap17 sel17 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XSW18 tap18 sel18 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XSW19 tap19 sel19 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XSW20 tap20 sel20 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XSW21 tap21 sel21 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XSW22 tap22 sel22 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XSW23 tap23 sel23 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XSW24 tap24 sel24 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XSW25 tap25 sel25 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XSW26 tap26 sel26 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XSW27 tap27 sel27 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XSW28 tap28 sel28 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XSW29 tap29 sel29 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XSW30 tap30 sel30 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29
XSW31 tap31 sel31 fbtap gnd sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29

* speed-up capacitor across the top leg at the multiplexer's output, Rtop*Ctop = Rbot*Cfb
* Cfb is 1.05 pF of the pair with its wiring, 0.70 pF of the switches and the string behind the on
* switch, and 20 fF of wire, so Ctop is 3.5 pF at code 0; the extreme codes move Rtop/Rbot by 3.5%.
* fbtap takes the capm side (c0) and vout the met3 bottom plate (c1), because the plate's 30 fF to
* the substrate would add to Cfb. On vout it is lost beside the 100 pF load.
XCT fbtap vout sky130_fd_pr__cap_mim_m3_1 w=42 l=42

* power-down: sel held low, fbtap to gnd, decoder supply cut
* The fbtap shunt is long, because its off current at fast adds to the switches' leakage into fb.
XFS fbtap runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sel pull-downs at minimum size, since nothing drives sel once the decoder's supply is cut
XSL0 sel0 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL1 sel1 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL2 sel2 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL3 sel3 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL4 sel4 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL5 sel5 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL6 sel6 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL7 sel7 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL8 sel8 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL9 sel9 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL10 sel10 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL11 sel11 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL12 sel12 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL13 sel13 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL14 sel14 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL15 sel15 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL16 sel16 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL17 sel17 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL18 sel18 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL19 sel19 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL20 sel20 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL21 sel21 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL22 sel22 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL23 sel23 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL24 sel24 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL25 sel25 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL26 sel26 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL27 sel27 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL28 sel28 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL29 sel29 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL30 sel30 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL31 sel31 runb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHD vdec runb vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ header, under 1 mV drop at the decoder's nA, L = 0.5 for its off current

.ends ldo_divider
