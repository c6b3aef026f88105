* ldo_ea1: first stage, lvt pair with a low-voltage cascode pfet mirror load
.subckt ldo_ea1 vin gnd ref fb nb v1 run runb sense

* mirror, four fingers a device, diode side on fb
* gm/ID 17.1 at 5 uA; L=0.5 keeps the diode node up for the fb-side pair at slow
* Four fingers, not two, halve the mirror's Vt mismatch, which sets most of the input offset.
XMLD1 casd diode vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLD2 casd diode vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLD3 casd diode vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLD4 casd diode vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLO1 caso diode vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLO2 caso diode vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLO3 caso diode vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLO4 caso diode vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascodes, one pair a side so both mirror halves sit at the same Vsd
* The v1 side sets the stage's output resistance. The diode side only balances the mirror,
* which would otherwise carry a Vds mismatch of up to 0.7 V.
XMCD1 diode pcas casd vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCD2 diode pcas casd vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCO1 v1 pcas caso vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCO2 v1 pcas caso vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode bias, a narrow long diode in strong inversion
* Its Vsg exceeds the cascodes' by about 0.3 V, which is the mirror's Vsd at slow.
XMPB pcas pcas vin vin sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS pcas nb gnd gnd sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input pair, four fingers a side for a common-centroid layout
* gm/ID 23 at 5 uA a side (gm1 near 120 uS), L=4 for offset and flicker noise
XMFB1 diode fb tail gnd sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMFB2 diode fb tail gnd sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMFB3 diode fb tail gnd sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMFB4 diode fb tail gnd sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMRF1 v1 ref tail gnd sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMRF2 v1 ref tail gnd sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMRF3 v1 ref tail gnd sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMRF4 v1 ref tail gnd sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58

* tail, a fixed 3 uA and a share of the pass current
* The fixed part sets the unity-gain frequency at fast, 125 C, 0.1 mA near a quarter of the output
* pole there. The share, 3/16 of the sense finger's 1/150, adds about 1/800 of the pass current.
XMT1 tail nb gnd gnd sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMA1 tail sense gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA2 tail sense gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA3 tail sense gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* power-down, v1 to gnd and the cascodes off
* pcas at vin also cuts the path from the diode node through the pair, which conducts when
* vout is held up from outside and fb sits at ref.
XSV1 v1 runb gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPC pcas run vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dummies, gates off, on the nets they are drawn on
* The pair's end dummies share a drain with the end fingers and sit at negative Vgs from tail.
XMDP1 diode gnd tail gnd sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMDP2 diode gnd tail gnd sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMDP3 v1 gnd tail gnd sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMDP4 v1 gnd tail gnd sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMDL1 diode vin vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDL2 diode vin vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDS1 pcas gnd gnd gnd sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* The share row's end dummies share a drain with XMA1 and XMA3.
XMDA1 tail gnd gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDA2 tail gnd gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends ldo_ea1
