.subckt write_driver bl blb d db wen wlen vss

* STACKS
* WEN sits at the bitline end, so the inner nodes never reach a bitline in a read.
xbl_wen bl wen bl_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um per device pulls the bitline to 1 mV in a write at sf, 1.62 V, -40 C
xbl_data bl_1 db bl_2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xbl_wen
xbl_wlen bl_2 wlen vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xbl_wen
xblb_wen blb wen blb_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xbl_wen
xblb_data blb_1 d blb_2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xbl_wen
xblb_wlen blb_2 wlen vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xbl_wen

.ends write_driver
