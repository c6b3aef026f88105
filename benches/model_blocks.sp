* model_blocks: each block alone at the regulator's levels, its admittances and noise currents at its ports
* The blocks share nothing but ground: every port is held by its own source at the level that
* the whole regulator gave, so one operating point biases all five apart.
.include netlist/ldo_ea1.spice
.include netlist/ldo_ea2.spice
.include netlist/ldo_comp.spice

* ldo_ea1, with the core's extracted wire loads on v1, fb and ref
xea1 ea1_vin 0 ea1_ref ea1_fb ea1_nb ea1_v1 ea1_vin 0 ea1_sense ldo_ea1
vp_ea1_vin ea1_vin 0 dc {level_vin} ac 0
vp_ea1_ref ea1_ref 0 dc {level_ref} ac 0
vp_ea1_fb ea1_fb 0 dc {level_fb} ac 0
vp_ea1_nb ea1_nb 0 dc {level_nb} ac 0
vp_ea1_v1 ea1_v1 0 dc {level_v1} ac 0
vp_ea1_sense ea1_sense 0 dc {level_sense} ac 0
cw_ea1_v1 ea1_v1 0 {wire_v1}
cw_ea1_fb ea1_fb 0 {wire_fb}
cw_ea1_ref ea1_ref 0 {wire_ref}

* ldo_ea2, with the core's extracted wire load on the gate
xea2 ea2_vin 0 ea2_v1 ea2_nb ea2_gate ea2_vin 0 ldo_ea2
vp_ea2_vin ea2_vin 0 dc {level_vin} ac 0
vp_ea2_v1 ea2_v1 0 dc {level_v1} ac 0
vp_ea2_nb ea2_nb 0 dc {level_nb} ac 0
vp_ea2_gate ea2_gate 0 dc {level_gate} ac 0
cw_ea2_gate ea2_gate 0 {wire_gate}

* ldo_comp, with the follower's output and the node between Rz and Cm2 held for ac only
* Each goes through 1 F to an ac source, which is open at dc, so the block sets its own levels
* there and Rz, Cm2 and the follower read apart.
xcomp comp_vin 0 comp_vout comp_v1 comp_gate comp_nb ldo_comp
vp_comp_vin comp_vin 0 dc {level_vin} ac 0
vp_comp_vout comp_vout 0 dc {level_vout} ac 0
vp_comp_v1 comp_v1 0 dc {level_v1} ac 0
vp_comp_gate comp_gate 0 dc {level_gate} ac 0
vp_comp_nb comp_nb 0 dc {level_nb} ac 0
vp_comp_buffer comp_hbuffer 0 dc 0 ac 0
ch_comp_buffer xcomp.buffer comp_hbuffer 1
vp_comp_zero comp_hzero 0 dc 0 ac 0
ch_comp_zero xcomp.zero comp_hzero 1
cw_comp_vout comp_vout 0 {wire_vout}

* ldo_pass with the divider at code 0 and the output's 100 pF, and the wire loads between blocks
* The vout source takes whatever the held gate passes, in place of the load.
xpass pass_vin 0 pass_gate pass_vout pass_fbtap pass_nb pass_vin pass_vin 0 pass_sense ldo_pass
xdiv pass_vin 0 pass_vout pass_fbtap 0 pass_vdec 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pass_vin
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ldo_divider
xload pass_vout 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
.param cload_side = {sqrt(100e-12 / sw_cap_mim_ca) - sw_cap_mim_dw * 1e6}
vp_pass_vin pass_vin 0 dc {level_vin} ac 0
vp_pass_gate pass_gate 0 dc {level_gate} ac 0
vp_pass_vout pass_vout 0 dc {level_vout} ac 0
vp_pass_fbtap pass_fbtap 0 dc {level_fb} ac 0
vp_pass_nb pass_nb 0 dc {level_nb} ac 0
vp_pass_sense pass_sense 0 dc {level_sense} ac 0
cw_pass_gate pass_gate 0 {wire_gate_top}
cw_pass_vout pass_vout 0 {wire_vout_top}
cw_pass_fbtap pass_fbtap 0 {wire_fbtap}
cw_pass_sense pass_sense 0 {wire_sense}

* ldo_bias, en high, its logic outputs free
xbias bias_vin 0 bias_vin bias_ref bias_nb bias_run bias_runb bias_on bias_onb ldo_bias
vp_bias_vin bias_vin 0 dc {level_vin} ac 0
vp_bias_ref bias_ref 0 dc {level_ref} ac 0
vp_bias_nb bias_nb 0 dc {level_nb} ac 0
cw_bias_nb bias_nb 0 {wire_nb}

* noise current into a port, as a voltage across 1 Ohm
* .noise wants an input source with an ac value; this one is joined to nothing else.
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k
hn_ea1_v1 noise_ea1_v1 0 vp_ea1_v1 1
hn_ea2_gate noise_ea2_gate 0 vp_ea2_gate 1
hn_comp_gate noise_comp_gate 0 vp_comp_gate 1
hn_comp_vout noise_comp_vout 0 vp_comp_vout 1
hn_comp_buffer noise_comp_buffer 0 vp_comp_buffer 1
hn_comp_zero noise_comp_zero 0 vp_comp_zero 1
hn_pass_gate noise_pass_gate 0 vp_pass_gate 1
hn_pass_vout noise_pass_vout 0 vp_pass_vout 1
hn_pass_fbtap noise_pass_fbtap 0 vp_pass_fbtap 1
hn_pass_sense noise_pass_sense 0 vp_pass_sense 1
hn_bias_nb noise_bias_nb 0 vp_bias_nb 1

.control
set num_threads=1
op

* the dc current into each held port
set numdgt=12
foreach port ea1_v1 ea2_gate comp_v1 comp_gate pass_vout pass_fbtap bias_nb
  let current = -i(vp_$port)
  echo idc $port $&current
end

* Each port's column of the admittance matrix: drive that port alone and read the current into
* the blocks at every port. The current into a held port is minus the current through its source.
* Rows of another block read zero, since the blocks share only ground.
set ports = ( ea1_vin ea1_ref ea1_fb ea1_nb ea1_v1 ea1_sense ea2_vin ea2_v1 ea2_nb ea2_gate )
set ports = ( $ports comp_vin comp_vout comp_v1 comp_gate comp_nb comp_buffer comp_zero )
set ports = ( $ports pass_vin pass_gate pass_vout pass_fbtap pass_nb pass_sense bias_vin bias_ref bias_nb )
foreach column $ports
  alter vp_$column acmag = 1
  foreach frequency 1e3 1e6 1e7
    ac lin 1 $frequency $frequency
    foreach row $ports
      let current_re = -real(i(vp_$row))
      let current_im = -imag(i(vp_$row))
      echo y $row $column $frequency $&current_re $&current_im
    end
    destroy
  end
  alter vp_$column acmag = 0
end

* noise current density into each port that carries one
foreach port ea1_v1 ea2_gate comp_gate comp_vout comp_buffer comp_zero pass_gate pass_vout pass_fbtap pass_sense bias_nb
  noise v(noise_$port) vnoise_input dec 10 10 100k
  setplot noise1
  let density = onoise_spectrum
  let frequencies = real(frequency)
  echo noise_hz $&frequencies
  echo noise $port $&density
  destroy all
end
.endc

.end
