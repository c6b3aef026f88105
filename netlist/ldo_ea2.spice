* ldo_ea2: level shift, common source and pfet mirror into the pass gate
.subckt ldo_ea2 vin gnd v1 nb gate run runb

* level shift, lifts v1 by one Vgs above the common source's gate
* lvt and wide, so v1 sits about 0.13 V lower and leaves room for ldo_ea1's cascode at slow
XMSH vin v1 shift gnd sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMSS shift nb gnd gnd sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* common source, lvt in weak inversion for a low v1
* gm/ID 22 at 5 uA
XMCS mirror shift gnd gnd sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pfet mirror 1:3, gm2 near 0.27 mS
* A larger ratio lets the Cm1 loop outrun the Cm2 loop at 10 mA, and the kick bench rings.
* gm/ID 10 at L=0.5, mirror pole above 150 MHz
XMMD mirror mirror vin vin sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMMO1 gate mirror vin vin sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMMO2 gate mirror vin vin sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMMO3 gate mirror vin vin sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* output sink, three unit sinks (15 uA)
XMOS1 gate nb gnd gnd sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMOS2 gate nb gnd gnd sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMOS3 gate nb gnd gnd sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* power-down, shift to gnd and the mirror off
XSSH shift runb gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSMR mirror run vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dummies, gates off, on the nets they are drawn on
XMDS2 shift gnd gnd gnd sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMDS3 gate gnd gnd gnd sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMDM1 mirror vin vin vin sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMDM2 gate vin vin vin sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

.ends ldo_ea2
