* ldo_bias: beta-multiplier current reference with enable, deglitch, start-up and ready
.subckt ldo_bias vin gnd en ref nb run runb on onb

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

* power-down shunts
XSNB nb denb gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties nb and every sink gate in the core
XSNP np den vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror gate to vin, L=0.5 for picoamp leakage at fast

* start-up, on while den is high and bok is low
* It is a level, not an edge, so it fires on every rising den and on a supply ramp of any speed.
XSU nb sk vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 to 34 uA into nb, lifts it in about 0.1 us
XSKP1 sk den vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND of den and bokb
XSKP2 sk bokb vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XSKN1 sk den skn gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XSKN2 skn bokb gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND

* bias detector, high once the mirror carries current
XOKP bok np vin vin sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of 1.25 uA
XOKL bok ref gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leaker, 0.14 to 0.28 uA from ref, holds bok low without bias
XOKR bok denb gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears bok when off
XOKIP bokb bok vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverter
XOKIN bokb bok gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter

* ready delay, a copy of the bias current charging a MIM
* Without bias current rdy is never charged, so ready cannot rise. The delay also gives ldo_ea1
* time to lift v1 while run is high and the pass gate is still held.
XRDP rdy np vin vin sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.3 uA copy
XRDC rdy gnd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, 0.4 to 0.6 us after bok
XRDN rdy bokb gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears rdy while bok is low
XRDIP rdyb rdy vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverter
XRDIN rdyb rdy gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XRDBP rdyd rdyb vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverter
XRDBN rdyd rdyb gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter

* en input Schmitt trigger, inverting
XIP1 ip1 en vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet stack
XIP2 ens en ip1 vin sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet stack
XIP3 ip1 ens gnd vin sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, sets the low threshold
XIN1 in1 en gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet stack
XIN2 ens en in1 gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet stack
XIN3 in1 ens vin gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ feedback, sets the high threshold
XIBP enf ens vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverter into the filter
XIBN enf ens gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter

* deglitch filter, tau = 0.91 us
XRD1 enf dg1 gnd sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm
XRD2 dg1 dg2 gnd sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm
XRD3 dg2 dg3 gnd sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm
XRD4 dg3 dg4 gnd sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm
XRD5 dg4 dg gnd sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm
XCD dg gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF

* filter Schmitt trigger, inverting
XDP1 dp1 dg vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet stack
XDP2 dgs dg dp1 vin sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet stack
XDP3 dp1 dgs gnd vin sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feedback, low threshold near 0.3 vin for a slower fall
XDN1 dn1 dg gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet stack
XDN2 dgs dg dn1 gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet stack
XDN3 dn1 dgs vin gnd sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, high threshold near 0.5 vin for a quicker rise
XDEP den dgs vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ den, deglitched en
XDEN den dgs gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XDBP denb den vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ denb
XDBN denb den gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter

* vin sense divider from 45 kOhm units: 1 hysteresis, 20 top, 23 bottom
* The switch sits at the top, so with en low tap rests at gnd and XCA cannot pass current.
* ready rises at 0.8 V * 44/23 = 1.530 V and falls at 0.8 V * 43/23 = 1.496 V
XSDH dtop denb vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ header, a few kOhm against 2 MOhm
XRH dtop dvh gnd sky130_fd_pr__res_high_po_0p35 l=44 $ hysteresis unit, shorted while vin is good
XRT1 dvh dt1 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ top leg
XRT2 dt1 dt2 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ top leg
XRT3 dt2 dt3 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ top leg
XRT4 dt3 dt4 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ top leg
XRT5 dt4 dt5 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ top leg
XRT6 dt5 dt6 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ top leg
XRT7 dt6 dt7 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ top leg
XRT8 dt7 dt8 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ top leg
XRT9 dt8 dt9 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ top leg
XRT10 dt9 dt10 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ top leg
XRT11 dt10 dt11 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ top leg
XRT12 dt11 dt12 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ top leg
XRT13 dt12 dt13 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ top leg
XRT14 dt13 dt14 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ top leg
XRT15 dt14 dt15 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ top leg
XRT16 dt15 dt16 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ top leg
XRT17 dt16 dt17 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ top leg
XRT18 dt17 dt18 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ top leg
XRT19 dt18 dt19 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ top leg
XRT20 dt19 tap gnd sky130_fd_pr__res_high_po_0p35 l=44 $ top leg
XRB01 tap db1 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ bottom leg
XRB02 db1 db2 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ bottom leg
XRB03 db2 db3 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ bottom leg
XRB04 db3 db4 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ bottom leg
XRB05 db4 db5 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ bottom leg
XRB06 db5 db6 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ bottom leg
XRB07 db6 db7 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ bottom leg
XRB08 db7 db8 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ bottom leg
XRB09 db8 db9 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ bottom leg
XRB10 db9 db10 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ bottom leg
XRB11 db10 db11 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ bottom leg
XRB12 db11 db12 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ bottom leg
XRB13 db12 db13 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ bottom leg
XRB14 db13 db14 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ bottom leg
XRB15 db14 db15 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ bottom leg
XRB16 db15 db16 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ bottom leg
XRB17 db16 db17 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ bottom leg
XRB18 db17 db18 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ bottom leg
XRB19 db18 db19 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ bottom leg
XRB20 db19 db20 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ bottom leg
XRB21 db20 db21 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ bottom leg
XRB22 db21 db22 gnd sky130_fd_pr__res_high_po_0p35 l=44 $ bottom leg
XRB23 db22 gnd gnd sky130_fd_pr__res_high_po_0p35 l=44 $ bottom leg
XSHY dvh o2 dtop vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shorts XRH while o2 is low

* vin comparator, tap against ref, biased from ref and a leaker
* Nothing here hangs on nb, because a comparator that turns with the bias left the operating point
* to ngspice's transient fallback at slow in most benches; ready still waits for the bias through rdy.
* Below about 1.2 V the pfets starve, so every node is arranged to read not ready when they do:
* o1 low, XC2N off and o2 high.
XCT ct ref gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail from ref, like XOKL, so the comparator does not move with nb
XCA cd tap ct gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for tail headroom at slow
XCB o1 ref ct gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XCA
XCPD cd cd vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode on the tap side, 0.5 uA
XCPO o1 cd vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror output, o1 rises once tap passes ref
XC2N o2 o1 gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ common source, pulls o2 low when vin is good
XC2P o2 gnd vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leaker load, also free of nb
XCR1 o1 denb gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds XC2N off when off
XCR2 o2 den vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ o2 high reads not ready
XVKP vok o2 vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverter
XVKN vok o2 gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter

* on = den and rdyd and vok
XONP1 ond den vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3
XONP2 ond rdyd vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3
XONP3 ond vok vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3
XONN1 ond den on1 gnd sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3
XONN2 on1 rdyd on2 gnd sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3
XONN3 on2 vok gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3
XODP on ond vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 0.2 pF in a few ns
XODN on ond gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ driver
XOBP onb on vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 0.2 pF in a few ns
XOBN onb on gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ driver

* run and runb, the deglitched en for the core's shunts and the soft start
XRUP run denb vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 0.2 pF in a few ns
XRUN run denb gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ driver
XRBP runb den vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 0.2 pF in a few ns
XRBN runb den gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ driver

.ends ldo_bias
