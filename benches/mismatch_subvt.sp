mismatch_subvt: the mismatch bench on the kit's subthreshold mismatch set
* The kit's subthreshold set adds a voff slope to each device's vth0 slope, and in weak inversion voff
* shifts the current exactly as vth0 does, so the vth0 slope that signoff's draw scales is set to the
* root sum of the two (mV um): pfet_01v8 8.856 and 15, nfet_01v8 3.356 and 7, nfet_01v8_lvt 5.456 and 5.
* This is exact in weak inversion and conservative above it. The lines follow the models in the deck.
.param sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 17.42e-3
.param sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 7.76e-3
.param sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 7.40e-3
.include $ROOT/benches/mismatch_body.inc
.end
