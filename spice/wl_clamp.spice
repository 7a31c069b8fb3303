.subckt wl_clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 clamp vss

* CLAMPS
xclamp0 wl0 clamp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds the wordline under 0.2 V against a driver fully on
xclamp1 wl1 clamp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds the wordline under 0.2 V against a driver fully on
xclamp2 wl2 clamp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds the wordline under 0.2 V against a driver fully on
xclamp3 wl3 clamp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds the wordline under 0.2 V against a driver fully on
xclamp4 wl4 clamp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds the wordline under 0.2 V against a driver fully on
xclamp5 wl5 clamp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds the wordline under 0.2 V against a driver fully on
xclamp6 wl6 clamp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds the wordline under 0.2 V against a driver fully on
xclamp7 wl7 clamp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds the wordline under 0.2 V against a driver fully on
xclamp8 wl8 clamp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds the wordline under 0.2 V against a driver fully on
xclamp9 wl9 clamp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds the wordline under 0.2 V against a driver fully on
xclamp10 wl10 clamp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds the wordline under 0.2 V against a driver fully on
xclamp11 wl11 clamp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds the wordline under 0.2 V against a driver fully on
xclamp12 wl12 clamp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds the wordline under 0.2 V against a driver fully on
xclamp13 wl13 clamp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds the wordline under 0.2 V against a driver fully on
xclamp14 wl14 clamp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds the wordline under 0.2 V against a driver fully on
xclamp15 wl15 clamp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds the wordline under 0.2 V against a driver fully on

.ends wl_clamp
