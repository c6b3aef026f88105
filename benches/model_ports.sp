* model_ports: admittances and noise currents of the regulator's small-signal network, at its operating point
vsup sup 0 {vdd}
rsup sup vin 0.5
vref refsrc 0 0.8
rref refsrc ref 10k
xdut vin ref vout 0 fb fb vin 0 0 0 0 0 ldo_open
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
iload vout 0 {iload}
.param cload_side = {sqrt(100e-12 / sw_cap_mim_ca) - sw_cap_mim_dw * 1e6}

* ac holds
* Each node goes through 1 F to an ac source, which is open at dc, so the operating point is
* the regulator's own. The model corrects for the small voltage left across each 1 F.
vh_vin h_vin 0 dc 0 ac 0
ch_vin vin h_vin 1
vh_ref h_ref 0 dc 0 ac 0
ch_ref ref h_ref 1
vh_fb h_fb 0 dc 0 ac 0
ch_fb fb h_fb 1
vh_nb h_nb 0 dc 0 ac 0
ch_nb xdut.nb h_nb 1
vh_v1 h_v1 0 dc 0 ac 0
ch_v1 xdut.xcore.v1 h_v1 1
vh_shift h_shift 0 dc 0 ac 0
ch_shift xdut.xcore.xea2_shift h_shift 1
vh_mirror h_mirror 0 dc 0 ac 0
ch_mirror xdut.xcore.xea2_mirror h_mirror 1
vh_gate h_gate 0 dc 0 ac 0
ch_gate xdut.gate h_gate 1
vh_vout h_vout 0 dc 0 ac 0
ch_vout vout h_vout 1
vh_buffer h_buffer 0 dc 0 ac 0
ch_buffer xdut.xcore.xcomp_buffer h_buffer 1
vh_zero h_zero 0 dc 0 ac 0
ch_zero xdut.xcore.xcomp_zero h_zero 1
vh_sense h_sense 0 dc 0 ac 0
ch_sense xdut.sense h_sense 1

* noise current into each held node, as a voltage across 1 Ohm
* .noise wants an input source with an ac value; this one is joined to nothing else.
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k
hn_ref n_ref 0 vh_ref 1
hn_fb n_fb 0 vh_fb 1
hn_nb n_nb 0 vh_nb 1
hn_v1 n_v1 0 vh_v1 1
hn_shift n_shift 0 vh_shift 1
hn_mirror n_mirror 0 vh_mirror 1
hn_gate n_gate 0 vh_gate 1
hn_vout n_vout 0 vh_vout 1
hn_buffer n_buffer 0 vh_buffer 1
hn_zero n_zero 0 vh_zero 1
hn_sense n_sense 0 vh_sense 1

.control
set num_threads=1
op

* echo gives six digits, too few for the divider ratio, so the operating point is printed
set numdgt=12
let op_vout = v(vout)
let op_fb = v(fb)
let op_ref = v(ref)
print op_vout op_fb op_ref

* one column of the network a node: drive it, read the current into every hold
foreach column vin ref fb nb v1 shift mirror gate vout buffer zero sense
  alter vh_$column acmag = 1
  foreach frequency 1e3 1e6
    ac lin 1 $frequency $frequency
    foreach row vin ref fb nb v1 shift mirror gate vout buffer zero sense
      let current_re = real(i(vh_$row))
      let current_im = imag(i(vh_$row))
      echo hold $row $column $frequency $&current_re $&current_im
    end
    destroy
  end
  alter vh_$column acmag = 0
end

* noise current density into each hold
foreach row ref fb nb v1 shift mirror gate vout buffer zero sense
  noise v(n_$row) vnoise_input dec 10 10 100k
  setplot noise1
  let density = onoise_spectrum
  let frequencies = real(frequency)
  echo noise_hz $&frequencies
  echo noise $row $&density
  destroy all
end
.endc

.end
