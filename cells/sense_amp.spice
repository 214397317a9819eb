* sense_amp
* Rails T and F are active low and sit high (spacer) while SAE is low. T falls for a stored 1 (BLB discharged).
.subckt sense_amp SAE BL BLB T F VDD VSS
* ISOLATION
Xisolation_left BL SAE SA VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54 
Xisolation_right BLB SAE SAB VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54 
* LATCH
* Pairs near 1 um2 each, for an offset sigma under 8 mV; drawn as separate devices.
Xlatch_n_left SA SAB TAIL VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xlatch_n_right SAB SA TAIL VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xlatch_p_left SA SAB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xlatch_p_right SAB SA VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xtail TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
* RAIL THRESHOLDS
* Low-threshold inverters let a rail leave the spacer only once its latch node is well under the metastable point.
Xlow_p_left ONE SAB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xlow_n_left ONE SAB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xlow_p_right ZERO SA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
Xlow_n_right ZERO SA VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
* RAILS
* Each rail NAND also takes the other rail, so once one rail falls the other is held high. A latch left at its
* metastable point with both nodes under the inverters' trip would otherwise pull both rails low.
* T = NAND(SAE, ONE, F)
Xtrue_p_enable T SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xtrue_p_data T ONE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xtrue_p_other T F VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xtrue_n_data T ONE TRUE_STACK_HIGH VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xtrue_n_other TRUE_STACK_HIGH F TRUE_STACK_LOW VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xtrue_n_enable TRUE_STACK_LOW SAE VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
* F = NAND(SAE, ZERO, T)
Xfalse_p_enable F SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xfalse_p_data F ZERO VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xfalse_p_other F T VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
Xfalse_n_data F ZERO FALSE_STACK_HIGH VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xfalse_n_other FALSE_STACK_HIGH T FALSE_STACK_LOW VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
Xfalse_n_enable FALSE_STACK_LOW SAE VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
.ends
