* ldo_ea1: first stage, lvt pair with pfet mirror load
.subckt ldo_ea1 vin gnd ref fb nb v1

* mirror load, two fingers a device, diode on the fb side
* gm/ID 16.5 at 5 uA; L=0.5 for headroom at the slow corner, pole near 95 MHz
XMLD1 diode diode vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLD2 diode diode vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLO1 v1 diode vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLO2 v1 diode vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair, four fingers a side for a common-centroid layout
* gm/ID 23 at 5 uA a side (gm1 near 120 uS), L=4 for gain, offset and flicker noise
XMFB1 diode fb tail gnd sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMFB2 diode fb tail gnd sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMFB3 diode fb tail gnd sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMFB4 diode fb tail gnd sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMRF1 v1 ref tail gnd sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMRF2 v1 ref tail gnd sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMRF3 v1 ref tail gnd sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMRF4 v1 ref tail gnd sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58

* tail, two unit sinks (10 uA)
XMT1 tail nb gnd gnd sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT2 tail nb gnd gnd sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends ldo_ea1
