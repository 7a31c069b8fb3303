.subckt precharge bl blb pcb eqb vddp

* PRECHARGE
xpre_bl bl pcb vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores a written bitline and its sense node to within 0.2 mV in the 5 ns low phase at ss_cold
xpre_blb blb pcb vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xpre_bl

* EQUALIZER
xeq bl eqb blb vddp sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ equalizes the pair in calibration, where SAE fires with the precharge off

.ends precharge
