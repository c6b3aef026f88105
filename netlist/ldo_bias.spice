* ldo_bias: beta-multiplier current reference, 5 uA per branch, with a zero-current start-up
.subckt ldo_bias vin gnd nb

* unit diode and 8x source-degenerated pair
XMN0 nb nb gnd gnd sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit, 5 uA at gm/ID 20
XMN1 np nb ns gnd sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 8 units share 5 uA, gm/ID 23.5
XMN2 np nb ns gnd sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 8:1 sets dVgs = 76 mV
XMN3 np nb ns gnd sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 8:1 ratio
XMN4 np nb ns gnd sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 8:1 ratio
XMN5 np nb ns gnd sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 8:1 ratio
XMN6 np nb ns gnd sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 8:1 ratio
XMN7 np nb ns gnd sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 8:1 ratio
XMN8 np nb ns gnd sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 8:1 ratio

* degeneration resistor Rb
XRB1 ns nr gnd sky130_fd_pr__res_high_po_1p41 l=31.6 $ 7.55 kOhm, half of Rb = 76 mV / 5 uA
XRB2 nr gnd gnd sky130_fd_pr__res_high_po_1p41 l=31.6 $ 7.55 kOhm, second half

* pfet mirror, two fingers a side
XMP1 nb np vin vin sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2.5 uA at gm/ID 12, long for low CLM
XMP2 nb np vin vin sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 with XMP3/XMP4
XMP3 np np vin vin sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ diode, np stays 0.38 V up at the slow corner
XMP4 np np vin vin sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 with XMP1/XMP2

* start-up
* XCS couples every supply edge onto nk, so XMS1 pulls np down until nb rises and XMS2
* discharges nk. Once running, nk sits at gnd and the branch carries leakage only.
XMS1 np nk gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick peaks at 1.6 to 3.1 uA, small gate load on nk
XMS2 nk nb gnd gnd sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1/5 unit, clears nk in about 0.5 us
XCS vin nk sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.21 pF, nk follows vin to 94% on a ramp

.ends ldo_bias
