* ldo_pass: pass device, sense finger, power-down switches and light-load preload
.subckt ldo_pass vin gnd gate vout fbtap nb run on onb sense

* pass device, 149 fingers of 10 um at L=0.5, and the sense finger as the 150th
* Vsg 1.38 V at 10 mA at the slow corner, gate near 4 pF
XMP vout gate vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=149
XMS sdrain gate vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* drawn dummy that shares the sense finger's drain, gate off; its far side is an output finger's
* drain, so it holds only the 0.1 V between sdrain and vout
XMSD sdrain vin vout vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sense cascode, holds the sense finger's drain near vout
* lvt, so the replica's Vsg leaves its 1 uA sink in saturation. The cascode is twenty times
* the replica's width, so their current densities meet near 3 mA; sdrain then sits 40 to 80 mV
* under vout at 0.5 mA and 110 to 120 mV over it at 10 mA.
XMSC sense cbias sdrain vin sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMCB cbias cbias vout vin sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCS cbias nb gnd gnd sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sense diode, 16 units, 0.04 to 4.2 uA a unit from 0.1 to 10 mA
XMD1 sense sense gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD2 sense sense gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD3 sense sense gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD4 sense sense gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD5 sense sense gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD6 sense sense gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD7 sense sense gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD8 sense sense gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD9 sense sense gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD10 sense sense gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD11 sense sense gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD12 sense sense gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD13 sense sense gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD14 sense sense gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD15 sense sense gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD16 sense sense gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* light-load preload, 100 times (1 uA less half the sense current)
* It draws about 75 uA with no load and turns off once the pass device carries 0.3 mA.
XMRS pref nb gnd gnd sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRD pref pref vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRO pdiode pref vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSB1 pdiode sense gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMSB2 pdiode sense gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMSB3 pdiode sense gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMSB4 pdiode sense gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMSB5 pdiode sense gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMSB6 pdiode sense gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMSB7 pdiode sense gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMSB8 pdiode sense gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPD pdiode pdiode gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ L=0.5, a quarter of the L=1 mirror's gate area, so the preload turns on within 0.1 us
XMPL vout pdiode gnd gnd sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=5 $ 100 times XMPD

* power-down: gate to vin, output discharged through 2 kOhm
* The pull-up outruns ldo_ea2's 15 uA sink by far, so nothing can hold the gate down.
XMPU gate on vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRD vout discharge gnd sky130_fd_pr__res_high_po_1p41 l=8.2
XMDN discharge onb gnd gnd sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* soft start, a current into fbtap that fades once the gate is released
* While run is high and on is low, XSD takes three nb units and XSS mirrors them into fbtap. From
* on, XSK and XSD let go, ssg rises at Ir/Css and the current fades over several us, so the loop
* takes vout up along a ramp. An nb unit grows with temperature and the current that holds fb at
* ref with vout at 0 V does not, so the units are counted at 125 C, where three start just over it.
* Colder, they start under it and the gate is released at once.
XSS fbtap ssg vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSD ssg ssg onb vin sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSK1 ssg nb on gnd sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSK2 ssg nb on gnd sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSK3 ssg nb on gnd sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSKD on nb on gnd sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ drawn dummy at the end of the XSK row
XCSS ssg vin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XSSR ssg run vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIS iramp nb gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ir, sets the fade time
XMID iramp iramp vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIO ssg iramp vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* release clamp, sinks the gate's excess once the gate passes a cut-off replica
* When the load falls away ldo_ea2 drives the gate to vin, far past cut-off, and its 15 uA sink
* then takes about a microsecond to bring it back while the preload empties the output. The clamp
* holds the gate near cref instead. In regulation the gate sits 54 to 73 mV under cref, the pair
* gives clz less than XCLZS takes, so clz rests at gnd and the clamp passes nothing.
XCLR1 cref cref vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one pass finger at 0.2 uA, the pass device's density at about 30 uA
XCLRS cref nb gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.2 uA, 1/25 of an nb unit
XCLA cla gate cltail gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, so the tail keeps headroom with the gate near 0.65 V at slow
XCLB vin cref cltail gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XCLA
XCLT cltail nb gnd gnd sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one nb unit, 5 uA; with 2 uA and half of XCLG the gate still reached 1.45 V at slow
XCLPD cla cla vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the gate side's current
XCLPC clz cla vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 into clz
XCLZS clz nb gnd gnd sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half the tail, the dead band: clz conducts only once the gate is above cref
XCLZD clz clz gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for the excess
XCLZO clz onb gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds clz at gnd until on, so the clamp never fights XMPU
XCLG gate clz gnd gnd sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 $ 40 times the excess, up to 100 uA against ldo_ea2's pull-up

.ends ldo_pass
